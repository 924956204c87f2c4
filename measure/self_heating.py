import re

from measure.device_voltage import parse_subckts

HBT = "npn13g2"


def hbt_paths(subckts, cell, path):
    """Every npn13G2 under cell as {(parent cell, device): [instance paths]}."""
    found = {}
    for instance, _, child in subckts[cell][1]:
        where = f"{path}.{instance}"
        if child == HBT:
            found.setdefault((cell, instance), []).append(where)
        elif child in subckts:
            for key, paths in hbt_paths(subckts, child, where).items():
                found.setdefault(key, []).extend(paths)
    return found


def temperature_rises(texts, cell, path, voltages):
    """Mean self-heating rise of each npn13G2 of each cell, and its spread over the cell's instances, in K.

    voltages holds 'v(path.device.t)', the thermal node of the kit's npn13G2, whose voltage is the rise in K.
    """
    subckts = parse_subckts(texts)
    if cell not in subckts:
        raise ValueError(f"no subcircuit {cell}")
    rises = {}
    for key, paths in hbt_paths(subckts, cell, path).items():
        values = []
        for where in paths:
            name = f"v({where}.t)"
            if name not in voltages:
                raise ValueError(f"no thermal node voltage {name}")
            values.append(float(voltages[name]))
        if any(value != value or value < 0 for value in values):
            raise ValueError(f"{key[0]}.{key[1]}: rise {values} K")
        rises[key] = (sum(values) / len(values), max(values) - min(values))
    if not rises:
        raise ValueError(f"no npn13G2 under {cell}")
    return rises


def _extend_hbt_lines(text, suffix):
    """text with suffix((cell, device)) appended to each npn13G2 instance line, and the keys of those lines."""
    out, current, keys = [], None, []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split(";")[0].lower().split()
        if words and words[0] == ".subckt":
            current = words[1]
        elif words and words[0] == ".ends":
            current = None
        elif words and words[0].startswith("x") and HBT in words[1:]:
            key = (current, words[0])
            following = lines[number + 1].strip() if number + 1 < len(lines) else ""
            if following.startswith("+"):
                raise ValueError(f"{current}.{words[0]} continues on the next line")
            if re.search(r"\b(selft|dtemp)\s*=", line, re.IGNORECASE):
                raise ValueError(f"{current}.{words[0]} already sets selft or dtemp")
            added = suffix(key)
            if added is not None:
                line = f"{line.split(';')[0].rstrip()} {added}"
                keys.append(key)
        out.append(line)
    return "\n".join(out) + "\n", keys


def hold_temperatures(text, rises):
    """The netlist text with each npn13G2's self-heating off and its temperature raised by its mean rise.

    A cell none of whose devices has a rise is not under the simulated top (a block whose drawn parent is
    simulated from its extracted netlist), and its lines are left as they are.
    """
    in_use = {cell for cell, _ in rises}

    def suffix(key):
        if key[0] not in in_use:
            return None
        if key not in rises:
            raise ValueError(f"no rise for {key[0]}.{key[1]}")
        return f"selft=0 dtemp={rises[key][0]:.4f}"

    held, keys = _extend_hbt_lines(text, suffix)
    return held, set(keys)


def without_self_heating(text):
    """The netlist text with every npn13G2's self-heating node removed, for a first guess of an operating point."""
    bare, keys = _extend_hbt_lines(text, lambda key: "selft=0")
    if not keys:
        raise ValueError("no npn13G2 in the netlist")
    return bare
