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

RESULTS_TABLE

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
