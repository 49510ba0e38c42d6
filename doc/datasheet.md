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
