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
| ota | xschem | two-stage Miller OTA, PMOS input pair, class-AB output, triode nulling device |
| cmfb | xschem | switched-capacitor common-mode feedback |
| bias_gen | xschem | beta multiplier with start-up and power-down, speed-scaled bias, summing-node common mode vcms |
| cap_array | xschem | banks A and B, C1 and C2 of 500 fF per side, four 125 fF cap_cmim units each |
| mdac_switches | xschem | top-plate, summing, bottom-plate, DAC, held-level and reset switches |
| bootstrap_switch | xschem | bootstrapped NMOS input switch, one per side, bank A |
| strongarm | xschem | StrongARM comparator with threshold pair and output latch |
| ref_ladder | xschem | rppd ladder giving vcm and vcm ± Vref/8 |
| phase_gen | xschem | non-overlapping phases, word latch open in phase 1, one static gate per switch drive |
| mdac_core, subadc, flowcal_adc_analog | SPICE | levels above the leaf cells |
| flowcal_logic | SystemVerilog | sequencer, seven-point calibration, reconstruction; runs in the benches through d_cosim |

## Results

Every figure below is from the schematic (leaf cells with estimated wire loads), in one `.ci/run` of this design on 8 cores. That run used an earlier `scripts/codes.py`, which took the sampling kicks on the input pins for input steps and gave no code figure, so the code figures were read from the run's records (`codes.txt`) by the committed script. Nothing is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| row | limit | typ | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| OTA DC gain, fast / low power (dB) | ≥ 66 | 74.7 / 79.1 | 67.0 / 74.9 | 79.7 / 81.5 | 80.5 / 82.1 | met |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 70.3 / 74.3 | 81.3 / 71.3 | 92.8 / 75.6 | 73.7 / 88.2 | met |
| CMFB phase margin, fast / low power (deg) | ≥ 45 | 59.1 / 59.4 | 64.4 / 61.3 | 65.4 / 59.7 | 57.1 / 61.3 | met |
| residue settling at 24 ns (mV) | ≤ 0.4 | 0.158 | 6.38 | 64.1 | 0.284 | missed at slow and slow_cold |
| bias start-up (ns) | ≤ 300 | 15.6 | 17.9 | 17.4 | 12.1 | met |
| release to first valid conversion (ns) | ≤ 500 | 415.1 | 915.3 | 915.3 | 415.0 | missed at slow and slow_cold |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.6 / +20.9 | −23.9 / +24.0 | −19.6 / +19.8 | −18.3 / +18.5 | met |
| ten levels after calibration, whole circuit (LSB) | ≤ 2 | 0.60 | | | | met |
| supply power while converting (mW) | ≤ 2.8 | 0.818 | | | | met |
| four levels after calibration, whole circuit (LSB) | ≤ 2 | 1.30 | 2.30 | 33.3 | 1.30 | missed at slow and slow_cold |
| residue change for a word 10 ns late in phase 1 (µV) | ≤ 50 | 24.5 | 3.1 | 1554 | 1.6 | project row, missed at slow_cold |
| SNDR after calibration, model (dB) | ≥ 56 | | | | | model not built |
| model agreement with the transistors (mV) | ≤ 0.6 | | | | | model not built |

The late-word row was taken in a `signoff sim` of each corner after its deck was changed to start from a supply ramp. The planted fault (the OTA's Miller capacitors at a quarter of their area) fails the phase margin row, as the faults check of the same run showed. `signoff/pending` lists every row that is not met, with its reason.

### Run time

| run | wall time on one core, min |
|---|---|
| convert (ten levels, 15.8 µs) | 69 |
| convert_corners (four levels, 12.8 µs), typ / slow / slow_cold / fast | 57 / 52 / 55 / 57 |
| wake (4.8 µs), typ / slow / slow_cold / fast | 21 / 20 / 21 / 22 |
| settling (0.7 µs) | 3 |
| whole `.ci/run` on 8 cores | 85 |

The whole run used about 460 CPU-minutes against the 200 CPU-minute budget of the plan. The time goes into the PSP model, which is evaluated for every one of the about 670 transistors at every iteration, and into the 250 to 300 time points that each clock cycle needs around its edges.

## Using the project

You need the tools of the machine image: xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | builds the netlists and the logic, then converts ten levels on the whole transistor circuit at the typical corner and prints each code against the ideal |
| `make check` | the test command: builds everything from source, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make wake MODE=fast` | prints the release-to-valid time of the whole circuit (`CORNER=` picks the corner) |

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

The plan's review is in `doc/design_review.rst`, and each design failure met while building is in `doc/notes/`.
