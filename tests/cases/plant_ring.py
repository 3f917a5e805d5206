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
modes: open, open_metal, open_tie, corners WIDTH all|tie|metal1,
       metal_strip WIDTH, nocont,
       onecut, bare COLUMNS [DX], unlabel NET, label NET DX DY,
       extra_label NET NAME, island NET X Y, square LAYER DATATYPE X Y SIZE,
       small_ring X Y, twin DX [open], shift DX [flat|renamed],
       swap X1 Y1 X2 Y2, delete X Y, erase LAYER DATATYPE"""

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

def ring_boxes(layout, top):
    """Outer box and first hole of the one ring, in um."""
    loop = ring_loop(layout, top)
    to_um = db.CplxTrans(layout.dbu)
    hole = db.Polygon(list(loop.each_point_hole(0)))
    return to_um * loop.bbox(), to_um * hole.bbox()


def layer_set(name):
    sets = {
        "all":    None,
        "tie":    {layout_nets.DRAWN["activ"], layout_nets.DRAWN["cont"]},
        "metal1": {layout_nets.DRAWN["metal1"]},
    }
    if name not in sets:
        raise PlantError(f"layers must be all, tie or metal1, got {name}")
    return sets[name]


def cut_windows(layout, top, windows, specs):
    """Cuts the windows (um) out of the ring on the given layers.  Cut
    layers lose whole cuts, so no sliver is left in a window."""
    changed = 0
    for cell, trans in editable_cells(layout, top):
        local = db.Region()
        for window in windows:
            local.insert((trans.inverted() * window).to_itype(layout.dbu))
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


def cut_window(layout, top, specs):
    """Cuts a 2 um gap across the left side of the ring."""
    outer, hole = ring_boxes(layout, top)
    middle = hole.center().y
    window = db.DBox(outer.left - 0.1, middle - 1.0, hole.left, middle + 1.0)
    return cut_windows(layout, top, [window], specs)


def cut_corners(layout, top, width, specs):
    """Pulls the lower side back from both lower corners, so that it meets
    each upright side over width um only, or at one point for 0."""
    outer, hole = ring_boxes(layout, top)
    windows = [
        db.DBox(outer.left - 0.1, outer.bottom - 0.1, hole.left - width, hole.bottom),
        db.DBox(hole.right + width, outer.bottom - 0.1, outer.right + 0.1, hole.bottom),
    ]
    return cut_windows(layout, top, windows, specs)


def metal_strip(layout, top, width):
    """Replaces the Metal1 over the lower side by a strip width um wide
    along its outer edge, clear of the cuts but joined to both upright
    sides, so that the Metal1 loop stays closed."""
    outer, hole = ring_boxes(layout, top)
    window = db.DBox(hole.left, outer.bottom - 0.1, hole.right, hole.bottom)
    changed = cut_windows(layout, top, [window], {layout_nets.DRAWN["metal1"]})
    strip = db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width)
    add_box(layout, top, layout_nets.DRAWN["metal1"], strip)
    return changed + 1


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


def bare_columns(layout, top, count, shift):
    """Removes the count cut columns nearest the middle of the ring's lower
    side, across its whole width, and moves the next column to the right
    of the gap by shift um."""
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
    if shift:
        right = [x for x in columns if x > max(chosen)]
        if not right:
            raise PlantError("no cut column right of the gap")
        for cell, shape in columns[min(right)]:
            shape.transform(db.DCplxTrans(shift, 0))
            removed += 1
    return removed


def add_box(layout, cell, spec, box):
    cell.shapes(layout.layer(*spec)).insert(box)


def small_ring(layout, top, x, y):
    """A contacted tie ring 2 um square at x y, with its own Metal1 and a
    Metal1 bridge that reaches 1 um to the left of it."""
    activ, psd = layout_nets.DRAWN["activ"], layout_nets.DRAWN["psd"]
    cont, metal1 = layout_nets.DRAWN["cont"], layout_nets.DRAWN["metal1"]
    sides = [
        db.DBox(x, y, x + 2.0, y + 0.6),
        db.DBox(x, y + 1.4, x + 2.0, y + 2.0),
        db.DBox(x, y + 0.6, x + 0.6, y + 1.4),
        db.DBox(x + 1.4, y + 0.6, x + 2.0, y + 1.4),
    ]
    count = 0
    for side in sides:
        for spec in (activ, psd, metal1):
            add_box(layout, top, spec, side)
        centre = side.center()
        long_x = side.width() > side.height()
        steps = int((max(side.width(), side.height()) - 0.4) / 0.36) + 1
        for step in range(steps):
            offset = -0.36 * (steps - 1) / 2 + 0.36 * step
            cx = centre.x + (offset if long_x else 0)
            cy = centre.y + (0 if long_x else offset)
            add_box(layout, top, cont, db.DBox(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
            count += 1
    add_box(layout, top, metal1, db.DBox(x - 1.0, y + 0.7, x + 0.3, y + 1.3))
    return count + 13


def twin(layout, top, dx, opened):
    """A copy of the ring's tie, cuts and Metal1, dx um to the right,
    joined to the ring by a Metal1 bar along the lower side.  The copy is
    opened across its left side when asked."""
    loop = ring_loop(layout, top)
    outer, hole = ring_boxes(layout, top)
    loop_region = db.Region(loop)
    specs = [layout_nets.DRAWN[name] for name in ("activ", "psd", "cont", "metal1")]
    window = db.Region()
    if opened:
        middle = hole.center().y
        window.insert(db.DBox(outer.left + dx - 0.1, middle - 1.0, hole.left + dx,
                              middle + 1.0).to_itype(layout.dbu))
    shift = db.Trans(round(dx / layout.dbu), 0)
    count = 0
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        flat = db.Region(top.begin_shapes_rec(index)).interacting(loop_region)
        copy = flat.transformed(shift)
        if spec in CUT_LAYERS:
            copy = copy.not_interacting(window)
        else:
            copy = copy - window
        top.shapes(index).insert(copy)
        count += copy.count()
    bar = db.DBox(outer.right - 0.5, outer.bottom, outer.left + dx + 0.5, hole.bottom)
    add_box(layout, top, layout_nets.DRAWN["metal1"], bar)
    return count + 1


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
    "open":        (0,),
    "open_metal":  (0,),
    "open_tie":    (0,),
    "corners":     (2,),
    "metal_strip": (1,),
    "nocont":      (0,),
    "onecut":      (0,),
    "bare":        (1, 2),
    "unlabel":     (1,),
    "label":       (3,),
    "extra_label": (2,),
    "island":      (3,),
    "square":      (5,),
    "small_ring":  (2,),
    "twin":        (1, 2),
    "shift":       (1, 2),
    "swap":        (4,),
    "delete":      (2,),
    "erase":       (2,),
}


def numbers(mode, values):
    try:
        return [float(value) for value in values]
    except ValueError:
        raise PlantError(f"mode {mode} takes numbers, got {' '.join(values)}") from None


def plant(layout, top, mode, args):
    if mode not in ARITY:
        raise PlantError(f"unknown mode {mode}")
    if len(args) not in ARITY[mode]:
        counts = " or ".join(str(count) for count in ARITY[mode])
        raise PlantError(f"mode {mode} takes {counts} arguments")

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
    if mode == "corners":
        (width,) = numbers(mode, args[:1])
        return cut_corners(layout, top, width, layer_set(args[1]))
    if mode == "metal_strip":
        (width,) = numbers(mode, args)
        return metal_strip(layout, top, width)
    if mode == "nocont":
        return remove_cuts(layout, top, 0)
    if mode == "onecut":
        return remove_cuts(layout, top, 1)
    if mode == "bare":
        values = numbers(mode, args) + [0.0]
        return bare_columns(layout, top, int(values[0]), values[1])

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

    if mode == "island":
        x, y = numbers(mode, args[1:])
        add_box(layout, top, layout_nets.DRAWN["metal1"],
                db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        top.shapes(layout.layer(8, 25)).insert(db.DText(args[0], x, y))
        return 2
    if mode == "square":
        number, datatype, x, y, size = numbers(mode, args)
        add_box(layout, top, (int(number), int(datatype)),
                db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        return 1
    if mode == "small_ring":
        x, y = numbers(mode, args)
        return small_ring(layout, top, x, y)
    if mode == "twin":
        (dx,) = numbers(mode, args[:1])
        if args[1:] not in ([], ["open"]):
            raise PlantError(f"twin takes open or nothing after DX, got {args[1]}")
        return twin(layout, top, dx, args[1:] == ["open"])

    if mode == "shift":
        (dx,) = numbers(mode, args[:1])
        how = args[1] if len(args) == 2 else "placed"
        if how not in ("placed", "flat", "renamed"):
            raise PlantError(f"shift takes flat or renamed after DX, got {how}")
        first = min(top_devices(layout, top),
                    key=lambda instance: (instance.dcplx_trans.disp.y,
                                          instance.dcplx_trans.disp.x))
        first.dcplx_trans = db.DCplxTrans(dx, 0) * first.dcplx_trans

        # a device the census must find by its layers, not by its name
        if how == "flat":
            first.flatten()
        elif how == "renamed":
            copy = layout.cell(first.cell_index).dup()
            copy.name = "qcopy"
            first.cell_index = copy.cell_index()
        return 1
    if mode == "swap":
        x1, y1, x2, y2 = numbers(mode, args)
        return swap(layout, top, (x1, y1), (x2, y2))

    if mode == "delete":
        x, y = numbers(mode, args)
        device_at(top_devices(layout, top), x, y).delete()
        return 1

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

def run(argv, name, usage, planter):
    """Reads GDS_IN, plants one fault with planter and writes GDS_OUT."""
    if len(argv) < 4:
        print(usage, file=sys.stderr)
        return 2
    source, target, mode = argv[1:4]
    try:
        layout = db.Layout()
        layout.read(source)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PlantError(f"{source} has {len(tops)} top cells, not one")
        changed = planter(layout, tops[0], mode, argv[4:])
        if changed == 0:
            raise PlantError(f"mode {mode} changed nothing")
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        layout.write(target)
    except (PlantError, RuntimeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    print(f"{name}: {' '.join([mode] + argv[4:])}: {changed} changed")
    return 0


def main(argv):
    return run(argv, "plant_ring", USAGE, plant)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
