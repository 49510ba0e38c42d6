# Settling and phase margin of the extracted core

## What failed

In the clean-clone run of commit 04fdcd6 the drawn core's configuration (`signoff/mdac_core.toml`, capacitance-only extraction) gave an OTA phase margin of 54.4 / 54.6, 57.4 / 56.5, 64.3 / 63.1 and 52.3 / 53.3 degrees (typ, slow, slow_cold, fast; fast / low-power speed) against 60, and a residue settling error of 0.228, 1.140, 1.959 and 0.064 mV against 0.4. The schematic gave 61.1 to 73.2 degrees and 0.008 to 0.259 mV with Cc = 0.86 pF.

## Where the phase went

Copies of the core_ota_loop deck that `signoff sim signoff/mdac_core.toml core_ota_loop --corner typ` wrote (fast speed), run by hand on one thread with the wiring capacitors of a group of nets set to zero in the extracted netlist (coupling capacitors to any other net included):

| wiring removed | phase margin (deg) | unity gain (MHz) |
|---|---|---|
| none (extracted as drawn) | 54.35 | 83.1 |
| every wiring capacitor | 62.95 | 96.8 |
| first-stage outputs xp, xn (106 and 114 fF) | 58.85 | 87.6 |
| fold nodes fp, fn (148 and 140 fF) | 55.87 | 83.0 |
| OTA bias nets (vbn, vcas, vcasp, vbc, tail, cmd and others) | 55.96 | 85.4 |
| class-AB gates and output-side nets (tp, tn, gcp, gcn, rcp, rcn) | 55.46 | 84.9 |
| core outputs | 54.83 | 83.4 |
| summing nodes | 53.58 | 86.5 |

With every wiring capacitor removed the extracted loop gives the schematic's 62.9 degrees, so the devices are drawn as the schematic has them and the loss is the wiring. No single net holds it: the first-stage outputs take about half (4.5 degrees), and the rest is spread over the fold nodes, the bias nets and the output stage. The largest single couplings on xp are to its fold node fp (16.4 fF, which bypasses the cascode), to vss (16.1 fF), to the OTA's output (14.0 fF, kept beside it on purpose, see the OTA layout note) and to vbn (11.8 fF).

## Attempts

Every figure below is from copies of the `signoff sim` decks of the drawn core's configuration, run by hand, with the compensation capacitors CCP and CCN (and, where named, another device) changed in the extracted netlist, or from copies of the models configuration's decks with the same change in the schematic netlist. Settling is the error at 24 ns, fast speed; the signed figure is v24 - vfinal.

### 1. Compensation capacitor

| Cc (pF, square side) | extracted PM typ / fast (deg) | extracted settling slow / slow_cold (mV) | schematic settling slow_cold, signed (mV) | schematic PM fast (deg) |
|---|---|---|---|---|
| 0.86 (24 µm, as drawn) | 54.4 / 52.3 | 1.140 / 1.959 | +0.259 | 61.1 |
| 1.01 (26 µm) | 61.0 / 59.8 | – / 1.486 | – | – |
| 1.09 (27 µm) | – / 63.4 | 0.536 / 1.350 | +0.368 | 73.0 |
| 1.17 (28 µm) | 67.2 / 66.8 | 0.478 / 1.245 | +0.353 | 76.3 |
| 1.34 (30 µm) | – | 0.423 / 1.011 | +0.154 | 81.9 |
| 1.43 (31 µm) | – | 0.359 / 0.818 | −0.076 | – |
| 1.53 (32 µm) | – | 0.229 / 0.537 | −0.416 | – |

A larger Cc lowers the crossover and raises the margin at every corner. The extracted step at slow and slow_cold overshoots less, and its error at 24 ns falls with Cc. The schematic step at slow_cold moves the other way: its error changes sign between 30 and 31 µm and misses the row again at 32 µm, where the step is no longer complete at 24 ns. 31 µm (1.43 pF) was the value tried in the whole circuit: it meets the phase margin on the extracted core and the settling at slow on it, and keeps the schematic at slow_cold within 0.08 mV. The settling on the extracted core at slow_cold stays above the row (0.818 mV in the hand-run copy, 0.825 mV in `signoff run`). The section Result below gives why it was not kept.

### 2. Series resistor with Cc

With Cc = 1.09 pF, the series resistor RCP/RCN at 260 Ω (2 µm) or 65 Ω (0.5 µm) instead of 450 Ω: extracted settling at slow_cold 1.347 / 1.285 mV (1.350 with 450 Ω), and the extracted phase margin at fast, fast speed, 60.8 / 57.5 degrees (63.4 with 450 Ω). A longer resistor (640 Ω, 900 Ω, 1.3 kΩ with Cc = 0.86 pF) gave 55.8 / 56.6 / 54.4 degrees at typ: the zero then falls below the crossover and moves it up. The resistor stays at 450 Ω.

### 3. Class-AB gate resistor

With Cc = 1.09 pF, the class-AB gate's DC path RHP/RHN (rhigh 0.5 µm wide, 50 µm long, about 150 kΩ, 45 ns with the coupling capacitor) at 5, 12 and 200 µm: extracted settling at slow_cold 3.21, 1.70 and 1.71 mV (1.35 at 50 µm); phase margin at fast 64.8 / 64.0 / 63.1 degrees. The resistor stays at 50 µm.

## What the extracted step does at slow_cold

