# ----------------------------------------------------------------------------
# rings.py     guard ring check of one GDS cell
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

try:
    import klayout.db as db
    import layout_nets
    from layout_nets import box_text, um
    missing = None
except ImportError as error:
    missing = f"cannot import {error.name or error}"

USAGE = "usage: rings.py GDS CELL NET"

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


def where(point):
    return f"{um(point.x)} {um(point.y)}"


# ---- checks ----------------------------------------------------------------

def check(layout, cell, net_name):
    nets = layout_nets.Nets(layout, cell)
    to_um = db.CplxTrans(layout.dbu)
    failures = []

    ptap = nets.region("ptap").merged()
    cont = nets.region("cont")
    loose = [polygon for polygon in ptap.not_overlapping(cont).each()
             if polygon.holes() > 0]
    if loose:
        say(f"uncontacted tie loops, not guard rings: {len(loose)}")
    for polygon in nets.contacted_tie().each():
        if polygon.holes() == 0:
            say(f"contacted tie without a loop: {box_text(to_um * polygon.bbox())}")
    loops = nets.tie_loops()
    if not loops:
        raise Failure("no closed loop of contacted tie diffusion")

    metal1 = nets.region("metal1").merged()
    labels = [label for label in nets.labels() if label.text == net_name]
    label_names = nets.label_names()
    if not labels:
        failures.append(f"no label {net_name} in {cell.name}")

    for number, loop in enumerate(loops, 1):
        ring = f"ring {number}"
        loop_region = db.Region(loop)
        holes = holes_of(loop)
        cuts = cont.overlapping(loop_region)
        hole_text = ", ".join(box_text(to_um * hole.bbox()) for hole in holes)
        say(f"{ring}: tie loop {box_text(to_um * loop.bbox())},"
            f" hole {hole_text}, {cuts.count()} contacts")

        # contact reach
        reach = round(REACH_UM / layout.dbu)
        bare = loop_region - cuts.sized(reach)
        if bare.is_empty():
            say(f"{ring}: every part lies within {REACH_UM} um of a contact")
        else:
            far = to_um * bare.bbox()
            say(f"{ring}: tie farther than {REACH_UM} um from any contact"
                f" within {box_text(far)}")
            failures.append(f"{ring}: tie farther than {REACH_UM} um from any"
                            f" contact near {where(far.center())}")

        # Metal1 loop over the tie
        over = (metal1.overlapping(cuts) & loop_region).merged()
        joins = cuts.overlapping(over).count()
        closed = all(any(encircles(polygon, db.Region(hole)) for polygon in over.each())
                     for hole in holes)
        if closed and joins > 0:
            say(f"{ring}: Metal1 closed over the tie, joined by {joins} contacts")
        else:
            say(f"{ring}: Metal1 over the tie is open,"
                f" {over.count()} pieces joined by {joins} contacts")
            failures.append(f"{ring}: Metal1 over the tie is not a closed loop")

        # net of the tie
        pieces = list((cuts & loop_region).merged().each())
        probe = (to_um * pieces[0].bbox()).center()
        ring_net = nets.net_at("ptap", probe)
        if ring_net is None:
            failures.append(f"{ring}: no net found on the tie at {where(probe)}")
            continue
        tied = False
        for label in labels:
            label_net = nets.net_at(label.conductor, label.point)
            if label_net is None:
                state = "lies on no metal"
            elif label_net == ring_net:
                state = "is on the ring net"
                tied = True
            else:
                state = "is on another net"
            say(f"{ring}: label {net_name} at {where(label.point)}"
                f" ({label.conductor}) {state}")
        if labels and not tied:
            failures.append(f"{ring}: not connected to label {net_name}")
        names = sorted(label_names.get(ring_net, set()))
        say(f"{ring}: labels of the ring net: {' '.join(names) or 'none'}")
        others = [name for name in names if name != net_name]
        if tied and others:
            failures.append(f"{ring}: ring net also carries {' '.join(others)}")

    # devices inside a ring
    found = layout_nets.devices(layout, cell)
    outside = []
    for trans, device in found:
        box = db.Region((trans * device.dbbox()).to_itype(layout.dbu))
        if not any(encircles(loop, box) for loop in loops):
            outside.append(where(trans * db.DPoint(0, 0)))
    device_name = layout_nets.KIT_DEVICE
    if found:
        say(f"devices: {len(found)} {device_name},"
            f" {len(found) - len(outside)} inside a ring")
    else:
        say(f"devices: no {device_name}, the ring encloses an empty interior")
    for origin in outside:
        say(f"{device_name} at {origin} lies outside every ring")
    if outside:
        failures.append(f"{len(outside)} {device_name} outside every ring,"
                        f" first at {outside[0]}")

    if failures:
        raise Failure(failures[0])


# ---- main ------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name, net_name = argv[1:]
    title = f"{cell_name} {net_name}"
    try:
        if missing:
            raise RuntimeError(missing)
        layout, cell = layout_nets.load(path, cell_name)
        check(layout, cell, net_name)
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
