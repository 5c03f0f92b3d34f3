"""Adds the layers that Magic leaves out of the kit's poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and the kit's decks then
see no resistor at all. Each PolyRes (128/0) body gets an EXTBlock of the same
shape, in the cell that holds it. rhigh is written without its nSD (7/0) as
well, which the kit draws over the same area as the pSD.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        layout.write(target)
        return 0
    extblock = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cell.shapes(extblock).insert(bodies)
        count += bodies.count()
        if cell.name.startswith("rhigh"):
            implant = db.Region(cell.shapes(psd))
            if implant.is_empty():
                raise SystemExit(f"{source}: {cell.name} has no pSD to copy into nSD")
            cell.shapes(nsd).insert(implant)
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_fix.py SOURCE.gds TARGET.gds")
    print(f"EXTBlock added to {fix(sys.argv[1], sys.argv[2])} resistor bodies")
