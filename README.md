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
| ota | xschem | two-stage Miller OTA, PMOS input pair into a folded cascode, class-AB output driven through a capacitor refreshed in phase 1, triode nulling device |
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

The OTA, the CMFB and the vcms driver were reworked for slewing at slow_cold (see `doc/notes/` and rows 13 to 25 of `doc/design_review.rst`). Every figure below is from the schematic (leaf cells with estimated wire loads). Nothing of the core is extracted yet, so no figure comes from an extracted layout, and the model is not built yet. The block rows were taken with `signoff sim` of each bench at every corner on the committed schematics, and the clean-clone run gave the same figures. The whole-circuit rows come from the clean-clone `.ci/run` of the same design that the run-time section describes.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| OTA DC gain, fast / low power (dB) | ≥ 66 | 70.0 / 70.1 | 66.3 / 66.8 | 72.6 / 71.2 | 72.9 / 73.5 | met, 0.3 dB of margin at slow |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 70.5 / 74.5 | 79.3 / 76.3 | 37.8 / 96.8 | 65.2 / 66.7 | missed at slow_cold, fast speed |
| CMFB phase margin, fast / low power (deg) | ≥ 45 | 51.7 / 57.4 | 65.8 / 60.6 | 63.8 / 76.2 | 47.3 / 54.5 | met |
| residue settling at 24 ns (mV) | ≤ 0.4 | 0.111 | 1.44 | 3.20 | 0.059 | missed at slow and slow_cold |
| bias start-up (ns) | ≤ 300 | 15.9 | 18.8 | 75.7 | 12.9 | met |
| release to first valid conversion (ns) | ≤ 500 | 415.1 | 415.3 | 415.3 | 415.0 | met |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | met (comparator unchanged, figures from the crossed-corner runs) |
| ten levels after calibration, whole circuit (LSB) | ≤ 2 | not read | | | | not read before this was written; met in the first cut (0.60) |
| supply power while converting (mW) | ≤ 2.8 | not read | | | | not read before this was written; the OTA takes 1.05 mW and its bias 0.14 mW in ota_gain |
| four levels after calibration, whole circuit (LSB) | ≤ 2 | 1.30 | 2.30 | 7.40 | not read | missed at slow and slow_cold; fast not read before this was written |
| residue change for a word 10 ns late in phase 1 (µV) | ≤ 50 | 0.5 | 3.7 | 11 | 0.5 | project row, met |
| residue offset, mean ± 3σ of 30 samples at typ (mV) | ± 15 | −17.2 / +17.8 | | | | project row, missed |
| SNDR after calibration, model (dB) | ≥ 56 | | | | | model not built |
| model agreement with the transistors (mV) | ≤ 0.6 | | | | | model not built |

