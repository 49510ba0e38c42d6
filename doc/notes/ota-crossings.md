# OTA gain and phase margin at the crossed corners

The OTA with the 36/1.6 µm output NMOS, Cc = 1.05 pF and 450 Ω in series (attempt 8p of the note Residue settling at the slow corners, three attempts) missed the gain row at X2 (fast process, 1.08 V, 85 C: 60.1 / 61.0 dB at fast / low-power speed against 66) and the phase margin at X2 (57.4 / 59.6 degrees) and X4 (typical process, 1.32 V, 85 C: 58.2 degrees at fast speed). The crossings are defined in `benches/crossed/crossed.toml`, which repeats the four locked corners. Every figure below is from `signoff sim benches/crossed/crossed.toml BENCH` on the schematic, or from ngspice runs by hand of the decks that it wrote with one device of the OTA netlist changed, as stated.

## Cause

Operating-point tables of the ota_gain deck (op after the common-mode balance, vds against the kit's vdsat of every device) at the eight corners and both speeds:

| corner, speed | xp (V) | fp (V) | vcas (V) | sink MLP vds − vdsat (V) | cascode MCAP vds − vdsat (V) |
|---|---|---|---|---|---|
| X2, fast | 0.351 | 0.246 | 0.556 | +0.025 | **−0.062** (gds 555 µS) |
| X2, low power | 0.236 | 0.142 | 0.357 | **−0.022** | **−0.047** |
| X4, fast | 0.409 | 0.269 | 0.630 | +0.039 | **−0.026** |
| slow, low power | 0.295 | 0.130 | 0.417 | **−0.025** | +0.030 |
| typ, fast | 0.392 | 0.200 | 0.562 | +0.019 | +0.057 |
| slow_cold, fast | 0.410 | 0.126 | 0.532 | 0.000 | +0.186 |

The first-stage output xp sits at the output NMOS's gate-source voltage. At X2, fast speed, that is 0.351 V, while the fold sink and its cascode together need 0.221 + 0.166 = 0.387 V to stay saturated, so no cascode bias can keep both saturated. A run of the gain deck with vcas forced by a source (MRK replaced) confirmed it: the best vcas at X2 (0.52 V) gives 62.0 dB, against 60.1 dB with the diode. The diode MRK (0.8/1.2 µm) also falls by 165 mV from fast to low-power speed at typ, where xp falls by 111 mV, so at low power the fold node sits low and the sinks are in triode (slow and X2).

## Attempts

Gain in dB, phase margin in degrees (least over the two speeds unless a speed is named), settling error in mV at 24 ns (fast speed). Runs by hand of the `signoff sim` decks with the OTA netlist edited, unless marked (signoff).

| attempt | change from 8p | gain X2 fast / low power | gain slow, low power | phase margin X4 fast | settling slow_cold |
|---|---|---|---|---|---|
| 9a | vcas from an ideal source, best of a sweep (X2: 0.50 to 0.60 V; slow: 0.38 to 0.46 V) | 62.0 / not run | 70.3 | not run | not run |
| 9b | output NMOS 24/2.4 µm (same gate area, W/L 10) | 68.3 / – | 68.3 | 50.0 | not run |
| 9c | output NMOS 24/1.6 µm (with vcas forced, best: 66.4 at X2 fast, 65.4 at X2 low power, 71.7 at slow low power) | 66.2 / 65.3 | 67.3 | 61.4 | 0.503 |
| 9d | output NMOS 18/1.6 µm | 67.7 / 67.1 | 67.6 | 62.9 | 0.577 |
| 9e | 9c, Cc 0.94 pF | – | – | 56.5 | 0.220 |
| 9f | 9c, Cc 0.975 pF, 540 Ω | – | – | 59.1 | 0.364 |
| 9g | 9d, Cc 0.975 pF, 540 Ω | – | – | 60.6 | 0.437 |
| 9h | output NMOS 12/1.2 µm | 67.2 / 67.3 | 67.3 | 69.5 | 0.847 |
| 9i | 9h, Cc 0.86 pF | 67.2 / 67.3 | 67.3 | 61.3 | 0.385 |
| 9j | 9h, Cc 0.79 pF / 0.73 pF | – | – | 54.3 / 47.2 | 0.239 / 0.242 |
| 9k | 9i, 540 Ω / 640 Ω; Cc 0.79 pF with 640 Ω | – | – | 62.4 / 63.5 / 59.7 | 0.422 / 0.470 / 0.349 |
| 9l | 9i, cascode bias diode MRK 0.4/0.5 µm | 67.1 / 68.3 | 71.1 | 61.3 | – |
| 9m | 9l with the output NMOS at 15/1.2 µm (signoff) | 67.1 / 67.3 | 71.0 | 61.2 | 0.382 |
| 9n | 9m with the common-mode mirror MC2, MC3P, MC3N at L = 0.4 µm (taken, signoff) | 67.1 / 67.3 | 71.0 | 61.2 | 0.352 |

- A longer output NMOS (9b) gives the most gain, but its lower transition frequency costs 8 to 11 degrees at every corner.
- A narrower output NMOS at the same or a shorter length raises xp (its gate-source voltage) by 50 to 90 mV at X2 and takes gate capacitance off xp, the node whose load sets the phase margin (note OTA and CMFB layout: checks that failed on the way, section Loop and settling of the extracted reworked OTA and core). The margin gained pays for a smaller Cc.
- The phase margin at X4 and the settling at slow_cold pull against each other with every knob tried (Cc, the series resistor, the output NMOS): the settling at slow_cold worsens as the margin at X4 rises, because at slow_cold the loop is overdamped (66 to 72 degrees) and the error at 24 ns is the tail of a loop that crosses at 55 to 67 MHz. 9h/9i moved that front by about 1.5 degrees against 8p: 61.3 degrees with 0.385 mV, where 8p gave 58.2 with 0.347 mV.
- The short cascode bias diode (9l) has the higher threshold of a short device and so a lower overdrive at the same voltage: vcas now falls with the current in low power about as far as xp does (slow, low power: fp 0.163 V, sinks +0.009 V; X2, low power: fp 0.154 V, sink −0.009 V and cascode −0.002 V, against −0.022 and −0.047 V before). At fast speed vcas is within 5 mV of the old diode's at X2.
- With the 12/1.2 µm output NMOS, xp rose to 0.552 V at X1 (slow process, 85 C, 1.08 V), which left the top sources and the PMOS cascode within 11 to 17 mV of saturation and the gain at 65.6 dB. 15/1.2 µm (9m) takes xp back to about 0.53 V there: 67.1 dB.

A cascode bias derived from a replica of the output NMOS, as first proposed, was not built: a replica diode gives vcas ≈ xp + vgs of a second device, and the wanted difference (0.14 to 0.19 V over the corners, from the forced-vcas runs) is below any NMOS threshold in this process with the body at vss, so the second device would have to run deep in weak inversion at several hundred µm of width.

9m met every OTA row at the eight corners except cmfb_loop at X1, fast speed: 43.97 degrees against 45 (47.0 with 8p). The smaller Cc lets the common-mode loop cross higher (46.6 MHz). Cc at 0.90 / 0.94 pF gave 45.2 / 46.4 degrees there, but the settling at slow_cold rose to 0.44 mV at 0.90 pF; a narrower common-mode input MC1 (6 µm with its replica MRC) gave 44.2 degrees. MC2 and MC3P/MC3N at L = 0.4 µm with W/L kept (9n) move the pole of the common-mode mirror up: 48.3 degrees at X1, and the settling at slow_cold fell to 0.352 mV.

## Operating point at X2, fast speed, after 9m

xp 0.437 V, fp 0.254 V, vcas 0.555 V; the sink MLP has vds 0.254 V against 0.221 V (+0.032 V, gds 129 µS) and the cascode MCAP 0.184 V against 0.162 V (+0.021 V, gds 177 µS against 555 µS before). The top source MC4P keeps +0.050 V and the PMOS cascode MKP +0.092 V.

## Result (9n, schematic)

`signoff sim benches/crossed/crossed.toml ota_gain ota_loop cmfb_loop settling -j 3` (schematic; one run, 8 corners, both speeds), fast / low-power speed:

| figure | typ | slow | slow_cold | fast | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| ota_gain least gain (dB, row ≥ 66) | 73.0 / 73.7 | 69.3 / 71.0 | 75.2 / 78.4 | 75.6 / 76.5 | 67.0 / 71.1 | 67.1 / 67.3 | 75.8 / 76.4 | 71.2 / 71.3 |
| ota_loop phase margin (deg, row ≥ 60) | 66.4 / 65.0 | 68.4 / 66.7 | 66.2 / 73.2 | 64.0 / 63.6 | 63.4 / 62.4 | 61.8 / 61.2 | 70.0 / 68.9 | 61.2 / 61.5 |
| ota_loop unity-gain frequency (MHz) | 90.6 / 38.7 | 66.2 / 27.0 | 66.4 / 24.8 | 127.4 / 56.4 | 85.6 / 36.5 | 88.8 / 39.5 | 104.4 / 44.3 | 99.8 / 42.7 |
| cmfb_loop phase margin (deg, row ≥ 45) | 56.6 / 57.0 | 56.9 / 60.0 | 62.2 / 66.3 | 55.4 / 55.2 | 48.3 / 54.1 | 50.9 / 55.2 | 61.9 / 61.4 | 55.6 / 56.6 |
| settling error at 24 ns, fast speed (mV, row ≤ 0.4) | 0.077 | 0.061 | 0.352 | 0.007 | 0.036 | 0.068 | 0.009 | 0.058 |

Every row is met at every corner. The gain keeps 3.3 dB or more above the row at the locked corners and 1.0 dB at the crossings; the OTA phase margin keeps 1.2 degrees at X2 and X4, short of the 62 degrees aimed at; the settling at slow_cold keeps 0.05 mV, short of the 0.3 mV aimed at.

## Drawn OTA

The placement table needed no change: the output NMOS is placed with all its fingers in one unit, so 5 fingers in place of 12 only shortened its units in the CASN row, and the compensation capacitors' row got lower. `make netlist layout` and `signoff run layout/leaves.toml --only drc,lvs` passed (OTA 25675 µm²). In `signoff extract layout/leaves.toml ota`, xp and xn carry 94.4 and 101.0 fF of wiring (106.4 and 114.0 fF with the 36 µm output NMOS), fp and fn 144.0 and 137.2 fF, outp and outn 64.3 and 69.5 fF.

ota_loop at fast speed on the extraction (a scratch copy of the project in which the OTA's netlist is the extracted one, same ports; `signoff sim benches/crossed/crossed.toml ota_loop --at fast=1`), against the schematic: typ 60.2 (66.4), slow 63.0 (68.4), fast 57.2 (64.0) degrees. At slow_cold the deck's operating-point search ended with the outputs' common mode at 0.93 V instead of 0.6 V, so its 57.8 degrees is no figure; the 9m drawing (before the common-mode mirror change, which moved no schematic margin by more than 0.2 degree) gave 62.4 degrees there (66.3) with the common mode at 0.61 V. The drawn wiring still costs 4 to 7 degrees, and the fast corner misses 60 degrees, as the earlier drawings did: the margin has to come from shorter xp and xn wiring, or from a compensation sized with the extracted loads.

## Planted fault

`tests/faults/ota_miller_quarter.patch` now takes CCP and CCN from 24 to 12 µm square. The OTA's layout reads its sizes from the schematic's netlist, so the patch changes the drawing too once `make layout` runs after `make netlist`: on a patched copy the OTA shrank from 203.4 to 191.4 µm in height and LVS of `layout/leaves.toml` still matched. On a patched copy, `signoff sim signoff/flowcal_adc.toml ota_loop --corner typ` gave 31.8 / 26.3 degrees at fast / low-power speed (unity-gain frequency 150 / 66 MHz), so the row fails.
