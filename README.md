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
| ota | xschem | two-stage OTA, PMOS input pair into a folded cascode, class-AB output driven through a capacitor refreshed in phase 1, compensation capacitors (with a series resistor) from each output into its fold node |
| cmfb | xschem | switched-capacitor common-mode feedback, outputs and control tied to the references in power-down |
| bias_gen | xschem | beta multiplier with start-up and power-down, speed-scaled bias, summing-node common mode vcms from a flipped-voltage follower |
| cap_array | xschem | banks A and B, C1 and C2 of 500 fF per side, four 125 fF cap_cmim units each |
| mdac_switches | xschem | top-plate, summing, bottom-plate, DAC, held-level and reset switches |
| bootstrap_switch | xschem | bootstrapped NMOS input switch, one per side, bank A |
| strongarm | xschem | StrongARM comparator with threshold pair and output latch |
| ref_ladder | xschem | rppd ladder giving vcm and vcm ± Vref/8 |
| phase_gen | xschem | non-overlapping phases, word latch open in phase 1, one static gate per switch drive |
| mdac_core, subadc, flowcal_adc_analog | SPICE | levels above the leaf cells |
| flowcal_logic | SystemVerilog | sequencer, seven-point calibration, reconstruction; runs in the benches through d_cosim |

## Results

The OTA was reworked again for the slow corners: its compensation capacitors now run from each output into its fold node, with 450 Ω in series, instead of through a triode nulling device into the first-stage output, and the fold sinks and the output NMOS are longer (`doc/notes/ota-settling-attempts.md`, rows 13 to 25 of `doc/design_review.rst`). Every figure in the table is from the schematic (leaf cells with estimated wire loads); none comes from an extracted layout, and the model is not built yet. The block rows are from `signoff sim` of each bench at every corner on the committed schematics (run folders outside the repository, 20 December). The whole-circuit rows (wake, ten levels, supply power, four levels) are from `signoff sim` of those benches at each corner on the same commit, run before the clean-clone `.ci/run` that the run-time section describes; that run gave the same figures for every row.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| OTA DC gain, fast / low power (dB) | ≥ 66 | 72.8 / 69.7 | 69.0 / 66.7 | 73.7 / 69.9 | 75.3 / 72.1 | met, 0.7 dB of margin at slow, low power |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 64.4 / 64.3 | 66.7 / 66.1 | 67.6 / 72.2 | 61.8 / 62.4 | met |
| CMFB phase margin, fast / low power (deg) | ≥ 45 | 55.4 / 55.9 | 56.6 / 60.2 | 62.5 / 64.9 | 52.9 / 51.8 | met |
| residue settling at 24 ns (mV) | ≤ 0.4 | 0.053 | 0.089 | 0.347 | 0.003 | met, 13% of margin at slow_cold |
| bias start-up (ns) | ≤ 300 | 15.9 | 18.8 | 18.0 | 12.9 | met |
| release to first valid conversion (ns) | ≤ 500 | 415.1 | 415.3 | 1415.3 | 415.0 | missed at slow_cold |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | met (comparator unchanged; the clean-clone run gave the same figures) |
| ten levels after calibration, whole circuit (LSB) | ≤ 2 | 0.616 | | | | met; the straddling pairs at ±75.02 / ±75.22 mV give −0.62 / +0.04 and −0.04 / +0.62 LSB |
| supply power while converting (mW) | ≤ 2.8 | 1.19 | | | | met |
| four levels after calibration, whole circuit (LSB) | ≤ 2 | 0.616 | 0.696 | 5.384 | 1.304 | missed at slow_cold |
| residue change for a word 10 ns late in phase 1 (µV) | ≤ 50 | 0.5 | 1.8 | 8.5 | 0.8 | project row, met |
| residue offset, mean ± 3σ of 30 samples at typ (mV) | ± 15 | −13.2 / +13.3 | | | | project row, met |
| SNDR after calibration, model (dB) | ≥ 56 | | | | | model not built |
| model agreement with the transistors (mV) | ≤ 0.6 | | | | | model not built |

