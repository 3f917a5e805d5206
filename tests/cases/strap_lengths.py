# ----------------------------------------------------------------------------
# strap_lengths.py     lists the Metal2 emitter straps of npn_array
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

METAL2 = (10, 0)
STRAP_HEIGHT_UM = 1.555


def main(argv):
    if len(argv) != 3:
        print("usage: strap_lengths.py GDS CELL", file=sys.stderr)
        return 2
    path, cell_name = argv[1:]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"strap_lengths: cannot read {path}: {str(error).splitlines()[0]}",
              file=sys.stderr)
        return 2
    cell = layout.cell(cell_name)
    index = layout.find_layer(*METAL2)
    if cell is None or index is None:
        print(f"strap_lengths: no cell {cell_name} with Metal2 in {path}", file=sys.stderr)
        return 2

    # straps are drawn in the top cell, one per row
    straps = []
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if abs(box.height() - STRAP_HEIGHT_UM) < 1e-6:
            straps.append(box)
    for box in sorted(straps, key=lambda box: box.bottom):
        print(f"{box.bottom:.3f} {box.left:.3f} {box.right:.3f} {box.width():.3f}")
    print(f"straps {len(straps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
