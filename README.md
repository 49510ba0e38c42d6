# flowcal_adc

flowcal_adc is a 10-bit cyclic ADC hard IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). It digitises photodiode-monitor and laser-bias signals on optical-transceiver chips at 2 MS/s from a 20 MHz clock, or at 0.5 MS/s from 5 MHz in its low-power mode, and it sleeps between monitor bursts while keeping its calibration. The full scale is ±Vref, with Vref = 0.3 V differential from the bench at a common mode of 0.6 V.

One fully differential 1.5-bit flip-around MDAC is reused for every bit. Two capacitor banks take turns: while one amplifies, the other samples the residue, so each clock gives one decision and ten clocks give a conversion. A seven-point foreground calibration after power-up measures each bank's DAC steps (K1, K2) and gain (G), and the reconstruction uses them in place of the ideal values. The references for the technique are *A fast combination calibration of foreground and background for pipelined ADCs* (Journal of Semiconductors 33(6), 2012) and *A Domain Extension Algorithm for Digital Error Correction of Pipeline ADCs* (SCIRP, 2014).

## Block diagram

```
                      +------------------------- mdac_core -----------------------------+
 vinp, vinn --> bootstrap_switch --> cap_array bank A --+                               |
                      |              cap_array bank B --+-- mdac_switches --> ota <--> cmfb --> residue
 refp, refn --> ref_ladder --> vcm, DAC levels ---------+                               |
                      +-----------------------------------------------------------------+
              ref_ladder --> vtp, vtn --> subadc (2 x strongarm, input mux: vin or residue) --> hi, lo
 clk --> phase_gen (phases, word latch, switch drives, DAC code) <-- hi, lo ; <-- control word
 bias_gen (beta multiplier, start-up, pd, speed) --> ota, cmfb
 flowcal_logic (SystemVerilog: sequencer, calibration, reconstruction)
      <-- hi, lo ; --> control word ; --> dout[9:0], dvalid, cal_done
```

| cell | view | contents |
|---|---|---|
| ota | xschem | two-stage OTA, PMOS input pair into a folded cascode, class-AB output driven through a capacitor refreshed in phase 1, compensation capacitors (0.86 pF, with a series resistor) from each output into its fold node |
| cmfb | xschem | switched-capacitor common-mode feedback, outputs and control tied to the references in power-down |
| bias_gen | xschem | beta multiplier with start-up and power-down, speed-scaled bias, summing-node common mode vcms from a flipped-voltage follower |
| cap_array | xschem | banks A and B, C1 and C2 of 500 fF per side, four 125 fF cap_cmim units each |
| mdac_switches | xschem | top-plate, summing, bottom-plate, DAC, held-level and reset switches; each bottom-plate gate's PMOS has its n-well on its own bottom plate, so the gates conduct at mid-rail at the slow, cold corner |
| bootstrap_switch | xschem | bootstrapped NMOS input switch, one per side, bank A |
| strongarm | xschem | StrongARM comparator with threshold pair and output latch |
| ref_ladder | xschem | rppd ladder giving vcm and vcm ± Vref/8 |
| phase_gen | xschem | non-overlapping phases, word latch open in phase 1, one static gate per switch drive |
| mdac_core, subadc, flowcal_adc_analog | SPICE | levels above the leaf cells |
| flowcal_logic | SystemVerilog | sequencer, seven-point calibration, reconstruction; runs in the benches through d_cosim |

## Results

