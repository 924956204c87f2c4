import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT))

from measure.coupling import check_coupling, coupling_drift_mv  # noqa: E402
from measure.crossings import crossings  # noqa: E402
from measure.device_voltage import (flatten, node_voltages, parse_subckts, subckt_parameters,  # noqa: E402
                                   worst_terminal_voltage)
from measure.energy import energy_pj_bit  # noqa: E402
from measure.eye import conditioned_height, pooled_height, pooled_span  # noqa: E402
from model.slicer import data_thresholds_mv  # noqa: E402
from measure.prbs import align, prbs7  # noqa: E402
from measure.rate import data_rate_gbps  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.self_heating import hold_temperatures, temperature_rises, without_self_heating  # noqa: E402
from measure.settling import check_settled, drift_limit_pct, supply_drift_pct  # noqa: E402
from measure.words import sample_words  # noqa: E402
from benches.spice_setup import spice_environment  # noqa: E402

UI = 100e-12
EDGE = 30e-12  # 10-90 %
SWING = 0.2  # V peak to peak differential, open circuit
SOURCE_CM = 0.2
SOURCE_OHM = 50.0
SETTLING_BITS = 64
# the lane starts from its settled operating point (see start_state), then the clock and the data start
DATA_START = 2.0e-9
CLOCK_START = 1.5e-9
CENTRING_BITS = 200
CENTRING_CLOCK = 0.5e-9
CHANNEL_MAX_DELAY_BITS = 100
LANE_MAX_DELAY_BITS = 60
# the deser launches a word 25 UI after its newest bit is sampled; one word of margin
TAIL_WORDS = 3
WORD = 32 * UI
# the deserialiser settles alone: vdd ramps, then five thermal time constants of the npn13G2 pass
DESER_VDD_RAMP = (0.2e-9, 1.2e-9)
DESER_SETTLE = 25e-9
# static offsets on its clock and data inputs, so that no CML or CMOS latch settles balanced
DESER_OFFSET = 0.15
# each run is held to the drift rate that 1 % allows over one run of this many compared bits
SETTLE_LIMIT_PCT = 1.0
SETTLE_REFERENCE_BITS = 1024
RUNS = 2
# four words hold one PRBS7 period to a bit, so the deserialiser's data-dependent vdd current averages out
CURRENT_PATTERN = 4 * WORD
LV_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
# one node of each CML divider, set for the deserialiser's operating point
DIVIDER_NODES = ["v(xdeser.div1ap)", "v(xdeser.div2ap)"]
# kit cells whose inner nodes (substrate, thermal) follow their terminals
KIT_INNER = {"npn13g2", "rppd"}
LV_LIMIT_V = 1.32
PRBS_PERIOD = 127
SUPPLY_SOURCES = {"vcc": "vvcc", "vdd": "vvdd"}
SLICERS = ("ep", "em", "op", "om", "mon")
MIN_STEP = 2e-12
MODEL_JOBS = 2
COUPLING_CAPS = {
    "rxp": ("v(rxp)", "v(xlane.acp)"),
    "rxn": ("v(rxn)", "v(xlane.acn)"),
    "ckp": ("v(ckp)", "v(xlane.ckacp)"),
    "ckn": ("v(ckn)", "v(xlane.ckacn)"),
}
PROBES = ["v(xlane.sinp)", "v(xlane.sinn)", "v(xlane.ck5p)", "v(xlane.ck5n)", "v(ckp)", "v(ckn)",
          "v(rxp)", "v(rxn)", "v(xlane.acp)", "v(xlane.acn)", "v(xlane.ckacp)", "v(xlane.ckacn)"]
LINE_NETS = [f"line{i}" for i in range(32)]
LINES = [f"v({net})" for net in LINE_NETS]
SOA = re.compile(r"exceeded\s+V(ce|be|bc)_max", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(
    r"^\s*(\S*-)?(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
    r"not available or has zero length|there aren't any circuits loaded",
    re.IGNORECASE)
CPU = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class Failure(Exception):
    """A run or a measurement that could not be completed."""


def nrz_pwl(bits, t_start, ui=UI, edge=EDGE, swing=SWING):
    """Differential NRZ as PWL corners: zero until t_start, bit k from t_start + k*ui.

    Linear edges with the given 10-90 % time, centred on the bit boundaries, so the zero
    crossings fall on them. The first edge leaves zero at t_start and reaches the level
    when a full edge would.
    """
    bits = numpy.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    if not t_start > 0:
        raise ValueError("the first edge must come after t = 0")
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError(f"edge {edge:.3e} s too slow for ui {ui:.3e} s")
    level = numpy.where(bits > 0, swing / 2, -swing / 2)
    times = [0.0, t_start, t_start + ramp / 2]
    values = [0.0, 0.0, level[0]]
    for k in range(1, bits.size):
        if level[k] != level[k - 1]:
            boundary = t_start + k * ui
            times += [boundary - ramp / 2, boundary + ramp / 2]
            values += [level[k - 1], level[k]]
    return numpy.array(times), numpy.array(values)


def pwl_source(name, node, times, values, offset=0.0):
    pairs = [f"{t * 1e12:.4f}p {v + offset:.6g}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def differential_source(name, positive, negative, times, values):
    """Two single-ended PWL halves around the common mode, each behind 50 ohm."""
    return "\n".join([
        pwl_source(f"v{name}p", f"{name}_sp", times, values / 2, SOURCE_CM),
        pwl_source(f"v{name}n", f"{name}_sn", times, -values / 2, SOURCE_CM),
        f"r{name}p {name}_sp {positive} {SOURCE_OHM:g}",
        f"r{name}n {name}_sn {negative} {SOURCE_OHM:g}",
    ])


def clock_bits(first_rising, t_from, count):
    """Clock as NRZ on a 1 UI grid: first edge at or after t_from, rising ones on first_rising + 2n*UI."""
    slot = math.ceil((t_from - first_rising) / UI - 1e-9)
    start = first_rising + slot * UI
    bits = (numpy.arange(count) + slot) % 2 == 0
    return start, bits.astype(int)


def sign_magnitude(value, name):
    if abs(value) > 63:
        raise SystemExit(f"{name} code {value} is outside -63 to 63")
    magnitude = abs(value)
    return [(magnitude >> bit) & 1 for bit in range(6)] + [1 if value < 0 else 0]


def fixed_codes(h1, trim):
    return {"ep": h1 + trim, "em": -h1 + trim, "op": h1 + trim, "om": -h1 + trim, "mon": 0}


def code_table(boost, slicer_codes):
    if not 0 <= boost <= 7:
        raise SystemExit(f"boost {boost} is outside 0 to 7")
    if sorted(slicer_codes) != sorted(SLICERS):
        raise SystemExit(f"codes for {sorted(slicer_codes)}, not for {list(SLICERS)}")
    codes = {f"boost{bit}": (boost >> bit) & 1 for bit in range(3)}
    for slicer in SLICERS:
        for bit, level in enumerate(sign_magnitude(int(slicer_codes[slicer]), slicer)):
            codes[f"code_{slicer}{bit}"] = level
    return codes


def trained_codes(args, paths, jobs=MODEL_JOBS):
    """The model at this corner and the logic's training around it: (boost, codes, aggressor, figures, slicers).

    benches/model.py runs the block decks, builds the model and trains the real logic on it; the lane then
    runs with those codes and with the aggressor at the model's worst alignment. slicers holds the data slicers'
    thresholds at those codes and the preamp delay, both measured by the block decks at this corner.
    """
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    try:
        parameters, figures, notes = bench.run(paths["header"], paths["netlist"], args.dir / "model", args.corner,
                                               jobs=jobs, channel_length=args.channel_length,
                                               channel=paths["channel"])
    except bench.Failure as failure:
        raise Failure(f"error: the model bench failed at {args.corner}: {failure}") from None
    for note in notes:
        print(f"note: model: {note}")
    codes = {name: int(parameters["codes"][name]) for name in SLICERS}
    offset, phase = int(figures["worst_offset_bits"]), float(figures["worst_phase_ui"])
    slicer = parameters["slicer"]
    slicers = {"thresholds_mv": data_thresholds_mv(codes, slicer["step_mv"], parameters["offsets_mv"]),
               "preamp_delay_s": slicer["preamp_delay_s"]}
    return int(figures["boost"]), codes, (offset, round(phase, 1)), figures, slicers


def lane_ports():
    codes = [f"code_{slicer}{bit}" for slicer in ["ep", "em", "op", "om", "mon"] for bit in range(7)]
    lines = [f"line{i}" for i in range(32)]
    return ["rxp", "rxn", "ckp", "ckn", "iref", "rst_n", "boost0", "boost1", "boost2", *codes, *lines,
            "mon", "clk_word", "vcc", "vdd", "0"]


def wrap(words, first):
    lines, current = [], first
    for word in words:
        if len(current) + len(word) > 100:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return "\n".join(lines)


def has_subckt(netlist, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE)


def pin_loads(netlist, positive, negative, tag):
    if has_subckt(netlist, "rx_pad") and has_subckt(netlist, "rx_term"):
        return "\n".join([f"xpad_{positive} {positive} vcc 0 rx_pad", f"xpad_{negative} {negative} vcc 0 rx_pad",
                          f"xterm_{tag} {positive} {negative} 0 rx_term"])
    return "\n".join([f"rterm_{positive} {positive} tcm_{tag} 50", f"rterm_{negative} {negative} tcm_{tag} 50",
                      f"ctcm_{tag} tcm_{tag} 0 10p", f"cpad_{positive} {positive} 0 200f",
                      f"cpad_{negative} {negative} 0 200f"])


def control(raw, tstop, max_step, vectors, saves):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        wrap(saves, "save"),
        # the end is written to 0.1 ps, rounded up so the end check never sees a short run
        f"tran 1p {math.ceil(tstop * 1e13) / 1e4:.4f}n 0 {max_step * 1e12:g}p",
        wrap(vectors, f"write {raw}"),
        "rusage",
        "quit",
        ".endc",
    ])


