"""Adds the layers that Magic leaves out of the kit's poly resistors.

Magic writes rppd without EXTBlock (111/0), and the kit's decks then see no
resistor at all. Each PolyRes (128/0) body gets an EXTBlock of the same shape,
in the cell that holds it. rhigh also lacks nSD and is refused here, because
no drawn block uses it.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        layout.write(target)
        return 0
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            raise SystemExit(f"{source}: {cell.name} is an rhigh, which also needs nSD")
        bodies = db.Region(cell.shapes(polyres))
        if not bodies.is_empty():
            cell.shapes(extblock).insert(bodies)
            count += bodies.count()
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_fix.py SOURCE.gds TARGET.gds")
    print(f"EXTBlock added to {fix(sys.argv[1], sys.argv[2])} resistor bodies")
