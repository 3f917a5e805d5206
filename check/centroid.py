# ----------------------------------------------------------------------------
# centroid.py     common centroid check of matched device groups
# ----------------------------------------------------------------------------

import collections
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

try:
    import klayout.db as db
    import layout_nets
    from layout_nets import count, um, where
    from npn_roles import TERMINALS
    missing = None
except ImportError as error:
    missing = f"cannot import {error.name or error}"

USAGE = "usage: centroid.py GDS CELL"

# One 5 nm grid step. The slack only absorbs the rounding of a mean.
TOLERANCE_UM = 0.005
SLACK_UM = 1e-9

# planted linear gradient of every unit value, per um
GRADIENT = 1e-3

Unit = collections.namedtuple("Unit", "model centre size terminals")
Group = collections.namedtuple("Group", "model name units chains")


class Failure(Exception):
    pass


class Undecided(Exception):
    pass


def say(line):
    print(line, flush=True)


def percent(value):
    # rounding first keeps -0.000000 out of the listings
    return f"{round(value, 9) + 0.0:+.6f}"


# ---- devices ---------------------------------------------------------------

def npn_units(layout, cell, nets):
    """npn13G2 emitters with the nets of collector, base and emitter.  An
    emitter at the origin of a kit cell is probed through that cell's
    placement, any other one as an unrotated kit cell around it."""
    placements = {}
    for trans, _ in layout_nets.devices(layout, cell):
        origin = trans * db.DPoint(0, 0)
        placements[(round(origin.x, 3), round(origin.y, 3))] = trans
    units = []
    for centre, outline in nets.emitters():
        trans = placements.get((round(centre.x, 3), round(centre.y, 3)),
                               db.DCplxTrans(centre.x, centre.y))
        terminals = []
        for terminal, conductor, x, y in TERMINALS:
            point = trans * db.DPoint(x, y)
            net = nets.net_at(conductor, point)
            if net is None:
                raise Undecided(f"no net on terminal {terminal} of the npn13G2"
                                f" at {where(centre)}")
            terminals.append((net, point))
        size = (round(outline.width(), 6), round(outline.height(), 6))
        units.append(Unit("npn13G2", centre, size, terminals))
    return units


def rppd_units(nets):
    units = []
    for resistor in nets.resistors():
        if len(resistor.heads) != 2:
            raise Undecided(f"the rppd body at {where(resistor.centre)} has"
                            f" {count(len(resistor.heads), 'head')}, not two")
        for head in resistor.heads:
            if head.net is None or not head.contacted:
                raise Undecided(f"the rppd head at {where(head.point)} has no"
                                f" contact to Metal1")
        size = (round(resistor.body.width(), 6), round(resistor.body.height(), 6))
        units.append(Unit("rppd", resistor.centre, size,
                          [(head.net, head.point) for head in resistor.heads]))
    return units


def is_dummy(unit):
    return len({net for net, _ in unit.terminals}) == 1


# ---- net names -------------------------------------------------------------

class Names:
    """Label text of a net, or the lowest terminal point on it when it
    carries no label."""

    def __init__(self, nets, units):
        self.labels = nets.label_names()
        self.points = {}
        for unit in units:
            for net, point in unit.terminals:
                key = (round(point.y, 6), round(point.x, 6))
                if net not in self.points or key < self.points[net][0]:
                    self.points[net] = (key, point)

    def is_port(self, net):
        return net in self.labels

    def __call__(self, net):
        if net in self.labels:
            return ",".join(sorted(self.labels[net]))
        return f"net at {where(self.points[net][1])}"


# ---- groups ----------------------------------------------------------------

def npn_groups(units, names):
    """Parallel npn13G2 units grouped by their collector and base nets,
    each group named after them. Units on one collector and base but on
    two emitter nets form two groups of one name."""
    found = collections.defaultdict(list)
    for unit in units:
        found[tuple(net for net, _ in unit.terminals)].append(unit)
    groups = []
    for (collector, base, _), members in found.items():
        parts = [names(collector)]
        if base != collector:
            parts.append(names(base))
        groups.append(Group("npn13G2", "/".join(parts), members, [members]))
    return groups


def rppd_groups(units, names, touches):
    """Series chains of rppd units, merged through every net that joins
    exactly two units and is no port, then grouped by their end nets."""
    internal = {net for net, number in touches.items()
                if number == 2 and not names.is_port(net)}
    joined = collections.defaultdict(list)
    for index, unit in enumerate(units):
        for net, _ in unit.terminals:
            joined[net].append(index)
    for net in list(internal):
        if len(set(joined[net])) != 2:
            internal.discard(net)

    # union of units over internal nets
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for net in internal:
        first, second = joined[net]
        parent[root(first)] = root(second)
    chains = collections.defaultdict(list)
    for index in range(len(units)):
        chains[root(index)].append(index)

    found = collections.defaultdict(list)
    shorted = 0
    for members in chains.values():
        ends = [net for index in members for net, _ in units[index].terminals
                if net not in internal]
        chain = [units[index] for index in members]
        if not ends:
            raise Undecided(f"the rppd chain through {where(chain[0].centre)}"
                            f" closes on itself")
        if len(set(ends)) == 1:
            shorted += 1
            continue
        found[tuple(sorted(set(ends), key=names))].append(chain)
    groups = []
    for key, chain_list in found.items():
        members = [unit for chain in chain_list for unit in chain]
        groups.append(Group("rppd", "/".join(names(net) for net in key),
                            members, chain_list))
    return groups, shorted


