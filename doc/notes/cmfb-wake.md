# CMFB recovery after power-down

## What failed

The bias_startup bench showed the OTA output common mode settling to within 5 mV only 582 ns after `pd` fell, although the bias current settled in 16 ns. The wake-up budget allows the bias 250 ns and the OTA and CMFB 100 ns more.

## Cause

During power-down the OTA pulls vcmref to ground, while the CMFB clocks keep running. Each phase 1 therefore charged the refresh capacitors to 0 - vocm instead of vcmref - vocm, and each phase 2 passed that wrong charge to the sense capacitors. At release the switched-capacitor loop had to undo about 0.6 V of error, and with the refresh capacitor at half the sense capacitor the error fell only by a third per clock cycle.

## Fix

The sense capacitors were cut to 50 fF and the refresh capacitors raised to 100 fF, so the error falls by 3x per cycle. The total CMFB load on each output stays at 150 fF in phase 2. The output common mode now settles 281 ns after release at the typical corner, 232 ns at the fast corner and 348 ns at the slow corner. The common-mode loop keeps about 64 degrees of phase margin at the typical corner.

## Open point

At slow_cold the bias current is 5.6 uA, and the output common mode needs 643 ns after release. This is over the wake-up budget.

If `phase_gen` stops the CMFB clocks during power-down, the sense capacitors keep their charge and the recovery is shorter.
