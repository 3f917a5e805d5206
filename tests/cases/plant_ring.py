# ----------------------------------------------------------------------------
# plant_ring.py     writes a faulty copy of a ring or array GDS
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "..", "check"))

import klayout.db as db
import layout_nets

USAGE = """usage: plant_ring.py GDS_IN GDS_OUT MODE [ARGS]
modes: open, open_metal, open_tie, nocont, onecut, unlabel NET,
       label NET DX DY, extra_label NET NAME, shift DX, swap X1 Y1 X2 Y2,
       erase LAYER DATATYPE"""

CUT_LAYERS = {layout_nets.DRAWN[name] for name in layout_nets.CUTS}


class PlantError(Exception):
    pass


# ---- finding things --------------------------------------------------------

def contacted_loops(layout, top):
    return layout_nets.Nets(layout, top).tie_loops()


def ring_loop(layout, top):
    loops = contacted_loops(layout, top)
    if len(loops) != 1:
        raise PlantError(f"expected one contacted tie loop, found {len(loops)}")
    return loops[0]


def editable_cells(layout, top):
    """The top cell and the cells placed once right below it, with the
    transformation from each into the top, kit devices left out."""
    cells = [(top, db.DCplxTrans())]
    seen = {}
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if layout_nets.is_kit_device(child):
            continue
        seen.setdefault(child.cell_index(), []).append(instance)
    for index, instances in seen.items():
        if len(instances) != 1 or instances[0].is_regular_array():
            raise PlantError(f"cell {layout.cell(index).name} is placed more than once")
        cells.append((layout.cell(index), instances[0].dcplx_trans))
    return cells


def layer_spec(layout, index):
    info = layout.get_info(index)
    return (info.layer, info.datatype)


def top_devices(layout, top):
    found = []
    for instance in top.each_inst():
        if layout_nets.is_kit_device(layout.cell(instance.cell_index)):
            if instance.is_regular_array():
                raise PlantError("arrayed kit devices are not handled")
            found.append(instance)
    if not found:
        raise PlantError("the top cell places no kit device")
    return found


def device_at(devices, x, y):
    for instance in devices:
        origin = instance.dcplx_trans * db.DPoint(0, 0)
        if abs(origin.x - x) < 0.001 and abs(origin.y - y) < 0.001:
            return instance
    raise PlantError(f"no kit device at {x} {y}")


def texts_named(layout, cell, name):
    found = []
    for spec in layout_nets.TEXTS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        found += [shape for shape in cell.shapes(index).each()
                  if shape.is_text() and shape.text.string == name]
    if not found:
        raise PlantError(f"no label {name} in {cell.name}")
    return found


# ---- edits -----------------------------------------------------------------

def cut_window(layout, top, specs):
    """Cuts a 2 um gap across the left side of the ring on the given layers.
    Cut layers lose whole cuts, so no sliver is left in the gap."""
    loop = ring_loop(layout, top)
    to_um = db.CplxTrans(layout.dbu)
    outer = to_um * loop.bbox()
    hole = to_um * db.Polygon(list(loop.each_point_hole(0))).bbox()
    middle = hole.center().y
    window = db.DBox(outer.left - 0.1, middle - 1.0, hole.left, middle + 1.0)

    changed = 0
    for cell, trans in editable_cells(layout, top):
        local = db.Region((trans.inverted() * window).to_itype(layout.dbu))
        for index in layout.layer_indexes():
            spec = layer_spec(layout, index)
            if specs is not None and spec not in specs:
                continue
            shapes = cell.shapes(index)
            hit = [shape for shape in shapes.each()
                   if not shape.is_text()
                   and not db.Region(shape.polygon).interacting(local).is_empty()]
            if not hit:
                continue
            kept = db.Region()
            for shape in hit:
                kept.insert(shape.polygon)
                shapes.erase(shape)
            if spec not in CUT_LAYERS:
                shapes.insert(kept - local)
            changed += len(hit)
    return changed


def remove_cuts(layout, top, keep):
    loop = db.Region(ring_loop(layout, top))
    index = layout.find_layer(*layout_nets.DRAWN["cont"])
    found = []
    for cell, trans in editable_cells(layout, top):
        to_top = db.CplxTrans(layout.dbu).inverted() * trans * db.CplxTrans(layout.dbu)
        for shape in cell.shapes(index).each():
            placed = db.Region(shape.polygon.transformed(to_top))
            if not placed.overlapping(loop).is_empty():
                corner = placed.bbox()
                found.append(((corner.bottom, corner.left), cell, shape))
    found.sort(key=lambda item: item[0])
    for _, cell, shape in found[keep:]:
        cell.shapes(index).erase(shape)
    return max(len(found) - keep, 0)


