# OTA settling at the slow corners

## What failed

The settling bench gave 17.9 mV at slow, with the residue overshooting its final value at the 24 ns point, and no value at slow_cold because the operating point did not converge.

## Cause

The overshoot came from the bench start, not from the loop. The deck took its operating point with the clock stopped, where the summing nodes and every CMFB capacitor float. ngspice settled on a latched state with both outputs at vdd, and only one and a half clock cycles ran before the step. The output common mode was still at 0.80 V when the amplifying phase began and moved by 0.15 V during it, so the class-AB output ran into the PMOS triode region at 1.08 V.

Once the stage started from power-down and ran its idle cycles first, slow gave 2.7 mV. What remained was bandwidth and slewing. The loop crossed at 35 MHz (a closed-loop time constant of 4.5 ns) and the residue left slewing about 6 mV away from its final value 17 ns into the phase.

At slow_cold the bias current is 5.6 uA, half of its typical value, so the tail and output currents are halved as well. The 300 mV step slews for about 20 ns and overshoots by 20%.

## Fix

- The testbench powers up from zero with `pd` asserted, releases `pd` at 30 ns and runs seven idle clock cycles before the step. It starts the transient with `uic` because the whole-circuit operating point does not converge at slow_cold with the sub-ADC in place, even with `pd` asserted.
- In power-down the OTA pulls `ctrl` to vss (MS15) as well as the outputs and `vcmref`, so the CMFB sense capacitors hold a defined charge.
- Cc was cut from 1.5 pF to 1.0 pF. With that change the loop crosses at 48 MHz at slow and 64 MHz at typ with 70 degrees or more of phase margin. The plan's noise line gives 57.6 dB of SNDR at 1 pF against 57.8 dB at 1.5 pF.

| corner | error_mv before | error_mv now |
|---|---|---|
| typ | 0.050 | 0.116 |
| slow | 17.9 | 0.918 |
| slow_cold | no value | 30.1 |
| fast | 0.058 | 0.005 |

The row (0.4 mV) is still missed at slow and slow_cold. The remaining error comes from slewing, which is set by the bias current. At slow_cold that current is half its typical value, and the typical-corner power leaves no room to raise it at every corner.
