# Bottom-plate switches at mid-rail at slow_cold

## What failed

The wake row missed at slow_cold only (1415.3 ns against 500): the three conversions after release read 698, 700 and 708 for a steady input of 0.37 Vref, where typ, slow and fast read 702 three times. The four-level function row also missed there only (5.38 LSB, at the levels next to the first decision's thresholds), with calibration words that did not join the two sides of a threshold.

## What was run and read

Every run is `signoff sim` of a copy of the project on the schematic at slow_cold, one thread, with a logic library built with prints of each conversion's decisions and each calibration word, and with the wake deck saving the stage's inner nodes (outputs, summing nodes, both banks' top and bottom plates, the OTA's first-stage and fold nodes, the CMFB capacitors, vcms, ibias). The same deck was run at typ for comparison.

- The analog state had settled before the first conversion: vcms 0.257 V, ibias, the CMFB control and the output common mode (0.604 to 0.606 V) were flat from 475 ns, the reference at 299.31 mV.
- The first residue of each conversion (cycle 1) read -77.44, -75.13, -72.89, -75.35 and -75.54 mV in the five conversions at slow_cold, and -77.24 / -77.30 mV at typ. The second residue from nearly the same first residue (-75.13 and -75.35 mV) read 136.43 and 147.75 mV. So the stage did not repeat itself from conversion to conversion at slow_cold.
- At the end of the residue-sampling phase of bank B (0.25 ns before the clock edge) its C2 bottom plate on the p side stood at 0.559 V while the output it samples stood at 0.570 V (C1's plate 0.567 V); the n side (0.645 V) had followed. At typ both plates equalled the output to the millivolt. The plate was still moving at the end of the 25 ns phase, from where the previous cycle had left it, so the sampled charge carried the previous cycle's residue.
- A DC sweep of one C2 gate (NMOS 4u, PMOS 8u, L 0.13 um, ss, 1.08 V, -40 C) gave 19.4 kOhm at 0.55 V and 8.3 kOhm at 0.60 V, about 0.9 kOhm near the rails. Both devices sit near threshold at mid-rail, and the PMOS with its well at vdd carries 0.5 V of source-to-body bias. With the PMOS body on its own source the same gate gave 5.2 kOhm at 0.55 V.

## Cause

Every transmission gate that passes a mid-rail level onto a bank (residue sampling from the outputs, input sampling after the bootstrapped switches, and the vcm level of the calibration points) was near cut-off at slow_cold: 1.08 V of supply is about the sum of the two thresholds there, and the PMOS body effect took the rest. The C2 residue-sampling gate (4u/8u on 500 fF) then had a time constant of about 10 ns against the 25 ns phase. The wrong sample depends on what the plate held before, so calibration words cannot absorb it, and near a threshold it moves a decision.

## Fix

Each PMOS of the bottom-plate gates has its n-well on its own bottom plate (the plate and the other terminal stay within 0.3 V of each other, so the well never forward-biases), and C1's mid-level gates are as wide as C2's (6u/12u). `signoff sim` of the wake deck at slow_cold with this netlist read 702, 702 and 702, valid_ns 415.3 (met), where the same deck with the old gates read 698, 700 and 708.

## What the fix costs the settling

The gates now conduct at mid-rail, so the bank that samples the residue loads the outputs through a few kOhm instead of 10 to 20 kOhm, and the feedback gate of C1 has less resistance in the loop. The settling bench (hand-run copies of its deck from `signoff sim`, schematic) read at 24 ns, in mV:

| variant | slow | slow_cold |
|---|---|---|
| gates as before (wells at vdd) | 0.089 | 0.347 |
| wells on the plates, C2 sampling gates 8u/16u | 0.622 | 0.726 |
| as above, C1 gates 4u/8u | 1.649 | |
| as above, C1 and C2 gates 4u/8u | 1.254 | |
| wells on the plates, C2 sampling gates 4u/8u as before (kept) | 0.363 | 0.486 |
| 8u/16u C2 gates, compensation resistors 5.5 um long (690 ohm) | 0.688 | |
| 8u/16u C2 gates, compensation capacitors 1.2 pF | 0.486 | |
| 8u/16u C2 gates, both | 0.584 | |

The 8u/16u gates' sampling time constant (1.3 ns against 2.6 ns) was not needed: the wake deck read 701, 702, 702 with them and 702, 702, 702 with the 4u/8u gates. The kept variant's residue at slow_cold rises to 318.5 mV 10 ns into the phase, is 300.66 mV at 18 ns and then falls with a time constant of about 8 ns (300.31 mV at 24 ns, 299.85 mV at 30 ns) to 299.82 mV: a slow tail, not a ring. Its source is not traced. The OTA benches (ota_loop, cmfb_loop, ota_offset) now load the outputs through gates sized and tied as the stage's; with them ota_loop gave 61.2 / 63.1, 63.8 / 64.9, 71.9 / 71.1 and 59.2 / 61.5 degrees at typ, slow, slow_cold and fast (fast / low power), against 64.4 / 64.3, 66.7 / 66.1, 67.6 / 72.2 and 61.8 / 62.4 with the old loads.
