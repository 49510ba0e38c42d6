# MDAC core layout

The MDAC core is drawn by Magic Tcl scripts that place cells from the kit's device generators (`sg13g2::cap_cmim`, `sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`) and draw the wires between them. The capacitor array and the switches are drawn; the OTA and the CMFB are not drawn yet, so the core is a frame with their room left free.

| file | contents |
|---|---|
| `mdac_core.tcl` | drawing helpers, the core frame (`mdac::mdac_core`), and the run that writes every cell |
| `cap_array.tcl` | the capacitor array leaf (`mdac::cap_array`) |
| `mdac_switches.tcl` | the switch leaf (`mdac::mdac_switches`) |
| `leaves.toml` | scratch sign-off configuration (kind analog) for the drawn leaves and the frame |
| `mdac_core_frame.spice` | the frame's netlist: both leaves connected as in the MDAC core, without the OTA and CMFB |
| `cap_ratio.sp` | bench: C1 and C2 of every bank and side of the extracted array |
| `render.py` | renders a GDS to the pictures in `doc/` |

## Building and checking

`make layout` writes every `.mag` and `.gds` to `build/layout/` in one Magic run of about 3 s, and the leaves' netlists without their estimated wire loads to `build/layout/lvs/`. The run prints Magic's own DRC count for each cell. `make layout-png` renders `doc/layout_cap_array.png` and `doc/layout_mdac_switches.png`.

| command | what it does | wall time |
|---|---|---|
| `make layout` | draws the leaves and the frame | 3 s |
| `signoff run layout/leaves.toml --only drc,lvs` | the kit's KLayout deck (main and extra rules) and Magic/netgen LVS on each cell | 25 s |
| `signoff run layout/leaves.toml` | also pex, and the cap_ratio row at the four corners | 30 s |
| `signoff extract layout/leaves.toml CELL` | writes `build/extracted/CELL.spice` | 2 to 6 s |

The configuration is kept here, not in `signoff/`, because CI runs every configuration in `signoff/`. It matches each leaf against its xschem netlist with the kit's wire-load capacitors (`cparasitic`) taken out, because a drawn cell has its real wiring and LVS refuses ideal elements.

## Capacitor array

Banks A and B hold C1 and C2 per side, each four 125 fF `cap_cmim` units of 9.08 x 9.08 um: 32 units in four rows of eight, inside a ring of 28 dummy units whose plates are both tied to vss. The rows are, from the bottom, dummy, An, Bn, Bp, Ap, dummy; the n rows are the mirror image of the p rows about the horizontal axis at y = 35.25 um. Each active row holds one top-plate net and the units C1 C2 C2 C1 C2 C1 C1 C2, so C1 and C2 share the row's centre, each ends at the dummy column once, and they meet each other in seven gaps alike.

The top plates (TopMetal1) are the summing nodes. Each unit is lifted to a TopMetal2 strip along its row, and the strip leaves the array over the dummy column. The bottom plates (Metal5) are tabbed to a bus in the channel above or below the row, C1 on one side and C2 on the other; the free tracks next to the dummy rows carry grounded lines so that every bus has a neighbour. All signal ports are at the left edge, where the switches abut. The substrate is tied under the left side of the vss ring.

## Switches

The left column holds the top-plate, summing and reset switches of the summing nodes, next to the OTA's place. The summing nodes leave at the left edge at 2.6 um above and below the axis, on both sides of a grounded line. The top plates arrive on TopMetal2, over a grounded TopMetal1 strip 12 um wide, so no drive line or bottom-plate line lies under them; their gate lines run at the far side of the column.

Right of it, the bottom-plate matrix has one transmission gate per bottom plate and source in five column pairs: out, in (bank A only), pos, neg and mid. Each pair holds the n-side drive lines (Metal4), a substrate tap, the NMOS devices, the source lines (Metal4), an n-well with the PMOS devices and its tap, and the drive inputs (Metal4). The 17 drive inverters sit above the matrix, and the output reset (outp to outn) sits on the axis in the out column. The rows carry the bottom plates on Metal5 and jog at the right edge to the array's buses. Every device wider than 4 um is drawn as fingers of at most 4 um.

| port | edge | layer |
|---|---|---|
| sump, sumn | left, 2.6 um above and below the axis | Metal3 |
| outp, outn | left, top and bottom corner | Metal5 |
| tap, tbp, tbn, tan | right, at the array's rows | TopMetal2 |
| b1ap ... b2bn | right, at the array's buses | Metal5 |
| drive inputs, top_a, sum_a, top_b, sum_b, ph1, ph1b, vcms, vinap, refp, refn, vcm | top | Metal4 |
| vinan | bottom | Metal4 |
| vdd | top rail | Metal1 |
| vss | bottom rail | Metal1 |

## Core frame

`mdac::mdac_core` places the switches at x = 100 um and the array against their right edge, and joins their grounds. The 100 um left of the switches are left for the OTA and the CMFB, centred on the axis, where the summing nodes leave and the outputs enter at the corners. The frame's ports are labelled over the switches' pins.

## Results

All figures are from the extracted layout (Magic, capacitance only), from `signoff run layout/leaves.toml` on this commit.

| cell | DRC (KLayout, main and extra rules) | LVS | area, um2 | wiring, fF |
|---|---|---|---|---|
| cap_array | no violation | 32 devices and 13 ports match | 10004 | 224.0 |
| mdac_switches | no violation | 118 devices and 47 ports match | 5944 | 1036.6 |
| mdac_core frame | no violation | 150 devices and 35 ports match | 16842 | 1260.6 |

Wiring capacitance of each summing node in the frame (top plate and summing line merged, as in that bank's amplifying phase; from `build/extracted/mdac_core.spice`):

| bank, side | total, fF | to its own bottom plates, fF | to vss, vdd and vcms, fF | to other nets, fF |
|---|---|---|---|---|
| A, p | 38.57 | 8.44 (b1ap 4.21, b2ap 4.23) | 24.13 | 6.00 |
| A, n | 38.56 | 8.44 (b1an 4.21, b2an 4.23) | 24.12 | 6.01 |
| B, p | 38.51 | 8.43 (b1bp 4.21, b2bp 4.22) | 21.70 | 8.38 |
| B, n | 38.50 | 8.43 (b1bn 4.21, b2bn 4.22) | 21.70 | 8.38 |

The other nets are mostly the other bank's top plate (4.4 fF, held at vcms while this bank amplifies) and, for bank B, the opposite side's bank B top plate (1.96 fF). The drive lines reach each summing node with under 0.9 fF in all, nearly all of it from the gates of its own summing, top and reset switches. The schematic estimates 18 fF per side (8 fF on the top plate and 10 fF on the summing line), and the OTA loop bench 40 fF with the switches' junctions.

The cap_ratio row measures C1 and C2 of each bank and side at 1 MHz on the extracted array: 504.69 fF each at typ, and the worst ratio error over the banks, sides and the four corners is 1.85 ppm (at fast) against the 100 ppm bound, and against 780 ppm of random mismatch (1 sigma of the ratio of two 500 fF capacitors). The bench takes under 4 CPU-seconds per corner with its extraction.

Not done yet: the OTA and the CMFB, the core's extraction and re-simulation, antenna and density checks (density is meant for a finished tile).
