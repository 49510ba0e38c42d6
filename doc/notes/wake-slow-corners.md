# First conversion after power-down at the slow corners

The wake bench powers the circuit up from zero with `pd` asserted, releases `pd` at 310 ns and converts a steady input at 0.37 Vref (ideal code 701.4). The first sampling edge falls 415 ns after release at every corner, as the wake count intends. At typ and fast the first code is within 1 LSB of the settled code 702. At slow it reads 706 and at slow_cold 613, so the figure becomes the second conversion, 915 ns after release.

| corner | first code | settled code | valid_ns |
|---|---|---|---|
| typ | 701 | 702 | 415.1 |
| slow | 706 | 702 | 915.3 |
| slow_cold | 613 | 702 | 915.3 |
| fast | 702 | 702 | 415.0 |

The figures are from the `signoff run` of the configuration on the schematic, with `phase_gen` holding phase 2 high and phase 1 low in power-down. Before that hold (the CMFB clocked through power-down), slow gave 415.3 ns and slow_cold 915.3 ns in `signoff sim`.

## Cause

The bench starts from power-up, so the CMFB refresh capacitors never held a working charge before the release. The common mode then settles over the first switched-capacitor cycles, and at the slow corners the halved bias current also leaves the first residues short of settling (the settling row misses there as well). In the use that the row describes, the stage was converting before it slept, and the phase hold keeps the working charge on the refresh capacitors.

## Open

The wake bench should run a short burst before the sleep so that it measures the case the product meets, and the slow-corner settling must be closed first (see the note on settling at the slow corners). The row stays on the pending list with the figures above.

## With the OTA compensated into its fold nodes

The wake bench now ends 55 cycles after release, three conversions, and its clock comes through 50 Ω. In `signoff sim` of it at every corner on the schematic (and the same in the clean-clone `.ci/run`), typ, slow and fast give 415.1, 415.3 and 415.0 ns, and slow_cold gives 1415.3 ns: its three codes read 698, 700 and 708, so only the third is within 1 LSB of the last. The residue settling row is met at slow_cold now (0.347 mV), so the settling named above is no longer the cause. What is left is the bench's ideal words: at 0.37 Vref the first residue lies a few millivolts from the −Vref/4 threshold, and a decision that flips between conversions moves an uncalibrated code by several LSB. Not fixed; wake_time stays on the pending list at slow_cold.
