# MDAC core layout

The MDAC core is drawn by Magic Tcl scripts that place cells from the kit's device generators (`sg13g2::cap_cmim`, `sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`, `sg13g2::rhigh`, `sg13g2::rppd`) and draw the wires between them. The capacitor array, the switches, the OTA, the CMFB and the point-cycle load are drawn, and the core places and joins all five.

| file | contents |
|---|---|
| `mdac_core.tcl` | drawing helpers, the core (`mdac::mdac_core`), and the run that writes every cell |
| `cap_array.tcl` | the capacitor array leaf (`mdac::cap_array`) |
| `mdac_switches.tcl` | the switch leaf (`mdac::mdac_switches`) |
| `rows.tcl` | row placer and channel router of the OTA and the CMFB, reading sizes and connections from their netlists |
| `ota.tcl` | the OTA leaf (`mdac::ota`): its placement table |
| `cmfb.tcl` | the CMFB leaf (`mdac::cmfb`): its placement table |
| `point_load.tcl` | the point-cycle load leaf (`mdac::point_load`): two 500 fF plates with their gates and phase-1 resets |
| `res_layers.py` | adds the layers that Magic leaves out of the rhigh and rppd resistors to the GDS of the OTA and the core |
| `leaves.toml` | scratch sign-off configuration (kind analog) for the drawn leaves and the core |
| `../signoff/mdac_core.toml` | the core's own configuration (kind analog): DRC, LVS, extraction, and its rows on the extracted core |
| `cap_ratio.sp` | bench: C1 and C2 of every bank and side of the extracted array |
| `render.py` | renders a GDS to the pictures in `doc/` |

## Building and checking

