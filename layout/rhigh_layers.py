# rhigh layers for Magic's GDS
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.2 / layout.dbu))

# Add EXTBlock (111/0) and nSD (7/0) over every resistor body
# Magic writes rhigh without them, and the kit's rule decks need both to find
# the device. The body marker is grown by 0.18 um, and any gap under 0.4 um
# left between neighbouring segments is closed, since it would be below the
# 0.31 um EXTBlock spacing.
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body)).sized(grow).sized(close).sized(-close)
    if region.is_empty():
        continue
    for number, datatype in ((111, 0), (7, 0)):
        cell.shapes(layout.layer(number, datatype)).insert(region)
    print(f"rhigh layers added in {cell.name}")
layout.write(sys.argv[2])
