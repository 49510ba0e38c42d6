# Strobe order in phase_gen

The first transistor-level `phase_gen` took its strobe from the clock through a long-channel inverter pair. In a run of `phase_gen` alone at the typical corner the strobe rose 0.33 ns after the clock edge, before the sampling top plates opened at 0.41 ns, so the comparators would have strobed while the sampling bank still loaded the residue.

The strobe is now taken from the early phase 2 that opens the top plates, through two inverters of 1 µm channel length. The same run then gave the top plates open, strobe and end of phase 2 in that order at every corner.

| corner | top plates open (ns) | strobe (ns) | phase 2 ends (ns) | phase 1 (ns) |
|---|---|---|---|---|
| typ | 0.44 | 1.27 | 1.45 | 1.75 |
| slow | 0.66 | 1.86 | 2.15 | 2.57 |
| slow_cold | 0.66 | 1.51 | 1.90 | 2.20 |
| fast | 0.31 | 0.89 | 1.02 | 1.24 |

The times are from the rising clock edge, with 30 to 60 fF on the drives, on the schematic of `phase_gen` alone.

## On the real loads, with one-stage non-overlap delays

The non-overlap delays were two inverters in series each (ph2 to ph2d, ph1 to ph1d). They are now one long-channel inverter each, fed from the complementary phase that already exists (ph2b, ph1b), which saves two sequential transitions per clock edge in the whole-circuit runs (see the note on whole-circuit simulation time). The phase_order bench of the crossed-corner configuration (`phase_gen` on its real loads: both banks' switches, the bootstrapped switches, the CMFB and the sub-ADC, clock with 0.2 ns edges through 50 Ω) gave, before and after, in ns:

| corner | top open | top to strobe | strobe to loop open | gap at rise | gap at fall | bottom plate after top | strobe to ph2 low |
|---|---|---|---|---|---|---|---|
| typ, before | 0.42 | 0.85 | 0.18 | 0.59 | 0.96 | 1.69 | -0.08 |
| typ, after | 0.42 | 0.85 | 0.16 | 0.51 | 0.90 | 1.60 | -0.09 |
| slow, before | 0.63 | 1.22 | 0.28 | 0.90 | 1.48 | 2.52 | -0.13 |
| slow, after | 0.63 | 1.22 | 0.26 | 0.82 | 1.42 | 2.43 | -0.14 |
| slow_cold, before | 0.63 | 0.87 | 0.39 | 0.76 | 1.20 | 2.15 | -0.01 |
| slow_cold, after | 0.63 | 0.87 | 0.37 | 0.70 | 1.14 | 2.07 | -0.02 |
| fast, before | 0.30 | 0.59 | 0.13 | 0.40 | 0.64 | 1.17 | -0.04 |
| fast, after | 0.30 | 0.59 | 0.12 | 0.33 | 0.59 | 1.09 | -0.05 |

The order holds at the four corners: top plates open, strobe, then the amplifying loop opens (feedback and summing switches off), and both non-overlap gaps stay positive. The DAC codes followed the decisions in every run.

The last column is a finding on the real loads, present before the change as well: the ph2 node itself falls 0.01 to 0.14 ns before the strobe rises, because its heavy load is driven from ph2m while the strobe has its own chain from ph2e. The switches that end the amplifying phase open after the strobe (strobe to loop open, 0.12 to 0.39 ns), because their drives are gates that follow ph2, so the residue is held while the comparators decide. The figures of the first table above came from `phase_gen` alone with 30 to 60 fF loads and did not show it.
