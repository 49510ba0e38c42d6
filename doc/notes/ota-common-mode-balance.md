# OTA output common mode off by 20 to 110 mV

## What failed

The output common mode sat 20 to 70 mV above vcm in the first cut, and 75 to 110 mV below it in intermediate versions of the reworked OTA, which takes swing at 1.08 V.

## Cause

With a switched-capacitor CMFB, `ctrl` settles where ctrl − vcmref equals the output's common-mode error, so the error is the `ctrl` step that the first stage needs to balance its sinks against its pair and top currents, divided into the gain of the control path. Two things made that step large. In the first cut the controlled top source carried only 20 µA, so a 5% error of the 130 µA sink was a quarter of it. In the reworked stage the fold-sink mirror lost 15 to 20% of its ratio when its diode had two fingers and the sink fifty-six, because the kit's model sets each device's junction and stress geometry from its finger count.

## Fix

- The sink diode has ten fingers of the sink's finger, and the sink ratio is trimmed so the sinks match the pair, the fixed top sources and the controlled sources at balance.
- The control device `MC1` and its replica are 8/1 µm at 20 µA, which raises the control path's transconductance to about 0.6 mS. A 100 fF capacitor on `ctrl` brings the common-mode loop's crossover back under its second pole.

In ota_gain on the schematic (`signoff sim`, every corner, both speeds) the output common mode at the balance now lies between 0.588 and 0.610 V, within 12 mV of vcm. Intermediate versions with a longer fold sink and cascode sat 50 to 60 mV low at low-power speed, where the mirrors run in weak inversion, so the balance is worth rechecking after every change to the mirrors.