The OTA output common mode at the CMFB balance lies between 0.585 and 0.608 V at every corner and both speeds (ota_gain). The nulling device of the previous OTA could not follow 1/gm2 at slow_cold, because its bias stack needs 1.03 V of the 1.08 V supply; with Cc into the fold nodes there is no right-half-plane zero to null. The OTA benches set a 1 TΩ shunt on every node, so the inner plates of the switched capacitors have a DC level and the operating points converge as DC solutions, except in cmfb_loop at typ, fast speed, where two of the operating points of the control-voltage bisection converged only through ngspice's transient fallback in the clean-clone run (every ota_gain and ota_loop run converged as a DC solution). The planted fault (the compensation capacitors at a quarter of their area) takes the phase margin to 29.0 / 24.7 degrees at typ in `signoff sim` of the ota_loop deck on a patched copy. `signoff/pending` lists every row that is not met, with its reason.

The wake bench converts a steady input at 0.37 Vref with ideal words. At slow_cold its three conversions after release read 698, 700 and 708, so only the third is within 1 LSB of the last; the first residue of that input (about −78 mV) sits a few millivolts from the −Vref/4 threshold, where a decision that flips moves an uncalibrated code by several LSB. The four-level run at slow_cold misses at the levels next to the first decision's thresholds (+5.38 LSB at −75.22 mV and −3.38 LSB at +75.22 mV, against 0.30 and 1.30 LSB at the full-scale ends), so the calibration words at slow_cold do not join the two sides of each threshold; the cause is not traced yet. At typ the thresholds of the first decision lie at ±75.10 to ±75.15 mV, and the finding of a 1.83 LSB step across −Vref/4 was not reproduced on this design (`doc/notes/convert-threshold-straddle.md`).

bias_gen, the comparator, the bootstrapped switch and phase_gen were run once each at four crossed corners outside CI (`benches/crossed/`, `doc/notes/crossed-corners.md`), and meet their rows there. The present OTA meets every row at X1 (slow process, 1.08 V, 85 C, bcs passives) and X3 (fast process, 1.32 V, −40 C, wcs passives). At X2 (fast process, 1.08 V, 85 C) its gain is 60.1 dB and its phase margin 57.4 degrees, and at X4 (typical process, 1.32 V, 85 C) its phase margin at fast speed is 58.2 degrees; these are on the pending list. The CMFB loop meets its row at every crossing (45.1 degrees at X2). The whole circuit has not been run at the crossings.

### Drawn core

![MDAC core layout](doc/layout_mdac_core.png)

The capacitor array, the switches, the OTA, the CMFB and the MDAC core are drawn in Magic Tcl (`make layout`, `layout/README.md`) and pass the kit's KLayout DRC and the LVS of `signoff run layout/leaves.toml --only drc,lvs` on the present schematics (OTA 62 devices, core 241). That configuration stays outside `signoff/`, and the core is not yet a drawn cell of the models configuration, so every bench above still simulates the schematic. On the extraction of the OTA as it was before its series resistors and longer output NMOS (scratch configuration, capacitance only), ota_loop gave 58.6 / 61.6, 59.97 / 63.1, 58.8 / 68.3 and 57.1 / 60.4 degrees at typ, slow, slow_cold and fast, so the fast-speed margin misses by up to 2.9 degrees, mostly from about 100 fF of wiring on each first-stage output against 5 fF estimated; the settling bench on the extracted core gave 0.076, 0.242, 0.355 and 0.078 mV. A whole-circuit clock cycle on the extracted core costs 18.9 CPU-seconds against 9.4 on the schematic (`doc/notes/whole-circuit-run-time.md`).

## Benches

