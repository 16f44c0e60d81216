import sys

import klayout.db as db

# Magic writes the rppd without EXTBlock (111/0), so the kit's decks would see no
# resistor. The block covers the cell's GatPoly grown by 0.18 um (Rppd.d).
ENCLOSURE_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(ENCLOSURE_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    poly = db.Region(cell.shapes(gatpoly))
    if poly.is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(poly.bbox()).sized(grow))
    count += 1

if count == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"{path}: EXTBlock added to {count} rppd cell(s)")
