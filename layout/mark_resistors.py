import sys

import klayout.db as db

# magic writes rppd without its EXTBlock layer, which the kit's LVS needs to
# tell the resistor body from a plain p+ poly wire

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd))
    cell.shapes(extblock).insert(region.merged())
    marked += 1
if marked == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
