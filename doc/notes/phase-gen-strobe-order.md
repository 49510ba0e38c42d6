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
