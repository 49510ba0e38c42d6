# flowcal_adc model

The model is the stage written as its equations in real-number SystemVerilog, driven by the same `rtl/flowcal_logic.sv` that the transistor benches run. It runs in Icarus Verilog (`iverilog -g2012`). Its parameters at each corner come from stage simulations at that corner (see Parameters at each corner).

## Stage equations

Each bank b has a flip-around capacitor C1, a DAC capacitor C2 and a summing-node parasitic Cp (per side), and its amplifying network has the OTA's DC gain A and input offset Vos. In the amplifying phase the feedback factor and the closed-loop factor are

    β = C1 / (C1 + C2 + Cp)
    α = 1 / (1 + 1 / (A·β))

A bank that sampled x on C1 and C2 (a conversion cycle) gives the residue

    r = α·((1 + C2/C1)·x − (C2/C1)·Vdac(code)) + α·Vos/β

and a bank that sampled x on C1 alone, with C2 at vcm (a held calibration level, or the first backend cycle of a calibration conversion), gives

    r = α·(x − (C2/C1)·Vdac(code)) + α·Vos/β

where Vdac(+1) = Vref·(1 + e+), Vdac(−1) = −Vref·(1 + e−), Vdac(0) = 0, and Vref is refp − refn at the pins. It follows that

| figure | value |
|---|---|
| G, the conversion gain | (1 + C2/C1)·α |
| K1, the step of code −1 | (C2/C1)·α·(1 + e−) |
| K2, the step of code +1 | (C2/C1)·α·(1 + e+) |
| α, the gain of a C1-only bank | G − (C2/C1)·α |
| residue offset | α·Vos/β |

The residue is clipped at ±`swing`, and noise is added to it (see below). The held points a to g are ±Vref and 0 sampled on C1 alone, so points b and f are ∓α·Vref plus the residue offset.

## Stage module

`model/flowcal_stage.sv` is the stage with its comparators. It takes the logic's control word and returns the decisions.

| port | direction | type | function |
|---|---|---|---|
| clk | in | logic | clock; φ1 is clk high, φ2 clk low |
| pd | in | logic | power-down; any pulse loses the stored charge of the cycle |
| word[11:0] | in | logic | control word of `flowcal_logic`, taken at the falling edge as the φ1 latch closes |
| vin | in | real | differential input, volts |
| vref | in | real | refp − refn at the pins, volts |
| hi, lo | out | logic | comparator decisions, latched 0.5 ns after the rising edge |

At each rising edge the stage ends the cycle of the word taken at the falling edge before it. The amplifying bank (word bit `bank`) forms its residue with the forced code or with the decisions of the previous edge, the other bank samples that residue (on C1 alone when `c1only` is set), bank A takes vin when `trk_a` is set, and the bank named by `bank` takes the held level when `cal_in` is set. The comparators then decide on vin (`selvin`) or on the residue against ±Vref/4 plus their offsets.

Parameters are public variables of the instance, set directly or through its tasks. Arrays are indexed by bank (0 is A, 1 is B).

| variable | default | unit | meaning |
|---|---|---|---|
| c1[b], c2[b] | 500e-15 | F | bank capacitors per side |
| cp[b] | 150e-15 | F | summing-node parasitic per side |
| ota_gain[b] | 3000 | V/V | OTA DC gain in bank b's amplifying network |
| ota_offset[b] | 0 | V | OTA input offset, differential |
| dac_error_neg[b], dac_error_pos[b] | 0 | | relative error of the DAC levels against the pin reference |
| offset_hi, offset_lo | 0 | V | comparator threshold offsets |
| noise_sample[b] | 0 | V rms | noise added to a tracked input or held level that bank b takes |
| noise_amp[b] | 0 | V rms | noise added to each residue that bank b amplifies, as the other bank holds it |
| seed | 1 | | seed of the noise draws |
| swing | 0.6 | V | residue clip |

| task or function | does |
|---|---|
| set_bank(b, c1, c2, cp, gain, offset) | sets one bank |
| set_dac(b, error_neg, error_pos) | sets one bank's DAC level errors |
| set_comparators(offset_hi, offset_lo) | sets the comparator offsets |
| set_noise(sample_rms, amp_rms, seed) | sets the noise of both banks and the seed |
| beta(b), alpha(b), gain_of(b), step_neg(b), step_pos(b), residue_offset(b) | the figures of the table above |

