# ------------------------------------------------------------------
# extblock.py -- adds EXTBlock over the rppd resistors of a GDS
# ------------------------------------------------------------------
# Magic's GDS leaves EXTBlock (111/0) off its rppd cells, and without
# it the kit's deck sees no resistor. It is drawn here as the whole
# resistor poly grown by 0.18 um, as the kit's own cells have it.

import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = db.Region(cell.shapes(poly)).interacting(marker) + marker
    cell.shapes(extblock).insert(body.merged().sized(180 / layout.dbu / 1000))

layout.write(path)
