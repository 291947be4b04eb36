"""Add EXTBlock to the poly resistors of a GDS written by Magic."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Cover each rppd's pSD with EXTBlock, as the kit's PCell does
marked = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        region = db.Region(cell.begin_shapes_rec(psd)).merged()
        cell.shapes(extblock).insert(region)
        marked += 1
if marked == 0:
    sys.exit(f"{path}: no rppd cell found")
print(f"{path}: EXTBlock added to {marked} resistor cells")
layout.write(path)
