# Add the rhigh marker layers
# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), which the kit's
# rule decks need to find the device. Grow the body marker (128/0) by 0.18 um
# onto both layers in every cell that holds a resistor body, and close the
# 0.12 um gaps between neighbouring segments, which are below the 0.31 um
# EXTBlock spacing.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.2 / layout.dbu))
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body)).sized(grow).sized(close).sized(-close)
    if region.is_empty():
        continue
    for number, datatype in ((111, 0), (7, 0)):
        cell.shapes(layout.layer(number, datatype)).insert(region)
    print(f"rhigh layers added in {cell.name}")
layout.write(sys.argv[2])