| bench | what it shows | corners | cost per run |
|---|---|---|---|
| ota_gain | least DC gain over ±Vref output, output common mode at the CMFB balance | 4 corners × 2 speeds | about 1 CPU-minute |
| ota_loop | differential loop gain and phase margin in the amplifying-phase network with the stage's loads | 4 × 2 | about 1 CPU-minute |
| cmfb_loop | common-mode loop gain and phase margin through the switched CMFB | 4 × 2 | about 1 CPU-minute |
| ota_offset | residue offset at mid-scale under mismatch | typ, 30 samples | about 5 CPU-seconds a sample |
| settling | residue error 24 ns into the amplifying phase after a full-scale step, core with phase_gen and sub-ADC, clock through 50 Ω | 4 | about 3 CPU-minutes |
| bias_startup | bias start-up after the supply ramp and after power-down, inside a stated current window | 4 | about 1.5 CPU-minutes |
| comp_offset | comparator threshold error in its stage under mismatch | 4 × 30 samples | 7 to 9 CPU-minutes a corner |
| late_word | first residue with the control word 0.2 ns and 10 ns after the edge, clock through 50 Ω | 4 | about 3 CPU-minutes |
| wake | whole circuit from the supply ramp, ideal words, clock through 50 Ω, release to the first valid conversion, three conversions (55 cycles after release, 3.06 µs) | 4 | about 12 CPU-minutes |
| convert | whole circuit, clock through 50 Ω, one calibration pass, ten levels: the full-scale ends and a pair 0.2 mV apart across each first-decision threshold (±75.025 and ±75.225 mV), supply power | typ | about 60 CPU-minutes |
| convert_corners | whole circuit, clock through 50 Ω, one calibration pass, four levels: the full-scale ends and the outer level of each threshold pair (±75.225 mV) | 4 | 43 to 47 CPU-minutes |
| benches/crossed (outside CI) | bias_gen, comparator, bootstrapped switch, phase_gen (phase_order on its real loads), and the OTA and CMFB benches (ota_gain, ota_loop, cmfb_loop, settling) at the crossed corners | 4 crossings | 1 to 9 CPU-minutes each |
| layout/leaves.toml (outside CI) | DRC, LVS and C1 to C2 ratio of the drawn capacitor array, switches, OTA and CMFB, and DRC and LVS of the MDAC core against its netlist | 4 | about 1.2 CPU-minutes (40 s wall) |

### Run time

The whole-circuit runs of the results table were timed from the CPU time of their ngspice processes, one thread each, on this 8-core machine shared with other runs: convert_corners took 42.8 to 46.9 CPU-minutes a corner and convert about 59; the wake bench, trimmed to 55 cycles after release, took about 11 CPU-minutes a corner (669 s at typ in a separate run). A whole-circuit clock cycle still costs about 12 CPU-seconds, because about 250 of its 280 time points fall within 3 ns of the clock edges (`doc/notes/whole-circuit-run-time.md`). With the block benches (about 90 CPU-minutes, comp_offset's 120 samples the largest part) the whole of CI costs about 350 CPU-minutes, against the plan's CI budget of 200 CPU-minutes, of which 170 are left for these runs once the model and the flow take theirs; that keeps `ci_time` on the pending list. The clean-clone `.ci/run` of commit a0b07f7 (a fresh `git clone`, `CI=true`, an empty HOME, on this 8-core machine with nothing else running) passed: the tests and logic runs passed, and `signoff run` ended SIGNOFF OPEN with every failing item on the pending list and the planted fault caught. It ran in its own folder, not beside the shared documents, so `signoff`'s comparison with the locked limits was not applicable there (the limits file is unchanged since the last landed commit). It took 70 minutes and 349 CPU-minutes (user and system time of `.ci/run` and its children, from `/usr/bin/time`), of which the spec benches took 4076 s of wall time and the faults check 67 s.

| run | CPU time, min |
|---|---|
| convert (ten levels, 15.8 µs) | about 59 |
| convert_corners (four levels, 12.8 µs), each corner | 43 to 47 |
| wake (3.06 µs), each corner | about 11 |
| settling (0.7 µs), each corner | about 3 |

## Using the project

You need the tools of the machine image: xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | builds the netlists and the logic, then converts ten levels on the whole transistor circuit at the typical corner and prints each code against the ideal |
| `make check` | the test command: builds everything from source, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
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

Every leaf cell is an xschem schematic netlisted by `make netlist`. Every MOS takes its junction areas and perimeters from the kit's subcircuit, which computes them from w and ng. Long nets carry estimated wire loads (the kit's `cparasitic`) until the core is drawn. The benches in `benches/` are plain ngspice decks that `signoff` runs at the corners of `signoff/flowcal_adc.limits.toml`. Whole-circuit benches run the logic through d_cosim with Verilator, with the bridges at the kit flip-flops' clock-to-output of about 0.2 ns.

The capacitor array, the switches, the OTA, the CMFB and the MDAC core are drawn in Magic Tcl (`make layout`, `layout/README.md`) and pass the kit's KLayout DRC and LVS in `layout/leaves.toml`, which stays outside `signoff/` until the core runs as a drawn cell of the models configuration. Every bench still simulates the schematic.

The plan's review is in `doc/design_review.rst`, and each design failure met while building is in `doc/notes/`.
