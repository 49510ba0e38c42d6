# OTA and CMFB layout: checks that failed on the way

All runs are `make layout` and `signoff run layout/leaves.toml --only drc,lvs`.

## Gate pads of narrow devices too near their stripes

The first OTA broke M2.b 2433 times in Magic's DRC, at the 0.5 um switches. On a device narrower than about 1 um, the kit generator's Metal2 pad on the gate contact comes 0.105 um from the Metal2 of its source and drain stripes, and a second Via1 of the generator's pad broke V1.b. The rows now draw every MOS with `viagate 0` and raise each gate on their own Metal1 finger above the gate bar, with Via1 and Via2 0.3 um and more above the diffusion, which keeps every Metal2 gate pad 0.37 um from the stripes. The stripes of the 0.3 um device had Metal1 under the minimum area (M1.d); they are grown downwards.

## Stale device cells

After the gate change, a second run in the same build folder gave 25 broken rules, cells overlapping and "Cell identifier not changed". Magic names generated cells from a seeded random number, so a new parameter set can take the name of an old cell whose `.mag` is still on disk, and Magic loads that. `make layout` now clears `build/layout/*.mag` and `*.gds` before the run.

## Input pair body

LVS found the port vdd on two PMOS bodies too many and the net tail short of two. The input pair's bodies are tied to tail in the schematic, so the pair, its dummies and its taps now sit in their own n-well (tapped to tail, dummies with every terminal on tail), 1.2 um from the tail source's well on each side.

## Latch-up distance

KLayout's LU.a and LU.b found P+ in an n-well and N+ in the substrate more than 20 um from a tap in the middle of the fold rows and the PMOS rows, which had taps only at their ends. Every row now has a tap between its groups, placed symmetrically, so the common centroids stay.

## rhigh without EXTBlock and nSD

LVS found no rhigh in the layout and the resistor's two ends shorted through its poly: Magic writes the kit's rhigh without EXTBlock (111/0) and nSD (7/0), and draws its body on PolyRes (128/0) with only its heads on GatPoly (5/0). `layout/res_layers.py` adds both layers to Magic's GDS of the OTA, which is the OTA's layout in `layout/leaves.toml`. Drawn over the sized GatPoly alone, they covered only the heads, which Magic then read as two short resistors and KLayout as rhigh pieces under 0.5 um (Rhi.a, Rhi.f); drawn over the body alone, Rhi.c found the heads without nSD. Drawn as in the kit's own resistor cell, 0.18 um around the whole poly, Magic extracts one rhigh of 0.5 x 50 um and the deck passes.

## Wiring of the first cut

The extracted OTA (`signoff extract layout/leaves.toml ota`, capacitance only) carries 1451 fF of wiring in all: 138 and 142 fF on the folding nodes fp and fn, 100 and 97 fF on the first-stage outputs xp and xn, 59 fF on each output and 31 and 35 fF on the inputs, against the schematic's estimates of 5 fF (xp, xn), 20 fF (outputs) and 10 fF (inputs). Most of fp's is to vss (40 fF), fn (29 fF, its tracks run beside fp's in four channels) and vbn (23 fF, the fold sinks' gate straps). Every unit has full-width Metal3 straps for its drain, source and gate over its own stripes, and every net that leaves its row runs to a trunk at the block's edge. Before the OTA replaces its schematic in the benches, the loop and settling benches need this extraction, and the routing should shorten the fold and first-stage nodes (trunks between the rows, straps only over their own stripes, a grounded track between fp and fn).

## The core: rhigh drawn twice by Magic, ground and supply shorted

With the OTA and the CMFB placed in the core, LVS found no rhigh in the core although the OTA alone matched, and KLayout found EXTBlock 0.2 um from pSD (EXTB.c). In the same Magic run, `ota.gds` holds the resistor with pSD over its body and its guard ring, but `mdac_core.gds` holds the same cell with pSD only over the ring. `res_layers.py` now fills pSD over the whole ring in every rhigh cell of both files, and adds EXTBlock and nSD as before; DRC and LVS of the core then pass.