def sources(bits, neighbour, first_rising, tstop, aggressor_phase, clock_wave=None, channel_length=1.0):
    """Victim, neighbour and forwarded clock; clock_wave (times, values) replaces the running clock."""
    victim = nrz_pwl(bits, DATA_START)
    aggressor = nrz_pwl(neighbour, DATA_START + aggressor_phase * UI)
    if clock_wave is None:
        clock_start, clock = clock_bits(first_rising, CLOCK_START, int(tstop / UI) + 2)
        clock_wave = nrz_pwl(clock, clock_start)
    return "\n".join([
        "* victim, neighbour and forwarded clock, 200 mVppd open circuit behind 2 x 50 ohm",
        differential_source("vic", "vp_in", "vn_in", *victim),
        differential_source("agg", "ap_in", "an_in", *aggressor),
        differential_source("clk", "ckp", "ckn", *clock_wave),
        f"xchannel vp_in vn_in ap_in an_in rxp rxn ap_out an_out 0 channel length={channel_length:g}",
        "rap_out ap_out 0 50",
        "ran_out an_out 0 50",
    ])


def check_channel(channel):
    """Fail unless the channel file's channel subcircuit takes the length that every bench gives it."""
    try:
        parameters = subckt_parameters(channel.read_text(), "channel")
    except (OSError, ValueError) as problem:
        raise Failure(f"error: channel {channel}: {problem}") from None
    if "length" not in parameters:
        raise Failure(f"error: the channel subcircuit of {channel} has no parameter length, which the benches set "
                      "to the channel length on every channel instance")


def run_streams(runs, compared, lead=0):
    """The bits that each run sends, cut from the one PRBS7 stream of a run of runs x compared bits.

    Run k sends the stream from bit k x compared on, its settling bits, compared bits and tail, so the
    compared bits of all runs together are those of the one long run. lead advances the stream, by the
    neighbour's offset for the neighbour, whose stream then moves on with the victim's from run to run.
    """
    if runs < 1 or compared < 1 or lead < 0:
        raise ValueError(f"{runs} runs of {compared} bits with a lead of {lead} bits")
    simulated = SETTLING_BITS + compared + 32 * TAIL_WORDS
    stream = prbs7(lead + (runs - 1) * compared + simulated)[lead:]
    return [stream[k * compared:k * compared + simulated] for k in range(runs)]


def run_ngspice(deck, text, run_dir, env, raw, tstop):
    deck.write_text(text)
    log = deck.with_suffix(".log")
    raw.unlink(missing_ok=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if NGSPICE_FAILURE.search(line)]
    if result.returncode != 0 or problems or not raw.exists():
        shown = "; ".join(problems[:5]) or f"exit status {result.returncode}, no raw file"
        raise Failure(f"error: ngspice failed on {deck} (log {log}): {shown}")
    data = read_raw(raw)
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise Failure(f"error: ngspice stopped at {data['time'][-1]:.4e} s of {tstop:.4e} s (log {log})")
    return data, text


def run_op(deck, text, run_dir, env, table):
    """Node voltages of an operating point, as {'v(node)': volts}."""
    deck.write_text(text)
    log = deck.with_suffix(".log")
    table.unlink(missing_ok=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if NGSPICE_FAILURE.search(line)]
    if result.returncode != 0 or problems or not table.exists():
        shown = "; ".join(problems[:5]) or f"exit status {result.returncode}, no table"
        raise Failure(f"error: ngspice failed on {deck} (log {log}): {shown}")
    voltages = {}
    for line in table.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        # device-internal nodes and branch currents carry a '#'
        if equals and name and "#" not in name and not name.startswith(("a.", "n.", "q.")):
            voltages[f"v({name})"] = float(value)
    if not voltages:
        raise Failure(f"error: no node voltages in {table}")
    return voltages


