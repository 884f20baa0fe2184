# EXTBlock over rppd bodies

import sys

import klayout.db as db

# Magic writes the rppd body (PolyRes 128/0) without the EXTBlock (111/0) that the kit's
# LVS needs to see a resistor, so the body is copied to 111/0 grown by 0.18 um.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body))
    if region.is_empty():
        continue
    cell.shapes(block).insert(region.sized(180))
    count += region.count()
layout.write(path)
print(f"add_extblock: {count} resistor bodies marked in {path}")