def bare_columns(layout, top, count):
    """Removes the count cut columns nearest the middle of the ring's lower
    side, across its whole width."""
    loop = ring_loop(layout, top)
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    middle = hole.center().x
    index = layout.find_layer(*layout_nets.DRAWN["cont"])
    columns = {}
    for cell, trans in editable_cells(layout, top):
        to_top = db.CplxTrans(layout.dbu).inverted() * trans * db.CplxTrans(layout.dbu)
        for shape in cell.shapes(index).each():
            placed = shape.polygon.transformed(to_top).bbox()
            if placed.top <= hole.bottom and loop.bbox().contains(placed.center()):
                columns.setdefault(placed.center().x, []).append((cell, shape))
    chosen = sorted(columns, key=lambda x: abs(x - middle))[:count]
    if len(chosen) < count:
        raise PlantError(f"the lower side has only {len(columns)} cut columns")
    removed = 0
    for x in chosen:
        for cell, shape in columns[x]:
            cell.shapes(index).erase(shape)
            removed += 1
    return removed


def swap(layout, top, first, second):
    devices = top_devices(layout, top)
    places = [device_at(devices, *first), device_at(devices, *second)]
    origins = [instance.dcplx_trans * db.DPoint(0, 0) for instance in places]
    boxes = [instance.dbbox() for instance in places]

    # wiring that lies wholly inside one device outline moves with it
    moves = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            for number in (0, 1):
                if boxes[number].contains(shape.dbbox().p1) \
                        and boxes[number].contains(shape.dbbox().p2):
                    moves.append((shape, origins[1 - number] - origins[number]))
    for shape, shift in moves:
        shape.transform(db.DCplxTrans(shift))
    for number in (0, 1):
        shift = origins[1 - number] - origins[number]
        places[number].dcplx_trans = db.DCplxTrans(shift) * places[number].dcplx_trans
    return len(moves) + 2


ARITY = {
    "open":        0,
    "open_metal":  0,
    "open_tie":    0,
    "nocont":      0,
    "onecut":      0,
    "bare":        1,
    "unlabel":     1,
    "label":       3,
    "extra_label": 2,
    "shift":       1,
    "swap":        4,
    "erase":       2,
}


def numbers(mode, values):
    try:
        return [float(value) for value in values]
    except ValueError:
        raise PlantError(f"mode {mode} takes numbers, got {' '.join(values)}") from None


def plant(layout, top, mode, args):
    if mode not in ARITY:
        raise PlantError(f"unknown mode {mode}")
    if len(args) != ARITY[mode]:
        raise PlantError(f"mode {mode} takes {ARITY[mode]} arguments")

    if mode == "open_metal":
        return cut_window(layout, top, {layout_nets.DRAWN["metal1"]})
    if mode in ("open", "open_tie"):
        specs = None
        if mode == "open_tie":
            specs = {layout_nets.DRAWN["activ"], layout_nets.DRAWN["cont"]}
        changed = cut_window(layout, top, specs)

        # a ring drawn deeper than one level below the top is not cut
        if contacted_loops(layout, top):
            raise PlantError("the ring is still closed after the cut")
        return changed
    if mode == "nocont":
        return remove_cuts(layout, top, 0)
    if mode == "onecut":
        return remove_cuts(layout, top, 1)
    if mode == "bare":
        (count,) = numbers(mode, args)
        return bare_columns(layout, top, int(count))

    if mode == "unlabel":
        labels = texts_named(layout, top, args[0])
        for shape in labels:
            shape.delete()
        return len(labels)
    if mode == "label":
        dx, dy = numbers(mode, args[1:])
        labels = texts_named(layout, top, args[0])
        for shape in labels:
            shape.transform(db.DCplxTrans(dx, dy))
        return len(labels)
    if mode == "extra_label":
        labels = texts_named(layout, top, args[0])
        for shape in labels:
            text = shape.dtext.dup()
            text.string = args[1]
            shape.shapes().insert(text)
        return len(labels)

    if mode == "shift":
        (dx,) = numbers(mode, args)
        first = min(top_devices(layout, top),
                    key=lambda instance: (instance.dcplx_trans.disp.y,
                                          instance.dcplx_trans.disp.x))
        first.dcplx_trans = db.DCplxTrans(dx, 0) * first.dcplx_trans
        return 1
    if mode == "swap":
        x1, y1, x2, y2 = numbers(mode, args)
        return swap(layout, top, (x1, y1), (x2, y2))

    number, datatype = (int(value) for value in numbers(mode, args))
    index = layout.find_layer(number, datatype)
    if index is None:
        raise PlantError(f"layer {number}/{datatype} is not in the layout")
    changed = 0
    for cell in layout.each_cell():
        changed += cell.shapes(index).size()
        cell.shapes(index).clear()
    return changed


# ---- main ------------------------------------------------------------------

def main(argv):
    if len(argv) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    source, target, mode = argv[1:4]
    try:
        layout = db.Layout()
        layout.read(source)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PlantError(f"{source} has {len(tops)} top cells, not one")
        changed = plant(layout, tops[0], mode, argv[4:])
        if changed == 0:
            raise PlantError(f"mode {mode} changed nothing")
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        layout.write(target)
    except (PlantError, RuntimeError) as error:
        print(f"plant_ring: {error}", file=sys.stderr)
        return 2
    print(f"plant_ring: {' '.join([mode] + argv[4:])}: {changed} shapes changed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