def first_guess(args, env, paths, text, name):
    """.nodeset lines from the deck's operating point with every npn13G2's self-heating removed, solved without klu.

    ngspice's first Newton step from zero can turn the npn13G2 self-heating nodes to NaN, after which gmin and
    source stepping recover or not by chance (doc/failures.rst). Without the thermal nodes the operating point
    converges, and from that guess the full one does.
    """
    netlist = args.dir / f"{name}_cells_no_self_heating.spice"
    try:
        netlist.write_text(without_self_heating(paths["netlist"].read_text()))
    except ValueError as problem:
        raise Failure(f"error: first guess: {problem}") from None
    circuit = text[:text.index(".control")].replace(f".include {paths['netlist']}\n", f".include {netlist}\n")
    # without klu: at slow the deserialiser's guess failed under it on the extracted lane's levels and
    # converged with the default solver (doc/failures.rst)
    circuit = circuit.replace(".option klu\n", "")
    table = args.dir / f"{name}_guess.txt"
    voltages = run_op(args.dir / f"{name}_guess.sp", circuit + "\n".join([
        ".control", "set num_threads=1", "op", f"print all > {table.name}", "rusage", "quit", ".endc", ".end", "",
    ]), args.dir, env, table)
    levels = {node: value for node, value in voltages.items() if math.isfinite(value)}
    print(f"note: {name}: the operating point did not converge from zero, and runs again from the levels "
          f"without self-heating ({len(levels)} nodes)", flush=True)
    return levels


def outside(levels, inner):
    """levels without the nodes inside the instances whose paths are in inner."""
    prefixes = tuple(f"v({path}." for path in inner)
    return {node: value for node, value in levels.items() if not node.startswith(prefixes)}


def guess_lines(levels, card, leave=(), inner=()):
    """The guessed levels as .nodeset or .ic lines, without the nodes in leave and those inside the instances
    whose paths are in inner."""
    kept = [f"{node}={value:.6f}" for node, value in outside(levels, inner).items() if node not in leave]
    return wrap(kept, card)


def with_guess(text, guess):
    at = text.index(".control")
    return text[:at] + guess + "\n" + text[at:]


def front_end_op(args, env, paths, includes, codes, port_nets, name="op_front"):
    """Node voltages of the powered lane with an ideal deserialiser in place of the real one.

    ngspice cannot solve the whole lane's operating point: its balanced CML and TSPC stages leave gmin and
    source stepping singular. Without the real deserialiser the operating point converges, and it holds the
    bias block, the coupling capacitors and every front-end node at their settled levels.
    """
    stand_in = ROOT / "benches" / "behav" / "deser_behav.sp"
    # no klu here, an npn13G2 operating point may not converge under it
    text = "\n".join([
        f"* lane front end at {args.corner}, operating point",
        f".include {paths['header']}",
        f".include {paths['netlist']}",
        f".include {paths['channel']}",
        f".include {stand_in}",
        *[f".include {path}" for path in includes if path != args.deser.resolve()],
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iiref 0 iref 100u",
        "vrst_n rst_n 0 0",
        deck_codes(codes),
        port_nets,
        ".option warn=1 maxwarns=100000",
        ".control", "set num_threads=1", "op", f"print all > {name}.txt", "rusage", "quit", ".endc", ".end", "",
    ])
    try:
        return run_op(args.dir / f"{name}.sp", text, args.dir, env, args.dir / f"{name}.txt")
    except Failure:
        guess = guess_lines(first_guess(args, env, paths, text, name), ".nodeset")
        return run_op(args.dir / f"{name}.sp", with_guess(text, guess), args.dir, env, args.dir / f"{name}.txt")


