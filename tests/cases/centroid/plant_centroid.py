# ----------------------------------------------------------------------------
# plant_centroid.py     writes a copy of an array with units moved or relabelled
# ----------------------------------------------------------------------------

import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "..", "..", "check"))
sys.path.insert(0, os.path.join(here, ".."))

import klayout.db as db
import layout_nets
from npn_roles import TERMINALS
from plant_ring import PlantError, numbers, run, texts_named

USAGE = """usage: plant_centroid.py GDS_IN GDS_OUT MODE [ARGS]
modes: shift_net NET DX DY, swap_labels NAME NAME, rename_label OLD NEW,
       label_head ROW COLUMN lower|upper NAME"""


# ---- finding units ---------------------------------------------------------

def is_resistor(layout, cell):
    index = layout.find_layer(*layout_nets.DRAWN["polyres"])
    return index is not None and not cell.shapes(index).is_empty()


def placements(layout, top):
    """Kit npn13G2 and rppd cells placed in the top cell, with their kind."""
    found = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if instance.is_regular_array():
            raise PlantError(f"cell {child.name} is placed as an array")
        if layout_nets.is_kit_device(child):
            found.append(("npn13G2", instance))
        elif is_resistor(layout, child):
            found.append(("rppd", instance))
    if not found:
        raise PlantError("the top cell places no npn13G2 or rppd cell")
    return found


def terminal_nets(layout, top, kind, instance, nets, resistors):
    box = instance.dbbox()
    if kind == "npn13G2":
        trans = instance.dcplx_trans
        return {nets.net_at(conductor, trans * db.DPoint(x, y))
                for _, conductor, x, y in TERMINALS}
    for resistor in resistors:
        if box.contains(resistor.centre):
            return {head.net for head in resistor.heads}
    raise PlantError(f"no rppd body inside the cell placed at {box}")


def net_of_label(layout, top, nets, name):
    found = {net for net, names in nets.label_names().items() if name in names}
    if len(found) != 1:
        raise PlantError(f"label {name} marks {len(found)} nets, not one")
    return found.pop()


def grid(layout, top, kind):
    """Placements of one kind by row and column from the lower left."""
    chosen = [instance for found, instance in placements(layout, top) if found == kind]
    rows = sorted({round(instance.dcplx_trans.disp.y, 3) for instance in chosen})
    columns = sorted({round(instance.dcplx_trans.disp.x, 3) for instance in chosen})
    return {(rows.index(round(instance.dcplx_trans.disp.y, 3)),
             columns.index(round(instance.dcplx_trans.disp.x, 3))): instance
            for instance in chosen}


# ---- edits -----------------------------------------------------------------

def shift_net(layout, top, name, dx, dy):
    """Moves every unit with a terminal on the labelled net."""
    nets = layout_nets.Nets(layout, top)
    resistors = nets.resistors()
    net = net_of_label(layout, top, nets, name)
    moved = [instance for kind, instance in placements(layout, top)
             if net in terminal_nets(layout, top, kind, instance, nets, resistors)]
    for instance in moved:
        instance.dcplx_trans = db.DCplxTrans(dx, dy) * instance.dcplx_trans
    return len(moved)


def swap_labels(layout, top, first, second):
    shapes = texts_named(layout, top, first) + texts_named(layout, top, second)
    for shape in shapes:
        text = shape.text
        text.string = second if text.string == first else first
        shape.text = text
    return len(shapes)


def rename_label(layout, top, old, new):
    shapes = texts_named(layout, top, old)
    for shape in shapes:
        text = shape.text
        text.string = new
        shape.text = text
    return len(shapes)


def label_head(layout, top, row, column, side, name):
    """A Metal1 label on the first contact of one head of an rppd unit."""
    units = grid(layout, top, "rppd")
    if (row, column) not in units:
        raise PlantError(f"no rppd unit in row {row}, column {column}")
    instance = units[(row, column)]
    child = layout.cell(instance.cell_index)
    trans = instance.dcplx_trans * db.CplxTrans(layout.dbu)
    cuts = []
    for shape in child.shapes(layout.find_layer(*layout_nets.DRAWN["cont"])).each():
        cuts.append((trans * shape.bbox()).center())
    if not cuts:
        raise PlantError(f"the rppd unit in row {row}, column {column} has no contact")
    middle = instance.dbbox().center().y
    side_cuts = [point for point in cuts if (point.y < middle) == (side == "lower")]
    point = min(side_cuts, key=lambda point: (point.x, point.y))
    top.shapes(layout.layer(8, 25)).insert(db.DText(name, point.x, point.y))
    return 1


# ---- main ------------------------------------------------------------------

def plant(layout, top, mode, args):
    if mode == "shift_net" and len(args) == 3:
        dx, dy = numbers(mode, args[1:])
        return shift_net(layout, top, args[0], dx, dy)
    if mode == "swap_labels" and len(args) == 2:
        return swap_labels(layout, top, *args)
    if mode == "rename_label" and len(args) == 2:
        return rename_label(layout, top, *args)
    if mode == "label_head" and len(args) == 4 and args[2] in ("lower", "upper"):
        row, column = (int(value) for value in numbers(mode, args[:2]))
        return label_head(layout, top, row, column, args[2], args[3])
    raise PlantError(f"cannot plant {' '.join([mode] + args)}")


def main(argv):
    return run(argv, "plant_centroid", USAGE, plant)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
