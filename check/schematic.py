# ----------------------------------------------------------------------------
# schematic.py     kit device count of a SPICE subcircuit
# ----------------------------------------------------------------------------

import os
import re
import sys

NPN = "npn13G2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RPPD = "rppd"


class SchematicError(Exception):
    pass


# ---- reading ---------------------------------------------------------------

def statements(path):
    """Lines of a SPICE file with continuations joined and comments left
    out, each with the number of its first line."""
    if not os.path.isfile(path):
        raise SchematicError(f"no such file: {path}")
    joined = []
    with open(path, encoding="utf-8", errors="strict") as source:
        try:
            lines = source.read().splitlines()
        except UnicodeDecodeError:
            raise SchematicError(f"{path} is not a text file") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise SchematicError(f"{path}:{number}: continuation without a line")
            joined[-1][1] += " " + text[1:].strip()
            continue
        joined.append([number, text])
    return joined


def subcircuits(path):
    """Instance lines of every subcircuit in a file, keyed by name."""
    found = {}
    current = None
    for number, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        where = f"{os.path.basename(path)}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise SchematicError(f"{where}: line outside a subcircuit: {text}")
        elif keyword[0] == "x":
            found[current].append((where, words))
        else:
            raise SchematicError(f"{where}: not a subcircuit instance: {text}")
    if current is not None:
        raise SchematicError(f"{os.path.basename(path)}: {current} has no .ends")
    return found


# ---- counting --------------------------------------------------------------

def whole(where, words, name, default):
    """Integer value of parameter name of an instance line."""
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name.lower() and value:
            if not re.fullmatch(r"[0-9]+", value):
                raise SchematicError(f"{where}: {name} must be a whole number, got {value}")
            return int(value)
    return default


def census(path):
    """Emitters of npn13G2, gates of the kit MOS devices and rppd units
    that the subcircuit named after the file holds, its own subcircuits
    expanded.
    A subcircuit not in the file is read from NAME.spice beside it."""
    folder = os.path.dirname(path)
    top = os.path.splitext(os.path.basename(path))[0]
    known = subcircuits(path)
    if top not in known:
        raise SchematicError(f"subcircuit {top} is not in {path}")

    def lookup(name):
        if name not in known:
            other = os.path.join(folder, name + ".spice")
            if os.path.isfile(other):
                known.update(subcircuits(other))
        return known.get(name)

    def count(name, path_taken):
        if name in path_taken:
            raise SchematicError(f"subcircuit {name} instantiates itself")
        totals = {"npn": 0, "mos": 0, "rppd": 0}
        for where, words in known[name]:
            model = [word for word in words[1:] if "=" not in word][-1:]
            if not model:
                raise SchematicError(f"{where}: instance without a model")
            model = model[0]
            if model == NPN:
                totals["npn"] += whole(where, words, "Nx", 1)
            elif model in MOS:
                totals["mos"] += whole(where, words, "ng", 1) * whole(where, words, "m", 1)
            elif model == RPPD:
                totals["rppd"] += whole(where, words, "m", 1)
            elif lookup(model) is not None:
                if whole(where, words, "m", None) is not None:
                    raise SchematicError(f"{where}: m= on subcircuit {model},"
                                         f" repeat the instance instead")
                inner = count(model, path_taken | {name})
                for key in totals:
                    totals[key] += inner[key]
            else:
                raise SchematicError(f"{where}: {model} is no kit device and no"
                                     f" subcircuit of the library")
        return totals

    return top, count(top, frozenset())


# ---- main ------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: schematic.py SPICE", file=sys.stderr)
        return 2
    try:
        top, totals = census(argv[1])
    except (SchematicError, OSError) as error:
        print(f"schematic: cannot count, {error}")
        return 2
    print(f"{top}: {totals['npn']} npn13G2 emitters, {totals['mos']} MOS gates,"
          f" {totals['rppd']} rppd units")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