Two changes since the last landed figures. The bottom-plate transmission gates of the switches were nearly off at mid-rail at slow_cold (both devices near threshold at 1.08 V, and the PMOS with 0.5 V of body bias), so a bank sampled a residue that still carried the previous cycle's; that was the cause of the wake and four-level misses there. Each gate's PMOS now has its n-well on its own bottom plate (`doc/notes/switch-dead-zone.md`). The OTA benches now load the outputs through gates sized and tied as the stage's, and the OTA was reworked for the crossed corners: output NMOS 15/1.2 µm, Cc 0.86 pF, a shorter cascode bias diode and a shorter common-mode mirror (`doc/notes/ota-crossings.md`). Every figure in the table below is from the schematic (leaf cells with estimated wire loads) unless its row says extracted, from the clean-clone `.ci/run` of commit 04fdcd6 that the run-time section describes (`build/signoff/flowcal_adc/` and `build/signoff/mdac_core/` of that clone). The model is not built yet.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| OTA DC gain, fast / low power (dB) | ≥ 66 | 73.0 / 73.7 | 69.3 / 71.0 | 75.2 / 78.4 | 75.6 / 76.5 | met, 3.3 dB of margin at slow, fast speed |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 62.9 / 63.6 | 65.5 / 65.0 | 73.2 / 71.4 | 61.1 / 62.5 | met |
| CMFB phase margin, fast / low power (deg) | ≥ 45 | 53.1 / 54.9 | 51.1 / 56.6 | 51.7 / 58.9 | 53.2 / 53.6 | met |
| residue settling at 24 ns (mV) | ≤ 0.4 | 0.051 | 0.195 | 0.259 | 0.008 | met |
| bias start-up (ns) | ≤ 300 | 15.9 | 18.8 | 18.0 | 12.9 | met |
| release to first valid conversion (ns) | ≤ 500 | 415.1 | 415.3 | 415.3 | 415.0 | met (was 1415.3 at slow_cold) |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | met |
| ten levels after calibration, whole circuit (LSB) | ≤ 2 | 0.616 | | | | met; the straddling pairs at ±75.02 / ±75.22 mV give −0.62 / +0.04 and −0.04 / +0.62 LSB |
| supply power while converting (mW) | ≤ 2.8 | 1.19 | | | | met |
| four levels after calibration, whole circuit (LSB) | ≤ 2 | 1.304 | 0.616 | 1.616 | 1.304 | met (was 5.384 at slow_cold); at slow_cold −1.62 / +1.62 LSB at ∓75.22 mV, −1.30 / +1.30 LSB at the ends |
| residue change for a word 10 ns late in phase 1 (µV) | ≤ 50 | 0.1 | 5.8 | 4.6 | 0.1 | project row, met |
| residue offset, mean ± 3σ of 30 samples at typ (mV) | ± 15 | −13.60 / +13.77 | | | | project row, met |
| residue settling at 24 ns, extracted core (mV) | ≤ 0.4 | 0.228 | 1.140 | 1.959 | 0.064 | extracted; missed at slow and slow_cold |
| OTA DC gain in the extracted core, fast / low power (dB) | ≥ 66 | 73.0 / 73.7 | 69.3 / 70.9 | 75.2 / 78.4 | 75.6 / 76.5 | extracted; met |
| OTA phase margin in the extracted core, fast / low power (deg) | ≥ 60 | 54.4 / 54.6 | 57.4 / 56.5 | 64.3 / 63.1 | 52.3 / 53.3 | extracted; missed at typ, slow and fast |
| SNDR after calibration, model (dB) | ≥ 56 | | | | | model not built |
| model agreement with the transistors (mV) | ≤ 0.6 | | | | | model not built |

The last three rows before the model's are the drawn core's own configuration (`signoff/mdac_core.toml`): the core's layout extracted with capacitance only, the blocks around it from their schematics; their limits are the project's own copies of the specification's.

The OTA benches set a 1 TΩ shunt on every node, so the inner plates of the switched capacitors have a DC level and the operating points converge as DC solutions. ota_loop, cmfb_loop and ota_offset load the outputs as the stage does: C1 through its 8/16 µm gate in the loop, C2 to the DAC level through the 6/12 µm mid gate, the sampling bank's C1 and C2 through their own 8/16 and 4/8 µm gates, each PMOS with its well on its plate, and the sub-ADC's mux and hold capacitors. With the gates as before (wells at vdd, 4/8 µm) the same OTA bench had given 3 to 4 degrees more, because the gates' resistance at mid-rail had isolated the sampling bank (`doc/notes/switch-dead-zone.md`). The planted fault (the compensation capacitors at half their side, a quarter of their area) takes the phase margin to 20.7 / 18.2 degrees at typ in `signoff sim` of the ota_loop deck on a patched copy; its build remakes the netlists and the layout, which reads its sizes from them. `signoff/pending` lists every row that is not met, with its reason.

