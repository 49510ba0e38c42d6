# Whole-circuit simulation time

The first `phase_gen` was built from the kit's standard cells (74 cells, 590 transistors of the 908 in the analog circuit). A 2.2 µs run of the convert bench at the typical corner took 930 s of CPU time, about 420 s per simulated microsecond, because the PSP model is evaluated for every transistor at every iteration and the delay-cell chains spread each clock edge over about ten sequential transitions.

`phase_gen` is now drawn with its own static CMOS gates: one complex gate per switch drive on a static latch per word bit, 360 transistors. The top-plate and summing switches at vcms became NMOS alone. The same 0.9 µs window then took 178 s against 348 s before.

The whole-circuit decks also take the default relative tolerance of 1e-3 instead of the configuration's 1e-4. In the settling deck the final residue agreed within 10 µV between the two (299.86 mV) while the time points per clock cycle fell from 365 to 146. The trapezoidal method was faster but off by 2 to 4 mV on the same residue, so Gear is kept.

With the MDAC core simulated from its extraction (capacitance only, about 1400 wiring capacitors), the first 1 µs of the convert bench at typ (20 clock cycles, from the supply ramp) took 378 s of CPU time against 188 s with the schematics: 18.9 against 9.4 s per clock cycle, a factor of 2.0 (`signoff sim` of scratch copies of the models configuration with the deck cut at 1 µs, one thread a run). At that rate the 15.8 µs convert run would take about 170 CPU-minutes instead of 85.
