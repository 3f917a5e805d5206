# ----------------------------------------------------------------------------
# rings.py     guard ring check of one GDS cell
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

try:
    import klayout.db as db
    import layout_nets
    import schematic
    from layout_nets import box_text, count, um, where
    missing = None
except ImportError as error:
    missing = f"cannot import {error.name or error}"

USAGE = "usage: rings.py GDS CELL NET SCHEMATIC [X1 Y1 X2 Y2]"

# A tie is only as good as its contacts, so every part of the ring must lie
# within this distance of one; a single cut on one side does not tie a ring.
REACH_UM = 1.0


class Failure(Exception):
    pass


def say(line):
    print(line, flush=True)


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index)))
            for index in range(polygon.holes())]


def encircles(polygon, inner):
    for hole in holes_of(polygon):
        if inner.inside(db.Region(hole)).count() == inner.count():
            return True
    return False


def inner_point(polygon):
    """The centre of a polygon's box where the polygon covers it, else
    its lowest corner on the left, so that a point named lies on it."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return min(polygon.each_point_hull(), key=lambda point: (point.x, point.y))


def surrounds(polygon, inner):
    """Whether a polygon goes all the way round a region, either as a loop
    or by covering it."""
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return inner.inside(hull).count() == inner.count()


def kinds(npn, mos, rppd, resistive):
    """Device counts as listed, rppd units named only for a cell that
    holds them by its layers or its schematic."""
    parts = [count(npn, "npn13G2 emitter"), count(mos, "MOS gate")]
    if resistive:
        parts.append(count(rppd, "rppd unit"))
    return ", ".join(parts[:-1]) + " and " + parts[-1]


# ---- checks ----------------------------------------------------------------

def check(layout, cell, net_name, schematic_path, guarded):
    nets = layout_nets.Nets(layout, cell)
    dbu = layout.dbu
    to_um = db.CplxTrans(dbu)
    to_dbu = to_um.inverted()
    failures = []

    # the schematic first, so that a garbled one never judges a layout
    top, expected = schematic.census(schematic_path)
    say(f"schematic: {top} holds"
        f" {kinds(expected['npn'], expected['mos'], expected['rppd'], expected['rppd'])}")

    # tie pieces
    ptap = nets.region("ptap").merged()
    cont = nets.region("cont")
    loose = [polygon for polygon in ptap.not_overlapping(cont).each()
             if polygon.holes() > 0]
    if loose:
        say(f"uncontacted tie loops, not guard rings: {len(loose)}")
    pieces = nets.tie_pieces()
    for polygon, loop in pieces:
        if not loop:
            text = box_text(to_um * polygon.bbox())
            say(f"contacted tie without a loop: {text}")
            failures.append(f"contacted tie without a loop at {text}")
    loops = [polygon for polygon, loop in pieces if loop]
    if not loops:
        raise Failure("no closed loop of contacted tie diffusion")

    metal1 = nets.region("metal1").merged()
    metal_shrink = layout_nets.under_half(layout_nets.METAL1_MIN, dbu)
    labels = [label for label in nets.labels() if label.text == net_name]
    label_nets = [nets.net_at(label.conductor, label.point) for label in labels]
    label_names = nets.label_names()
    if not labels:
        failures.append(f"no label {net_name} in {cell.name}")

    ring_nets = []
    for number, loop in enumerate(loops, 1):
        ring = f"ring {number}"
        loop_region = db.Region(loop)
        holes = holes_of(loop)

        # only cuts that join the tie to Metal1 tie it
        cuts = cont.inside(loop_region).inside(metal1)
        hole_text = ", ".join(box_text(to_um * hole.bbox()) for hole in holes)
        say(f"{ring}: tie loop {box_text(to_um * loop.bbox())},"
            f" hole {hole_text}, {cuts.count()} contacts")

        # contact reach
        reach = round(REACH_UM / dbu)
        bare = loop_region - cuts.sized(reach)
        if bare.is_empty():
            say(f"{ring}: every part lies within {REACH_UM} um of a contact")
        else:
            # each bare patch is listed, the lowest of the leftmost first
            patches = sorted(bare.merged().each(),
                             key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            for patch in patches:
                say(f"{ring}: tie farther than {REACH_UM} um from any contact"
                    f" within {box_text(to_um * patch.bbox())}")
            failures.append(f"{ring}: tie farther than {REACH_UM} um from any"
                            f" contact near {where(to_um * inner_point(patches[0]))}")

        # Metal1 loop over the tie. Metal1 may overhang a tie neck of the
        # minimum Activ width, so it is clipped to the tie grown by the
        # minimum Metal1 width, never to the tie alone.
        near = loop_region.sized(round(layout_nets.METAL1_MIN / dbu))
        over = (metal1.overlapping(cuts) & near).merged()
        held = over.sized(-metal_shrink).merged()
        closed = all(any(surrounds(polygon, db.Region(hole)) for polygon in held.each())
                     for hole in holes)
        if closed and not cuts.is_empty():
            say(f"{ring}: Metal1 closed over the tie, joined by {cuts.count()} contacts")
        else:
            say(f"{ring}: Metal1 over the tie is open,"
                f" {held.count()} pieces joined by {cuts.count()} contacts")
            failures.append(f"{ring}: Metal1 over the tie is not a closed loop")

        # net of the tie
        if cuts.is_empty():
            failures.append(f"{ring}: no contact joins the tie to Metal1")
            continue
        probe = (to_um * next(cuts.each()).bbox()).center()
        ring_net = nets.net_at("ptap", probe)
        if ring_net is None:
            failures.append(f"{ring}: no net found on the tie at {where(probe)}")
            continue
        ring_nets.append(ring_net)
        if labels and ring_net not in label_nets:
            failures.append(f"{ring}: not connected to label {net_name}")
        names = sorted(label_names.get(ring_net, set()))
        say(f"{ring}: labels of the ring net: {' '.join(names) or 'none'}")
        others = [name for name in names if name != net_name]
        if net_name in names and others:
            failures.append(f"{ring}: ring net also carries {' '.join(others)}")

    # every label of the port on a ring
    for label, label_net in zip(labels, label_nets):
        if label_net is None:
            state = "lies on no metal"
        elif label_net in ring_nets:
            state = "is on the ring net"
        else:
            state = "is on another net"
        say(f"label {net_name} at {where(label.point)} ({label.conductor}) {state}")
        if ring_nets and label_net not in ring_nets:
            failures.append(f"label {net_name} at {where(label.point)} {state},"
                            f" not on a ring")

    # device census by layers
    found = [("npn13G2", centre, outline) for centre, outline in nets.emitters()]
    found += [("MOS gate", centre, outline) for centre, outline in nets.gates()]
    found += [("rppd", unit.centre, unit.outline) for unit in nets.resistors()]
    npn = sum(1 for kind, _, _ in found if kind == "npn13G2")
    mos = sum(1 for kind, _, _ in found if kind == "MOS gate")
    rppd = len(found) - npn - mos
    inside = {number: 0 for number in range(1, len(loops) + 1)}
    outside = []
    for kind, centre, outline in found:
        box = db.Region(to_dbu * outline)
        rings = [number for number, loop in enumerate(loops, 1) if encircles(loop, box)]
        for number in rings:
            inside[number] += 1
        if not rings:
            outside.append(f"{kind} at {where(centre)}")
    resistive = rppd or expected["rppd"]
    say(f"devices: {kinds(npn, mos, rppd, resistive)} found by layers,"
        f" {len(found) - len(outside)} inside a ring")
    if npn != expected["npn"]:
        failures.append(f"the layout holds {count(npn, 'npn13G2 emitter')},"
                        f" schematic {top} holds {expected['npn']}")
    if mos != expected["mos"]:
        failures.append(f"the layout holds {count(mos, 'MOS gate')},"
                        f" schematic {top} holds {expected['mos']}")
    if rppd != expected["rppd"]:
        failures.append(f"the layout holds {count(rppd, 'rppd unit')},"
                        f" schematic {top} holds {expected['rppd']}")
    for text in outside:
        say(f"{text} lies outside every ring")
    if outside:
        failures.append(f"{count(len(outside), 'device')} outside every ring,"
                        f" first the {outside[0]}")

    # what each ring guards
    box_rings = []
    if guarded is not None:
        box = db.Region(to_dbu * guarded)
        box_rings = [number for number, loop in enumerate(loops, 1) if encircles(loop, box)]
        if not box_rings:
            failures.append(f"no ring encloses the box {box_text(guarded)}")
    for number in range(1, len(loops) + 1):
        parts = []
        if number in box_rings:
            parts.append(f"the box {box_text(guarded)}")
        if inside[number]:
            parts.append(count(inside[number], "device"))
        say(f"ring {number}: encloses {' and '.join(parts) or 'nothing'}")
        if not parts:
            failures.append(f"ring {number}: guards nothing, it encloses"
                            f" no device{'' if guarded is None else ' and not the box'}")

    for text in failures:
        say(f"fail: {text}")
    if failures:
        raise Failure(failures[0])


# ---- main ------------------------------------------------------------------

def main(argv):
    if len(argv) not in (5, 9):
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name, net_name, schematic_path = argv[1:5]
    title = f"{cell_name} {net_name}"
    try:
        if missing:
            raise RuntimeError(missing)
        guarded = None
        if len(argv) == 9:
            try:
                x1, y1, x2, y2 = (float(value) for value in argv[5:])
            except ValueError:
                raise RuntimeError(f"box must be four numbers in um,"
                                   f" got {' '.join(argv[5:])}") from None
            if x2 <= x1 or y2 <= y1:
                raise RuntimeError(f"box must be given lower corner first,"
                                   f" got {' '.join(argv[5:])}")
            guarded = db.DBox(x1, y1, x2, y2)
        layout, cell = layout_nets.load(path, cell_name)
        check(layout, cell, net_name, schematic_path, guarded)
    except Failure as failure:
        say(f"rings: FAIL {title}: {failure}")
        return 1
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        say(f"rings: FAIL {title}: cannot run, {reason}")
        return 2
    say(f"rings: PASS {title}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