The wake bench converts a steady input at 0.37 Vref with ideal words; its three conversions after release read 702 at every corner. Before the switch change they read 698, 700 and 708 at slow_cold: a saved-node run showed bank B's C2 bottom plate 11 mV short of the output at the end of the sampling phase, and a DC sweep gave the C2 gate 19.4 kΩ at 0.55 V there (5.2 kΩ with the PMOS well on the plate). The same fault had moved the slow_cold calibration words (K1 = 0.9954, K2 = 0.9976 for bank A, against 1.0000 and 1.0002 after the change) and made the four-level run miss next to the thresholds (5.38 LSB).

bias_gen, the comparator, the bootstrapped switch and phase_gen were run once each at four crossed corners outside CI (`benches/crossed/`, `doc/notes/crossed-corners.md`), and meet their rows there. The OTA and CMFB benches, with the stage's gates on the outputs, meet the gain (67.0 dB least, at X1) and settling (0.10 mV most) rows at every crossing, but the OTA's phase margin misses at X1 low power (59.98 degrees), X2 (fast process, 1.08 V, 85 C: 58.4 / 59.8) and X4 (typical process, 1.32 V, 85 C: 58.0 at fast speed), and the CMFB's at X1 (slow process, 1.08 V, 85 C, bcs passives: 42.3 at fast speed). These are on the pending list. The whole circuit has not been run at the crossings.

### Drawn core

![MDAC core layout](doc/layout_mdac_core.png)

The capacitor array, the switches, the OTA, the CMFB and the MDAC core are drawn in Magic Tcl (`make layout`, `layout/README.md`). The core has a configuration of its own, `signoff/mdac_core.toml` (kind analog, its own copy of the four corners and of the settling, gain and phase-margin limits), which `make check` runs after the models configuration: the kit's KLayout DRC, LVS against the core's netlist and the leaves' netlists, capacitance-only extraction, and three rows whose benches simulate the extracted core with the blocks around it from their schematics. The core brings the OTA's outputs out on pins of their own (`ota_outp`, `ota_outn`), which `flowcal_adc_analog` joins to the core's outputs, so core_ota_loop opens the loop between them with the stage's own network and loads. Its planted fault (one C1 unit of each row wired to the C2 bus in the layout script) is caught by LVS. In the clean-clone run the core passed DRC and LVS (241 devices, 39 ports), and the extraction holds 3240 fF of wiring. The gain on the extracted core equals the schematic's, but its loop has 52 to 57 degrees of phase margin at typ, slow and fast against 61 to 65 on the schematic, and the settling step then misses at slow (1.14 mV) and slow_cold (1.96 mV): the drawn first-stage outputs carry about 95 fF against 5 fF estimated (`layout/README.md`). Both rows are on the pending list. With every wiring capacitor of the extraction set to zero, the extracted loop gives the schematic's margin. Larger compensation capacitors meet both rows at typ, slow and fast on the extracted core (1.43 pF: 73.4 degrees least, 0.365 mV at slow), but at 1.43 pF the whole circuit's four-level error at slow_cold rose to 2.30 LSB against the row's 2, so the design keeps 0.86 pF; the attempts and their runs are in `doc/notes/core-extracted-loop.md`.

The models configuration still simulates the schematic core in every bench. A whole-circuit clock cycle on the extracted core costs 18.9 CPU-seconds against 9.4 on the schematic, which would take the convert bench alone to about 170 CPU-minutes on one thread, beyond CI's 120-minute limit (`doc/notes/whole-circuit-run-time.md`); this stays on the pending list (drawn_core).

## Benches

