# flowcal_adc

flowcal_adc is a 10-bit cyclic ADC hard IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). It digitises photodiode-monitor and laser-bias signals on optical-transceiver chips at 2 MS/s from a 20 MHz clock, or at 0.5 MS/s from 5 MHz in its low-power mode, and it sleeps between monitor bursts while keeping its calibration. The full scale is ±Vref, with Vref = 0.3 V differential from the bench at a common mode of 0.6 V.

One fully differential 1.5-bit flip-around MDAC is reused for every bit. Two capacitor banks take turns: while one amplifies, the other samples the residue, so each clock gives one decision and ten clocks give a conversion. A seven-point foreground calibration after power-up measures each bank's DAC steps (K1, K2) and gain (G), and the reconstruction uses them in place of the ideal values. The references for the technique are *A fast combination calibration of foreground and background for pipelined ADCs* (Journal of Semiconductors 33(6), 2012) and *A Domain Extension Algorithm for Digital Error Correction of Pipeline ADCs* (SCIRP, 2014). The datasheet is `doc/datasheet.md`.

## Block diagram

```
                      +------------------------- mdac_core -----------------------------+
 vinp, vinn --> bootstrap_switch --> cap_array bank A --+                               |
                      |              cap_array bank B --+-- mdac_switches --> ota <--> cmfb --> residue
 refp, refn --> ref_ladder --> vcm, DAC levels ---------+          point_load --+        |
                      +-----------------------------------------------------------------+
              ref_ladder --> vtp, vtn --> subadc (2 x strongarm, input mux: vin or residue) --> hi, lo
 clk --> phase_gen (phases, word latch, switch drives, DAC code) <-- hi, lo ; <-- control word
 bias_gen (beta multiplier, start-up, pd, speed) --> ota, cmfb
 flowcal_logic (SystemVerilog: sequencer, calibration, reconstruction)
      <-- hi, lo ; --> control word ; --> dout[9:0], dvalid, cal_done
```

| cell | view | contents |
|---|---|---|
| ota | xschem | two-stage OTA, PMOS input pair into a folded cascode, class-AB output driven through a capacitor refreshed in phase 1, compensation capacitors (1.43 pF, with a series resistor) from each output into its fold node |
| cmfb | xschem | switched-capacitor common-mode feedback, outputs and control tied to the references in power-down |
| bias_gen | xschem | beta multiplier with start-up and power-down, speed-scaled bias, summing-node common mode vcms from a flipped-voltage follower |
| cap_array | xschem | banks A and B, C1 and C2 of 500 fF per side, four 125 fF cap_cmim units each |
| mdac_switches | xschem | top-plate, summing, bottom-plate, DAC, held-level and reset switches; each bottom-plate gate's PMOS has its n-well on its own bottom plate, so the gates conduct at mid-rail at the slow, cold corner |
| point_load | xschem | a 500 fF plate per output behind a gate like C2's, on in the calibration point cycle only, reset to vcm in phase 1 |
| bootstrap_switch | xschem | bootstrapped NMOS input switch, one per side, bank A |
| strongarm | xschem | StrongARM comparator with threshold pair and output latch |
| ref_ladder | xschem | rppd ladder giving vcm and vcm ± Vref/8 |
| phase_gen | xschem | non-overlapping phases, word latch open in phase 1, one static gate per switch drive |
| mdac_core, subadc, flowcal_adc_analog | SPICE | levels above the leaf cells |
| flowcal_logic | SystemVerilog | sequencer, seven-point calibration, reconstruction; runs in the benches through d_cosim |
| model | SystemVerilog | the stage as its equations around the same flowcal_logic, with parameters from stage simulations at each corner |

## Headline results

Each binding row of the specification with its worst figure over the corners, from the clean-clone `.ci/run` of commit 8c71c24 (see Run time). "Schematic" means leaf cells with estimated wire loads, "extracted" the drawn core's capacitance-only extraction.

