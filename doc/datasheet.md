# flowcal_adc datasheet

flowcal_adc is a 10-bit cyclic ADC hard IP for IHP SG13G2. It converts a differential input of ±Vref (Vref = 0.3 V from your reference source) at 2 MS/s from a 20 MHz clock, or at 0.5 MS/s from 5 MHz in its low-power mode. One fully differential 1.5-bit flip-around MDAC is reused for every bit, and a seven-point foreground calibration after power-up measures each capacitor bank's DAC steps and gain. The calibration words survive power-down, so you can sleep the ADC between monitor bursts and convert again about 0.4 µs after you wake it.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd (sg13_lv devices) | 1.08 | 1.2 | 1.32 | V |
| junction temperature | −40 | | 85 | C |
| reference refp − refn at the pins | | 0.3 | | V |
| reference and input common mode | | 0.6 | | V |
| input range, differential | −Vref | | +Vref | V |
| clock, fast speed (`speed` = 1) | | 20 | | MHz |
| clock, low power (`speed` = 0) | | 5 | | MHz |

The figures hold for an input driven through 100 Ω per side with 2 pF at each pin, as in the testbenches. Bank A samples about 1 pF per side during the first clock cycle of each conversion, so your source must settle that load within the cycle.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | analog and logic supply |
| vinp, vinn | analog in | input, sampled by bootstrapped switches on bank A |
| refp, refn | analog in | reference; the ADC converts against the voltage at these pins |
| clk | in | conversion clock; phase 1 is clk high, phase 2 clk low |
| rst_n | in | asynchronous reset, low active; a calibration follows its release |
| pd | in | power-down of every analog block; the calibration words are kept |
| speed | in | 1 selects fast operation, 0 low power |
| cal | in | a rising edge starts a new calibration |
| dout[9:0] | out | offset-binary result |
| dvalid | out | high for one clock when dout is new and the calibration is done; low in power-down |
| cal_done | out | the calibration words are valid |

## Operation

A conversion takes ten clock cycles. In the first cycle bank A tracks the input and the comparators decide on it directly. In each of the nine cycles after it, one bank amplifies the residue with the DAC code of the last decision while the other bank samples that residue, and the comparators at ±Vref/4 decide on it. The redundancy of the 1.5-bit stage absorbs up to Vref/4 (75 mV) of comparator offset. The result appears on dout with one conversion of latency, and dvalid marks it for one clock.

After `pd` falls, the sequencer holds for seven cycles at fast speed (three at low power) while the bias and the amplifier settle, with bank A already tracking. The first sampling edge then falls about 415 ns after the release. A change of `speed` or a rising edge on `cal` clears cal_done and starts a new calibration, and dvalid stays low until it ends. A `pd` pulse at any time, also between clock edges or with the clock stopped, aborts the conversion or calibration in progress, and a calibration pass that was aborted restarts from its first point.

## Calibration

Each capacitor bank is calibrated at seven points. The stage input is held at −Vref/2, 0 and +Vref/2 (sampled from refp and refn on C1 alone) while the DAC code is forced, which gives the residues a (−Vref/2, −1), b (−Vref/2, 0), c (0, −1), d (0, 0), e (0, +1), f (+Vref/2, 0) and g (+Vref/2, +1). The rest of the ADC digitises each residue, and the logic forms for each bank

    K1·Vref = (Va − Vb + Vc − Vd) / 2
    K2·Vref = (Vd − Ve + Vf − Vg) / 2
    G = (Vf − Vb) / (2·Vref) + (K1 + K2) / 2

Reconstruction uses each bank's K1 and K2 in place of the ideal DAC steps and divides by that bank's G in place of 2. The product discards 32 conversions per point, averages the next 32 and repeats the pass three times, because the backend that digitises the residues is the same stage. A full calibration takes 3 × 14 × 64 calibration conversions of 13 cycles, 34,944 cycles or 1.75 ms at 20 MHz. The seven points follow *A fast combination calibration of foreground and background for pipelined ADCs* (Journal of Semiconductors 33(6), 2012, section 3), applied to a cyclic stage.

In a calibration point cycle the bank that samples the residue holds C1 alone, so that the first backend cycle resolves ±2Vref. A dummy capacitor of C2's size then loads each output in C2's place, so the calibration measures the stage at the load of a conversion.

## Reference input

The ADC converts against refp − refn at its pins, so your reference source sees the ladder's DC current and the charge that the DAC and held-level switches draw each cycle. The ladder is eight rppd segments of 1 × 3.6 µm between refp and refn, decoupled at vcm and at the thresholds. With the bench's source of 10 Ω per side, the pins sit 0.23 to 0.25% below the source: 299.248 mV at typ, 299.317 mV at slow and 299.308 mV at slow_cold for 300 mV at the source. The ADC converts against the pins, so what your source must hold is the pin voltage, not its own. In the wake bench at typ (clean-clone run) the source delivered 37.6 µA in power-down, which is the ladder, and 38.0 µA on average while converting, so the switches draw about 0.44 µA on average, 22 fC per 50 ns cycle. The current comes in pulses: in a copy of the settling deck at slow_cold the pins dipped by up to 0.6 mV for about 10 ns after the DAC switches closed and were back within 1 µV of their final value 5 ns before the next sampling edge.

## Results