| bench | what it shows | corners | cost per run |
|---|---|---|---|
| ota_gain | least DC gain over ±Vref output, output common mode at the CMFB balance | 4 corners × 2 speeds | about 1 CPU-minute |
| ota_loop | differential loop gain and phase margin in the amplifying-phase network, outputs loaded through the stage's own gates (sizes and wells as in mdac_switches) | 4 × 2 | about 1 CPU-minute |
| cmfb_loop | common-mode loop gain and phase margin through the switched CMFB, loads as in ota_loop | 4 × 2 | about 1 CPU-minute |
| ota_offset | residue offset at mid-scale under mismatch | typ, 30 samples | about 5 CPU-seconds a sample |
| settling | residue error 24 ns into the amplifying phase after a full-scale step, core with phase_gen and sub-ADC, clock through 50 Ω | 4 | about 3 CPU-minutes |
| bias_startup | bias start-up after the supply ramp and after power-down, inside a stated current window | 4 | about 1.5 CPU-minutes |
| comp_offset | comparator threshold error in its stage under mismatch | 4 × 30 samples | 7 to 9 CPU-minutes a corner |
| late_word | first residue with the control word 0.2 ns and 10 ns after the edge, clock through 50 Ω | 4 | about 3 CPU-minutes |
| wake | whole circuit from the supply ramp, ideal words, clock through 50 Ω, release to the first valid conversion, three conversions (55 cycles after release, 3.06 µs) | 4 | about 12 CPU-minutes |
| convert | whole circuit, clock through 50 Ω, one calibration pass, ten levels: the full-scale ends and a pair 0.2 mV apart across each first-decision threshold (±75.025 and ±75.225 mV), supply power | typ | about 60 CPU-minutes |
| convert_corners | whole circuit, clock through 50 Ω, one calibration pass, four levels: the full-scale ends and the outer level of each threshold pair (±75.225 mV) | 4 | 43 to 47 CPU-minutes |
| settling (signoff/mdac_core.toml) | residue error 24 ns into the amplifying phase after a full-scale step, on the extracted core (capacitance only), blocks around it from their schematics | 4 | 3.6 to 4.3 CPU-minutes |
| core_ota_gain (signoff/mdac_core.toml) | least OTA DC gain over ±Vref output, extracted core held in the amplifying phase, summing nodes driven inside the core | 4 × 2 | 1.0 to 2.3 CPU-minutes |
| core_ota_loop (signoff/mdac_core.toml) | loop gain and phase margin of the extracted core in the amplifying phase, loop opened between the OTA's own output pins and the core's outputs, the stage's own network and loads | 4 × 2 | 2.3 to 4.8 CPU-minutes |
| signoff/mdac_core.toml (whole run) | DRC, LVS and extraction of the core, the three rows above, planted fault core_c1_as_c2 | 4 | about 52 CPU-minutes (19 minutes wall at -j 3) |
| benches/crossed (outside CI) | bias_gen, comparator, bootstrapped switch, phase_gen (phase_order on its real loads), and the OTA and CMFB benches (ota_gain, ota_loop, cmfb_loop, settling) at the crossed corners | 4 crossings | 1 to 9 CPU-minutes each |
| layout/leaves.toml (outside CI) | DRC, LVS and C1 to C2 ratio of the drawn capacitor array, switches, OTA and CMFB, and DRC and LVS of the MDAC core against its netlist | 4 | about 1.2 CPU-minutes (40 s wall) |

### Run time

The clean-clone `.ci/run` of commit 04fdcd6 (a fresh `git clone` beside the shared documents, `CI=true`, an empty HOME, on this 8-core machine, with four crossed-corner runs sharing it for the first few minutes) took 96 minutes and 437 CPU-minutes (user and system time of `.ci/run` and its children, from `/usr/bin/time`). The models configuration's spec benches took 4476 s of wall time and its faults check 76 s, and the drawn core's configuration 1127 s for its rows (at -j 3; `make check` now runs it at -j 8) and 18 s for its fault. The tests and the three logic runs passed; the models configuration ended SIGNOFF OPEN with every failing item on the pending list and its planted fault caught; the drawn core's configuration ended SIGNOFF FAIL, because its settling row's misses at slow and slow_cold were not yet on the pending list at that commit (they are now, with the figures of that run), with its planted fault caught. On the next commit, with those rows added, `signoff run signoff/mdac_core.toml -j 8` in the same clone ended SIGNOFF OPEN (its rows 672 s of wall time). The clean-clone `.ci/run` of commit 1655f15 (the same circuit, with the notes of the compensation attempts; same machine and set-up, nothing else running) took 89 minutes and 449 CPU-minutes; tests and the three logic runs passed, the models configuration ended SIGNOFF OPEN (12 of 19 spec items pass, the seven failing on the pending list; its planted fault caught), and the drawn core's configuration ended SIGNOFF OPEN with its fault caught; the whole-circuit rows gave the same figures as the run of 04fdcd6 (wake 415.1 / 415.3 / 415.3 / 415.0 ns, four levels 1.304 / 0.616 / 1.616 / 1.304 LSB). The whole of CI stays above the plan's 200 CPU-minute budget (170 for these runs once the model and the flow take theirs), so `ci_time` stays on the pending list; a whole-circuit clock cycle still costs about 12 CPU-seconds, because about 250 of its 280 time points fall within 3 ns of the clock edges (`doc/notes/whole-circuit-run-time.md`).