# ---- figures ---------------------------------------------------------------

def centroid(group):
    number = len(group.units)
    return (sum(unit.centre.x for unit in group.units) / number,
            sum(unit.centre.y for unit in group.units) / number)


def value(group, gradient, axis):
    """Value of a group with every unit value scaled by 1 + gradient times
    its coordinate: emitter area for npn13G2, resistance for rppd."""
    def unit_value(unit):
        return 1.0 + gradient * (unit.centre.x if axis == "x" else unit.centre.y)

    if group.model == "npn13G2":
        return sum(unit_value(unit) for unit in group.units)
    conductance = sum(1.0 / sum(unit_value(unit) for unit in chain)
                      for chain in group.chains)
    return 1.0 / conductance


def ratio_error(first, second, axis):
    """Relative error of the ratio of two groups under the gradient, in
    percent of the ratio without it."""
    planted = value(first, GRADIENT, axis) / value(second, GRADIENT, axis)
    nominal = value(first, 0.0, axis) / value(second, 0.0, axis)
    return 100.0 * (planted / nominal - 1.0)


# ---- check -----------------------------------------------------------------

def check(layout, cell):
    nets = layout_nets.Nets(layout, cell)
    units = npn_units(layout, cell, nets) + rppd_units(nets)
    if not units:
        raise Undecided(f"no npn13G2 or rppd device in {cell.name}")
    names = Names(nets, units)
    say(f"gradient: {GRADIENT:g} per um, in x and in y in turn")

    # dummies dropped, then terminals counted per net
    live = [unit for unit in units if not is_dummy(unit)]
    touches = collections.Counter(net for unit in live for net, _ in unit.terminals)

    sets = []
    for model in ("npn13G2", "rppd"):
        found = [unit for unit in units if unit.model == model]
        if not found:
            continue
        members = [unit for unit in live if unit.model == model]
        sizes = {unit.size for unit in members}
        if len(sizes) > 1:
            raise Undecided(f"the {model} units of {cell.name} differ in size")
        if model == "npn13G2":
            groups = npn_groups(members, names)
            shorted = 0
        else:
            groups, shorted = rppd_groups(members, names, touches)
        dummies = len(found) - len(members)
        say(f"{model}: {count(len(found), 'unit')} found by layers,"
            f" {count(dummies, 'dummy')} dropped"
            + (f", {count(shorted, 'shorted chain')} dropped" if shorted else ""))
        if not groups:
            continue
        if len(groups) < 2:
            raise Undecided(f"no matched set of {model} in {cell.name},"
                            f" one group {groups[0].name} only")
        shared = collections.Counter(group.name for group in groups)
        for name in sorted(shared):
            if shared[name] > 1:
                raise Undecided(f"two {model} groups of {cell.name} are both"
                                f" named {name}")
        sets.append(sorted(groups, key=lambda group: group.name))
    if not sets:
        raise Undecided(f"no matched set in {cell.name}, every device is a dummy")

    failures = []
    for groups in sets:
        for group in groups:
            x, y = centroid(group)
            chains = ""
            if group.model == "rppd":
                chains = f" in {count(len(group.chains), 'chain')}"
            say(f"{group.model} {group.name}: {count(len(group.units), 'unit')}{chains},"
                f" centroid {um(x)} {um(y)}")
        for index, first in enumerate(groups):
            for second in groups[index + 1:]:
                x1, y1 = centroid(first)
                x2, y2 = centroid(second)
                dx, dy = x2 - x1, y2 - y1
                say(f"{first.model} {first.name} to {second.name}:"
                    f" units {len(first.units)}:{len(second.units)},"
                    f" offset {um(dx)} {um(dy)} um,"
                    f" ratio error {percent(ratio_error(first, second, 'x'))} % in x"
                    f" and {percent(ratio_error(first, second, 'y'))} % in y")
                if abs(dx) > TOLERANCE_UM + SLACK_UM or abs(dy) > TOLERANCE_UM + SLACK_UM:
                    failures.append(f"{first.name} and {second.name} differ in"
                                    f" centroid by {um(abs(dx))} um in x and"
                                    f" {um(abs(dy))} um in y")

    for text in failures:
        say(f"fail: {text}")
    if failures:
        raise Failure(failures[0])


# ---- main ------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name = argv[1:]
    try:
        if missing:
            raise Undecided(missing)
        layout, cell = layout_nets.load(path, cell_name)
        check(layout, cell)
    except Failure as failure:
        say(f"centroid: FAIL {cell_name}: {failure}")
        return 1
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        say(f"centroid: cannot check, {reason}")
        return 2
    say(f"centroid: PASS {cell_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
