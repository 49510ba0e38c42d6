# Model agreement at the calibration points

The model's residues at the seven points of both banks differ from the transistors' by up to 0.85 mV at typ and fast speed and 1.35 mV at slow and low power (nominal runs of the model bench, schematic), against the 0.6 mV row. At typ and fast speed the model also misses on the fixed capacitor draw, at 0.77 mV. The model's stage is static, and the transistor stage keeps a memory of the cycle before.

## Cause

The held-level residues depend on what the stage did in the cycle before the held level was taken. The same seven points of bank B were run at slow and low power in two orders (200 ns cycles): bank by bank, so that each held level followed bank B's own previous point cycle, and interleaved with bank A's points, so that each followed bank A's point cycle of the same point, as in the logic's sequence. Between the two runs every point of bank B moved by 0.24% of the change in the previous cycle's residue (0.23% to 0.26% over the six points whose previous residue changed, 0.68 to 1.45 mV), and point a, whose previous residue did not change, moved by 0.01 mV. The bank-by-bank order therefore reads points d and g high and points c and f low, which looks like an even-order error of about 1 mV at ±300 mV, and the interleaved order moves bank B's α from 0.9983 to 1.0020. Because the cycles are four times longer at low power than at fast speed and the effect is the same, it is not settling. It is charge kept from the previous cycle, which the model does not carry.

Chains through the C1-only path (the sampling bank on C1 alone, from the OTA output) were tried as a further parameter set. They gave bank gain errors of +0.42% and −0.34% that the points do not show, and on the record of the bank-by-bank slow, low-power run they took the figure from 1.06 mV to 1.84 mV, so they are not used.

## Next step

Save the bottom plates of both banks' C1 and C2, both summing nodes and the reference pins through a held-level cycle that follows a ±300 mV residue, and find where the 0.24% is kept. In the product it makes each held level depend on the last residue of the conversion before it, so it also reaches the calibration words. The model_agreement row stays on the pending list until then.

## With Cc at 1.43 pF

With Cc = 1.43 pF the nominal runs of the model bench gave 1.06 / 1.32 mV at typ (low power / fast speed), 1.84 / 1.48 mV at slow, 4.90 / 2.80 mV at slow_cold and 0.68 / 1.11 mV at fast (the fast, low-power figure from the clean-clone run of 8c71c24), and the fixed capacitor draw 1.08 mV at typ and fast speed (`signoff sim signoff/flowcal_adc.toml model`, schematic). The larger Cc made the memory larger. The settling bench shows the same memory as a slow tail in the point cycles that follow a large swing of the held level (`settling-excitations.md`), and copies of it show that the pin reference and the RC of C1's reference gates are not where it is kept (`point-cycle-load.md`).
