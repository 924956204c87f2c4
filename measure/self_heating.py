import math
import re

from measure.device_voltage import parse_subckts

HBT = "npn13g2"
KIT_RTH = re.compile(r"rth\s*=\s*'1\*selft\*([0-9.eE+-]+)\*\(4/Nx\)\*\*([0-9.eE+-]+)'", re.IGNORECASE)
NX = re.compile(r"\bnx\s*=\s*([^\s]+)", re.IGNORECASE)
POWER = re.compile(r"^\s*@q\.(\S+)\.qnpn13g2\[p\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def hbt_paths(subckts, cell, path):
    """Every npn13G2 under cell as {(parent cell, device): [instance paths]}."""
    found = {}
    for instance, _, child in subckts[cell][1]:
        where = f"{path}.{instance}" if path else instance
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
            line = f"{line.split(';')[0].rstrip()} {suffix(key)}"
            keys.append(key)
        out.append(line)
    return "\n".join(out) + "\n", keys


def hold_temperatures(text, rises, unused=None):
    """The netlist text with each npn13G2's self-heating off and its temperature raised by its mean rise.

    A device without a rise fails, or takes unused (K) when that is given, for cells that a deck leaves out.
    """
    def suffix(key):
        if key not in rises:
            if unused is None:
                raise ValueError(f"no rise for {key[0]}.{key[1]}")
            return f"selft=0 dtemp={unused:.4f}"
        return f"selft=0 dtemp={rises[key][0]:.4f}"

    held, keys = _extend_hbt_lines(text, suffix)
    return held, set(keys)


def kit_rth(model_text):
    """The npn13G2 thermal resistance as a function of Nx, in K/W, from the kit's HBT model file."""
    lower = model_text.lower()
    start = lower.find(".subckt npn13g2 ")
    if start < 0:
        raise ValueError("no .subckt npn13G2 in the HBT model file")
    end = lower.find(".ends", start)
    found = KIT_RTH.search(model_text[start:end])
    if not found:
        raise ValueError("no rth = '1*selft*R*(4/Nx)**E' in the npn13G2 model card")
    scale, power = float(found.group(1)), float(found.group(2))
    return lambda nx: scale * (4 / nx) ** power


def device_sizes(text):
    """Nx of each npn13G2 instance line as {(cell, device): Nx}, 1 where the line leaves it out."""
    sizes, current = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].lower().split()
        if words and words[0] == ".subckt":
            current = words[1]
        elif words and words[0] == ".ends":
            current = None
        elif words and words[0].startswith("x") and HBT in words[1:]:
            if re.search(r"\bm\s*=", line, re.IGNORECASE):
                raise ValueError(f"{current}.{words[0]} sets a multiplier")
            found = NX.search(line.split(";")[0])
            size = float(found.group(1)) if found else 1.0
            if not size > 0:
                raise ValueError(f"{current}.{words[0]}: Nx {found.group(1)}")
            sizes[(current, words[0])] = size
    return sizes


def power_probes(texts, cell, path):
    """ngspice's name of the dissipated power of every npn13G2 under cell, by instance path."""
    subckts = parse_subckts(texts)
    if cell not in subckts:
        raise ValueError(f"no subcircuit {cell}")
    paths = [where for found in hbt_paths(subckts, cell, path).values() for where in found]
    if not paths:
        raise ValueError(f"no npn13G2 under {cell}")
    return {where: f"@q.{where}.qnpn13g2[p]" for where in paths}


def read_powers(text):
    """Dissipated powers printed by ngspice as '@q.PATH.qnpn13g2[p] = W', as {PATH: W}."""
    powers = {}
    for line in text.splitlines():
        found = POWER.match(line)
        if not found:
            if line.strip():
                raise ValueError(f"unparsed power line {line.strip()!r}")
            continue
        value = float(found.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{found.group(1)}: power {found.group(2)}")
        powers[found.group(1).lower()] = value
    if not powers:
        raise ValueError("no npn13G2 power in the table")
    return powers


def power_rises(texts, cell, path, powers, rth):
    """Settled rise of every npn13G2 under cell from its dissipated power, as {'v(PATH.t)': K}.

    The keys match the thermal node voltages that temperature_rises takes, so either can feed it.
    """
    subckts = parse_subckts(texts)
    if cell not in subckts:
        raise ValueError(f"no subcircuit {cell}")
    sizes = {}
    for text in texts:
        sizes.update(device_sizes(text))
    rises = {}
    for key, paths in hbt_paths(subckts, cell, path).items():
        if key not in sizes:
            raise ValueError(f"no size for {key[0]}.{key[1]}")
        for where in paths:
            if where not in powers:
                raise ValueError(f"no power for {where}")
            power = powers[where]
            if power < -1e-6:
                raise ValueError(f"{where}: power {power} W")
            # a device that is off can read a few nanowatts below zero
            rises[f"v({where}.t)"] = max(power, 0.0) * rth(sizes[key])
    if not rises:
        raise ValueError(f"no npn13G2 under {cell}")
    return rises
