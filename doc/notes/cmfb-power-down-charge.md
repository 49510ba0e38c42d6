# CMFB charge after a long sleep

## What failed

The wake figure relied on CMFB charge held through power-down by the phase hold in `phase_gen`. A sleep can last seconds, and at 85 C junction leakage discharges a floating capacitor within milliseconds, so the state at release after a long sleep was not the one the benches started from.

## Fix

While `pd` is high, the CMFB ties both OTA outputs to vocm and `ctrl` to `vlo`, which the core connects to refn (0.45 V). Both references come from the bench and are present in power-down. The sense capacitors then hold vocm − refn = 0.15 V, within 50 mV of their working charge vocm − vcmref, and with the phase hold the refresh capacitors sit across the same nodes. The OTA's own pulldowns on the outputs and on `ctrl` were removed.

The state at release is therefore the same after a burst as after the supply ramp, and the wake bench keeps its start from the supply ramp.

The ties leak a few hundred picoamperes into `ctrl` when off, which moved the CMFB balance found through the 1 GΩ hold of the OTA benches by up to 90 mV. Those benches now hold `ctrl` through 10 MΩ.