def deser_settle(args, env, paths, front):
    """Node voltages of the deserialiser alone once settled, as the lane's nets, and the run's log.

    Its inputs and vbn sit at the front end's levels, each pair with a static offset. Its operating point
    converges with vdd at zero, and vdd then ramps up as in benches/deser.sp. The CML dividers have no
    reset, so one node of each is set for the operating point.
    """
    ports = {"dep": "dep", "den": "den", "dop": "dop", "don": "don", "dmp": "dmp", "dmn": "dmn",
             "ckdp": "ckdp", "ckdn": "ckdn", "vbn": "vbn"}
    levels = {}
    for port, net in ports.items():
        name = f"v(xlane.{net})"
        if name not in front:
            raise Failure(f"error: the front end's operating point has no {name}")
        levels[port] = front[name]
    for positive, negative in [("dep", "den"), ("dop", "don"), ("dmp", "dmn"), ("ckdp", "ckdn")]:
        middle = (levels[positive] + levels[negative]) / 2
        levels[positive], levels[negative] = middle + DESER_OFFSET / 2, middle - DESER_OFFSET / 2
    outputs = [f"line{i}" for i in range(32)] + ["mon", "clk_word"]
    deser_nets = ["dep", "den", "dop", "don", "dmp", "dmn", "ckdp", "ckdn", "rst_n", *outputs, "vcc", "vdd", "0",
                  "vbn"]
    raw = args.dir / "deser_settle.raw"
    text = "\n".join([
        f"* deserialiser at {args.corner}, settling alone",
        f".include {paths['header']}",
        f".include {paths['netlist']}",
        f".include {args.deser.resolve()}",
        "vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 pwl(0 0 {DESER_VDD_RAMP[0]:g} 0 {DESER_VDD_RAMP[1]:g} {{vdd}})",
        "vrst_n rst_n 0 0",
        *[f"v{port} {port} 0 {level:.6f}" for port, level in levels.items()],
        wrap(deser_nets, "xdeser") + " deser",
        ".ic " + " ".join(f"{node}={{vcc}}" for node in DIVIDER_NODES),
        ".option klu",
        ".option warn=1 maxwarns=100000",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # only the last points are kept, with every node; at a 50 ps step the npn13G2 self-heating
        # nodes went to NaN and the run stopped at slow
        f"tran 1p {DESER_SETTLE * 1e9:g}n {(DESER_SETTLE - 0.2e-9) * 1e9:g}n 10p",
        f"write {raw.name}",
        "rusage",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    try:
        data, log = run_ngspice(args.dir / "deser_settle.sp", text, args.dir, env, raw, DESER_SETTLE)
    except Failure:
        levels = first_guess(args, env, paths, text, "deser_settle")
        try:
            data, log = run_ngspice(args.dir / "deser_settle.sp", with_guess(text, guess_lines(levels, ".nodeset")),
                                    args.dir, env, raw, DESER_SETTLE)
        except Failure:
            # at slow the latch deserialiser's operating point failed from the guess too; held at the guess,
            # with the dividers set as above, it converges
            (args.dir / "deser_settle.log").replace(args.dir / "deser_settle_nodeset.log")
            print("note: deser_settle: the operating point did not converge from the guess either, and runs "
                  "again held at it", flush=True)
            inner = kit_inner([paths["netlist"], args.deser.resolve()], "deser", deser_nets, "xdeser")
            held = guess_lines(levels, ".ic", DIVIDER_NODES, inner)
            data, log = run_ngspice(args.dir / "deser_settle.sp", with_guess(text, held), args.dir, env, raw,
                                    DESER_SETTLE)
    settled = {}
    for name, values in data.items():
        inner = re.fullmatch(r"v\(xdeser\.([^#()]+)\)", name)
        if inner:
            settled[f"v(xlane.xdeser.{inner.group(1)})"] = float(values[-1])
        elif name in [f"v({net})" for net in outputs]:
            settled[name] = float(values[-1])
    if len(settled) < 100:
        raise Failure(f"error: {len(settled)} deserialiser nodes in {raw}")
    return settled, log


def settle_ahead(args, env, paths, includes, codes, sent, tstop):
    """The deserialiser settled behind a front end at the given codes, started while the model trains.

    The deserialiser's levels (its inputs' common mode, the clock buffer's and vbn) do not move with the codes,
    so the settling need not wait for the trained ones. The returned call waits for the run and gives its
    settled state, or raises its failure.
    """
    result = {}

    def work():
        try:
            port_nets = with_lane(sources(sent, sent, 0.0, tstop, 0.0, channel_length=args.channel_length))
            front = front_end_op(args, env, paths, includes, codes, port_nets, name="op_start")
            result["state"], _ = deser_settle(args, env, paths, front)
        except Failure as failure:
            result["failure"] = failure
        except Exception as problem:
            result["failure"] = Failure(f"error: deserialiser settling: {problem!r}")

    thread = threading.Thread(target=work, daemon=True)
    thread.start()

    def wait():
        thread.join()
        if "failure" in result:
            raise result["failure"]
        return result["state"]
    return wait


def start_state(front, deser, inner=()):
    """.ic lines that hold every lane node at its settled level for the operating point.

    The front end, the bias block and the coupling capacitors come from the front end's operating point, the
    deserialiser from its own settled run. The inner nodes of the kit's npn13G2 and rppd cells (paths in
    inner) are left to the operating point, because ngspice's cost of a held node in each iteration of
    that operating point grows with the circuit's size.
    """
    levels = {name: value for name, value in front.items()
              if name.startswith("v(xlane.") and not name.startswith("v(xlane.xdeser.")}
    levels.update(deser)
    levels = outside(levels, inner)
    for _, node in COUPLING_CAPS.values():
        if node not in levels:
            raise Failure(f"error: the front end's operating point has no {node}")
    return [wrap([f"{name}={value:.6f}" for name, value in levels.items()], ".ic")]


def kit_inner(files, cell, nets, path):
    """Instance paths of the npn13G2 and rppd cells under cell, placed at path on nets."""
    texts = [file.read_text() for file in files]
    try:
        return [where for where, _, _ in flatten(parse_subckts(texts), cell, nets, path, KIT_INNER)]
    except (ValueError, KeyError) as problem:
        raise Failure(f"error: kit cells of {cell}: {problem}") from None


def with_lane(source_lines):
    """The sources and the lane's instance, as the lane decks take them."""
    return source_lines + "\n" + wrap(lane_ports(), "xlane") + " lane"


def lv_check(paths, includes, front, deser):
    """Largest voltage across two terminals of any sg13_lv device at the lane's start, and the device."""
    texts = [path.read_text() for path in [paths["netlist"], *includes]]
    try:
        devices = flatten(parse_subckts(texts), "lane", lane_ports(), "xlane", LV_DEVICES)
        volts, device, nets = worst_terminal_voltage(devices, node_voltages({**front, **deser}))
    except (ValueError, KeyError) as problem:
        raise Failure(f"error: sg13_lv voltage check: {problem}") from None
    print(f"note: {len(devices)} sg13_lv devices, the largest stress is {volts:.3f} V on {device} "
          f"between {nets[0]} and {nets[1]}")
    return volts


def held_netlist(args, paths, includes, front, deser):
    """The netlist with every npn13G2 at its settled temperature and its self-heating node removed.

    The thermal time constant of an npn13G2 is about 5 ns, fifty bits, and the settled rises are a few kelvin,
    so the transient holds each device at its mean rise. With the node in place, steps of 10 and 20 ps stop
    on a NaN in the temperature limiting function (doc/lane_step.rst).
    """
    texts = [paths["netlist"].read_text(), *[path.read_text() for path in includes]]
    try:
        rises = temperature_rises(texts, "lane", "xlane", {**front, **deser})
        text, held = hold_temperatures(texts[0], rises)
    except ValueError as problem:
        raise Failure(f"error: held temperatures: {problem}") from None
    missing = sorted(set(rises) - held)
    if missing:
        raise Failure(f"error: npn13G2 outside the netlist's cells: {missing[:5]}")
    hottest = max(rises.items(), key=lambda item: item[1][0])
    widest = max(rises.items(), key=lambda item: item[1][1])
    print(f"note: {len(rises)} npn13G2 held at their settled rise, the highest {hottest[1][0]:.2f} K "
          f"({'.'.join(hottest[0])}), the widest spread over a cell's instances {widest[1][1]:.2f} K "
          f"({'.'.join(widest[0])})")
    path = args.dir / "cells_held.spice"
    path.write_text(text)
    return path


def circular_phase(times, period):
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(times) / period)))
    return (angle / (2 * numpy.pi)) % 1.0 * period


def centre_clock(args, env, bits, paths):
    """Data delay from the sources to the pins and the clock's own, from a short run of sources and pins.

    The neighbour is quiet here, because its crosstalk at some alignments moves the victim's crossings at the
    pins (at tt, 75 bits ahead and 0.4 UI late, 0.89 of them matched the source and the delay read 6 ps late).
    """
    count = CENTRING_BITS
    tstop = DATA_START + count * UI + CHANNEL_MAX_DELAY_BITS * UI / 4
    raw = args.dir / "centring.raw"
    if not (has_subckt(paths["netlist"], "rx_pad") and has_subckt(paths["netlist"], "rx_term")):
        print("note: no rx_pad and rx_term in the netlist, the centring run loads the pins with 50 ohm and 200 fF")
    text = "\n".join([
        f"* lane clock centring at {args.corner}",
        f".include {paths['header']}",
        f".include {paths['netlist']}",
        f".include {paths['channel']}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        sources(bits[:count], numpy.zeros(count, dtype=int), CENTRING_CLOCK, tstop, args.aggressor_phase,
                channel_length=args.channel_length),
        pin_loads(paths["netlist"], "rxp", "rxn", "rx"),
        pin_loads(paths["netlist"], "ckp", "ckn", "ck"),
        ".option warn=1 maxwarns=100000",
        control(raw.name, tstop, args.max_step, ["time", "v(rxp)", "v(rxn)", "v(ckp)", "v(ckn)"],
                ["v(rxp)", "v(rxn)", "v(ckp)", "v(ckn)"]),
        ".end",
        "",
    ])
    data, _ = run_ngspice(args.dir / "centring.sp", text, args.dir, env, raw, tstop)
    time = data["time"]
    data_diff = data["v(rxp)"] - data["v(rxn)"]

    edges = []
    for edge in ("rising", "falling"):
        found = crossings(time, data_diff, 0.0, edge)
        edges += [(t, edge == "rising") for t in found if t > DATA_START + 20 * UI]
    if len(edges) < 20:
        raise Failure(f"error: {len(edges)} data crossings at the pins in the centring run")
    times = numpy.array([t for t, _ in edges])
    rising = numpy.array([r for _, r in edges])
    phase = circular_phase(times - DATA_START, UI)
    slots = numpy.round((times - DATA_START - phase) / UI).astype(int)
    best, best_score = 0, -1.0
    for delay_bits in range(CHANNEL_MAX_DELAY_BITS):
        index = slots - delay_bits
        inside = (index >= 1) & (index < count)
        if inside.sum() < 10:
            continue
        k = index[inside]
        matched = (bits[k] != bits[k - 1]) & ((bits[k] == 1) == rising[inside])
        score = matched.mean()
        if score > best_score:
            best, best_score = delay_bits, score
    if best_score < 0.9:
        raise Failure(f"error: data at the pins matches the source at {best_score:.2f} of its crossings at best")
    data_delay = best * UI + phase

    clock_diff = data["v(ckp)"] - data["v(ckn)"]
    clock_edges = crossings(time, clock_diff, 0.0, "rising")
    clock_edges = clock_edges[clock_edges > CENTRING_CLOCK + 4 * UI]
    if clock_edges.size < 5:
        raise Failure(f"error: {clock_edges.size} clock crossings at the pins in the centring run")
    clock_delay = circular_phase(clock_edges - CENTRING_CLOCK, 2 * UI)
    if clock_delay > UI:
        clock_delay -= 2 * UI
    return data_delay, clock_delay


