# OTA residue offset at mid-scale

The comparators see the residue, so the OTA's offset counts at the stage output. The redundancy absorbs 75 mV, the comparator row takes 45 mV, and the residue offset is given half of the 30 mV that remains: mean ± 3σ within ±15 mV over 30 fixed-seed samples at the typical corner.

## Bench

`benches/ota_offset.sp` holds the OTA in the amplifying-phase network of the loop-gain bench: C1 flipped around from the output, C2 at the mid DAC level (code 0), the other bank sampling through its switches and a comparator input as the load. It adds the phase 1 of the stage, in which the summing nodes are reset to vcms through 2 µm NMOS switches, the outputs are shorted, and the bottom plates sit at the mid tap, so the bank holds a zero input. The bench then runs one amplifying phase with 0.2 ns edges and prints the differential output 24 ns into it as `offset_mv`. The output common mode is printed as `output_cm_v`. A run with either output within 0.15 V of a rail prints no offset.

The switched-capacitor CMFB has no DC path. For the operating point a behavioural source pulls `ctrl` through 100 MΩ to the level at which the sense and refresh capacitors balance, so phase 2 starts without a common-mode kick. The pull needs more than 10 µs to act and is inert in the 30 ns transient. The bench uses only the OTA's ports, so it runs unchanged on a new OTA with the same pins.

Every matched device of the present OTA is its own instance with m = 1 (M1P/M1N, MLP/MLN, MCAP/MCAN, MC3P/MC3N, MN2P/MN2N, MP2AP/MP2AN, MN3P/MN3N, MP3P/MP3N, MP2BP/MP2BN, MZP/MZN, CCP/CCN), so each draws its own mismatch. The kit's subcircuits draw the threshold and mobility mismatch of each instance scaled by 1/sqrt(m·W·L), and a length spread of 2 nm and a width spread of 4 nm that do not shrink with area. The only cells that use m > 1 are the decoupling capacitors of `ref_ladder`.

## Result

`signoff sim signoff/flowcal_adc.toml ota_offset --corner typ --samples 30` with a temporary row of 30 samples and statistic 3sigma, on the schematic of the present OTA (Cc = 1.0 pF, fold sinks 26/1 µm):

| figure | value |
|---|---|
| mean | +0.07 mV |
| sigma | 4.71 mV |
| mean − 3σ, mean + 3σ | −14.07 mV, +14.21 mV |
| least, greatest sample | −9.13 mV, +8.71 mV |
| output common mode at 24 ns | 0.559 to 0.679 V (sigma 32 mV) |
| CPU time | 152 s for 30 samples, 5.1 s each |

The row is met with 0.8 mV of margin. Without mismatch the bench gives 3 nV, and the output common mode sits at 0.625 V.

## Where the offset comes from

Each group of devices below was given its mismatch alone, with the same 30 seeds, in copies of the sample decks run by hand with ngspice. The draws differ from one group to the next, so only the spreads compare.

| mismatch on | sigma at the output (mV) |
|---|---|
| fold sinks MLP, MLN | 3.29 |
| input pair M1P, M1N | 1.77 |
| top sources MC3P, MC3N | 0.48 |
| fold cascodes MCAP, MCAN | 0.26 |
| second stage, nulling devices and Cc | 0.03 |
| bench switches and capacitors | 0.04 |
| OTA bias and common-mode devices, CMFB, bias_gen | below 0.001 |
| every device of the OTA | 5.35 (29 of 30 seeds) |
| every device | 4.71 |

The fold sinks give about 70% of the variance. Their current is 130 µA at a low overdrive, so their transconductance is close to that of the input pair, and a sink threshold error reaches the input almost unscaled. The input pair gives about 20%. Four times the sink gate area halves the sink threshold spread, and a higher sink overdrive lowers its transconductance. Either cuts the largest term, and both cost headroom at the fold node at slow_cold.

The OTA's bias and common-mode devices give no differential offset, but with their mismatch alone one seed of 30 moved the output common mode by more than 0.1 V (a first version of the bench printed no figure then). The output common mode therefore spreads with a sigma of about 32 mV at the typical corner, which the redesigned OTA should be checked for at 1.08 V.

## After the folded-cascode rework

The reworked OTA (fold sinks 168/1 µm, carrying about 245 µA at typ) gave −17.2 / +17.8 mV at 3σ in the clean-clone run, against ±15 mV: the sinks, in weak inversion at gm/Id of about 23 V⁻¹, had 3.6 times the transconductance of the input pair. A longer sink lowers gm/Id at the same area. `signoff sim ... ota_offset --corner typ` (30 samples) and ota_gain at four corners, on the schematic with Cc into the fold nodes:

| fold sinks (and their 1:5.6 and 1:28 replicas) | offset at 3σ (mV) | least gain (dB) |
|---|---|---|
| 168/1 µm (before) | 17.8 | 66.3 |
| 56/3 µm, vcas raised | 11.8 | 52.0 at slow, fast speed: the fold node rose to 0.29 V, the NMOS cascode and the top PMOS went into triode |
| 112/2 µm, vcas unchanged (taken) | 13.1 | 66.3 at slow, low power; 68.8 at fast speed |

The sink diode MRL and the devices that copy the sink current into the top cascode bias (MNK) and the class-AB diode (MNBC) take the sink's channel length, so their ratios hold.

## After the crossed-corner rework

With the output NMOS at 15/1.2 µm, Cc 0.86 pF, the cascode bias diode at 0.4/0.5 µm and MC2, MC3P, MC3N at L = 0.4 µm (note OTA gain and phase margin at the crossed corners), `signoff sim signoff/flowcal_adc.toml ota_offset --corner typ --samples 30` on the schematic gave −13.54 / +13.71 mV at 3σ (sigma 4.54 mV, samples −7.66 to +8.42 mV), against ±15 mV.
