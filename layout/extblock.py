# ----------------------------------------------------------------------------
# extblock.py     adds EXTBlock around rppd units in a GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

# Rule Rppd.d of the kit asks for 0.18 um of EXTBlock around the poly of
# every rppd, heads (GatPoly) and body (PolyRes) together. Magic's rppd
# generator leaves the layer out of its GDS, and Magic reads a body without
# it back as plain poly.
ENCLOSURE_UM = 0.18


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {str(error).splitlines()[0]}")
        return 2

    # rppd bodies as the kit's LVS derives them, cell by cell, so that the
    # layer lands in the unit cell that Magic wrote
    target = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        body = (shapes(layout, cell, POLYRES) & shapes(layout, cell, PSD)
                & shapes(layout, cell, SALBLOCK))
        if body.is_empty():
            continue
        heads = shapes(layout, cell, GATPOLY).interacting(body)
        if heads.is_empty():
            print(f"extblock: rppd body without heads in cell {cell.name}")
            return 1
        poly = (heads + shapes(layout, cell, POLYRES)).merged().interacting(body)
        block = poly.sized(grow) - shapes(layout, cell, EXTBLOCK)
        cell.shapes(target).insert(block)
        added += 1

    layout.write(path)
    print(f"extblock: {added} rppd unit cells in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
