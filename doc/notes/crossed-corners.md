# Crossed corners of the stable blocks

The locked configuration runs four corners, which move process, supply, temperature and the passive devices together. The specification's ranges also allow the crossings below. They were run once each, by hand and outside CI, on the blocks that are not being redesigned: bias_gen, the comparator with the reference ladder, the bootstrapped switch and phase_gen. The OTA, the CMFB and the whole circuit were not run at these corners.

| corner | process | supply (V) | temperature (C) | res, cap |
|---|---|---|---|---|
| X1 | ss | 1.08 | 85 | bcs |
| X2 | ff | 1.08 | 85 | typical (`res_typ`, `cap_typ`) |
| X3 | ff | 1.32 | −40 | wcs |
| X4 | tt | 1.32 | 85 | typical |

You run them with the scratch configuration `benches/crossed/crossed.toml`, which includes no locked limits file and so defines its own corners (`signoff validate` accepts it). It repeats the four locked corners, so every figure below comes from the same configuration and the same netlists:

```
signoff sim benches/crossed/crossed.toml BENCH --corner X1 -j 1
```

Every figure is from the schematic (leaf cells with estimated wire loads), in `signoff sim` runs of commit d807bb6's cells. Nothing here comes from a model or an extracted layout.

## Results

| block, bench, figure | typ | slow | slow_cold | fast | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|
| bias_gen, bias_startup, start-up (ns, row ≤ 300) | 15.6 | 17.9 | 17.4 | 12.1 | 16.2 | 14.3 | 11.3 | 14.0 |
| bias_gen, bias_startup, OTA bias current (µA, window 4 to 20) | 10.72 | 9.63 | 5.64 | 11.50 | 12.13 | 13.04 | 9.88 | 14.28 |
| strongarm and ref_ladder, comp_offset, threshold error without mismatch (mV) | −0.79 | −0.75 | −0.71 | −0.86 | −0.90 | −0.79 | −0.71 | −0.79 |
| strongarm and ref_ladder, comp_offset, mean − 3σ / mean + 3σ of 30 samples (mV, row ±45) | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | −24.4 / +24.1 | −30.1 / +30.5 | −18.4 / +19.0 | −20.7 / +21.3 |
| strongarm, comp_offset, decision time without mismatch (ns) | 0.376 | 0.580 | 0.597 | 0.261 | 0.583 | 0.399 | 0.259 | 0.354 |
| bootstrap_switch, boot_track, tracking error (µV) | 0.18 | 0.12 | 0.12 | 0.14 | 0.11 | 0.70 | 0.14 | 0.18 |
| bootstrap_switch, boot_track, gate boost (V) | 1.119 | 1.015 | 1.015 | 1.218 | 1.001 | 1.002 | 1.235 | 1.230 |
| bootstrap_switch, boot_track, largest gate-oxide voltage (V) | 1.174 | 1.061 | 1.060 | 1.284 | 1.055 | 1.056 | 1.292 | 1.290 |
| bootstrap_switch, boot_track, largest drain-source voltage (V) | 1.280 | 1.249 | 1.315 | 1.348 | 1.235 | 1.174 | 1.349 | 1.350 |
| phase_gen, phase_order, top plates open to strobe (ns) | 0.85 | 1.23 | 0.87 | 0.59 | 1.23 | 1.03 | 0.59 | 0.88 |
| phase_gen, phase_order, ph2 falling to strobe (ns) | 0.08 | 0.13 | 0.01 | 0.04 | 0.13 | 0.12 | 0.04 | 0.14 |
| phase_gen, phase_order, strobe to the loop switches opening (ns) | 0.18 | 0.28 | 0.39 | 0.13 | 0.28 | 0.14 | 0.13 | 0.09 |
| phase_gen, phase_order, comparator decision (ns) | 0.37 | 0.59 | 0.56 | 0.24 | 0.58 | 0.37 | 0.25 | 0.33 |
| phase_gen, phase_order, gap at the rising edge (ns) | 0.59 | 0.90 | 0.76 | 0.40 | 0.90 | 0.67 | 0.40 | 0.56 |
| phase_gen, phase_order, gap at the falling edge (ns) | 0.96 | 1.48 | 1.20 | 0.64 | 1.48 | 1.08 | 0.64 | 0.95 |
| phase_gen, phase_order, top plates open to bottom plates open (ns) | 1.69 | 2.52 | 2.15 | 1.17 | 2.52 | 1.91 | 1.17 | 1.59 |

