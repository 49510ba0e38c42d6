"""Add the layers that Magic leaves out of the poly resistors to a GDS written by Magic

rhigh: Magic writes the kit's rhigh without EXTBlock (111/0) and nSD (7/0), with its body
on PolyRes (128/0) and only its heads on GatPoly (5/0). As in the kit's own resistor cell,
nSD and EXTBlock are drawn here 0.18 um around the whole resistor, body and heads
(Rhi.c, Rhi.e), in every rhigh cell.

rppd: Magic writes the kit's rppd without EXTBlock. As in the kit's own rppd cell, EXTBlock
is drawn here over the SalBlock of the body and 0.18 um around the whole poly, heads
included (Rppd.d); an rppd takes no nSD.

pSD is filled in over the whole guard ring of every resistor cell: Magic writes it over the
body in one GDS and only over the guard ring in another GDS of the same run, which leaves
the body without pSD (Magic then finds no resistor) and a notch of 0.2 um between the
body's and the ring's pSD (EXTB.c, pSD.b).
"""

import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(src)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
psd = layout.layer(14, 0)
grow = int(round(0.18 / layout.dbu))
count = {"rhigh": 0, "rppd": 0}
for cell in layout.each_cell():
    kind = next((k for k in count if cell.name.startswith(k)), None)
    if kind is None:
        continue
    whole = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    # Square corners (mode 2), like the kit's cells
    region = whole.sized(grow, grow, 2)
    if kind == "rppd":
        region = (region + db.Region(cell.shapes(salblock))).merged()
    cell.shapes(extblock).insert(region)
    if kind == "rhigh":
        cell.shapes(nsd).insert(region)
    cell.shapes(psd).insert(db.Region(cell.shapes(psd)).bbox())
    count[kind] += 1
layout.write(dst)
print(f"{dst}: EXTBlock, nSD and pSD added to {count['rhigh']} rhigh cell(s), "
      f"EXTBlock and pSD to {count['rppd']} rppd cell(s)")
