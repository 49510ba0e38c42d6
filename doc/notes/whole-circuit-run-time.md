# Whole-circuit simulation time

The first `phase_gen` was built from the kit's standard cells (74 cells, 590 transistors of the 908 in the analog circuit). A 2.2 µs run of the convert bench at the typical corner took 930 s of CPU time, about 420 s per simulated microsecond, because the PSP model is evaluated for every transistor at every iteration and the delay-cell chains spread each clock edge over about ten sequential transitions.

`phase_gen` is now drawn with its own static CMOS gates: one complex gate per switch drive on a static latch per word bit, 360 transistors. The top-plate and summing switches at vcms became NMOS alone. The same 0.9 µs window then took 178 s against 348 s before.

The whole-circuit decks also take the default relative tolerance of 1e-3 instead of the configuration's 1e-4. In the settling deck the final residue agreed within 10 µV between the two (299.86 mV) while the time points per clock cycle fell from 365 to 146. The trapezoidal method was faster but off by 2 to 4 mV on the same residue, so Gear is kept.

## Where a clock cycle's time goes

Figures from copies of the convert deck with the transient cut to 1.5 µs (or 1.0 µs), each run by hand on one thread at the schematic level, with an ngspice `stop` at 0.5 µs so that the cost of the window 0.5 to 1.5 µs (20 clock cycles, during calibration) is read apart from the supply ramp and reset. The machine ran 8 to 30 other ngspice jobs at the same time, so the CPU seconds carry about 10% of noise; the time points and Newton iterations are exact and repeat from run to run.

- About 280 time points per clock cycle, and about 250 of them lie within 3 ns after the clock edges (about 150 after the rising edge, about 100 after the falling edge). Between the edges the step is at its 2 ns limit.
- The device evaluation takes 88% of the analysis time (matrix load 206 s of 234 s in the 1.0 µs copy at the typical corner), the sparse factorisation 7%.
- Each accepted time point takes about 4.9 Newton iterations on average, and about 27% of the attempted points are rejected (1859 of 6757 in the 1.0 µs copy).

## Attempts

Typical corner unless named; window points are accepted time points from 0.5 to 1.0 µs (10 cycles) or 0.5 to 1.5 µs (20 cycles).

| attempt | window points per cycle | Newton iterations of the 1.0 µs copy | CPU-s per cycle | kept |
|---|---|---|---|---|
| first cut, reltol 1e-3, 0.5 to 1.5 µs, typ | 281 | | 12.0 | reference |
| first cut, reltol 1e-3, 0.5 to 1.5 µs, slow_cold | 280 | | 11.7 | reference |
| trtol 14 or 1 (default 7) | 275, unchanged | 24165, unchanged | | no |
| itl4 30 or 100 (default 10) | 275, unchanged | 24165, unchanged | | no |
| abstol 1e-10, vntol 1e-5 | 276 | 23095 (-4%) | | no |
| reltol 2e-3 | 218 (-21%) | 19637 (-19%) | | no, residue further from the 1e-4 run (below) |
| reltol 5e-3 | 156 (-43%) | 14538 (-40%) | | no, residue further from the 1e-4 run (below) |
| every channel length in `phase_gen` at 0.13 µm (a probe only, the phase order is lost) | 228 (-17%) | 20151 (-17%) | | no |
| clock from a smooth source without breakpoints (tanh of a sine, 0.3 ns edges) | 42 | | | no, the steps jumped over the clock edges (2 clock crossings in 10 cycles) |
| `phase_gen` non-overlap delays as one long-channel inverter each (below) | 267 (-3%) | 23181 (-4%) | | yes |
| the kept `phase_gen` with the clock through 50 Ω, 0.5 to 1.5 µs, typ | 273 | | 11.7 | |
| the same, slow_cold | 274 | | 11.9 | |

The truncation-error options (`trtol`) and the Newton limit (`itl4`) change nothing, so the steps are set neither by the local truncation error nor by failed Newton solutions. They are set by the breakpoints of the sources and of the logic's bridges, after each of which ngspice restarts with a small step, and by the event-driven bridges, which make the analog solver back up to each digital event. Only `reltol` moves the point count, through the convergence of every node at every point. A clock without breakpoints is no way round: the solver then takes 2 ns steps straight across the clock edges.

