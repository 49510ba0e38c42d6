# Comparator kickback on the signal gates

## What failed

In the first cut of the sub-ADC the thresholds vtp and vtn went straight from the ladder to the threshold gates, and the residue reached the signal gates through the input mux alone. In comp_offset at the typical corner the upper comparator gave hi = 0 for a residue of +150 mV, so the bracket check failed and no offset figure was printed.

## Cause

When the strobe rises, the tail node falls from about 0.66 V to ground and pulls every input gate down through its gate-source capacitance. The signal gates sit behind the mux resistance and dropped by 125 mV to 190 mV, while the threshold gates sit on 2.7 pF of ladder decoupling and hardly moved. The input pair then ran at a much lower common mode than the threshold pair, so the threshold pair won even against twice the threshold.

## Fix

The threshold taps now reach the comparators through a threshold mux, a copy of the input mux with both inputs on the tap, and each of the four gate nets carries a local 216 fF hold capacitor. The kick is then the same on all four gates (24 mV on each at the typical corner) and cancels at the flip point. The bracket check passed and the upper comparator flipped at 69.2 mV. The remaining error came from the output latch and is described in Comparator output latch hysteresis.