Figures from the clean-clone `.ci/run` of commit 8c71c24; schematic means the leaf cells with estimated wire loads, extracted the drawn MDAC core's capacitance-only extraction, and model the real-number model with parameters from schematic stage simulations at that corner (its noise an estimate from `.noise`). Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, −40 C), fast (ff, 1.32 V, −40 C).

| parameter | limit | typ | slow | slow_cold | fast | from |
|---|---|---|---|---|---|---|
| resolution | | 10 bits | | | | |
| conversion rate | | 2 MS/s fast, 0.5 MS/s low power | | | | |
| largest code error, four levels after calibration (LSB) | ≤ 2 | 0.896 | 0.787 | 0.319 | 1.025 | schematic, whole circuit |
| largest code error, ten levels after calibration (LSB) | ≤ 2 | 0.622 | | | | schematic, whole circuit |
| SNDR after calibration, −1 dBFS, worst of nominal and 4 samples, both speeds (dB) | ≥ 56 | 56.07 | 55.73 | 56.65 | 56.10 | model |
| release from power-down to the first valid conversion (ns) | ≤ 500 | 415.1 | 415.3 | 415.3 | 415.0 | schematic, whole circuit |
| residue error 24 ns into the amplifying phase, full-scale step (mV) | ≤ 0.4 | 0.007 | 0.365 | 0.832 | 0.006 | extracted |
| OTA DC gain, fast / low power (dB) | ≥ 66 | 72.97 / 73.71 | 69.28 / 70.95 | 75.24 / 78.39 | 75.56 / 76.52 | extracted |
| OTA phase margin, fast / low power (deg) | ≥ 60 | 75.0 / 73.6 | 74.7 / 73.3 | 79.6 / 77.6 | 75.6 / 73.9 | extracted |
| comparator offset, mean ± 3σ of 30 samples (mV) | ± 45 | −20.9 / +21.2 | −24.3 / +24.5 | −19.9 / +20.1 | −18.6 / +18.9 | schematic |
| model against transistors at the seven points, fast / low power (mV) | ≤ 0.6 | 1.32 / 1.06 | 1.48 / 1.84 | 2.80 / 4.90 | 1.11 / 0.68 | model and schematic |

The extracted settling at slow_cold, the SNDR at slow and the model's agreement miss their rows; see Open items.

## Power

| part | typ, fast speed | from |
|---|---|---|
| transistor circuit while converting (OTA and CMFB, bias, comparators, ladder without the bench's reference, bootstrapped switches, phase_gen and drivers) | 1.19 mW | convert bench, schematic, clean-clone run |
| of which the OTA with its bias | 1.01 mW and 0.14 mW | ota_gain bench, schematic, clean-clone run |
| logic at 20 MHz | about 2.20 mW | OpenROAD power report of the globally routed logic with placement parasitics and an activity of 0.1, not a routed design |
| total | about 3.4 mW | the two rows above |

The 2.8 mW row covers the whole IP, logic included, so it is missed until the logic's power comes down (pending list, logic_power). The logic takes more than five times the 0.4 mW that the plan set aside, 1.72 mW of it in the flip-flops and the clock tree, so the total exceeds 2.8 mW until the logic's rarely loaded registers are clock gated (pending list, logic_power). The low-power mode was not run on the whole circuit; the OTA alone takes 0.26 mW there at typ (ota_gain bench).

## Curves

![Model spectrum](model_spectrum.png)

The model's spectrum of a −1 dBFS sine over 4096 conversions at typ and fast speed (nominal run of the model bench in the clean-clone run, its noise an estimate from `.noise`), drawn by `scripts/datasheet_plots.py spectrum`.

![Code error against input](codes_slow_cold.png)

Code error against the input for the four levels at slow_cold after one calibration pass, whole circuit on the schematic (convert_corners in the clean-clone run), ideal codes from the reference at the pins, drawn by `scripts/datasheet_plots.py codes`.

![Residue settling at slow_cold](residue_slow_cold.png)

The residue against its final value through the first 60 ns of each of the settling bench's seven amplifying phases at slow_cold, fast speed, schematic (a copy of the settling deck that also writes its residue, run once with `signoff sim` after the clean-clone run and giving its figures), drawn by `scripts/datasheet_plots.py residue`. The grey band is the 0.4 mV row at 24 ns (dashed). Point b (dark) follows a +Vref residue and is still 1.28 mV high at 24 ns; this is the miss described under Open items.

![MDAC core layout](layout_mdac_core.png)

The drawn MDAC core: the OTA at the left with the CMFB under it, the switch matrix, the point-cycle load under the switches and the capacitor array at the right (`make layout-png`).

## Open items

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its reason. In short:

- The residue settles to 0.832 mV at 24 ns at slow_cold on the extracted core (row 0.4 mV), and the settling bench's calibration point cycles miss at slow and slow_cold on the schematic. The stage keeps about 0.24% of the previous residue in a held calibration level, which is not traced yet.
- The model's SNDR is 55.73 dB at slow and fast speed on one mismatch sample (row 56 dB), limited by the OTA's noise, and the model disagrees with the transistors at the seven points by 0.68 to 4.90 mV (row 0.6 mV) because of the same memory.
- The logic has not been routed by the stock flow, so its slack and violations have no figure, and its power is an estimate from a globally routed run.
- The crossed corners have not been run on the extracted core or on the whole circuit.
