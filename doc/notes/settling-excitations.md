# Settling over the stage's excitations

The settling bench used to take one step, +Vref/2 with code 0, which gives a +Vref residue. A conversion also makes residues of ±Vref/2 from ±Vref/4 with a ±1 code, ±Vref from zero with a ±1 code, and the calibration point cycles. The bench now runs seven excitations in one deck, each named by its residue and none beyond ±Vref. Bank A tracks or holds in one 50 ns cycle and amplifies in the next, whose phase 2 is stretched to 125 ns so that the final value is read 115 ns in. `error_mv` stays the full-scale step, and `worst_error_mv` is the largest error of the seven.

| excitation | input, code | residue |
|---|---|---|
| 1 | +Vref/2, 0 | +Vref |
| 2 | +Vref/4, +1 | −Vref/2 |
| 3 | −Vref/4, −1 | +Vref/2 |
| 4 | 0, +1 | −Vref |
| 5 | 0, −1 | +Vref |
| 6 | point b, held −Vref/2 on C1, 0 | −α·Vref |
| 7 | point f, held +Vref/2 on C1, 0 | +α·Vref |

## First run

Schematic, Cc 0.86 pF, with the point-cycle load (`signoff sim` of settling, one run per corner). Signed error at 24 ns in mV.

| excitation | typ | slow_cold |
|---|---|---|
| 1 | +0.049 | +0.257 |
| 2 | +0.016 | +0.901 |
| 3 | +0.001 | −0.774 |
| 4 | −0.012 | −0.075 |
| 5 | +0.001 | +0.255 |
| 6 | −0.020 | −0.030 |
| 7 | +0.019 | +0.026 |

The ±Vref/2 excitations miss 0.4 mV at slow_cold.

## With Cc at 1.43 pF

The design then took Cc = 1.43 pF (`core-extracted-loop.md`). The same bench, one `signoff sim` per corner, schematic and extracted core (capacitance only), signed error at 24 ns in mV:

| excitation | schematic slow | schematic slow_cold | extracted typ | extracted slow | extracted slow_cold | extracted fast |
|---|---|---|---|---|---|---|
| 1 | +0.028 | −0.077 | +0.007 | +0.365 | +0.832 | −0.006 |
| 2 | +0.128 | +0.140 | −0.028 | −0.123 | −0.748 | +0.003 |
| 3 | −0.098 | −0.312 | −0.076 | −0.172 | −0.397 | −0.081 |
| 4 | +0.180 | +0.513 | −0.040 | −0.062 | −0.063 | −0.021 |
| 5 | −0.214 | −0.687 | −0.052 | −0.077 | −0.510 | −0.089 |
| 6 | +0.430 | +1.277 | −0.031 | +0.183 | +0.454 | −0.021 |
| 7 | −0.434 | −1.274 | −0.067 | −0.321 | −0.854 | −0.034 |

The larger Cc settles the conversion excitations better on the schematic but the point cycles worse: points b and f miss at slow (0.43 mV) and slow_cold (1.28 mV), where the deck takes point b straight after a +Vref residue and point f straight after point b, so each held level swings by 600 mV. In a copy that takes point f after point f the point cycle settled within 0.02 mV at slow_cold (`point-cycle-load.md`), so the error grows with the held level's swing from the previous cycle. This is the memory of the previous cycle seen in settling, and the larger Cc holds more of it. On the extracted core the worst is 0.854 mV at slow_cold (point f) and 0.365 mV at slow (the full-scale step).

## What the saved nodes show

A copy of the deck at slow_cold saved the outputs, the pins, the summing nodes, the CMFB control and vcm. For excitation 2 the residue error crosses zero at 16 ns, rises to +0.90 mV at 24 ns and falls back through +0.11 mV at 32 ns, and excitation 3 is its mirror (−0.81 mV at 22 ns). Excitation 1 has passed the same hump by 24 ns (+0.73 mV at 20 ns, −0.14 mV at 32 ns). So each residue carries a slow ring of about 30 ns period and a millivolt or so of amplitude, and the 24 ns sample falls on a different phase of it for each excitation.

The ring is not the reference: v(refp) − v(refn) dips by 0.2 mV when the DAC switches close and is back within 10 µV by 12 ns. Neither does it follow the output common mode: that swings by 40 mV in excitation 1 and by less than 8 mV in excitation 2, where the error is largest. The summing-node difference moves by ±0.17 mV over the same 20 to 30 ns, so the ring is a slow mode of the differential loop itself, in the OTA's output stage or its compensation path, with a period close to the common-mode loop's. It is not closed here. The OTA rework that sets both loops' crossovers on the drawn core is where it must be found, and the row of the project's own on `worst_error_mv` stays on the pending list until then.
