"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place: python3 layout/extblock.py GDS..."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        raise RuntimeError(f"{path}: no PolyRes ({POLYRES[0]}/{POLYRES[1]}), so no resistor to mark")
    if psd is None:
        raise RuntimeError(f"{path}: no pSD ({PSD[0]}/{PSD[1]}) round the resistors")
    extblock = layout.layer(*EXTBLOCK)

    # Like the kit's PCell, the block follows the resistor's own pSD, heads included
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cover = db.Region(cell.shapes(psd)).interacting(bodies)
        if cover.count() != bodies.count():
            raise RuntimeError(f"{path}: cell {cell.name} has {bodies.count()} rppd bodies "
                               f"but {cover.count()} pSD shapes over them")
        cell.shapes(extblock).insert(cover)
        marked += bodies.count()
    if marked == 0:
        raise RuntimeError(f"{path}: no rppd body found")
    layout.write(path)
    return marked


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: extblock.py GDS...")
    for path in sys.argv[1:]:
        try:
            print(f"{path}: EXTBlock over the bodies of {mark(path)} rppd cells")
        except Exception as error:
            sys.exit(f"extblock: {error}")