The variables `residue`, `sample[b]`, `sample_c1[b]` and `code_used` hold the last cycle's state for benches to read.

## Model top

`model/flowcal_model.sv` drives `rtl/flowcal_logic.sv` at the product's counts (three passes, 32 conversions discarded and 32 averaged per point) with the stage, calibrates after reset, then converts a -1 dBFS sine of 1021 cycles in 4096 conversions and writes one code a line. `model/flowcal_points.sv` runs the stage alone through the seven points of both banks (held level on C1, then the point cycle with the code forced) and prints each residue, with the noise off. Both read the stage's parameters from the command line (`+name=value`, every one required):

| plusarg | stage variable |
|---|---|
| c1_a, c2_a, cp_a, gain_a, offset_a (and _b) | c1, c2, cp, ota_gain, ota_offset |
| dac_neg_a, dac_pos_a (and _b) | dac_error_neg, dac_error_pos |
| noise_sample_a, noise_amp_a (and _b) | noise_sample, noise_amp |
| offset_hi, offset_lo, seed | comparator offsets, noise seed |
| vref, fast | pin reference, speed (model top only) |

## Parameters at each corner

`scripts/model_bench.py` is the `model` bench of `signoff/flowcal_adc.toml`. It runs once per corner, speed and sample, shares nothing between runs, and compiles both tops in Icarus in its own run folder.

| parameter | nominal run | mismatch sample |
|---|---|---|
| C1, C2 | cap_array units in the simulated netlist, 1.5 fF/µm² | the same units, each drawn with the kit's 1% / sqrt(area in µm²), seeded by the sample |
| Cp | from the feedback factor of `benches/stage_network.sp` (AC at 10 MHz) | the same |
| OTA gain | fitted so that the closed-loop factor gives the gain G of the stage transient's chains (1e9, with a note in the log, where G reaches 1 + C2/C1) | DC gain of the OTA in `benches/stage_network.sp` (AC at 1 kHz) |
| OTA offset | from the chains' residue offset | trim of the operating point of `benches/stage_network.sp`, under that sample's mismatch |
| e−, e+ | from the chains' K1 and K2 | 0 |
| comparator offsets | 0 | drawn from the comparator offset bench's sigma at that corner (6.3 to 8.1 mV) |
| noise_amp | .noise of `benches/stage_network.sp` at bank B's C1, integrated from 100 kHz to 20 GHz (an estimate) | the same |
| noise_sample | 2kT/(C1 + C2) at the corner's temperature | the same |
| Vref | refp − refn at the pins at the end of the held-level cycles of the stage transient | the bench value, 0.3 V |

The stage transient (`benches/stage_points.sp`, nominal runs only) runs the whole analog circuit with the control word from PWL sources at the corner's clock. Its four parameter chains use inputs of ±0.3 Vref and codes that give none of the seven points: bank A amplifies the tracked input with a forced code, and bank B amplifies that residue with a forced code. It then runs the seven points of both banks, and the bench compares them with `model/flowcal_points.sv` (`agreement_mv`). At the typical corner and fast speed it runs the points again on a copy of the netlist with bank A's C2 2% large and bank B's C1 2% small, and the model takes those capacitors with the parameters of the nominal fit (`agreement_mismatch_mv`).

## Limits

The stage is linear and static. Incomplete settling enters only through the gain and steps that the chains measure at the corner's clock, and the noise only as the sampled estimate above. The transistor stage keeps about 0.24% of the previous cycle's residue in a held-level residue, which the model does not carry and which sets most of its disagreement at the seven points (doc/notes/model-agreement.md). The stage transient runs the points of both banks interleaved, so each held level follows a cycle in which the other bank amplified, as in the logic's sequence.

## Targets

| command | does |
|---|---|
| `make cal CORNER=slow MODE=lp` | runs the model bench once, nominal, at that corner and speed, and prints each bank's K1, K2, G and α as the model's calibration formed them, as the stage equations give them, and as the seven transistor points give them |
| `make sndr` | the same run at CORNER and MODE, then writes the model's spectrum to `build/model/sndr_CORNER_MODE.txt` and draws it into `build/model/sndr_CORNER_MODE.png` |

The picture is drawn by `scripts/model_sndr.py` with numpy and zlib alone, because matplotlib is not installed.
