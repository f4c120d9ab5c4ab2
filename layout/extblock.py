# Add EXTBlock (111/0) over every rppd in a GDS written by Magic, in place.
# Magic leaves the layer out; the kit's DRC and LVS need it over body and heads.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(128, 0)
salblock = layout.find_layer(28, 0)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    # the PCell's extent: salicide block across the body, pSD over the heads
    region = db.Region(cell.shapes(salblock)) + db.Region(cell.shapes(psd))
    cell.shapes(extblock).insert(region.bbox())

layout.write(path)
