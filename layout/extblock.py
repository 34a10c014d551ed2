"""Adds EXTBlock (111/0) over each rppd in a GDS written by Magic, which leaves it out.

KLayout's Python: extblock.py IN.gds OUT.gds. The block covers the pSD shapes that touch the
resistor's poly, as the kit's own rppd cell draws it.
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
resistors = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        body = db.Region(cell.shapes(psd)).merged().interacting(db.Region(cell.shapes(poly)))
        cell.shapes(extblock).insert(body)
        resistors += 1
if resistors == 0:
    sys.exit(f"no rppd cell in {sys.argv[1]}")
layout.write(sys.argv[2])
print(f"EXTBlock added to {resistors} rppd cells")