Once the OTA's inputs moved to its right edge, the OTA grew by 1.8 um and the core's vss and vdd links still sat at the old x of the OTA's supply trunks: LVS reported vdd and vss shorted and M5.b broke. The core now reads the OTA's extent from the drawn cell and its trunks from the row placer.

## Summing nodes beside the outputs

The first bus ran the summing nodes on neighbouring tracks, next to outp, over 120 um from the OTA's left edge: 12.9 fF from sump to outp and 3.6 fF from sumn to outp, with 74.5 and 62.9 fF on the summing lines (`signoff extract layout/leaves.toml mdac_core`). The OTA's inputs now leave at its right edge, next to the gap; grounded tracks lie on both sides of each summing node and output in the bus; each summing node has a quiet reference line beside it in the gap. Both couplings to the outputs fell under 2 fF. The CMFB's control line ran beside outn (13.3 fF in the core, 26% of a 50 fF sense capacitor, none to outp); with vocm and vlo between the two, it is 1.16 fF to outn and 0.70 fF to outp.

## A size change is a re-run

With MZP and MZN at 3 / 0.18 um, CCP and CCN at 25 x 25 um and MLP and MLN at 180 um (written into the netlist by hand), `make layout` and `signoff run layout/leaves.toml --only drc,lvs` passed unchanged, and the OTA grew to 24598 um2. A finger count that does not divide into the table's units stops the run with the device's name.

## Loop of the extracted OTA

The ota_loop bench was run once per corner with the OTA simulated from its extraction (`signoff sim` of a scratch copy of the models configuration, kept in `build/`, that gives the OTA its layout `build/layout/ota.gds` and its schematic without wire loads; the CMFB and bias_gen from their schematics). Phase margin, fast / low-power speed, in degrees, extracted against the schematic's: typ 65.8 / 68.8 (70.5 / 74.5), slow 73.6 / 71.1 (79.3 / 76.3), slow_cold 37.3 / 89.9 (37.8 / 96.8), fast 60.8 / 61.5 (65.2 / 66.7). The drawn wiring costs 0.5 to 7 degrees; fast keeps 0.8 degree above the 60 degree bound, and slow_cold at fast speed still misses as with the schematic. The unity-gain frequency of the extracted OTA at typ and fast speed is 74.1 MHz. Each run took about 8 CPU-minutes (two speeds, 4.7 minutes of wall time), against about 1 CPU-minute on the schematic: the extraction carries about 1500 capacitors. The other OTA, CMFB and core benches have not been run on the extraction.

## The reworked OTA

The OTA without its nulling devices, with CCP and CCN of 26.5 x 26.5 um from the outputs to the folding nodes and fold sinks of 112 / 2 um in 28 fingers needed only its placement table changed: the removed devices out of the MISCN and MISCP rows, the fold sinks in units of seven fingers, and CCP and CCN in a row of their own (COMP) right above the fold rows, the p side left and the n side right, top plate on the folding node, whose tab and track then lie next to the fold rows' channel. `make layout` and `signoff run layout/leaves.toml --only drc,lvs` passed at the first run (60 devices in the OTA, 239 in the core).

## Trunks side by side

In the first extraction of the reworked OTA (`signoff extract layout/leaves.toml ota`) each sensitive trunk lay beside the next at the block's edge: inp beside inn (11.8 fF), inn beside fn (12.0 fF, against 2.1 fF from inp to fp), xp beside fp and outp (25.5 and 14.8 fF in all). A bias net's trunk now lies between each two neighbours (`quiet` in the OTA's table): inp to inn fell to 1.4 fF, inn to fn to 3.0 fF, xp to fp to 16.4 fF (the rest is inside the cascode's own fingers). With xp also shielded from outp, the loop bench lost 0.5 degree at typ and 0.8 degree at fast (fast speed): the 15 fF from xp to outp acts as a small Miller capacitor around the output stage. xp and xn stay beside outp and outn (`pairs`).

## Loop and settling of the extracted reworked OTA and core