The OTA output common mode at the CMFB balance lies between 0.588 and 0.610 V at every corner and both speeds (ota_gain). At slow_cold and fast speed the nulling device's resistance rises more than 1/gm2, so the loop zero falls to about 15 MHz and the loop crosses at 180 MHz. The first cut's figure there (92.8 degrees) came from an operating point that ngspice found only through its transient fallback. The OTA benches now set a 1 TΩ shunt on every node, which gives the inner plates of the switched capacitors a DC level, and their operating points converge as DC solutions. The planted fault (the OTA's Miller capacitors at a quarter of their area) takes the phase margin to 36.7 degrees at typ in a run of the ota_loop deck with the patched OTA. The faults check of the clean-clone run was not reached before this page was written. `signoff/pending` lists every row that is not met, with its reason.

bias_gen, the comparator, the bootstrapped switch and phase_gen were also run once each at four crossed corners outside CI (`benches/crossed/`, `doc/notes/crossed-corners.md`), and meet their rows there. The reworked OTA misses its phase margin at the typical process, 1.32 V and 85 C (59.8 degrees) and the settling row at 1.08 V and 85 C with either passive corner (0.52 and 0.64 mV). The CMFB loop and the whole circuit have not been run at the crossings.

## Benches

| bench | what it shows | corners | cost per run |
|---|---|---|---|
| ota_gain | least DC gain over ±Vref output, output common mode at the CMFB balance | 4 corners × 2 speeds | about 1 CPU-minute |
| ota_loop | differential loop gain and phase margin in the amplifying-phase network with the stage's loads | 4 × 2 | about 1 CPU-minute |
| cmfb_loop | common-mode loop gain and phase margin through the switched CMFB | 4 × 2 | about 1 CPU-minute |
| ota_offset | residue offset at mid-scale under mismatch | typ, 30 samples | about 5 CPU-seconds a sample |
| settling | residue error 24 ns into the amplifying phase after a full-scale step, core with phase_gen and sub-ADC | 4 | about 3 CPU-minutes |
| bias_startup | bias start-up after the supply ramp and after power-down, inside a stated current window | 4 | about 1.5 CPU-minutes |
| comp_offset | comparator threshold error in its stage under mismatch | 4 × 30 samples | 7 to 9 CPU-minutes a corner |
| late_word | first residue with the control word 0.2 ns and 10 ns after the edge | 4 | about 3 CPU-minutes |
| wake | whole circuit from the supply ramp, ideal words, release to the first valid conversion | 4 | about 26 CPU-minutes |
| convert | whole circuit, one calibration pass, ten levels, supply power | typ | about 85 CPU-minutes |
| convert_corners | whole circuit, one calibration pass, four levels | 4 | about 70 CPU-minutes |
| benches/crossed (outside CI) | bias_gen, comparator, bootstrapped switch and phase_gen at the crossed corners | 4 crossings | 1 to 9 CPU-minutes each |
| layout/leaves.toml (outside CI) | DRC, LVS and C1 to C2 ratio of the drawn capacitor array and switches | 4 | under 1 CPU-minute |

### Run time

The clean-clone `.ci/run` of commit a9e56e5 (a fresh `git clone`, `CI=true`, an empty HOME, on this 8-core machine, with other work on the machine for part of the time) started at 08:23. Its build, the three Icarus logic runs and the 16 Python tests passed within 4 minutes. The block benches finished within the first 10 minutes, and the wake runs took about 26 minutes of CPU each. The convert run and the four convert_corners runs were still going when this page was written, about 75 minutes in, so the whole run's verdict and total are not given here. From the CPU time of its processes the whole run costs about 500 CPU-minutes (about 105 for wake, 85 for convert, 280 for convert_corners and 30 for the rest), against the 200 CPU-minute budget of the plan, which keeps `ci_time` on the pending list.

| run | CPU time, min |
|---|---|
| convert (ten levels, 15.8 µs) | about 85 |
| convert_corners (four levels, 12.8 µs), each corner | about 70 |
| wake (4.8 µs), each corner | about 26 |
| settling (0.7 µs), each corner | about 3 |

The time goes into the PSP model, which is evaluated for every one of the about 700 transistors at every iteration, and into the 250 to 300 time points that each clock cycle needs around its edges.

## Using the project

You need the tools of the machine image: xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | builds the netlists and the logic, then converts ten levels on the whole transistor circuit at the typical corner and prints each code against the ideal |
| `make check` | the test command: builds everything from source, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make wake MODE=fast` | prints the release-to-valid time of the whole circuit (`CORNER=` picks the corner) |
| `make layout` | draws the capacitor array, the switches and the core frame in Magic into `build/layout/` |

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

The capacitor array and the switches are drawn in Magic Tcl (`make layout`, `layout/README.md`). They pass the kit's KLayout DRC and LVS in the configuration `layout/leaves.toml`, which stays outside `signoff/` until the whole core is drawn. The OTA and CMFB are not drawn yet, so every bench still simulates the schematic.

The plan's review is in `doc/design_review.rst`, and each design failure met while building is in `doc/notes/`.