Inner nodes saved in a copy of the extracted settling deck at slow_cold (Cc = 1.09 pF): the first-stage output xp falls to 0.19 V and slews for about 6 ns, the residue then overshoots its final value by 19 mV at 10 to 12 ns, and from 16 to 24 ns it sits 1.0 to 1.6 mV above it before it decays by 30 ns. Over the same 16 to 24 ns the output common mode falls from 0.634 to 0.605 V (final 0.611 V), the summing-node common mode from 0.278 to 0.264 V, the CMFB control from 0.423 to 0.406 V, and the class-AB gate of the rising side (gcp) from 22 to 13 mV above its final level while the other side's moves by 7 mV. The tail is the recovery of the common-mode loop and of the class-AB gates after the large-signal overshoot, seen differentially through the asymmetry of the two halves at a 300 mV differential output. With every wiring capacitor removed the same deck gives 0.344 mV; the wiring of the bottom plates alone is worth 0.40 mV of the 1.35, the OTA's internal nets 0.63 mV, the common-mode nets 0.33 mV, the outputs 0.25 mV and the summing nodes nothing measurable. Zeroing the couplings that are not mirrored between the two halves (ota_outn to the common-mode mirror node cmd 12.1 fF, ota_outp to the class-AB gate gcp 15.8 fF, the summing nodes to the tail, vbc, vcasp and ibias) gave 1.18 mV.

## Result: 1.43 pF tried in the whole circuit and not kept

With Cc = 1.43 pF in the schematic and the layout (the layout reads its sizes from the schematic's netlist), the runs of that design gave:

- `signoff sim signoff/flowcal_adc.toml ota_gain ota_loop cmfb_loop settling` (schematic, four corners): gain unchanged (69.3 dB least), phase margin 79.4 to 86.6 degrees, CMFB phase margin 70.3 to 79.1, settling 0.019 / 0.027 / 0.076 / 0.010 mV.
- `signoff sim benches/crossed/crossed.toml ota_loop cmfb_loop settling` (schematic, the four crossings): phase margin 75.9 degrees least, CMFB 60.7 least, settling 0.070 mV most; every row met.
- `signoff run signoff/mdac_core.toml -j 2` (extracted core): DRC clean, LVS matched, fault caught; gain 69.3 dB least; phase margin 73.4 to 79.7 degrees (met); settling 0.007 / 0.365 / 0.825 / 0.006 mV (missed at slow_cold only).
- The planted Miller fault (a quarter of the area, 0.36 pF) gave 31.0 / 29.9 degrees at typ (`signoff sim` of ota_loop on a patched copy).
- `signoff sim signoff/flowcal_adc.toml convert_corners` (whole circuit, schematic): fast 1.304 LSB (met, as with 0.86 pF), but slow_cold 2.304 LSB against the row's 2 (1.616 with 0.86 pF). The codes at slow_cold were 32, 383, 641 and 992 against 34.30, 383.62, 640.38 and 989.70: a gain error of about +0.48 % after calibration, the same at the ±75 mV and the ±280 mV levels, where 0.86 pF gave one code less at the ends.

The four-level row is a locked row that 0.86 pF meets, so 1.43 pF was not kept, and the design stays at 0.86 pF with the extracted phase margin and settling rows on the pending list. The whole-circuit gain error at slow_cold with the slower loop (ota_loop unity gain at slow_cold, fast speed, 43.9 MHz at 1.43 pF against 68.3 MHz at 0.86 pF in the clean-clone run of 1655f15) was not traced yet: the settling bench's single step settles within 0.08 mV at 24 ns, so the error comes from a step that the bench does not take (the input sampling phase, or the calibration's held points), which is where the next attempt starts. An intermediate value (1.09 pF, which met the phase margin on the extracted core at the fast corner with 63.4 degrees) was not run in the whole circuit.

What is left at slow_cold on the extracted core is the slow-corner bias current (half of typical there; note Residue settling at the slow corners, three attempts) and the common-mode recovery after the large-signal overshoot.

## Result after the pin reference and the point-cycle load: 1.43 pF kept

The 2.304 LSB above was read against the bench's 0.3 V, while the pins sit at 299.308 mV at slow_cold, 0.23% lower, so about half of the +0.48% gain error was the comparison itself. The codes at the ends also moved by one each (33 and 991 against 32 and 992) once the point-cycle load was in; which of the two changes moved them was not run apart. With `scripts/codes.py` taking the ideal codes from the pins and the point-cycle load in the core, `signoff sim signoff/flowcal_adc.toml convert_corners --corner slow_cold` on scratch copies of the tree (schematic, one run per value, 47 to 48 CPU-minutes each) gave:

| Cc | codes at −279.90, −75.22, +75.22, +279.90 mV | ideal | largest error |
|---|---|---|---|
| 0.86 pF (24 µm) | 33, 383, 641, 991 | 33.20, 383.32, 640.68, 990.80 | 0.319 LSB |
| 1.17 pF (28 µm) | 32, 383, 641, 991 | as above | 1.200 LSB |
| 1.43 pF (31 µm) | 33, 383, 641, 991 | as above | 0.319 LSB |

1.43 pF meets the four-level row at slow_cold with the same codes as 0.86 pF, and it met the phase margin on the extracted core with 73.4 degrees least and every OTA and CMFB row at the crossings (above). So the design now takes Cc = 1.43 pF, as the rule for choosing it asks: the value that meets ota_phase_margin extracted at every corner and speed with the function rows met. 1.17 pF lost one code at −279.90 mV; why the middle value does worse than both ends was not traced. The Miller fault's patch now takes 31 µm to 15.5 µm, a quarter of the area again.
