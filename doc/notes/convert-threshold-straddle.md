# Codes at the first decision's thresholds

## What failed

A convert run at typ held two inputs 0.2 mV apart across the -Vref/4 threshold of the first decision (-75.1 mV and -74.9 mV differential). They gave codes 382 and 384, so code 383 was missing and the error was 1.83 LSB against the 2 LSB row. The bench's own levels gave 0.60 LSB in the same run, and the same pair at +Vref/4 stayed within 0.2 LSB. The convert benches had no level within 10 mV of either threshold, so a wrong DAC step word of the first stage could hide there.

## What was run

Every run is the whole circuit on the schematic at typ (tt, 1.2 V, 27 C), fast speed, one thread, from a deck of the convert bench shortened outside the project. The logic was a copy of `flowcal_logic` built with prints of each calibration residue, each committed word and the decisions of every conversion, so the first-stage residue of a conversion can be rebuilt offline with any set of words.

| run | logic | levels after calibration | what it gave |
|---|---|---|---|
| A | one pass, as in the convert benches | -75.1, -74.9, +74.9, +75.1 mV | the words and four codes |
| B | as A, with one uncounted calibration conversion ahead of the pass | as A | words from the same circuit 650 ns later (stopped after bank A) |
| C | ideal words, no calibration | -76, -74, +74, +76, -75.3, -75.15, +75.15, +75.3 mV | decisions for offline rebuilding |
| D | as C | -75.2 mV (stopped after one conversion) | one decision set |
| E | as A, input at -0.95 Vref through the calibration as in the convert bench | none | words (stopped after the pass) |

## Findings

The first decision's thresholds at typ lie between 75.10 and 75.15 mV on both sides. The first decision was 0 at -75.1 mV (three conversions in runs A and C) and -1 at -75.15 mV, -75.2 mV and beyond. It was 0 at +75.1 mV and +1 at +75.15 mV. A pair at ±(75.0 ± 0.1) mV therefore lies on one side of the threshold in these runs, and its outer level is within 0.05 mV of it, so a small change of the deck can move that level to either side.

The calibration of run A gave the following words (in units of Vref).

| bank | K1 | K2 | G | alpha |
|---|---|---|---|---|
| A | 1.000488 | 1.001221 | 2.000366 | 0.999512 |
| B | 1.002316 | 1.001831 | 2.003414 | 1.001343 |

The redundant combinations of the seven points (a − b − c + d, f − g − d + e and b + f − 2d, each zero for a linear stage) stayed within 0.0017 for both banks. Run B, which started the same pass one conversion later, gave K1 = 1.001953 for bank A. One point (c) moved by 0.0020 (0.6 mV), while K2 was unchanged. The first calibration conversion after release differed from its repeat by 0.001 on point a, which moves K1 by 0.0005. Run E, with the input of the convert bench through the calibration, gave the same residues and words for bank A as run A to the last bit. For bank B one point (c) moved by 0.0020 again, and the words became K1 = 1.003052, K2 = 1.002075 and G = 2.004639. So the words of a one-pass, one-conversion calibration scatter by about 0.0015, which moves the codes of one first-stage branch by about 0.4 LSB. Rebuilt with the words of run E, the levels of the table below move by 0.1 LSB at most and the steps stay below 0.1 LSB.

Rebuilt with the words of run A, the decisions of runs A, C and D give these value errors before the output rounding.

| input (mV) | first decision | value error (LSB) |
|---|---|---|
| -76.0 | -1 | -0.37 |
| -75.3 | -1 | -0.57 |
| -75.2 | -1 | -0.24 |
| -75.15 | -1 | -0.33 |
| -75.1 | 0 | -0.38 |
| -74.9 | 0 | -0.23 |
| -74.0 | 0 | -0.27 |
| +74.0 | 0 | +0.70 |
| +74.9 | 0 | +0.17 |
| +75.1 | 0 | +0.32 |
| +75.15 | +1 | +0.45 |
| +76.0 | +1 | +0.49 |

The step across each threshold is therefore 0.2 LSB or less with these words, and the DAC step that the conversions take (the first-stage residue less G times the input) is 0.9983 to 0.9995 on the -1 side, against the K1 word of 1.000488. The codes of run A were 383, 384, 640 and 640 (0.83 LSB at most, from the rounding of the -0.38 LSB value).

## Cause

The 1.83 LSB was not reproduced on this design. Code 382 at -75.1 mV needs a value error of -1.33 LSB or more. On the -1 side that needs a K1 word of bank A about 0.005 above the step that the conversion takes, and on the 0 side a similar error in the words of bank B. Neither run A nor run B came within a third of that. A wrong K1 word of bank A would also move the other levels of the same branch (-0.95, -0.667 and -0.433 Vref in the old bench), unless a gain error of the same bank cancelled it there, while that run gave 0.60 LSB on them. The runs here show no error local to the threshold down to 0.05 mV from it.

What the runs do show is how the words of a transistor run are made. Each point is one conversion, so a difference of 0.6 mV in one calibration residue between two runs of the same circuit moved K1 by 0.0015. Any change of the deck that makes the simulated residues less exact (a looser tolerance or time step, or a different clock edge) enters the words directly and shows first at the levels whose reconstruction uses one bank's K1 or K2 with the residue near ±Vref/2.

## Fix

The benches now hold pairs that straddle the thresholds as they sit at typ. The convert bench keeps its full-scale ends and holds one pair 0.2 mV apart across each threshold (±75.025 and ±75.225 mV), so one level of each pair takes the first stage's DAC step and the other does not. The convert_corners bench keeps its ends and holds the outer level of each pair (±75.225 mV), because it has four conversion slots after the calibration and no more without a longer run. `scripts/codes.py` takes these levels unchanged: each level settles about 240 ns before its sampling edge, ahead of the window that the script reads, and a test checks that a two-code step between such a pair is reported.

## Open

The thresholds at slow, slow_cold and fast are not measured, so the corner levels may fall on the inner side there. The logic is unchanged because no cause was found in it. A deck with other simulator settings should be checked against the words of run A before its codes at the thresholds are read.

## The four-level run at the corners

With the outer level of each pair in convert_corners (±75.22 mV), `signoff sim` of it at each corner on the schematic (the clean-clone `.ci/run` gave the same) gave 0.616, 0.696 and 1.304 LSB at typ, slow and fast, and 5.384 LSB at slow_cold: +5.38 LSB at −75.22 mV and −3.38 LSB at +75.22 mV, against −0.30 and +1.30 LSB at the full-scale ends. So at slow_cold the calibration words do not join the two sides of each first-decision threshold. The words of that run were not printed and the cause is not traced; the function row stays on the pending list at slow_cold.
