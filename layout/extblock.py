import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, which the kit's DRC and Magic's own GDS input need to
# see a resistor. It is added here, 0.18 um around the resistor's poly, in the resistor cell.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    resistor = (db.Region(cell.shapes(poly)).interacting(body) + body).merged()
    cell.shapes(extblock).insert(resistor.sized(grow))
layout.write(path)