The kept `phase_gen` change takes each non-overlap delay from the complementary phase that already exists (ph2d from ph2b, ph1d from ph1b) through one inverter of 0.8 µm and 0.6 µm channel length, in place of two inverters in series from ph2 and ph1. It removes two sequential transitions from each clock edge and four transistors (370 left). Its phase order is in the note on the strobe order in `phase_gen`.

## Tolerance check

The wake deck (supply ramp, release, three conversions, 55 cycles after release) at the typical corner with the kept `phase_gen` and the clock through 50 Ω, run at reltol 1e-4 and at the candidates. The residue is v(xdut.outp) - v(xdut.outn) 0.3 ns before each rising clock edge, i.e. at the end of each amplifying phase, where the sampling bank takes it. The first residue of a conversion (cycle 1, the stage's amplified input) is the figure; later residues carry the difference doubled in each cycle.

| run | codes | first residue against 1e-4 | CPU time of the whole deck |
|---|---|---|---|
| reltol 1e-4 | 702, 702, 702; valid_ns 415.1 | reference, -77.30 mV | 1436 s |
| reltol 3e-4 | 702, 702, 702; valid_ns 415.1 | 23 to 28 µV | 920 s |
| reltol 5e-4 | 702, 702, 702; valid_ns 415.1 | 33 to 56 µV | 778 s |
| reltol 1e-3 (the decks' setting) | 702, 702, 702; valid_ns 415.1 | 46 to 109 µV | 669 s |
| reltol 2e-3 | 702, 702, 702; valid_ns 415.1 | 67 to 125 µV | 568 s |
| reltol 5e-3 | 702, 702, 702; valid_ns 415.1 | 95 to 112 µV | 441 s |

The codes and the wake time agree at every tolerance, but no tolerance above 1e-4 that was run keeps the first residue within 20 µV of the 1e-4 run. Every difference has the same sign and grows about as reltol to the power 0.6, so about 2e-4 would be needed, at about 1.6 times the cost of 1e-3. The decks' own 1e-3 misses it by two to five times, most in the first conversion after release (109 µV) and least in the last (46 µV). The settling deck had agreed within 10 µV at 1e-3 (above), with an ideal control word and no logic; why the whole circuit differs more was not traced. So the whole-circuit decks stay at 1e-3, the setting of the first cut, and its residue error against 1e-4 is now a measured figure and not a checked one. 5e-3 would cost two thirds of the 1e-3 run, with the residue difference grown from 46 to 109 µV to 95 to 112 µV (a fifth of an LSB of the 10-bit output).

## What the whole-circuit runs cost now

At reltol 1e-3 with the kept `phase_gen` and the clock through 50 Ω, on the loaded machine of these runs: about 11.7 CPU-seconds per cycle at typ and 11.9 at slow_cold in the convert window, against 12.0 and 11.7 before (the slow_cold pair is within the noise of the shared machine; its points fell from 280 to 274 per cycle). The wake deck, now 3.06 µs, took 669 CPU-seconds at typ (about 11 CPU-minutes, 10.9 CPU-seconds per cycle with the supply ramp). From these rates the convert run (316 cycles) costs about 60 CPU-minutes and each convert_corners run (256 cycles) about 50; from the clean-clone run's figures (85 and 70) less 3% they cost about 83 and 68. The whole-circuit share of CI is then about 290 to 410 CPU-minutes, against the 130 of the plan. The halving that the plan needs has not been found: the one setting that gives it, reltol 5e-3, keeps the codes but doubles the residue difference in the later conversions (about 96 against 46 µV), the edge rates inside `phase_gen` gave at most 17% even with every delay removed, and the rest of the cost is the device evaluation of about 680 transistors at every iteration.

Levers left: fewer transistors in `phase_gen` (the twelve word latches take 96 and the drive gates about 200; the bank-select terms that several drives repeat could be shared) and fewer breakpoints from the logic's bridges.

## Wake bench length

The wake bench now ends 55 cycles after release (3.06 µs) instead of 90, with three conversions after release. At slow_cold, with the kept `phase_gen` and the clock through 50 Ω, the 55-cycle run (`signoff sim`, reltol 1e-3) gave the codes 696, 696, 703 and valid_ns 1415.3. The same deck run to 90 cycles gave 696, 696, 703, 702, 703, 702, 704 and the same valid_ns 1415.3, so the shorter run reads the same figure there. At typ the 55-cycle run gave 702 in all three conversions (valid_ns 415.1); the 90-cycle run was not repeated there. The codes' check must then expect three conversions after release.

## With the extracted core

With the MDAC core simulated from its extraction (capacitance only, about 1400 wiring capacitors), the first 1 µs of the convert bench at typ (20 clock cycles, from the supply ramp) took 378 s of CPU time against 188 s with the schematics: 18.9 against 9.4 s per clock cycle, a factor of 2.0 (`signoff sim` of scratch copies of the models configuration with the deck cut at 1 µs, one thread a run). At that rate the 15.8 µs convert run would take about 170 CPU-minutes instead of 85.

## Clean-clone run with the drawn core's configuration

The clean-clone `.ci/run` of commit 04fdcd6 (8 cores, an empty HOME, beside the shared documents) took 437 CPU-minutes and 96 minutes of wall time: the models configuration's spec benches 4476 s of wall time, its fault 76 s, the drawn core's configuration 1127 s at -j 3 (about 52 CPU-minutes) and 18 s for its fault. The whole-circuit benches cost as before (about 60 CPU-minutes for convert, 43 to 47 a corner for convert_corners); the switch change (wells on the bottom plates) did not change the cost of a cycle measurably. `make check` now runs the core's configuration at -j 8, which cuts its wall time and not its CPU time.

## Truncation tolerance with the XSPICE devices

The earlier attempts above changed `.option trtol` and found that it moved nothing. That conclusion was wrong about its cause. With any XSPICE device in a deck (the bridges and d_cosim of the logic) ngspice sets the truncation tolerance to 1 and logs 'Reducing trtol to 1 for xspice 'A' devices', so `.option trtol` never reached the solver. Only `set xtrtol=N` in the `.control` block sets it there.

Full decks were run at slow_cold and typ with `signoff sim` of scratch copies of the tree, schematic core, Cc 0.86 pF, before the point-cycle load:

| setting | wake | convert_corners | CPU time |
|---|---|---|---|
| `set xtrtol=7` with `.option klu` | typ 702, 702, 702 (valid_ns 415.1); slow_cold 702 (415.3) | typ stopped at 1.73 µs, slow_cold at 1.43 µs: 'Timestep too small' with KLU warning of a singular matrix at a ladder resistor's inner node | wake 379 / 360 s against 669 s before (57%) |
| `set xtrtol=7`, sparse solver | not run | slow_cold stopped at 12.43 µs, 'Timestep too small'; the same setting stopped a run with Cc at 1.17 pF at 2.08 µs | 26 CPU-minutes to the stop at slow_cold |

A whole-circuit figure that is missing fails its row, so a setting that stops a run at one corner cannot go into the benches. The decks keep reltol 1e-3 with the truncation tolerance that ngspice sets. The reference runs at reltol 1e-4 for the residue comparison were started too, but they were stopped by the benches' own time limit on the loaded machine (25 minutes of wall time for wake) and not repeated, because neither setting could be kept. xtrtol between 1 and 7 (3 was said to give 70% of the cost on a 1 µs window) was not run on the full decks.

Sharing the bank-select terms of `phase_gen`'s drive gates was estimated from the netlist's gate list and not drawn. The drive gates hold about 250 of its 376 transistors. A shared term (for example RES with BANK for bank A) costs an inverted NAND of six transistors and saves two transistors in each gate that takes it, and each such term appears in three to five drives, so by this estimate about 20 of the 700 transistors of the whole circuit would go, a few percent of the device evaluation.

The whole-circuit decks now also record v(refp) − v(refn) at the pins and the residue v(outp) − v(outn), for the code measurement and for comparisons of this kind.
