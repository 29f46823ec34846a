"""Add the resistor layers that Magic leaves out of its GDS.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
nSD (7/0). Each resistor cell gets them over its poly, as the kit's PCells
draw them, over the
whole body and both heads. Usage: gds_fixup.py FILE.gds CELL:rppd|rhigh ...
"""
import sys

import klayout.db as db

MARGIN = {"rppd": 0.2, "rhigh": 0.18}

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

for item in sys.argv[2:]:
    name, kind = item.split(":")
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{sys.argv[1]}: no cell {name}")
    grow = int(round(MARGIN[kind] / layout.dbu))
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    region = db.Region(body.bbox()).sized(grow)
    cell.shapes(extblock).insert(region)
    if kind == "rhigh":
        cell.shapes(nsd).insert(region)

layout.write(sys.argv[1])
