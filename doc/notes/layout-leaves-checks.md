# Drawn leaves: checks that failed on the way

## Schematic wire loads refused by LVS

`signoff run layout/leaves.toml --only drc,lvs` failed cap_array with "the schematic holds ideal elements, which can't be drawn: XCwtap, XCwb1ap, ...". The xschem netlists carry the kit's `cparasitic` wire loads, which stand for wiring that a drawn cell now has. The scratch configuration matches each leaf against `build/layout/lvs/CELL.spice`, which `make layout` writes from the xschem netlist without the `cparasitic` lines. Once the project simulates the drawn core, the wire loads of cap_array (XCw*) and mdac_switches (XCwsump, XCwsumn, XCwoutp, XCwoutn) belong out of the schematics.

## Gate pads under the Metal2 minimum area

Magic's DRC flagged 177 places of M2.d (0.144 um2) at the gate contacts of single-finger devices from the kit's MOS generator: its Metal2 pad on the gate contact is 0.2 x 0.29 um. Each gate pad is now grown away from the channel in the leaf's own cell to 0.24 x 0.65 um where the gate via lands. Short Metal3 straps and Metal4 landing pads broke M3.d and M4.d the same way; they are now drawn with at least 0.15 um2.

## Via4 near a MIM

Magic's deck keeps Via4 0.81 um from a MIM (MIM.i, "Via4 cannot contact MiM cap bottom plate"), and a plate's Metal5 rim is only 0.6 um wide. The dummy units therefore reach the vss ring through a 3 um Metal5 tab outside the plate, where the Via4 and the TopVia1 to the dummy's top plate sit.
