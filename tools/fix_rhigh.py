import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
body = layout.layer(128, 0)
poly = layout.layer(5, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

# Magic leaves nSD and EXTBlock off its rhigh: both cover the resistor's poly, heads included,
# by 0.18 um, as the kit's PCell draws them.
for cell in layout.each_cell():
    resistor = db.Region(cell.shapes(body))
    if resistor.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(resistor)
    cover = (resistor + heads).merged().sized(grow)
    cell.shapes(nsd).insert(cover)
    cell.shapes(extblock).insert(cover)

layout.write(target)