Every block works at every crossed corner, and every row is met there. No crossed corner needs a row of its own.

- The bias current spans 5.64 µA (slow_cold) to 14.28 µA (X4), 2.5 to 1. The largest currents are at X4 and X2, hot with the typical resistor, and not at the locked fast corner (11.50 µA). The beta multiplier's current rises with temperature at each process (9.63 µA at slow against 5.64 µA at slow_cold) and with a lower resistor (12.13 µA at X1). A bias sized so that slow_cold slews fast enough gives 1.33 times the typical current at X4, which is the corner to check the redesigned OTA's power, gain and output common mode against.
- The comparator spread is largest at X2 (±30.5 mV), wider than at any locked corner (±24.5 mV at slow), and leaves 14.5 mV to the ±45 mV row. X2 is the corner to rerun after any change to the comparator or its input mux.
- The bootstrapped switch tracks within 1 µV everywhere. Its largest drain-source voltage (1.35 V at fast, X3 and X4) is a spike of about 30 ps on MTOP at the rising enable edge, when the boosted gate node dips to −24 mV and the top plate of the boot capacitor rises to 1.329 V through the edge's coupling. The settled stress is within the supply. The kit's reliability limit for sg13_lv devices was not read here (the process specification on this machine is a PDF that could not be converted), so no stress row is proposed.
- phase_gen gives the right DAC code for hi, lo and neither at every corner, and every gap stays positive.

## Open point in phase_gen

