import functools
import re
from pathlib import Path

from measure.self_heating import (hold_temperatures, kit_rth, power_probes, power_rises, read_powers,
                                  temperature_rises)

TOP = "deck"
NODESET = re.compile(r"\bv\(([^)]+)\)")
PASSES = 2


@functools.cache
def header_rth(header):
    """npn13G2 rth against Nx from the HBT model file beside the header's cornerHBT.lib."""
    text = Path(header).read_text()
    found = re.search(r"^\s*\.lib\s+(\S*/)?cornerHBT\.lib\s", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ValueError(f"no cornerHBT.lib in {header}")
    model = Path(found.group(1) or ".") / "sg13g2_hbt_mod.lib"
    if not model.exists():
        raise ValueError(f"no {model}")
    return kit_rth(model.read_text(errors="replace"))


def rth_of(header):
    """header_rth, read at its first use, so that a deck that fails in ngspice shows that failure first."""
    return functools.partial(_rth_at, Path(header))


def _rth_at(header, nx):
    return header_rth(header)(nx)


def as_cell(circuit):
    """The deck's own instances as a subcircuit, so that its npn13G2 paths can be found."""
    body = [line for line in circuit.splitlines()[1:] if not line.lower().startswith((".include", ".lib"))]
    return "\n".join([f".subckt {TOP}", *body, ".ends", ""])


def levels(table):
    """Node voltages that ngspice printed with 'print all', without branch currents and device nodes."""
    found = {}
    for line in table.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if equals and name and "#" not in name and not name.startswith(("a.", "n.", "q.")):
            found[name] = float(value)
    return found


def source_nodes(circuit):
    """Nodes at a voltage source's terminals."""
    found = set()
    for line in circuit.lower().splitlines()[1:]:
        words = line.split()
        if len(words) >= 3 and words[0].startswith("v"):
            found.update(words[1:3])
    return found


def guessed_nodes(circuit):
    """Nodes that the deck's own .nodeset lines name."""
    return {node for line in circuit.lower().splitlines() if line.startswith(".nodeset")
            for node in NODESET.findall(line)}


def without_guesses(circuit):
    """The circuit without its own .nodeset lines and their continuations."""
    kept, skipping = [], False
    for line in circuit.splitlines():
        if line.lower().startswith(".nodeset") or (skipping and line.startswith("+")):
            skipping = True
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept) + ("\n" if circuit.endswith("\n") else "")


def guess(voltages, circuit):
    """.nodeset lines at the given levels, in place of the deck's own guesses, the finite ones only.

    They cover the deck's own nets and the nodes that it guesses, but no net inside a subcircuit and no node
    that a voltage source sets. ngspice's cost for an iteration grows with the count of nodesets, and a source's
    node held at another boost's level moves the start away from the solution (doc/lane_step.rst).
    """
    wanted = guessed_nodes(circuit)
    sources = source_nodes(circuit)
    words = [f"v({name})={value:.6f}" for name, value in voltages.items()
             if ("." not in name or name in wanted) and name not in sources and value == value and abs(value) < 1e3]
    return "\n".join(".nodeset " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8))


def power_deck(circuit, netlist, cells, probes, table, start=""):
    """The circuit on cells in place of netlist, with an operating point that prints every npn13G2's power."""
    include = f".include {netlist}\n"
    if include not in circuit:
        raise ValueError(f"the deck does not include {netlist}")
    if start:
        circuit = without_guesses(circuit)
    lines = [circuit.replace(include, f".include {cells}\n"), start, ".control", "set num_threads=1", "op",
             "print all > voltages_" + table]
    for number, probe in enumerate(probes.values()):
        lines.append(f"print {probe} {'>' if number == 0 else '>>'} {table}")
    return "\n".join([*lines, "rusage", "quit", ".endc", ".end", ""])


def settle_temperatures(circuit, netlist, texts, rth, work, name, run):
    """A netlist with every npn13G2 held at its settled temperature for circuit's operating point.

    The first operating point holds every device at the ambient, the next at the rise (power times rth) that
    the first gave, and the rises of the last are kept. ngspice's own thermal node is never solved, because
    its first Newton step from zero can turn it to NaN. run(deck, text, table) runs a deck and returns the
    table's text, and texts hold the subcircuits that the deck includes. Cells that the deck leaves out are
    held at the ambient. Returns the held netlist's path, the rises as {'v(PATH.t)': K}, the last pass's
    voltage table, the largest change of a held rise between the two passes and .nodeset lines at the last
    pass's levels, which take the place of the deck's own guesses in the second pass and should in the deck's
    own run. A latch may settle on its other side in the second pass, so that change is not only the rises'
    own temperature dependence.
    """
    netlist = Path(netlist)
    source = netlist.read_text()
    texts = [*texts, as_cell(circuit)]
    try:
        probes = power_probes(texts, TOP, "")
    except ValueError:
        # run the deck all the same, so that a netlist that ngspice refuses shows that failure first
        table = f"{name}_power_0.txt"
        run(work / f"{name}_power_0.sp", power_deck(circuit, netlist, netlist, {}, table), work / f"voltages_{table}")
        raise
    held, _ = hold_temperatures(source, {}, 0.0)
    change, start = None, ""
    for number in range(PASSES):
        cells = work / f"{name}_cells_{number}.spice"
        cells.write_text(held)
        table = f"{name}_power_{number}.txt"
        powers = read_powers(run(work / f"{name}_power_{number}.sp", power_deck(circuit, netlist, cells, probes,
                                                                                  table, start), work / table))
        missing = sorted(set(probes) - set(powers))
        if missing:
            raise ValueError(f"no power for {missing[:3]}")
        voltages = work / f"voltages_{table}"
        if not voltages.exists():
            raise ValueError(f"no {voltages}")
        # the next pass starts from these levels; at slow the slicer_clock deck's second pass failed from zero
        start = guess(levels(voltages.read_text()), circuit)
        rises = power_rises(texts, TOP, "", powers, rth)
        latest = temperature_rises(texts, TOP, "", rises)
        if number:
            change = max(abs(latest[key][0] - averaged[key][0]) for key in latest)
        averaged = latest
        held, kept = hold_temperatures(source, averaged, 0.0)
    outside = sorted(set(averaged) - kept)
    if outside:
        raise ValueError(f"npn13G2 outside the netlist's cells: {outside[:3]}")
    cells = work / f"{name}_cells_held.spice"
    cells.write_text(held)
    return cells, rises, work / f"voltages_{name}_power_{PASSES - 1}.txt", change, start