`make layout` writes every `.mag` and `.gds` to `build/layout/` in one Magic run, and the leaves' netlists without their estimated wire loads to `build/layout/lvs/`; it needs the OTA's and the CMFB's netlists (`make netlist`), from which those two leaves take their devices' sizes. It clears the old cells first (Magic names generated cells from a seeded random number, so a stale `.mag` can take a new cell's name), and adds the resistor layers to `ota.gds` and `mdac_core.gds`, which are the layouts that `leaves.toml` checks for those two cells. The run prints Magic's own DRC count for each cell. `make layout-png` renders `doc/layout_CELL.png` of every cell.

| command | what it does | wall time |
|---|---|---|
| `make layout` | draws the leaves and the core | 10 s |
| `signoff run layout/leaves.toml --only drc,lvs` | the kit's KLayout deck (main and extra rules) and Magic/netgen LVS on each cell | 45 s |
| `signoff run layout/leaves.toml` | also pex, and the cap_ratio row at the four corners | 40 s |
| `signoff extract layout/leaves.toml CELL` | writes `build/extracted/CELL.spice` | 3 to 8 s |
| `make check-core` | `make netlist layout`, then `signoff run signoff/mdac_core.toml -j 3`: the core's DRC, LVS, extraction, its rows at the four corners and its planted fault | 26 min wall, 65 CPU-minutes |

The configuration is kept here, not in `signoff/`, because CI runs every configuration in `signoff/`. It matches each leaf against its xschem netlist with the kit's wire-load capacitors (`cparasitic`) taken out, because a drawn cell has its real wiring and LVS refuses ideal elements, and the core against the core's netlist (`spice/mdac_core.spice`).

## Capacitor array

Banks A and B hold C1 and C2 per side, each four 125 fF `cap_cmim` units of 9.08 x 9.08 um: 32 units in four rows of eight, inside a ring of 28 dummy units whose plates are both tied to vss. The rows are, from the bottom, dummy, An, Bn, Bp, Ap, dummy; the n rows are the mirror image of the p rows about the horizontal axis at y = 35.25 um. Each active row holds one top-plate net and the units C1 C2 C2 C1 C2 C1 C1 C2, so C1 and C2 share the row's centre, each ends at the dummy column once, and they meet each other in seven gaps alike.

The top plates (TopMetal1) are the summing nodes. Each unit is lifted to a TopMetal2 strip along its row, and the strip leaves the array over the dummy column. The bottom plates (Metal5) are tabbed to a bus in the channel above or below the row, C1 on one side and C2 on the other; the free tracks next to the dummy rows carry grounded lines so that every bus has a neighbour. All signal ports are at the left edge, where the switches abut. The substrate is tied under the left side of the vss ring.

## Point-cycle load

`point_load` loads each core output with a capacitor of C2's size in the calibration point cycle, when the sampling bank holds C1 alone. It is drawn with the switch matrix's own device and strap procedures. The p half lies above a horizontal axis and the n half is its mirror image below it. Each half has a row of two transmission gates, the load gate (4/8 µm, as C2's sampling gate) from the output and the phase-1 reset (2/4 µm) from vcm, whose drains meet on a Metal5 row line that runs into the bottom plate of an 18.2 µm `cap_cmim`. Both PMOS of a half sit on an n-well island tied to the plate. The drive inverter of `load_b` sits above the p row, and the top plates reach a vss line at the right edge through TopVia1. Every port leaves at the top edge on Metal5, and the core places the leaf under the switches, below its bus, with a drop from each port into the bus track of its net; `load_b` is a port of the core.

## Switches

The left column holds the top-plate, summing and reset switches of the summing nodes, next to the OTA's place. The summing nodes leave at the left edge at 2.6 um above and below the axis, on both sides of a grounded line. The top plates arrive on TopMetal2, over a grounded TopMetal1 strip 12 um wide, so no drive line or bottom-plate line lies under them; their gate lines run at the far side of the column.

Right of it, the bottom-plate matrix has one transmission gate per bottom plate and source in five column pairs: out, in (bank A only), pos, neg and mid. Each pair holds the n-side drive lines (Metal4), a substrate tap, the NMOS devices, the source lines (Metal4), the PMOS devices, and the drive inputs (Metal4). The 17 drive inverters sit above the matrix, and the output reset (outp to outn) sits on the axis in the out column. The rows carry the bottom plates on Metal5 and jog at the right edge to the array's buses. Every device wider than 4 um is drawn as fingers of at most 4 um.

Each transmission gate's PMOS sits in an n-well island of its own, whose n-tap is tied on Metal1 to the gate's outer drain stripe, the bottom plate, because a well on vdd raised the PMOS's threshold by the body effect enough to leave the gate nearly off at mid-rail at the slow, cold corner. The drive inverters' PMOS share one n-well per column pair above the matrix, tied to the vdd rail by its tap; the output reset's PMOS, drawn as four fingers of 2 um, has a vdd well of its own on the axis, tied by a Metal4 line over the out column's PMOS that comes down from the vdd rail, 1.9 um from the outp line. Wells at different potentials keep 1.8 um apart (NW.b1): the outer rows (b1ap, b1an) sit 6.5 um from their neighbours, not 7 um, and the drawing stops if two wells come closer.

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

## OTA and CMFB

Both leaves are stacks of rows drawn by `rows.tcl` from a placement table at the top of `ota.tcl` and `cmfb.tcl`. The table names only where each device goes; every device's W, L, fingers and nets are read from the xschem netlist (`build/spice/ota.spice`, `build/spice/cmfb.spice`), so a size change in the schematic is a re-run of `make netlist layout`. A unit is one generator cell of some of a device's fingers (W / ng each); the run stops if a device's fingers do not add up to its ng. A changed finger count must still divide into the units that the table gives (for the fold sinks, four units of ng / 4).

Each unit has Metal3 straps over it: its gate above (raised from the generator's gate bar on each finger), its drains and sources below, on Metal2 taken down from the stripes. A Metal4 riser from each strap reaches the routing channel above the row, where every net of the row has one Metal3 track. A net that reaches more than one channel, and every port, has a Metal5 trunk at the left or right edge; the supplies have 2 um trunks on both edges. Risers, tracks and trunks of different nets never share a place, so the wiring is correct by construction. The sensitive nets (the inputs, the folding nodes, which are the compensation nodes, the first-stage outputs and the outputs of the OTA; the outputs and the control line of the CMFB) get the trunks nearest the rows and never lie on neighbouring tracks of a channel. In the OTA a bias net's trunk (vbn, vcas, vcasp, ibias, vcmref, vbc) lies between each two sensitive trunks as a shield: side by side over the block's height, the first-stage output's trunk took 15 fF from the output's and 9 fF from the folding node's, which bypass the output stage and the cascode, and each input's 12 fF from the other input and from the folding node. Capacitor rows have their channel below them, reached by Metal5 tabs from the bottom plate and, through TopVia1, from a TopMetal1 tab on the top plate; a resistor in a capacitor row stands on the plates' bottom line and reaches the same channel by Metal5 tabs from its ends and its guard ring. Every port leaves at the bottom edge.

OTA rows, from the bottom: the n-side switches and bias (MISCN); the output NMOS at both ends around the cascodes MCAP and MCAN as ABBA BAAB (CASN); the fold sinks MLP and MLN in two rows, ABBA and BAAB, a two-dimensional common centroid (FOLDA, FOLDB); the compensation capacitors CCP and CCN, p left and n right, next to the fold rows, bottom plate on the output, with the rppd resistors RCP and RCN (2 x 3.5 um) at the row's outer ends, each beside its capacitor's top plate tab (CCP's tab mirrored to its left) and nearest the folding node's trunk at that edge, so that the top plate nets rcp and rcn and the folding node's track in this channel stay short (COMP); the input pair, ABBA in its own n-well tied to tail with its own dummies and taps, between the two halves of the tail source (INPUT); the current sources MC4P and MC4N as ABBA with MC3P and MC3N at the ends (SRCP); the output PMOS at both ends around the p cascodes MKP and MKN as ABBA (OUTP); the class-AB coupling capacitors CABP and CABN (CAB) above the output rows; the p-side switches and bias (MISCP); the two rhigh resistors; CBC and CREF. The p half is left of the axis and the n half its mirror image. Matched groups have dummies of two fingers at their ends, every terminal on the rail (on tail in the input pair's well). Each row has substrate or n-well taps at its ends and between its groups, so that no diffusion is 20 um from a tap (LU.a, LU.b), and a substrate guard ring surrounds the rows, tied to every ground track that crosses it.

CMFB rows: the NMOS switches, the PMOS switches, and the capacitors CSP, CRP, CATT, CRN and CSN, the outp side left and the outn side right.

Magic writes the rhigh without EXTBlock and nSD, and in one of two GDS files of the same run with pSD only over its guard ring; `res_layers.py` draws all three 0.18 um around the resistor's poly, as in the kit's own cell. Magic writes the rppd without EXTBlock; `res_layers.py` draws it as the kit's own rppd cell has it, over the body's SalBlock and 0.18 um around the whole poly, heads included (Rppd.d), with no nSD, and fills pSD over its guard ring as for the rhigh (`doc/notes/layout-ota-cmfb.md`).

## Core

`mdac::mdac_core` places the OTA with its bottom edge at y = 0, a gap of ten vertical Metal5 lines right of it, the switches right of the gap and the array against their right edge as before, and the CMFB upside down below the OTA. A bus of Metal4 tracks between the OTA and the CMFB joins the blocks: the OTA's and the CMFB's ports come down or up to it on Metal5, and the gap lines bring the switches' summing nodes (Metal3 from the left edge), outputs (Metal4 from the corners), and vcm, refn, ph1 and ph1b (Metal4 up from the top edge, then TopMetal1 over to the gap). Grounded tracks lie on both sides of each summing node and output in the bus, and grounded lines beside each output in the gap; each summing node has a quiet reference line (vcm, refn) beside it there. The OTA's right supply trunks reach the switches' vss rail on Metal4 and their vdd rail on TopMetal1. The core's ports are the switches' pins but the inner nets, and ibias, pd, ph2 and ph2b on the OTA and CMFB pins. The OTA's outputs do not join the core's outputs inside the core: each has a Metal4 track of its own in the bus (ota_outp below outp, ota_outn below outn), from the OTA's drop over the same length as the output's track, with a pin at the gap end. The level above (`spice/flowcal_adc_analog.spice`) joins each pair, and the OTA benches of `signoff/mdac_core.toml` open the loop there.

## Results

Unless a paragraph says otherwise, the figures are from the layout of the present OTA (output NMOS 36 / 1.6 um, rppd resistors in series with Cc), from `signoff run layout/leaves.toml --only drc,lvs` and `--only pex` and from `signoff extract layout/leaves.toml CELL` (Magic, capacitance only) on this commit. The full run with the cap_ratio row (SIGNOFF PASS) was last made on the previous drawing of the OTA; the array has not changed since.

| cell | DRC (KLayout, main and extra rules) | LVS | area, um2 | wiring, fF |
|---|---|---|---|---|
| cap_array | no violation | 32 devices and 13 ports match | 10004 | 224.0 |
| mdac_switches | no violation | 118 devices and 47 ports match | 5944 | 1042.7 |
| ota | no violation | 62 devices and 12 ports match | 27613 | 1464.3 |
| cmfb | no violation | 29 devices and 13 ports match | 4399 | 293.2 |
| mdac_core | no violation | 241 devices and 39 ports match | 94430 | 3240.5 |

Wiring capacitance of each summing node in the core (top plate, summing line, bus and gap lines and the OTA's input merged, as in that bank's amplifying phase; from `build/extracted/mdac_core.spice`; unchanged when the switches' PMOS wells moved onto the bottom plates):

| bank, side | total, fF | to its own bottom plates, fF | to vss, vdd and vcms, fF | to other nets, fF |
|---|---|---|---|---|
| A, p | 93.68 | 8.44 (b1ap 4.21, b2ap 4.23) | 32.40 | 52.83 |
| A, n | 81.66 | 8.44 (b1an 4.21, b2an 4.23) | 37.49 | 35.74 |
| B, p | 93.61 | 8.43 (b1bp 4.21, b2bp 4.22) | 29.97 | 55.21 |
| B, n | 81.60 | 8.43 (b1bn 4.21, b2bn 4.22) | 35.07 | 38.11 |

The other nets are mostly the OTA's tail (9.1 fF on the p side, 5.9 fF on the n side, through the input pair's gate straps), the bias trunks that shield each input's trunk in the OTA (vbc 8.7 and 8.8 fF, vcasp 8.6 fF on the p side), ibias (6.1 and 7.0 fF), the other bank's top plate (4.4 fF) and vcm (3.6 to 4.3 fF, the quiet line beside each summing node in the gap); the two summing nodes couple 1.6 fF to each other (8.3 fF before the trunks were shielded). The p side carries 12.0 fF more than the n side, mostly inside the OTA, where the input track of the p-side summing node (the OTA's inn) couples more to tail and vcasp. The frame alone (the array and the switches) gave 38.5 fF per side; the schematic estimates 18 fF per side, and the OTA loop bench 40 fF with the switches' junctions.

The outputs carry 177.0 fF (outp) and 151.3 fF (outn) of wiring in the core (`signoff extract layout/leaves.toml mdac_core` with the switch wells on the bottom plates; 184.3 and 158.5 fF while the C2 residue-sampling gates were drawn 8 / 16 um), 72.2 and 77.7 fF of it inside the OTA (66.3 and 73.5 fF with the previous output NMOS of 27 / 1.2 um and no series resistors); outp is longer because the switches take it at their top corner, 75 um above outn. Inside the OTA (`build/extracted/ota.spice`) the folding nodes carry 147.9 fF (fp) and 140.0 fF (fn) (149.1 and 141.0 fF before, when they held the top plates), the top plate nets between Cc and its resistor 9.9 fF each (rcp, rcn; 5.3 and 5.8 fF of it to vss, 2.9 and 2.4 fF to the output, 1.1 fF to each other across the two plates), the first-stage outputs 106.4 fF (xp) and 114.0 fF (xn) (98.7 and 105.3 fF before; the wider output NMOS's gate straps), 16.0 and 15.9 fF of it to the output, the inputs 31.8 fF (inp) and 40.7 fF (inn), against the schematic's estimates of 5 fF (xp, xn), 20 fF (outputs) and 10 fF (inputs) and none on the folding nodes. In the CMFB the control line couples 0.70 fF to outp and 1.16 fF to outn.

The cap_ratio row measures C1 and C2 of each bank and side at 1 MHz on the extracted array: 504.69 fF each at typ, and the worst ratio error over the banks, sides and the four corners is 1.85 ppm (at fast) against the 100 ppm bound, and against 780 ppm of random mismatch (1 sigma of the ratio of two 500 fF capacitors). The bench takes under 4 CPU-seconds per corner with its extraction.

The ota_loop and settling benches were run on the previous OTA (output NMOS 27 / 1.2 um, Cc straight onto the folding nodes), and have not been run on the present one; they were run once per corner, one speed a run, outside the models configuration (`signoff sim` of scratch copies of it in `build/` that give the OTA, or the core, its layout; the CMFB and bias_gen from their schematics in the loop bench; `doc/notes/layout-ota-cmfb.md`). Phase margin, fast / low-power speed, degrees, extracted against the schematic's:

| corner | extracted OTA | schematic | settling error at 24 ns, extracted core, mV | schematic, mV |
|---|---|---|---|---|
| typ | 58.6 / 61.6 | 62.2 / 66.0 | 0.076 | 0.059 |
| slow | 60.0 / 63.1 | 63.3 / 67.2 | 0.242 | 0.011 |
| slow_cold | 58.8 / 68.3 | 62.1 / 71.8 | 0.355 | 0.362 |
| fast | 57.1 / 60.4 | 60.9 / 64.8 | 0.078 | 0.011 |

The drawn OTA loses 3.3 to 4.7 degrees at fast speed and misses the 60 degree bound at typ, slow (by 0.03), slow_cold and fast; the settling error of the extracted core stays under 0.4 mV at every corner. The first-stage outputs' wiring (99 and 105 fF, mostly in the devices' own stripes) costs the most margin. Each loop run took 0.6 to 2.9 CPU-minutes and each settling run 2.6 to 3.4 CPU-minutes (about 3 on the schematic).

### The core's own configuration

`signoff run signoff/mdac_core.toml -j 3` on the core as it was before the switch gates' wells moved onto the bottom plates and before the OTA's crossed-corner rework (run folder `build/signoff/mdac_core`; extracted core, capacitance only; the blocks around the core from their schematics) ended SIGNOFF FAIL: DRC (no violation), LVS (241 devices and 39 ports, with the OTA's outputs on pins of their own), extraction (3240.5 fF of wiring, 94430 um2) and the planted fault (caught by LVS: C1 of 247.34 um2 and C2 of 412.23 um2 in each bank and side) passed; two of its rows miss. Fast / low-power speed where the row has both:

| corner | residue settling at 24 ns, mV (at most 0.4) | OTA DC gain, dB (at least 66) | OTA phase margin, deg (at least 60) | unity-gain frequency, MHz |
|---|---|---|---|---|
| typ | 0.3355 | 72.74 / 69.67 | 55.58 / 56.75 | 69.4 / 29.1 |
| slow | 0.2212 | 69.02 / 66.68 | 58.31 / 58.77 | 50.9 / 20.7 |
| slow_cold | 0.4292 | 73.70 / 69.92 | 60.94 / 65.26 | 52.6 / 18.7 |
| fast | 0.1986 | 75.32 / 72.13 | 53.45 / 55.07 | 94.4 / 41.2 |

The schematic gives 0.053, 0.089, 0.347 and 0.003 mV of settling error, the same DC gain, and 64.4 / 64.3, 66.7 / 66.1, 67.6 / 72.2 and 61.8 / 62.4 degrees in the ota_loop deck. The core's loop bench gives 6.7 to 8.8 degrees less than the ota_loop deck at either speed; the difference holds the drawn wiring of the OTA and the core and the real network in place of the deck's estimates (feedback factor 0.393 against 0.405 at typ, fast speed). The lightly damped loop rings through the 24 ns sample at slow_cold (`doc/notes/layout-core-configuration.md`). The run took 19.8 minutes of wall time and 51.9 CPU-minutes (user and system time of `signoff run` and its children, `/usr/bin/time`); each ngspice run, one thread, took 3.6 to 4.3 minutes for the settling deck at a corner, 1.0 to 2.3 for the gain deck at a corner and speed and 2.3 to 4.8 for the loop deck, and the checks and the fault about 1 minute in all.

With the wells on the bottom plates and the reworked OTA (output NMOS 15 / 1.2 um, Cc 0.86 pF), the clean-clone `.ci/run` of commit 04fdcd6 gave on the extracted core: settling 0.228, 1.140, 1.959 and 0.064 mV (typ, slow, slow_cold, fast; missed at slow and slow_cold), OTA DC gain 73.0 / 73.7, 69.3 / 70.9, 75.2 / 78.4 and 75.6 / 76.5 dB (met), and OTA phase margin 54.4 / 54.6, 57.4 / 56.5, 64.3 / 63.1 and 52.3 / 53.3 degrees (missed at typ, slow and fast), against 61.1 to 73.2 degrees and at most 0.259 mV on the schematic.

Not done yet: the other benches on the extracted OTA, CMFB and core (the models configuration still simulates the schematics; the core's own configuration runs the settling, OTA gain and OTA loop benches on it); a phase margin of 60 degrees on the extracted core, and its settling at slow_cold; a compact core (the OTA is 133 x 207 um and the core 93889 um2, five times the frame, mostly the OTA's channels and edge trunks and the bus); guard rings around each matched group (a substrate ring surrounds each leaf's rows, and each row has taps at its ends and between its groups); the balance of the two summing nodes and the two outputs; antenna and density checks (density is meant for a finished tile).