| binding row | limit | worst figure | from | status |
|---|---|---|---|---|
| OTA DC gain over ±Vref output, every corner, both speeds | ≥ 66 dB | 69.28 dB (slow, fast speed) | extracted core; 69.27 dB on the schematic | met |
| OTA phase margin at the stage's feedback factor and load, both speeds | ≥ 60 deg | 73.3 deg (slow, low power) | extracted core; 79.4 on the schematic | met |
| residue within 0.4 mV 24 ns into the amplifying phase, fast speed, worst corner | ≤ 0.4 mV | 0.832 mV (slow_cold) | extracted core; 0.077 mV on the schematic | missed extracted at slow_cold |
| release to the first valid conversion, fast speed, every corner | ≤ 500 ns | 415.3 ns (slow, slow_cold) | whole circuit, schematic | met |
| comparator offset at 3 sigma, no trim | ≤ 45 mV | 24.5 mV (slow) | schematic, 30 samples a corner | met |
| supply power at fast speed, typical corner | ≤ 2.8 mW | 1.19 mW | whole circuit, schematic, reference excluded | missed with the logic: about 3.4 mW in total, of which 1.19 mW is the transistor circuit (pending, logic_power) |
| SNDR after calibration, worst corner | ≥ 56 dB | 55.73 dB (slow, fast speed, a mismatch sample) | model | missed |
| model against transistors at the seven points, every corner | ≤ 0.6 mV | 4.90 mV (slow_cold, low power) | model and schematic | missed |
| ten levels after calibration at typical, whole circuit | ≤ 2 LSB | 0.622 LSB | whole circuit, schematic | met |
| four levels after calibration, every corner, whole circuit | ≤ 2 LSB | 1.025 LSB (fast) | whole circuit, schematic | met |
| CMFB phase margin, bias start-up | ≥ 45 deg, ≤ 300 ns | 70.3 deg, 18.8 ns | schematic | met |
| logic bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | met |
| route violations and slack of the logic | 0, ≥ 0 ns | none | stock OpenROAD flow | no routed design yet |

Every row that is missed, and every part not built yet, stands in `signoff/pending` with its reason.

## Getting started

