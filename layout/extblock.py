"""Add EXTBlock (111/0) over every rppd body of a GDS, in place."""
import os
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    if not os.path.isfile(path):
        sys.exit(f"extblock: no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.exit(f"extblock: cannot read {path}: {error}")

    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    bodies = 0
    if polyres is not None:
        for cell in layout.each_cell():
            marker = db.Region(cell.shapes(polyres)).merged()
            if marker.is_empty():
                continue
            bodies += marker.count()
            # merge with any earlier pass so that a rerun adds nothing
            cover = (db.Region(cell.shapes(extblock)) + marker.sized(grow)).merged()
            cell.shapes(extblock).clear()
            cell.shapes(extblock).insert(cover)

    layout.write(path)
    print(f"extblock: {bodies} rppd bodies marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    main(sys.argv[1])
