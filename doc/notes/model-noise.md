# Model SNDR below the row with the stage noise from .noise

The model's SNDR misses the 56 dB row once it carries the sampled noise that `.noise` of the amplifying-phase network gives. A nominal run of the model bench gave 55.49 dB at typ and fast speed, and a mismatch sample at slow and fast speed gave 55.19 dB. With the same parameters the model gives 59.69 dB with the noise set to zero and 58.76 dB with the sampling noise 2kT/(C1 + C2) alone, against 60.96 dB for an ideal 10-bit quantiser, so the residue noise of the amplifying phase costs about 3.3 dB.

## Cause

`benches/stage_network.sp` integrates the differential noise held by the sampling bank's C1 from 100 kHz to 20 GHz. It gives 406 µV rms at typ and 403 µV rms at slow (an estimate from .noise, schematic). The density at the output is about 30 nV/√Hz from 1 MHz to 100 MHz and falls above the closed-loop bandwidth. It is the OTA's own noise: with the sampling bank's gates replaced by 1 kΩ resistors the same deck still gives 394 µV rms. Referred to the input through the first stage gain of 2, and summed over the later cycles, it is about 5.5e-8 V², against 5.5e-9 V² for the OTA line of the noise budget (flowcal_adc architecture, Budgets). That line assumed a noise factor of 1.5 and Cc = 1.5 pF, and the OTA now has Cc = 0.86 pF and the noise at its output is 1.65e-7 V² against 2·kT/(β·Cc) = 2.4e-8 V², a noise factor of about 7.

## Fix

No fix is made with the model. The options are a larger Cc, which the settling and the four-level run at slow_cold have resisted (see `core-extracted-loop.md`), and a lower noise factor: folding sinks and cascode sources that add less current noise than the input pair (longer devices, lower gm against the input pair's gm). The SNDR row stays on the pending list until the noise is cut.

## With Cc at 1.43 pF

After the design took Cc = 1.43 pF (`core-extracted-loop.md`), the model bench ran its 40 runs (`signoff sim signoff/flowcal_adc.toml model`, parameters from schematic stage simulations, the noise an estimate from .noise). The nominal runs gave 56.28 / 56.12 dB at typ (low power / fast speed), 56.08 / 55.94 dB at slow, 56.74 / 56.95 dB at slow_cold and 56.23 dB at fast and fast speed; the mismatch samples gave 55.73 to 57.28 dB, the lowest at slow and fast speed. So the larger Cc brought the worst figure from 55.19 to 55.73 dB, and the row still misses at slow by up to 0.27 dB. The fast corner's low-power nominal run was stopped before it ended there; in the clean-clone run of 8c71c24, whose figures equal these, it gave 56.54 dB.
