# Whole-circuit simulation time

The first `phase_gen` was built from the kit's standard cells (74 cells, 590 transistors of the 908 in the analog circuit). A 2.2 µs run of the convert bench at the typical corner took 930 s of CPU time, about 420 s per simulated microsecond, because the PSP model is evaluated for every transistor at every iteration and the delay-cell chains spread each clock edge over about ten sequential transitions.

`phase_gen` is now drawn with its own static CMOS gates: one complex gate per switch drive on a static latch per word bit, 360 transistors. The top-plate and summing switches at vcms became NMOS alone. The same 0.9 µs window then took 178 s against 348 s before.

The whole-circuit decks also take the default relative tolerance of 1e-3 instead of the configuration's 1e-4. In the settling deck the final residue agreed within 10 µV between the two (299.86 mV) while the time points per clock cycle fell from 365 to 146. The trapezoidal method was faster but off by 2 to 4 mV on the same residue, so Gear is kept.
