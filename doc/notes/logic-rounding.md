# Output rounding at the bottom code

## What failed

The over-range case of the logic testbench drove vin to -0.33 V on an ideal stage and read code 1, where the clamp should give code 0.

## Cause

Every decision of a saturated negative input is -1, and the reconstruction then returns -Vref·(1 - 2^-10). That value lies exactly half an LSB above the bottom of the range, so rounding half up gives code 1, and code 0 was never produced by an ideal stage. With ideal words half of the reconstructed values are exact ties, because the last decision resolves Vref/1024.

## Fix

The output code is rounded half to even. The saturated negative pattern now gives code 0 and the saturated positive pattern gives 1024, which the clamp holds at 1023. With calibrated, non-ideal words the saturated value no longer sits on a tie, so the testbench accepts codes within 1 LSB of the clamped ideal for over-range inputs and checks that the output never wraps.