`make typ` builds the netlists and the logic and converts ten levels on the whole transistor circuit at the typical corner, printing each code against the ideal. `.ci/run` installs the Debian and Python packages and runs `make check`, the test command, which builds everything from source, runs the tests and runs `signoff` on both configurations. You need the tools of the machine image (xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

## Results

Every figure below is from the clean-clone `.ci/run` of commit 8c71c24 (`build/signoff/flowcal_adc/` and `build/signoff/mdac_core/` of that clone). Rows marked extracted are from the drawn core's own configuration, `signoff/mdac_core.toml`, on the core's capacitance-only extraction with the blocks around it from their schematics. The model's figures are from the real-number model with parameters from schematic stage simulations at each corner, and its noise is an estimate from `.noise`.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| OTA DC gain, fast / low power (dB) | ≥ 66 | 72.96 / 73.70 | 69.27 / 70.95 | 75.24 / 78.40 | 75.56 / 76.53 | met, 3.3 dB of margin at slow, fast speed |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 83.1 / 79.8 | 82.4 / 79.4 | 86.6 / 82.9 | 84.2 / 80.4 | met |
| CMFB phase margin, fast / low power (deg) | ≥ 45 | 72.3 / 74.6 | 70.3 / 76.3 | 71.7 / 79.1 | 73.0 / 73.1 | met |
| residue settling at 24 ns, full-scale step (mV) | ≤ 0.4 | 0.020 | 0.028 | 0.077 | 0.008 | met |
| worst of the seven settling excitations (mV) | ≤ 0.4 | 0.079 | 0.434 | 1.277 | 0.050 | project row; missed at slow and slow_cold (point cycles) |
| bias start-up (ns) | ≤ 300 | 15.9 | 18.8 | 18.0 | 12.9 | met |
| release to first valid conversion (ns) | ≤ 500 | 415.1 | 415.3 | 415.3 | 415.0 | met; stretch row (200 ns) not met |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | met |
| ten levels after calibration, whole circuit (LSB) | ≤ 2 | 0.622 | | | | met |
| supply power while converting (mW) | ≤ 2.8 | 1.19 | | | | met for the transistor circuit; the logic adds about 2.2 mW (see the datasheet) |
| four levels after calibration, whole circuit (LSB) | ≤ 2 | 0.896 | 0.787 | 0.319 | 1.025 | met |
| residue change for a word 10 ns late in phase 1 (µV) | ≤ 50 | 0.3 | 0.5 | 7.6 | 0.1 | project row, met |
| residue offset, mean ± 3σ of 30 samples at typ (mV) | ± 15 | −13.69 / +13.86 | | | | project row, met |
| SNDR after calibration, model, worst of nominal and 4 samples, both speeds (dB) | ≥ 56 | 56.07 | 55.73 | 56.65 | 56.10 | missed at slow; stretch row (60 dB) not met |
| model agreement with the transistors, fast / low power (mV) | ≤ 0.6 | 1.32 / 1.06 | 1.48 / 1.84 | 2.80 / 4.90 | 1.11 / 0.68 | missed |
| model agreement on a fixed capacitor draw, typ, fast speed (mV) | ≤ 0.6 | 1.08 | | | | project row, missed |
| logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | | met (RTL) |
| route violations, slack at slow and fast with 5% derate | 0, ≥ 0, ≥ 0 | | | | | no routed design yet |
| residue settling at 24 ns, extracted core (mV) | ≤ 0.4 | 0.007 | 0.365 | 0.832 | 0.006 | extracted; missed at slow_cold |
| worst of the seven excitations, extracted core (mV) | ≤ 0.4 | 0.076 | 0.365 | 0.854 | 0.089 | extracted, project row; missed at slow_cold |
| OTA DC gain in the extracted core, fast / low power (dB) | ≥ 66 | 72.97 / 73.71 | 69.28 / 70.95 | 75.24 / 78.39 | 75.56 / 76.52 | extracted; met |
| OTA phase margin in the extracted core, fast / low power (deg) | ≥ 60 | 75.0 / 73.6 | 74.7 / 73.3 | 79.6 / 77.6 | 75.6 / 73.9 | extracted; met |

The OTA benches set a 1 TΩ shunt on every node, so the inner plates of the switched capacitors have a DC level and the operating points converge as DC solutions. ota_loop, cmfb_loop and ota_offset load the outputs as the stage does, through the stage's own gates. The whole-circuit benches read the ideal codes from the reference at the pins (299.25 mV at typ, 299.32 mV at slow, 299.31 mV at slow_cold), which sits 0.23% below the bench's 0.3 V because the ladder's current flows through the bench's 10 Ω per side. The planted faults are caught: the compensation capacitors at a quarter of their area fail the phase margin, K1 formed from the wrong points fails the logic bench, and one C1 unit wired to the C2 bus in the core's layout script fails LVS. `signoff/pending` lists every row that is not met, with its reason.

The settling bench's point cycles miss at slow and slow_cold because each held level in the deck swings by 600 mV from the cycle before, and the stage keeps about 0.24% of the previous residue. The same memory sets the model's disagreement at the seven points and costs calibration accuracy; it is not traced yet (`doc/notes/settling-excitations.md`, `doc/notes/model-agreement.md`). The model's SNDR misses at slow by up to 0.27 dB because the OTA's sampled noise, an estimate from `.noise`, is about ten times the plan's line (`doc/notes/model-noise.md`).

bias_gen, the comparator, the bootstrapped switch and phase_gen were run once each at four crossed corners outside CI (`benches/crossed/`, `doc/notes/crossed-corners.md`), and meet their rows there. With Cc at 1.43 pF the OTA and CMFB benches met every row at every crossing on the schematic. The crossings have not been run on the extracted core, and the whole circuit has not been run at any crossing.

### Drawn core

![MDAC core layout](doc/layout_mdac_core.png)

The capacitor array, the switches, the OTA, the CMFB, the point-cycle load and the MDAC core are drawn in Magic Tcl (`make layout`, `layout/README.md`). The core has a configuration of its own, `signoff/mdac_core.toml` (kind analog, its own copy of the four corners and of the settling, gain and phase-margin limits), which `make check` runs beside the models configuration: the kit's KLayout DRC, LVS against the core's netlist and the leaves' netlists, capacitance-only extraction, and four rows whose benches simulate the extracted core with the blocks around it from their schematics. The core brings the OTA's outputs out on pins of their own (`ota_outp`, `ota_outn`), which `flowcal_adc_analog` joins to the core's outputs, so core_ota_loop opens the loop between them with the stage's own network and loads. Its planted fault (one C1 unit of each row wired to the C2 bus in the layout script) is caught by LVS.

The OTA's first-stage outputs carry about 95 fF of drawn wiring against 5 fF estimated, which took the extracted loop to 52 to 57 degrees with Cc at 0.86 pF. With Cc at 1.43 pF the loop keeps about 73 degrees extracted, and the four levels meet at slow_cold once the codes are read against the pin reference (`doc/notes/core-extracted-loop.md`). The extracted settling still misses at slow_cold, and the point cycles of the settling bench miss there too (`doc/notes/settling-excitations.md`).

The models configuration still simulates the schematic core in every bench. A whole-circuit clock cycle on the extracted core costs about twice as much as on the schematic, which would take the convert bench alone to about 170 CPU-minutes (`doc/notes/whole-circuit-run-time.md`); this stays on the pending list (drawn_core).

## Benches

| bench | what it shows | corners | cost per run |
|---|---|---|---|
| ota_gain | least DC gain over ±Vref output, output common mode at the CMFB balance | 4 corners × 2 speeds | about 1 CPU-minute |
| ota_loop | differential loop gain and phase margin in the amplifying-phase network, outputs loaded through the stage's own gates (sizes and wells as in mdac_switches) | 4 × 2 | about 1 CPU-minute |
| cmfb_loop | common-mode loop gain and phase margin through the switched CMFB, loads as in ota_loop | 4 × 2 | about 1 CPU-minute |
| ota_offset | residue offset at mid-scale under mismatch | typ, 30 samples | about 5 CPU-seconds a sample |
| settling | residue error 24 ns into the amplifying phase for seven excitations in one deck (the full-scale step as `error_mv`, ±Vref/4 with code ±1, zero with code ±1, the point cycles b and f; the worst as `worst_error_mv`), core with phase_gen and sub-ADC, clock through 50 Ω | 4 | about 4.5 CPU-minutes |
| bias_startup | bias start-up after the supply ramp and after power-down, inside a stated current window | 4 | about 1.5 CPU-minutes |
| comp_offset | comparator threshold error in its stage under mismatch | 4 × 30 samples | 7 to 9 CPU-minutes a corner |
| late_word | first residue with the control word 0.2 ns and 10 ns after the edge, clock through 50 Ω | 4 | about 3 CPU-minutes |
| wake | whole circuit from the supply ramp, ideal words, clock through 50 Ω, release to the first valid conversion, three conversions (55 cycles after release, 3.06 µs) | 4 | about 11.5 CPU-minutes |
| convert | whole circuit, clock through 50 Ω, one calibration pass, ten levels: the full-scale ends and a pair 0.2 mV apart across each first-decision threshold (±75.025 and ±75.225 mV), supply power, codes against the pin reference | typ | about 70 CPU-minutes |
| convert_corners | whole circuit, clock through 50 Ω, one calibration pass, four levels: the full-scale ends and the outer level of each threshold pair (±75.225 mV), codes against the pin reference | 4 | about 48 CPU-minutes |
| model | amplifying-phase network (offset trim, OTA gain, feedback factor, `.noise` at the sampling bank's C1) in every run; in nominal runs a whole-analog stage transient away from the seven points, then the seven points of both banks (and at typ, fast speed, on a netlist with bank A's C2 2% large and bank B's C1 2% small); then the SystemVerilog model with flowcal_logic at 3 passes, 32 discarded, 32 averaged, and a 4096-conversion −1 dBFS sine | 4 × 2 × (4 samples + nominal) | nominal 11 to 19 CPU-minutes, a sample about 0.3 |
| logic | self-checking Icarus bench of `flowcal_logic` around the model's stage at the product's counts (words, calibration words against the stage, codes against the pin reference, over-range, ±5 mV residue offsets, `pd` pulses between edges, a clock stopped in sleep, `dvalid` cleared in sleep, a `speed` change, a `cal` request, reset during calibration), then the reset test for unknown outputs | typ only (RTL) | about 0.6 CPU-minutes |
| settling (signoff/mdac_core.toml) | the same seven excitations on the extracted core (capacitance only), blocks around it from their schematics | 4 | about 8 CPU-minutes |
| core_ota_gain (signoff/mdac_core.toml) | least OTA DC gain over ±Vref output, extracted core held in the amplifying phase, summing nodes driven inside the core | 4 × 2 | 1.0 to 2.3 CPU-minutes |
| core_ota_loop (signoff/mdac_core.toml) | loop gain and phase margin of the extracted core in the amplifying phase, loop opened between the OTA's own output pins and the core's outputs, the stage's own network and loads | 4 × 2 | 2.3 to 4.8 CPU-minutes |
| benches/crossed (outside CI) | bias_gen, comparator, bootstrapped switch, phase_gen (phase_order on its real loads), and the OTA and CMFB benches (ota_gain, ota_loop, cmfb_loop, settling) at the crossed corners | 4 crossings | 1 to 9 CPU-minutes each |
| layout/leaves.toml (outside CI) | DRC, LVS and C1 to C2 ratio of the drawn capacitor array, switches, OTA, CMFB and point-cycle load, and DRC and LVS of the MDAC core against its netlist | 4 | about 1.5 CPU-minutes |
| make flow (outside CI) | flowcal_logic through the kit's stock OpenROAD flow: route violations, slack at slow and fast with 5% derate, word clock-to-output, logic power | its own corners | does not finish routing; 19 CPU-minutes to global route, then more than 30 in detailed routing |

### Run time

The clean-clone `.ci/run` of commit 490d626 (a fresh `git clone` beside the shared documents, `CI=true`, an empty HOME, on this 8-core machine, nothing else running) took 43.4 minutes of wall time and 298 CPU-minutes (user and system time of `.ci/run` and its children, from `/usr/bin/time`). The tests and the logic runs passed, the models configuration ended SIGNOFF OPEN (14 of 21 spec items) and the drawn core's configuration SIGNOFF OPEN (3 of 5), each with every failing item on the pending list and its planted faults caught; the figures read from its report (supply power, SNDR, model agreement, ten and four levels) equal those of 8c71c24 given above. The clean-clone run of 8c71c24, which shared the machine with another run for its first half hour, had recorded 73.5 minutes and 514 CPU-minutes; the difference is not traced. `make check` runs the two configurations side by side, the core's on two cores, so its rows run while the whole-circuit runs go on. The whole of CI stays above the plan's 200 CPU-minutes, and on a 2-core machine its 298 CPU-minutes would not finish in 120 minutes, so `ci_time` stays on the pending list.

| run | CPU time, min |
|---|---|
| convert (ten levels, 15.8 µs) | about 56 |
| convert_corners (four levels, 12.8 µs), each corner | about 48 |
| wake (3.06 µs), each corner | about 11.5 |
| settling (seven excitations, 1.8 µs), each corner | about 4.5 on the schematic, about 8 extracted |
| model, its 40 runs | about 115 |
| signoff/mdac_core.toml, whole run | about 70, from the same runs made one at a time before the clean-clone run (the run-wide figure is not split by configuration) |
| whole `.ci/run`, clean clone of 490d626 | 298 (43.4 minutes of wall time), against the plan's budget of 200 |
| whole `.ci/run`, clean clone of 8c71c24 | 514 (73.5 minutes, the machine shared for its first half hour), against the plan's budget of 200 |

## Using the project

| command | what it does |
|---|---|
| `make typ` | builds the netlists and the logic, then converts ten levels on the whole transistor circuit at the typical corner and prints each code against the ideal |
| `make check` | the test command: builds everything from source (netlists, logic, layout), runs the tests, `signoff run` on the models configuration and on the drawn core's configuration side by side, and prints `signoff/pending` |
| `make check-core` | the drawn core's configuration alone |
| `make wake MODE=fast` | prints the release-to-valid time of the whole circuit (`CORNER=` picks the corner) |
| `make cal CORNER=slow MODE=lp` | runs the model bench once at that corner and speed and prints each bank's K1, K2, G and α as the model's calibration forms them, as the stage equations give them and as the seven transistor points give them |
| `make sndr` | the same run at `CORNER` and `MODE`, then writes the model's long spectrum to `build/model/sndr_CORNER_MODE.txt` and a picture of it |
| `make logic-bench` | the logic's self-checking bench around the model's stage and the reset test |
| `make flow` | the logic through the kit's stock OpenROAD flow (does not finish routing yet, see the pending list) |
| `make layout` | draws the leaves (sizes of the OTA and CMFB read from their netlists) and the MDAC core in Magic into `build/layout/` |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | input, ±0.3 V differential, common mode 0.6 V |
| refp, refn | analog in | bench reference, refp − refn = 0.3 V at 0.6 V common mode; the ADC converts against the voltage at these pins |
| clk | in | 20 MHz (fast) or 5 MHz (low power) |
| rst_n | in | asynchronous reset, low active; a calibration follows its release |
| pd | in | power-down of every analog block; the calibration words are kept |
| speed | in | 1 selects fast, 0 low power |
| cal | in | a rising edge requests a new calibration |
| dout[9:0] | out | offset-binary result, one conversion of latency |
| dvalid | out | high for one clock when dout is new and the calibration is done; low in power-down |
| cal_done | out | calibration words are valid |

## Verification

Every leaf cell is an xschem schematic netlisted by `make netlist`. Every MOS takes its junction areas and perimeters from the kit's subcircuit, which computes them from w and ng. In the models configuration long nets carry estimated wire loads (the kit's `cparasitic`); the drawn core's configuration matches the layout against the netlists without them. The benches in `benches/` are plain ngspice decks that `signoff` runs at the corners of `signoff/flowcal_adc.limits.toml`. Whole-circuit benches run the logic through d_cosim with Verilator, with the bridges at the kit flip-flops' clock-to-output of about 0.2 ns, and record the reference at the pins, from which the ideal codes are computed. The model (`model/README.md`) takes its parameters from stage simulations at each corner through the same netlists, and every figure that uses its noise is an estimate from `.noise`.

The plan's review is in `doc/design_review.rst`, and each design failure met while building is in `doc/notes/`.