def deck_codes(codes):
    lines = []
    for name, level in codes.items():
        lines.append(f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0")
    return "\n".join(lines)


def sampling_instants(time, clock):
    """Differential crossings of the slicer clock once it swings, with True for rising."""
    # before its first edge the clock sits at zero and crosses on rounding noise
    started = time[numpy.argmax(numpy.abs(clock) > 0.25 * numpy.abs(clock).max())]
    rising = crossings(time, clock, 0.0, "rising")
    falling = crossings(time, clock, 0.0, "falling")
    instants = numpy.concatenate([rising, falling])
    kind = numpy.concatenate([numpy.ones(rising.size, bool), numpy.zeros(falling.size, bool)])
    order = numpy.argsort(instants)
    instants, kind = instants[order], kind[order]
    kind = kind[instants > started]
    instants = instants[instants > started]
    if instants.size < 3 or numpy.any(kind[1:] == kind[:-1]):
        raise Failure("the slicer clock crossings do not alternate rising and falling")
    return instants, kind


def align_samples(time, signal, instants, sent, data_delay):
    """Sent bit index of every sampling instant, by the best correlation of the sampled sign with the bits."""
    sampled = numpy.sign(numpy.interp(instants, time, signal))
    # bit index if the lane had no delay from its pins to the slicer
    pin_bit = numpy.round((instants - DATA_START - data_delay - UI / 2) / UI).astype(int)
    symbols = 2.0 * sent - 1
    best, best_score = None, -2.0
    for lag in range(-2, LANE_MAX_DELAY_BITS):
        index = pin_bit - lag
        inside = (index >= SETTLING_BITS) & (index < sent.size)
        if inside.sum() < 100:
            continue
        score = numpy.mean(sampled[inside] * symbols[index[inside]])
        if score > best_score:
            best, best_score = lag, score
    if best is None or best_score < 0.5:
        raise Failure(f"the sampled slicer input matches the sent bits at correlation {best_score:.2f} at best")
    return pin_bit - best


def resolve_latency(rx, edges, instants, bit_index, sent):
    """Sent index of each received bit: PRBS alignment, then causality picks the period."""
    tail = rx[rx.size // 2:]
    offset, _ = align(tail, sent)
    base = offset - rx.size // 2
    # newest bit of word j must have been sampled before edge j launched it
    words = numpy.arange(rx.size // 32)
    words = words[words >= words.size // 2]
    bound = numpy.inf
    for word in words:
        sampled = numpy.searchsorted(instants, edges[word], "right") - 1
        if sampled < 0:
            continue
        bound = min(bound, bit_index[sampled] - (32 * word + 31))
    if not numpy.isfinite(bound):
        raise Failure("no word to place in time")
    shift = base + PRBS_PERIOD * math.floor((bound - base) / PRBS_PERIOD)
    newest = 32 * words + 31 + shift
    sample_of = numpy.interp(newest, bit_index, instants)
    latency_ui = float(numpy.mean(edges[words] - sample_of) / UI)
    return shift, latency_ui


def run_lane(folder, deck, env, tstop, step, retry):
    """One transient in its own folder, and the step it ran at.

    deck gives the deck's text at a maximum step. After a 'timestep too small' stop the run goes once more
    at half the step when retry is set, on its own, whatever the other runs do.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane_stopped.log").unlink(missing_ok=True)
    raw = folder / "lane.raw"
    try:
        data, _ = run_ngspice(folder / "lane.sp", deck(step), folder, env, raw, tstop)
        return data, step
    except Failure as failure:
        # at slow the 10 ps run stopped at 5.87 ns, and the 5 ps run did not (doc/lane_step.rst)
        if not retry or "timestep too small" not in str(failure).lower() or step / 2 < MIN_STEP:
            raise
    (folder / "lane.log").replace(folder / "lane_stopped.log")
    step /= 2
    print(f"note: {folder.name} stopped before its end ({folder.name}/lane_stopped.log) and runs again at a "
          f"{step * 1e12:g} ps step", flush=True)
    data, _ = run_ngspice(folder / "lane.sp", deck(step), folder, env, raw, tstop)
    return data, step


def run_lanes(folders, decks, env, tstop, step, retry):
    """The transients side by side, one ngspice process each: [(data, step)] in order, or every failure."""
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = [pool.submit(run_lane, folder, deck, env, tstop, step, retry) for folder, deck in zip(folders, decks)]
        results, failures = [], []
        for folder, future in zip(folders, futures):
            try:
                results.append(future.result())
            except (Failure, ValueError, OSError) as failure:
                failures.append(f"{folder.name}: {failure}")
    if failures:
        raise Failure("\n".join(failures))
    return results


def compared_window(data_delay, compared):
    """Start and end of the compared bits at the pins, in seconds."""
    first = DATA_START + data_delay + SETTLING_BITS * UI
    return first, first + compared * UI


def measure_run(data, sent, data_delay, compared, vdd, vcc, folder, slicers=None):
    """One run's figures (errors, bits, rate, energy, supply drifts, end), failures, coupling drifts and eye.

    The eye holds the run's slicer input, the held sampling instants of its compared bits and of the bit
    before them (whose decision only conditions the first), their bits and the even slicers' bits, for
    pooled_height and pooled_span.
    """
    figures, failures, drifts = {}, [], {}
    time = data["time"]
    figures["end_ns"] = float(time[-1] * 1e9)
    # the compared bits as they pass the pins and the coupling capacitors
    pins_first, pins_last = compared_window(data_delay, compared)
    pins = (time >= pins_first) & (time <= pins_last)

    def attempt(name, function):
        try:
            figures[name] = function()
        except (Failure, ValueError, RuntimeError, KeyError, IndexError) as problem:
            failures.append(f"{name}: {problem}")

    def drift():
        for name, (pin, inner) in COUPLING_CAPS.items():
            span = (PRBS_PERIOD if name.startswith("rx") else 128) * UI
            # over the first PRBS period of the compared bits
            drifts[name] = coupling_drift_mv(time, data[pin] - data[inner], pins_first + span, span)
        return max(drifts.values())

    def energy():
        currents = {name: (volts, -data[f"i({SUPPLY_SOURCES[name]})"]) for name, volts in
                    [("vcc", vcc), ("vdd", vdd)]}
        if "rate_gbps" not in figures:
            raise Failure("no data rate to divide by")
        return energy_pj_bit(time, currents, pins_first, pins_last, figures["rate_gbps"])

    def supply_drift():
        for name in SUPPLY_SOURCES:
            current = -data[f"i({SUPPLY_SOURCES[name]})"]
            figures[f"supply_drift_{name}_pct"] = supply_drift_pct(time, current, pins_first, pins_last,
                                                                   CURRENT_PATTERN)
        return drift_limit_pct(pins_last - pins_first, SETTLE_REFERENCE_BITS * UI, CURRENT_PATTERN,
                               SETTLE_LIMIT_PCT)

    attempt("cap_drift_mv", drift)
    attempt("rate_gbps", lambda: data_rate_gbps(time[pins], (data["v(ckp)"] - data["v(ckn)"])[pins]))
    attempt("energy_pj_bit", energy)
    attempt("supply_drift_limit_pct", supply_drift)
    result = {"figures": figures, "failures": failures, "drifts": drifts, "eye": None}

    signal = data["v(xlane.sinp)"] - data["v(xlane.sinn)"]
    try:
        instants, rising = sampling_instants(time, data["v(xlane.ck5p)"] - data["v(xlane.ck5n)"])
        bit_index = align_samples(time, signal, instants, sent, data_delay)
        chosen = (bit_index >= SETTLING_BITS - 1) & (bit_index < SETTLING_BITS + compared)
        if chosen.sum() != compared + 1 or not numpy.all(numpy.diff(bit_index[chosen]) == 1):
            raise Failure(f"{chosen.sum() - 1} of {compared} compared bits sampled in the run")
    except (Failure, ValueError) as problem:
        failures.append(f"errors, eye_height_mv, eye_width_ui: sampling instants not found: {problem}")
        return result
    if numpy.any((bit_index[rising] % 2) != 0):
        print(f"note: {folder.name}: rising slicer clock crossings sample odd bits")
    window = instants[chosen][1:]

    def errors():
        # words from the first compared bit on, clear of the reset and start-up
        late = time >= window[0]
        lines = [data[name][late] for name in LINES]
        rx = sample_words(time[late], lines, data["v(clk_word)"][late], vdd)
        edges = crossings(time[late], data["v(clk_word)"][late], vdd / 2, "rising")
        shift, latency_ui = resolve_latency(rx, edges, instants, bit_index, sent)
        print(f"note: {folder.name}: deser latency {latency_ui:.1f} UI from the newest bit's sampling to its "
              "word's launch")
        start = SETTLING_BITS - shift
        if start < 0 or start + compared > rx.size:
            raise Failure(f"received bits {start} to {start + compared} are outside the {rx.size} read")
        offset, count = align(rx[start:start + compared], sent)
        # the compared decisions, for comparing runs at different steps
        result["decisions"] = "".join(str(bit) for bit in rx[start:start + compared])
        (folder / "decisions.txt").write_text(result["decisions"] + "\n")
        if (offset - SETTLING_BITS) % PRBS_PERIOD:
            print(f"note: {folder.name}: the compared words align at sent bit {offset}, not at {SETTLING_BITS}")
        figures["bits"] = compared
        return count

    attempt("errors", errors)
    if slicers is None:
        failures.append("eye_height_mv, eye_width_ui: no thresholds or preamp delay without the model")
        return result
    # the master latch holds the slicer input of a preamp delay before the clock crossing
    held = instants[chosen] - slicers["preamp_delay_s"]
    result["eye"] = (time, signal, held, sent[bit_index[chosen]], rising[chosen])
    attempt("eye_height_mv", lambda: conditioned_height(*result["eye"][:4], UI)["height_mv"])
    return result


def pool_runs(runs, slicers):
    """The lane run's figures from its transients' (measure_run), and what could not be measured.

    Errors and bits add up, the eye is read over the compared bits of every run together, the energy is
    the mean over runs of equal windows, and rate, drifts and ends are the worst of any run.
    """
    if not runs:
        raise ValueError("no runs")
    figures, failures = {"runs": len(runs)}, []
    for number, run in enumerate(runs):
        failures += [f"run {number}: {failure}" for failure in run["failures"]]
        for name in ["errors", "bits", "eye_height_mv", "end_ns"]:
            if name in run["figures"]:
                figures[f"run{number}_{name}"] = run["figures"][name]

    def every(name):
        values = [run["figures"].get(name) for run in runs]
        missing = [str(number) for number, value in enumerate(values) if value is None]
        if missing:
            failures.append(f"{name}: no figure from run {', '.join(missing)}")
            return None
        return values

    for name, pool in [("errors", sum), ("bits", sum), ("rate_gbps", min), ("cap_drift_mv", max),
                       ("supply_drift_limit_pct", min), ("energy_pj_bit", lambda values: sum(values) / len(values)),
                       ("supply_drift_vcc_pct", lambda values: max(values, key=abs)),
                       ("supply_drift_vdd_pct", lambda values: max(values, key=abs))]:
        values = every(name)
        if values is not None:
            figures[name] = pool(values)
    eyes = [run["eye"] for run in runs]
    if slicers is not None and all(eye is not None for eye in eyes):
        try:
            figures["eye_height_mv"] = pooled_height([eye[:4] for eye in eyes], UI)["height_mv"]
        except ValueError as problem:
            failures.append(f"eye_height_mv: {problem}")
        try:
            span = pooled_span(eyes, UI, slicers["thresholds_mv"])
            figures["eye_width_ui"] = span["width_ui"]
            if span["width_ui"] > 0:
                figures["eye_left_ui"] = span["left_ui"]
                figures["eye_right_ui"] = span["right_ui"]
            else:
                print("note: the eye is closed at the sampling instant, so its span has no ends")
        except ValueError as problem:
            failures.append(f"eye_width_ui: {problem}")
    elif slicers is not None:
        failures.append("eye_height_mv, eye_width_ui: no eye from run "
                        + ", ".join(str(number) for number, eye in enumerate(eyes) if eye is None))
    return figures, failures


def run_checks(runs, figures):
    """The verdicts on coupling and supply drift, each run on its own, and on the sg13_lv stress."""
    verdicts = []
    for number, run in enumerate(runs):
        if run["drifts"]:
            try:
                check_coupling(run["drifts"])
            except RuntimeError as problem:
                verdicts.append(f"coupling check failed in run {number}: {problem}")
        limit = run["figures"].get("supply_drift_limit_pct", math.nan)
        try:
            check_settled({name: run["figures"].get(f"supply_drift_{name}_pct", math.nan) for name in SUPPLY_SOURCES},
                          limit)
        except RuntimeError as problem:
            verdicts.append(f"settling check failed in run {number}: {problem}")
    if figures.get("lv_max_v", 0) > LV_LIMIT_V:
        verdicts.append(f"sg13_lv voltage check failed: {figures['lv_max_v']:.3f} V, limit {LV_LIMIT_V} V")
    return verdicts


def cpu_figures(logs, lanes, simulated_bits):
    """CPU seconds of every simulation in logs, of the transients named in lanes, and of all a simulated bit."""
    seconds = {}
    for name, log in logs.items():
        found = CPU.findall(log)
        if not found:
            raise Failure(f"ngspice printed no analysis time in {name}")
        seconds[name] = float(found[-1])
    figures = {f"run{number}_cpu_s": seconds[name] for number, name in enumerate(lanes)}
    figures["cpu_s"] = sum(seconds.values())
    figures["cpu_s_lane"] = sum(seconds[name] for name in lanes)
    figures["cpu_s_per_bit"] = figures["cpu_s"] / simulated_bits
    return figures


def eye_error_pct(model_mv, lane_mv):
    """Model eye height against the transistor lane's, as a share of the lane's."""
    if not lane_mv > 0 or model_mv != model_mv:
        raise Failure(f"error: eye_error_pct from a lane eye of {lane_mv} mV and a model eye of {model_mv} mV")
    return 100 * abs(model_mv - lane_mv) / lane_mv


def supply(name, header):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value:
        return float(value)
    found = re.search(rf"^\s*\.param\s+.*\b{name}\s*=\s*([0-9.eE+-]+)", header.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise SystemExit(f"no {name}: set SIGNOFF_{name.upper()} or .param {name} in the header")
    return float(found.group(1))


def corner_step(items, corner, default):
    """The maximum step at corner from CORNER=PS items, else default."""
    step = default
    for item in items:
        name, equals, value = item.partition("=")
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not equals or not name or not value > 0:
            raise ValueError(f"--step-at takes CORNER=PS, not {item!r}")
        if name == corner:
            step = value
    return step


def arguments():
    parser = argparse.ArgumentParser(description="PRBS7 lane run at one corner: errors, eye, rate, energy")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--lane", type=Path, default=None,
                        help="lane level file in place of circuits/lane.sp; it then brings its own deser")
    parser.add_argument("--deser", type=Path, default=ROOT / "circuits" / "deser.sp",
                        help="deserialiser level file, for a stand-in while the deser is designed")
    parser.add_argument("--channel", type=Path, default=ROOT / "channel" / "channel.sp")
    parser.add_argument("--channel-length", type=float, default=1.0,
                        help="the channel scaled to this share of its length, in the lane's decks and the model's")
    parser.add_argument("--bits", type=int, default=1024, help="compared bits of all runs together")
    parser.add_argument("--runs", type=int, default=RUNS,
                        help="transients side by side from one settled start, each comparing its share of the bits")
    parser.add_argument("--model-jobs", type=int, default=MODEL_JOBS,
                        help="block decks of the model bench run side by side, beside the deserialiser's settling")
    parser.add_argument("--model", action=argparse.BooleanOptionalAction, default=True,
                        help="run the model and the logic's training for the codes and the aggressor's alignment")
    parser.add_argument("--boost", type=int, default=2, help="with --no-model")
    parser.add_argument("--h1", type=int, default=7, help="DFE tap in DAC steps, with --no-model")
    parser.add_argument("--trim", type=int, default=0, help="data slicer trim in DAC steps, with --no-model")
    parser.add_argument("--aggressor-offset", type=int, default=64,
                        help="bits by which the neighbour's PRBS7 leads the victim's, 0 to 126, with --no-model")
    parser.add_argument("--aggressor-phase", type=float, default=0.4,
                        help="delay of the neighbour's edges after the victim's, UI, 0 to 1, with --no-model")
    parser.add_argument("--max-step", type=float, default=10.0, help="transient maximum step, ps")
    parser.add_argument("--step-at", action="append", default=[], metavar="CORNER=PS",
                        help="maximum step at one corner in place of --max-step, ps")
    parser.add_argument("--retry-half-step", action="store_true",
                        help="after a 'timestep too small' stop, run the lane once more at half the step")
    parser.add_argument("--self-heating", choices=["held", "full"], default="held",
                        help="npn13G2 temperature in the lane transient: held at the settled rise, or simulated")
    args = parser.parse_args()
    if not 0 <= args.aggressor_offset < PRBS_PERIOD:
        parser.error(f"aggressor offset {args.aggressor_offset} is outside 0 to {PRBS_PERIOD - 1}")
    if not 0 <= args.aggressor_phase < 1:
        parser.error(f"aggressor phase {args.aggressor_phase} is outside 0 to 1 UI")
    if not args.channel_length > 0:
        parser.error(f"channel length {args.channel_length} is not above zero")
    if args.runs < 1 or args.bits < 1 or args.bits % args.runs:
        parser.error(f"{args.bits} bits do not split into {args.runs} runs")
    # each run starts a whole number of words on, so every bit meets the slicer and the line it meets in one run
    if args.runs > 1 and (args.bits // args.runs) % 32:
        parser.error(f"{args.bits // args.runs} bits a run is not a whole number of 32-bit words")
    if args.model_jobs < 1:
        parser.error(f"model jobs {args.model_jobs} is below one")
    if args.header is None or args.netlist is None:
        parser.error("no header or netlist: set SIGNOFF_HEADER and SIGNOFF_NETLIST or give --header, --netlist")
    args.corner = os.environ.get("SIGNOFF_CORNER", "hand")
    try:
        args.max_step = corner_step(args.step_at, args.corner, args.max_step) * 1e-12
    except ValueError as problem:
        parser.error(str(problem))
    return args


def main():
    args = arguments()
    args.dir = args.dir.resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    for stale in ["op_front_guess.log", "op_start_guess.log", "deser_settle_guess.log", "deser_settle_nodeset.log",
                  "lane_stopped.log", "lane.log", "lane.raw", "lane.sp", "decisions.txt"]:
        (args.dir / stale).unlink(missing_ok=True)
    env = spice_environment(args.dir)
    paths = {"header": args.header.resolve(), "netlist": args.netlist.resolve(),
             "channel": args.channel.resolve()}
    includes = [paths["channel"]]
    if args.lane is None:
        includes += [args.deser.resolve(), ROOT / "circuits" / "lane.sp"]
    else:
        includes.append(args.lane.resolve())
    for path in [paths["header"], paths["netlist"], *includes]:
        if not path.exists():
            raise SystemExit(f"error: {path} does not exist")
    try:
        check_channel(paths["channel"])
    except Failure as failure:
        sys.exit(str(failure))
    vdd, vcc = supply("vdd", paths["header"]), supply("vcc", paths["header"])
    compared = args.bits // args.runs
    victims = run_streams(args.runs, compared)
    simulated_bits = victims[0].size
    settled = None
    if args.lane is None:
        start_codes = code_table(args.boost, fixed_codes(args.h1, args.trim))
        settled = settle_ahead(args, env, paths, includes, start_codes, victims[0],
                               DATA_START + (simulated_bits + CHANNEL_MAX_DELAY_BITS) * UI)
    model_figures, slicers = None, None
    if args.model:
        try:
            args.boost, slicer_codes, alignment, model_figures, slicers = trained_codes(args, paths, args.model_jobs)
        except Failure as failure:
            sys.exit(str(failure))
        args.aggressor_offset, args.aggressor_phase = alignment
    else:
        slicer_codes = fixed_codes(args.h1, args.trim)
    print(f"note: boost {args.boost}, codes " + ", ".join(f"{name} {slicer_codes[name]:+d}" for name in SLICERS)
          + (" from the logic's training on the model" if args.model else " as given"))
    codes = code_table(args.boost, slicer_codes)

    neighbours = run_streams(args.runs, compared, args.aggressor_offset)
    print(f"note: aggressor {args.aggressor_offset} bits ahead, {args.aggressor_phase:.2f} UI late")
    print(f"note: {args.runs} runs of {compared} compared bits from one settled start, run k sending the victim's "
          f"and the neighbour's PRBS7 from bit {compared} k on")

    try:
        data_delay, clock_delay = centre_clock(args, env, victims[0], paths)
        print(f"note: data reaches the pins {data_delay * 1e12:.1f} ps after the source, "
              f"the clock {clock_delay * 1e12:.1f} ps")
        # rising clock crossings at the pins on the centres of even bits
        first_rising = (DATA_START + data_delay + UI / 2 - clock_delay) % (2 * UI)
        tstop = DATA_START + data_delay + simulated_bits * UI
        port_nets = [with_lane(sources(victim, neighbour, first_rising, tstop, args.aggressor_phase,
                                       channel_length=args.channel_length))
                     for victim, neighbour in zip(victims, neighbours)]
        starts, logs, lv_volts, netlist = [], ["centring.log"], None, paths["netlist"]
        if args.lane is None:
            # every source sits at zero for the operating point, so one start serves every run
            front = front_end_op(args, env, paths, includes, codes, port_nets[0])
            deser = settled()
            starts = start_state(front, deser, kit_inner([paths["netlist"], *includes], "lane", lane_ports(), "xlane"))
            logs += ["op_start.log", "op_front.log", "deser_settle.log"]
            lv_volts = lv_check(paths, includes, front, deser)
            if args.self_heating == "held":
                netlist = held_netlist(args, paths, includes, front, deser)
        supplies = [f"i({source})" for source in SUPPLY_SOURCES.values()]
        vectors = ["time", *PROBES, *LINES, "v(mon)", "v(clk_word)", *supplies]

        def deck(number):
            def text(step):
                return "\n".join([
                    f"* lane at {args.corner}, PRBS7 with the neighbour active, run {number} of {args.runs}",
                    f".include {paths['header']}",
                    f".include {netlist}",
                    *[f".include {path}" for path in includes],
                    "vvcc vcc 0 {vcc}",
                    "vvdd vdd 0 {vdd}",
                    "iiref 0 iref 100u",
                    "vrst_n rst_n 0 pwl(0 0 2n 0 2.05n {vdd})",
                    deck_codes(codes),
                    port_nets[number],
                    *starts,
                    ".option klu",
                    # the direct iteration from the held levels never converged here
                    ".option noopiter",
                    ".option warn=1 maxwarns=100000",
                    control("lane.raw", tstop, step, vectors, vectors[1:]),
                    ".end",
                    "",
                ])
            return text

        folders = [args.dir / f"run{number}" for number in range(args.runs)]
        print(f"note: {args.runs} transients of {simulated_bits} bits side by side, in "
              + ", ".join(folder.name for folder in folders), flush=True)
        results = run_lanes(folders, [deck(number) for number in range(args.runs)], env, tstop, args.max_step,
                            args.retry_half_step)
        logs += [name for name in ["op_start_guess.log", "op_front_guess.log", "deser_settle_guess.log",
                                   "deser_settle_nodeset.log"] if (args.dir / name).exists()]
        lanes = [f"{folder.name}/lane.log" for folder in folders]
        logs += [f"{folder.name}/lane_stopped.log" for folder in folders
                 if (folder / "lane_stopped.log").exists()]
        logs = {name: (args.dir / name).read_text(errors="replace") for name in [*logs, *lanes]}
        runs = [measure_run(data, victim, data_delay, compared, vdd, vcc, folder, slicers)
                for (data, _), victim, folder in zip(results, victims, folders)]
        figures, failures = pool_runs(runs, slicers)
        for number, (_, step) in enumerate(results):
            figures[f"run{number}_step_ps"] = step * 1e12
        figures["step_ps"] = min(step for _, step in results) * 1e12
        if all("decisions" in run for run in runs):
            (args.dir / "decisions.txt").write_text("".join(run["decisions"] for run in runs) + "\n")
        first, last = (edge - DATA_START for edge in compared_window(data_delay, compared))
        print(f"note: energy over the compared bits of each run, {first * 1e9:.2f} to {last * 1e9:.2f} ns after the "
              "data start at the sources, the same window in every run")
        figures["soa_warnings"] = sum(1 for log in logs.values() for line in log.splitlines() if SOA.search(line))
        try:
            figures.update(cpu_figures(logs, lanes, args.runs * simulated_bits))
        except Failure as problem:
            failures.append(f"cpu_s: {problem}")
        if slicers is not None:
            figures["preamp_delay_ps"] = slicers["preamp_delay_s"] * 1e12
        if lv_volts is not None:
            figures["lv_max_v"] = lv_volts
        if model_figures is not None:
            figures["model_eye_height_mv"] = model_figures["eye_height_mv"]
            if "eye_height_mv" in figures:
                try:
                    figures["eye_error_pct"] = eye_error_pct(model_figures["eye_height_mv"],
                                                             figures["eye_height_mv"])
                except Failure as problem:
                    failures.append(str(problem))
            else:
                failures.append("eye_error_pct: no lane eye height")
        figures["boost"] = args.boost
        figures.update({f"code_{name}": slicer_codes[name] for name in SLICERS})
        figures["aggressor_offset_bits"] = args.aggressor_offset
        figures["aggressor_phase_ui"] = args.aggressor_phase
    except Failure as failure:
        sys.stdout.flush()
        sys.exit(str(failure))

    show(figures, args.runs)
    verdicts = []
    if failures:
        verdicts.append("error: not measured: " + "; ".join(failures))
    verdicts += run_checks(runs, figures)
    if verdicts:
        sys.exit("\n".join(verdicts))


def show(figures, runs):
    integers = {"runs", "errors", "bits", "soa_warnings", "boost", "aggressor_offset_bits",
                *[f"run{number}_{name}" for number in range(runs) for name in ["errors", "bits"]],
                *[f"code_{name}" for name in SLICERS]}
    formats = {"rate_gbps": "{:.3f}", "aggressor_phase_ui": "{:.1f}"}
    each = [f"run{number}_{name}" for number in range(runs)
            for name in ["errors", "bits", "eye_height_mv", "cpu_s", "end_ns", "step_ps"]]
    for name in ["runs", *each, "errors", "bits", "rate_gbps", "eye_height_mv", "eye_width_ui", "eye_left_ui",
                 "eye_right_ui", "preamp_delay_ps", "model_eye_height_mv", "eye_error_pct", "energy_pj_bit",
                 "soa_warnings", "cap_drift_mv", "supply_drift_vcc_pct", "supply_drift_vdd_pct",
                 "supply_drift_limit_pct", "cpu_s", "cpu_s_lane", "cpu_s_per_bit", "lv_max_v", "step_ps", "boost",
                 *[f"code_{name}" for name in SLICERS], "aggressor_offset_bits", "aggressor_phase_ui"]:
        if name in figures:
            shown = "{:d}" if name in integers else formats.get(name, "{:.4g}")
            print(f"{name} = " + shown.format(figures[name]))
    sys.stdout.flush()


if __name__ == "__main__":
    main()