On its real loads (two comparators, both banks' switches, the two bootstrapped switches and the CMFB), phase_gen raises the strobe 0.01 to 0.14 ns after ph2 has fallen through vdd/2, at every corner, the locked ones included (the bench prints this as a negative `strobe_to_ph2end_ns`). The note Strobe order in phase_gen measured the opposite order with 30 to 60 fF loads. The switches that close the stage's feedback loop (the flip-around drive `b1out` and the summing drive `sum` of the amplifying bank) open 0.09 ns (X4) to 0.39 ns (slow_cold) after the strobe, while the comparator needs 0.24 to 0.59 ns to resolve in the same runs. So the OTA leaves closed-loop operation while the comparators are still deciding on its output. The hold capacitors behind the input mux filter what the output does in that time, and the whole-circuit runs at typ convert correctly, but the margin is thin at X4. Delaying ph2m by one more long-channel stage, or taking the strobe one stage earlier, would restore the order that the architecture asks for. The whole-circuit benches that include the OTA would show whether it costs threshold accuracy.

## Runs

| bench | what it runs | CPU time per corner |
|---|---|---|
| bias_startup | bias_gen with the OTA and CMFB as load, supply ramp and a pd cycle, 6 µs | 64 to 85 s |
| comp_offset | the sub-ADC with ref_ladder, threshold bisection, nominal | 18 to 20 s |
| comp_offset, 30 samples | the same under mismatch | 416 to 511 s |
| boot_track | both bootstrapped switches into bank A, 1.2 µs | 6 to 7 s |
| phase_order | phase_gen on its real loads, three converting cycles, 296 ns | 121 to 186 s |

`benches/crossed/phase_order.sp` was written for this work. It drives phase_gen with the control word of a conversion (tracking, then banks A, B and A amplifying), feeds an input of +Vref/2 and residues of −Vref/2 and 0, and loads every drive with the cells that it drives in the stage. It prints the order and gaps around the clock edges only when the DAC drives follow the three decisions. The shortest existing deck that exercises phase_gen, `late_word`, runs the whole circuit twice for 510 ns, and its figure follows the OTA's settling, which is being redesigned, so it was not run at the crossings.

## OTA after the rework

The reworked OTA was run once at the crossings with ota_loop and settling, through a copy of the scratch configuration with those two benches and their rows added (`signoff sim`, schematic). Both miss somewhere.

| figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ota_loop phase margin, fast / low power (deg, row ≥ 60) | 61.0 / 71.1 | 64.2 / 68.1 | 70.4 / 70.1 | 59.8 / 67.4 |
| ota_loop crossover, fast speed (MHz) | 150 | 73 | 95 | 79 |
| settling error at 24 ns (mV, row ≤ 0.4) | 0.517 | 0.637 | 0.229 | 0.012 |

X4 (typical process at 1.32 V and 85 C) misses the phase margin by 0.2 degree, and X1 and X2 (85 C at 1.08 V) miss the settling row. They belong to the same fault as the slow corners of the locked set: the triode nulling device does not track 1/gm2 over temperature and supply, and the loop rings after slewing. The CMFB loop and the whole circuit were not run at the crossings.

## OTA compensated into its fold nodes

The OTA with Cc into the fold nodes, 450 Ω in series and the 36/1.6 µm output NMOS was run once at each crossing with ota_gain, ota_loop, cmfb_loop and settling (`signoff sim benches/crossed/crossed.toml BENCH --corner X`, schematic, the benches and rows of the project added to the scratch configuration).

| figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ota_gain least gain, fast / low power (dB, row ≥ 66) | 68.0 / 67.5 | **60.1 / 61.0** | 75.2 / 71.6 | 67.5 / 67.5 |
| ota_loop phase margin, fast / low power (deg, row ≥ 60) | 61.5 / 61.2 | **57.4 / 59.6** | 68.3 / 68.2 | **58.2** / 60.5 |
| cmfb_loop phase margin, fast / low power (deg, row ≥ 45) | 47.0 / 53.7 | 45.1 / 53.1 | 60.6 / 58.9 | 51.7 / 55.6 |
| settling error at 24 ns (mV, row ≤ 0.4) | 0.160 | 0.367 | 0.006 | 0.199 |

X1 and X3 meet every row. X2 (fast process at 1.08 V and 85 C) misses the gain row by 6 dB and the phase margin by 2.6 degrees; X4 (typical process at 1.32 V and 85 C) misses the phase margin at fast speed by 1.8 degrees. The CMFB margin is 0.1 degree above its row at X2. An operating-point table of the ota_gain deck at X2, fast speed (run by hand from the deck that `signoff sim` wrote) shows the cause: the first-stage output sits at 0.351 V, the gate-source voltage of the output NMOS at a fast, hot corner, while the cascode bias puts the fold node at 0.246 V, so the NMOS fold cascode MCAP has 0.105 V across it against a saturation voltage of 0.166 V and sits in triode (gds 555 µS against 44 µS at slow). A cascode bias that follows the output NMOS's gate-source voltage (a replica of the output device in the vcas diode) would keep MCAP saturated at every corner; it was not tried yet. These misses are on the pending list. The whole circuit was not run at the crossings.

## OTA after the crossed-corner rework

With the output NMOS at 15/1.2 µm, Cc at 0.86 pF, the cascode bias diode at 0.4/0.5 µm and the common-mode mirror at L = 0.4 µm (note OTA gain and phase margin at the crossed corners, attempt 9n), one `signoff sim benches/crossed/crossed.toml ota_gain ota_loop cmfb_loop settling -j 3` run on the schematic gave, fast / low-power speed:

| figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ota_gain least gain (dB, row ≥ 66) | 67.0 / 71.1 | 67.1 / 67.3 | 75.8 / 76.4 | 71.2 / 71.3 |
| ota_loop phase margin (deg, row ≥ 60) | 63.4 / 62.4 | 61.8 / 61.2 | 70.0 / 68.9 | 61.2 / 61.5 |
| cmfb_loop phase margin (deg, row ≥ 45) | 48.3 / 54.1 | 50.9 / 55.2 | 61.9 / 61.4 | 55.6 / 56.6 |
| settling error at 24 ns (mV, row ≤ 0.4) | 0.036 | 0.068 | 0.009 | 0.058 |

Every crossing now meets every OTA row. An operating-point table of the ota_gain deck at X2, fast speed, puts the NMOS fold cascode 21 mV above its saturation voltage (62 mV below it before) and the fold sink 32 mV above. The whole circuit was not run at the crossings.

## With the stage's own gates on the outputs

The bottom-plate gates then got their PMOS wells on their bottom plates (note on the switch dead zone at slow_cold), and ota_loop, cmfb_loop and ota_offset now load the outputs through gates sized and tied as the stage's: the C1 gate 8/16 µm in the loop, C2 to the DAC level through the 6/12 µm mid gate, and the sampling bank's C1 and C2 through their own 8/16 and 4/8 µm gates. The same OTA, run once at each crossing (`signoff sim benches/crossed/crossed.toml ota_loop cmfb_loop settling ota_gain --corner X1,X2,X3,X4 -j 6`, schematic, folder outside the repository), gave, fast / low-power speed:

| figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ota_gain least gain (dB, row ≥ 66) | 67.0 / 71.1 | 67.1 / 67.3 | 75.8 / 76.4 | 71.2 / 71.3 |
| ota_loop phase margin (deg, row ≥ 60) | 60.2 / **59.98** | **58.4 / 59.8** | 67.5 / 68.2 | **58.0** / 60.3 |
| cmfb_loop phase margin (deg, row ≥ 45) | **42.3** / 50.3 | 48.8 / 53.7 | 59.9 / 60.1 | 53.9 / 55.4 |
| settling error at 24 ns (mV, row ≤ 0.4) | 0.102 | 0.081 | 0.000 | 0.052 |

The gates that now conduct at mid-rail take 2 to 4 degrees of the OTA's margin and up to 6 of the CMFB's at the hot crossings. The OTA's phase margin misses at X1 (low power), X2 and X4 (fast speed), and the CMFB's at X1, fast speed; these are on the pending list. At the four locked corners the same benches meet their rows (the README's table).

## With Cc at 1.43 pF (tried, not kept)

For the drawn core's extracted loop the compensation capacitors were tried at 1.43 pF (note Settling and phase margin of the extracted core). With that value the OTA and CMFB benches, run once at each crossing on the schematic (`signoff sim benches/crossed/crossed.toml ota_loop cmfb_loop settling --corner X1,X2,X3,X4 -j 1`, folder outside the repository), gave, fast / low-power speed:

| figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| ota_loop phase margin (deg, row ≥ 60) | 77.8 / 75.9 | 79.7 / 77.1 | 89.7 / 83.9 | 81.1 / 78.1 |
| ota_loop unity-gain frequency (MHz) | 61.1 / 25.0 | 62.8 / 25.9 | 69.0 / 27.4 | 69.4 / 27.5 |
| cmfb_loop phase margin (deg, row ≥ 45) | 60.7 / 69.5 | 66.6 / 71.4 | 80.5 / 79.6 | 72.8 / 74.0 |
| settling error at 24 ns (mV, row ≤ 0.4) | 0.070 | 0.015 | 0.041 | 0.012 |

Every OTA and CMFB row was met at every crossing, but the whole circuit's four-level error at slow_cold rose to 2.30 LSB with that value, so the design stays at 0.86 pF and the misses of the previous section stand.
