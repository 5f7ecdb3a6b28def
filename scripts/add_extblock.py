"""Add EXTBlock over every rppd in a GDS written by Magic, in place."""
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres)) & db.Region(cell.shapes(salblock))
        if bodies.is_empty():
            continue
        # The kit's rppd takes EXTBlock over its pSD, which covers body and heads
        cover = db.Region(cell.shapes(psd)).interacting(bodies)
        if cover.is_empty():
            sys.exit(f"{path}: resistor in {cell.name} has no pSD")
        cell.shapes(extblock).insert(cover.merged())
        count += 1
    layout.write(path)
    print(f"EXTBlock added to {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py GDS")
    main(sys.argv[1])
