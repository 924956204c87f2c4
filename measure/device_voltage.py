import itertools
import re

import numpy

GROUND = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_subckts(texts):
    """Subcircuits of SPICE texts as {name: (ports, [(instance, nodes, cell)])}, names in lower case."""
    subckts = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f".subckt {words[1]} opens inside .subckt {current}")
                if len(words) < 2:
                    raise ValueError(f"garbled line {line!r}")
                ports = []
                for word in words[2:]:
                    if word == "params:" or "=" in word:
                        break
                    ports.append(word)
                current = words[1]
                subckts[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends with no .subckt open")
                current = None
            elif words[0].startswith("x") and current is not None:
                nodes = [word for word in itertools.takewhile(lambda w: "=" not in w and w != "params:", words[1:])]
                if len(nodes) < 2:
                    raise ValueError(f"garbled instance {line!r}")
                subckts[current][1].append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise ValueError(f".subckt {current} is not closed")
    return subckts


def subckt_parameters(text, name):
    """Parameters of the subcircuit name in a SPICE text, as {parameter: default as written}, in lower case."""
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            after = line.lower().split(None, 2)[2] if len(words) > 2 else ""
            return dict(re.findall(r"([a-z_][\w.]*)\s*=\s*(\S+)", after))
    raise ValueError(f"no .subckt {name}")


def flatten(subckts, cell, nets, path, kinds):
    """Instances of the cells named in kinds under cell, as [(path, cell, [nets])], nets in ngspice's names.

    nets are the nets on cell's ports in the level above, and path its instance path ('' at the top).
    """
    ports, instances = subckts[cell]
    if len(nets) != len(ports):
        raise ValueError(f"{path or cell}: {len(nets)} nets for {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))
    found = []
    for instance, nodes, child in instances:
        where = f"{path}.{instance}" if path else instance
        named = [node if node in GROUND else local.get(node, f"{path}.{node}" if path else node) for node in nodes]
        if child in kinds:
            found.append((where, child, named))
        elif child in subckts:
            found.extend(flatten(subckts, child, named, where, kinds))
    return found


def worst_terminal_voltage(devices, voltages):
    """Largest voltage across any two terminals of any device, as (volts, device, (net, net)).

    voltages maps a net to its voltage; ground needs no entry. A net with no voltage is an error.
    """
    if not devices:
        raise ValueError("no devices to check")
    worst = None
    for path, _, nets in devices:
        levels = []
        for net in nets:
            if net in GROUND:
                levels.append(0.0)
            elif net in voltages and numpy.isfinite(voltages[net]):
                levels.append(float(voltages[net]))
            else:
                raise ValueError(f"{path}: no voltage for net {net}")
        for (a, va), (b, vb) in itertools.combinations(zip(nets, levels), 2):
            if worst is None or abs(va - vb) > worst[0]:
                worst = (abs(va - vb), path, (a, b))
    return worst


def node_voltages(table):
    """{'v(net)': volts} from ngspice names as {'net': volts}, any case."""
    found = {}
    for name, value in table.items():
        match = re.fullmatch(r"v\((.+)\)", name.strip().lower())
        found[match.group(1) if match else name.strip().lower()] = value
    return found
