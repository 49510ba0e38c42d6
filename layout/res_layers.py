"""Add the layers that Magic leaves out of an rhigh resistor to a GDS written by Magic

Magic writes the kit's rhigh without EXTBlock (111/0) and nSD (7/0). Both are drawn here
over the resistor's body (PolyRes, 128/0), 0.18 um beyond it on its long sides only, in
every rhigh cell, so that the heads stay contact poly.
"""

import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(src)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))
n = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(polyres)).merged().sized(grow, 0)
    cell.shapes(extblock).insert(region)
    cell.shapes(nsd).insert(region)
    n += 1
layout.write(dst)
print(f"{dst}: EXTBlock and nSD added to {n} rhigh cell(s)")
