import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0). The kit's PCell draws it over the resistor's poly
# grown by 0.18 um, which is also where Magic puts pSD.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        bodies = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(extblock).insert(bodies.sized(180).merged())
layout.write(path)