Per-bench figures are from the run of 04fdcd6.

| run | CPU time, min |
|---|---|
| convert (ten levels, 15.8 µs) | about 60 |
| convert_corners (four levels, 12.8 µs), each corner | 43 to 47 |
| wake (3.06 µs), each corner | about 11 |
| settling (0.7 µs), each corner | about 3 |
| signoff/mdac_core.toml, whole run | about 52 |
| whole `.ci/run`, clean clone of 04fdcd6 (96 min wall on 8 cores) | 437 |
| whole `.ci/run`, clean clone of 1655f15 (89 min wall on 8 cores) | 449, against the plan's budget of 200 |

## Using the project

You need the tools of the machine image: xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen and KLayout (for the layout and the drawn core's configuration), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | builds the netlists and the logic, then converts ten levels on the whole transistor circuit at the typical corner and prints each code against the ideal |
| `make check` | the test command: builds everything from source (netlists, logic, layout), runs the tests, `signoff run` on the models configuration and then on the drawn core's configuration (`signoff/mdac_core.toml`), and prints `signoff/pending` |
| `make check-core` | the drawn core's configuration alone |
| `make wake MODE=fast` | prints the release-to-valid time of the whole circuit (`CORNER=` picks the corner) |
| `make layout` | draws the capacitor array, the switches, the OTA and the CMFB (sizes read from their netlists) and the MDAC core in Magic into `build/layout/` |

`.ci/run` installs the Debian and Python packages and runs `make check`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | input, ±0.3 V differential, common mode 0.6 V |
| refp, refn | analog in | bench reference, refp − refn = 0.3 V at 0.6 V common mode |
| clk | in | 20 MHz (fast) or 5 MHz (low power) |
| rst_n | in | asynchronous reset, low active; a calibration follows its release |
| pd | in | power-down of every analog block; the calibration words are kept |
| speed | in | 1 selects fast, 0 low power |
| cal | in | a rising edge requests a new calibration |
| dout[9:0] | out | offset-binary result, one conversion of latency |
| dvalid | out | high for one clock when dout is new and the calibration is done |
| cal_done | out | calibration words are valid |

## Verification

Every leaf cell is an xschem schematic netlisted by `make netlist`. Every MOS takes its junction areas and perimeters from the kit's subcircuit, which computes them from w and ng. In the models configuration long nets carry estimated wire loads (the kit's `cparasitic`); the drawn core's configuration matches the layout against the netlists without them. The benches in `benches/` are plain ngspice decks that `signoff` runs at the corners of `signoff/flowcal_adc.limits.toml`. Whole-circuit benches run the logic through d_cosim with Verilator, with the bridges at the kit flip-flops' clock-to-output of about 0.2 ns.

The capacitor array, the switches, the OTA, the CMFB and the MDAC core are drawn in Magic Tcl (`make layout`, `layout/README.md`). The leaves pass the kit's KLayout DRC and LVS in `layout/leaves.toml` (outside CI); the core is signed off in `signoff/mdac_core.toml`, whose benches simulate its extraction. The models configuration's benches still simulate the schematic core.

The plan's review is in `doc/design_review.rst`, and each design failure met while building is in `doc/notes/`.
