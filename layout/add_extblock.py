import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18  # the kit's GDS rules grow EXTBlock this far beyond the resistor poly

# gds is given on the command line (klayout -zz -r ... -rd gds=FILE)
layout = db.Layout()
layout.read(gds)
poly = layout.layer(*GATPOLY)
marker = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN_UM / layout.dbu))

added = 0
for cell in layout.each_cell():
    markers = db.Region(cell.shapes(marker))
    if markers.is_empty() or not cell.shapes(block).is_empty():
        continue
    bodies = (db.Region(cell.shapes(poly)).interacting(markers) + markers).merged()
    cell.shapes(block).insert(bodies.sized(margin))
    added += 1

if added == 0 and not any(not c.shapes(block).is_empty() for c in layout.each_cell()):
    sys.exit("add_extblock: no resistor found in " + gds)
layout.write(gds)
print(f"add_extblock: EXTBlock added to {added} resistor cells")
