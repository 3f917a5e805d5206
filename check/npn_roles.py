# ----------------------------------------------------------------------------
# npn_roles.py     labelled nets on each npn13G2 terminal
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

try:
    import klayout.db as db
    import layout_nets
    from layout_nets import um
    missing = None
except ImportError as error:
    missing = f"cannot import {error.name or error}"

USAGE = "usage: npn_roles.py GDS CELL"

# probe points inside the kit cell's terminal metal, in um from its origin
TERMINALS = (
    ("C", "metal1", 0.0,  1.13),
    ("B", "metal1", 0.0, -1.14),
    ("E", "metal2", 0.0,  0.0),
)


def roles(layout, cell):
    nets = layout_nets.Nets(layout, cell)
    names = nets.label_names()
    lines = []
    for trans, _ in layout_nets.devices(layout, cell):
        origin = trans * db.DPoint(0, 0)
        fields = [um(origin.x), um(origin.y)]
        for terminal, conductor, x, y in TERMINALS:
            net = nets.net_at(conductor, trans * db.DPoint(x, y))

            # "?" marks a probe that finds no metal, so the kit cell or the
            # probe points have changed and no role can be given
            if net is None:
                value = "?"
            else:
                value = ",".join(sorted(names.get(net, ()))) or "-"
            fields.append(f"{terminal}={value}")
        lines.append((round(origin.y, 6), round(origin.x, 6), " ".join(fields)))
    lines.sort()
    return [line for _, _, line in lines]


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    path, cell_name = argv[1:]
    try:
        if missing:
            raise RuntimeError(missing)
        layout, cell = layout_nets.load(path, cell_name)
        lines = roles(layout, cell)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"npn_roles: cannot run, {reason}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"instances {len(lines)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
