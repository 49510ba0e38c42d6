# Switch leaf: PMOS wells on the bottom plates

## Cause

The schematic of the MDAC switches moved the bulk of every bottom-plate transmission gate's PMOS (the out, in, pos, neg and mid columns) from vdd to its own bottom plate: with the well at vdd the body effect left the gate nearly off at mid-rail at the slow, cold corner, and a whole-circuit run showed the residue not sampled onto the bank. It also widened the C2 residue-sampling gates (b2out) from 4 / 8 um to 8 / 16 um and the C1 mid-level gates (b1mid) from 3 / 6 um to 6 / 12 um. The drawn leaf still had one n-well strip per column pair on vdd, under every PMOS of the column and the drive inverters, so LVS of the leaf and of the core no longer matched.

## Fix

- Each transmission gate's PMOS has an n-well island of its own (4.2 um wide, 0.31 um around its active), with an n-tap at its right edge tied on Metal1 to the gate's outer drain stripe, which is the bottom plate.
- The drive inverters keep a vdd well per column pair above the matrix, whose tap reaches the vdd rail.
- Wells at different potentials must stay 1.8 um apart (NW.b1). At the 7 um row pitch two islands of 4 um fingers (4.62 um high) leave 2.38 um, but the top row's island came 1.13 um from the inverters' well. The outer rows (b1ap, b1an) now sit 6.5 um from their neighbours (1.88 um between islands), the lowest inverter 0.2 um higher, and the drawing stops if any two wells come closer than 1.8 um. The rows still jog to the same buses, so the leaf's outline (0, 2.8 to 78, 79 um), port names and port places are unchanged (the pin list printed by Magic is the same as before).
- The output reset's PMOS (bulk vdd) sits on the axis between the islands of rows b2bp and b2bn, which leave 6.38 um: at 4 um fingers its vdd well would have come within 0.9 um of both. It is now four fingers of 2 um (still 8 um); its well (2.62 um high) keeps 1.88 um to each island. Its tap reaches vdd through Metal3 on the axis and a Metal4 line from the vdd rail. Beside the outp line, in the out column's free source slot, that line took 6 fF from outp alone in the leaf's extraction (outp to vdd 7.0 fF, outn under 0.7 fF); over the out column's PMOS, 1.9 um from the outp line, it takes 2.1 fF.
- The size table gives out C2 the size of out C1 (two NMOS fingers and four PMOS fingers of 4 um), and mid takes the C2 sizes of the pos and neg columns for both capacitors (two NMOS fingers of 3 um, three PMOS fingers of 4 um).

## Results

All from the extracted layout of this drawing (`make netlist layout`, then the runs named):

| cell | DRC, `signoff run layout/leaves.toml --only drc,lvs` (KLayout main and extra rules, NW.b1 included) | LVS, same run | wiring, fF (`--only pex`) |
|---|---|---|---|
| cap_array | no violation | 32 devices and 13 ports match | 224.0 |
| mdac_switches | no violation | 118 devices and 47 ports match | 1042.7 (1036.6 before) |
| ota | no violation | 62 devices and 12 ports match | 1464.3 |
| cmfb | no violation | 29 devices and 13 ports match | 293.2 |
| mdac_core | no violation | 241 devices and 37 ports match | 3229.9 (3223.8 before) |

Magic's own DRC count is 0 for every cell. In the leaf's extraction (`signoff extract layout/leaves.toml mdac_switches`) every transmission-gate PMOS has its body on its own bottom plate and only the 17 inverters and the output reset have theirs on vdd. Each bottom plate carries 3.6 to 4.9 fF more wiring than before (34.2 to 51.6 fF; p and n sides within 0.2 fF), from the wider gates and from the islands' overlap capacitance, which now counts on the bottom plate instead of vdd (vdd went from 92.5 to 32.9 fF). In the core (`signoff extract layout/leaves.toml mdac_core`) outp carries 184.3 fF and outn 158.5 fF, 8.0 and 7.6 fF more than before, mostly the wider b2out gates: in the leaf each output couples 7.4 fF to each C2 bottom plate, 3.8 fF before. The summing nodes are unchanged (93.68, 81.66, 93.61 and 81.60 fF merged as in each bank's amplifying phase).

Magic's extraction has no junction capacitance of a well to the substrate, so the islands' own junctions (19.4 um2 and 17.6 um of edge each for 4 um fingers, 15.2 um2 and 15.6 um for 3 um fingers; 69 to 97 um2 per bottom plate) are on the bottom plates in silicon but in no extracted netlist. No bench was run on this drawing.

## C2 gates back to 4 / 8 um

The settling bench on the schematic rang longer with the 8 / 16 um C2 residue-sampling gates (0.62 mV at slow against 0.36 mV with 4 / 8 um, both with the wells on the plates; `doc/notes/switch-dead-zone.md`), so the schematic and the size table went back to 4 / 8 um for b2out, with the wells kept on the plates. `make netlist layout` and `signoff run layout/leaves.toml --only drc,lvs` then passed for all five cells again, and the core's extraction gave 177.0 fF on outp and 151.3 fF on outn. The other figures above are from the 8 / 16 um drawing.