Which wiring costs the phase margin: the ota_loop deck at typ, fast speed, run by hand on the first extraction with the wiring capacitors of some nets taken out: all (58.85 degrees), without those of xp and xn 61.10, of fp and fn 59.72, of outp and outn 59.25. The first-stage outputs cost the most. Neither a 1.1 um track pitch (the OTA 35 um taller) nor rows reordered so that the cascodes sit next to the output PMOS changed xp's 99 fF: most of it lies in the cascodes', the output NMOS's and the p cascodes' own stripes and straps (xp to vcas 16 fF, to fp 16 fF, to vss 20 fF), not in the tracks. The drawn OTA misses 60 degrees at fast speed at typ, slow, slow_cold and fast by up to 2.9 degrees; closing that is a change of the compensation in the schematic with these loads, not of the routing.

With every sensitive trunk shielded, xp from outp too, the settling deck at slow_cold on the extracted core (`signoff sim` of a scratch configuration that gives the core its layout, the core's extraction covering the leaves and their wiring) gave 1.52 mV against 0.362 mV from the schematic and the 0.4 mV bound. Its inner nodes, saved in a run by hand: the residue crosses its final value at 21 ns, is 1.5 mV above it at 24 ns and 0.4 mV below at 40 ns, in step with the outputs' common mode, which rises from 0.54 to 0.645 V at 16 ns and falls back to 0.597 V at 30 ns; xp dips from 0.42 to 0.23 V while slewing, fp stays between 0.095 and 0.137 V, no node is pinned at a rail. Runs with the wiring capacitors of some nets taken out: without those of the OTA's fp, fn, xp and xn 0.43 mV; of outp and outn 0.91 mV; of the summing nodes and top plates 1.40 mV; with 22.8 fF added to outn, so that both outputs carry the same wiring, 1.53 mV (the outputs' imbalance is not the cause). With xp and xn beside outp and outn again (15 fF each), the same deck gives 0.355 mV at slow_cold and at most 0.242 mV at the other corners.

## Output NMOS of 36 / 1.6 um and rppd resistors in series with Cc

With the output NMOS MN2P and MN2N at 36 / 1.6 um in 12 fingers and the rppd resistors RCP and RCN (2 x 3.5 um) between the compensation capacitors' top plates (rcp, rcn) and the folding nodes, the previous placement table stopped `make layout` with "device RCP: 0 of 1 fingers placed": the row placer drew rhigh only, in rows of their own. The placer now takes the resistor's generator from its model (`sg13g2::rppd` or `sg13g2::rhigh`) and its guard ring's place from its width, and places a resistor in a capacitor row, standing on the plates' bottom line, with Metal5 tabs from its ends and its guard ring to the channel below. RCP and RCN sit at the outer ends of the COMP row, each beside its capacitor's top plate tab (CCP's tab and bottom plate tab mirrored, so that the row is symmetric about the axis) and next to the folding node's trunk at that edge. The output NMOS needed no change of the table; the OTA grew from 125 to 133 um in width.

Drawn so, Magic's DRC passed, and so did KLayout's (Rppd.d only checks EXTBlock where there is some), but LVS found no rppd in the OTA or the core ("rppd: 0 in the layout, 2 in the schematic"): Magic writes the kit's rppd without EXTBlock (111/0), as it does the rhigh. `layout/res_layers.py` now adds EXTBlock to every rppd cell as the kit's own rppd cell has it, over the body's SalBlock and 0.18 um around the whole poly, heads included (Rppd.d), and no nSD, which would take the resistor out of the rppd rule set; it fills pSD over the guard ring as for the rhigh. `signoff run layout/leaves.toml --only drc,lvs` then passed: 62 devices in the OTA, 241 in the core.

In the extraction (`signoff extract layout/leaves.toml ota`), fp and fn carry 147.9 and 140.0 fF (149.1 and 141.0 fF when they held the top plates, whose tab and track now belong to rcp and rcn), rcp and rcn 9.9 fF each, xp and xn 106.4 and 114.0 fF (98.7 and 105.3 fF; the wider output NMOS's gate straps), outp and outn 72.2 and 77.7 fF (66.3 and 73.5 fF; the output's track in the COMP channel now crosses its capacitor to reach the inner bottom plate tab). The loop and settling benches have not been run on this drawing.
