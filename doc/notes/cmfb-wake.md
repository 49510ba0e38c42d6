# CMFB recovery after power-down

## What failed

The bias_startup bench showed the OTA output common mode settling to within 5 mV only 582 ns after `pd` fell, although the bias current settled in 16 ns. At slow_cold it took 643 ns. The wake-up budget allows the bias 250 ns and the OTA and CMFB 100 ns more.

## Cause

During power-down the OTA pulls `vcmref` to ground while the CMFB clocks keep running. Each phase 1 therefore charged the refresh capacitors to 0 - vocm instead of vcmref - vocm, and each phase 2 passed that wrong charge to the sense capacitors, whose `ctrl` side was left floating.

At slow_cold a second effect dominated. Every CMFB switch works near mid-rail (0.5 to 0.6 V) on a 1.08 V supply, where neither device of a minimum transmission gate is far above threshold. The refresh capacitors then shared only a fraction of their charge in each 25 ns phase, and the sense capacitor error fell by about 15% per cycle instead of 3x.

## Fix

- The sense capacitors are 50 fF and the refresh capacitors 100 fF, so an error falls by 3x per cycle when the transfer is complete.
- The CMFB switches are 2 um NMOS and 4 um PMOS, four times the first cut. This restores about 2x per cycle at slow_cold.
- The OTA pulls `ctrl` to vss in power-down. The sense capacitors then hold zero charge at release, close to their working value of vcmref - vocm (about -0.1 V).

At slow_cold the output common mode now reaches its final level about 250 ns after release. The bench still reports 349 ns with Cc = 1.5 pF and no value inside the run with Cc = 1.0 pF, because the switched CMFB leaves a 10 mV peak-to-peak ripple at the clock rate in this open-loop testbench, and that ripple exceeds the 5 mV window.

## Open point

If `phase_gen` stopped the CMFB clocks during power-down, the refresh capacitors would keep their working charge and the first cycles after release would not disturb the sense capacitors.
