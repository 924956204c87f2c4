import argparse
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.crossings import crossings  # noqa: E402
from measure.clocking import crossing_delay  # noqa: E402
from measure.device_voltage import subckt_parameters  # noqa: E402
from measure.slicer_timing import metastable_band, preamp_delay, triangle_threshold  # noqa: E402
from measure.table import read_wrdata  # noqa: E402
from benches.spice_setup import spice_environment  # noqa: E402
from model.lane import LaneModel, SLICERS, sweep_aggressor, worst_alignment  # noqa: E402
from model.channel import PRBS_PERIOD  # noqa: E402
from tb.train import TrainingError, train  # noqa: E402

UI = 100e-12
EDGE = 30e-12
SOURCE_LEVEL = 0.1  # V, half the 200 mVppd open-circuit swing
BOOSTS = range(8)
FRONTEND_VECTORS = ["pins", "victim", "neighbour", "slicer_input"]
CLOCK_VECTORS = ["pins_clock", "slicer_clock", "slicer_input", "preamp_em", "out_ep", "out_op", "out_om",
                 "out_mon"]
# the triangles of slicer_sweep.sp, one code each
SWEEP_WINDOWS = {0: (1e-9, 9e-9), 63: (10e-9, 18e-9), -63: (19e-9, 27e-9)}
# slicer_clock.sp: data from 1 ns, the ramp from 4 to 20 ns at the source, band slicers at code +2
RAMP_WINDOW = (6.5e-9, 20.9e-9)
CLOCK_WINDOW = (2e-9, 20.8e-9)
BAND_SLICERS = {"out_ep": "rising", "out_mon": "rising", "out_op": "falling", "out_om": "falling"}
# preamp crossings are paired around the hand figure of 370 ohm on 25 fF
PREAMP_GUESS = 9.3e-12
PREAMP_TOLERANCE = 25e-12
NGSPICE_FAILURE = re.compile(
    r"^\s*(\S*-)?(error|fatal)\b|simulation\(s\) aborted|timestep too small|no simulations run|"
    r"not available or has zero length|there aren't any circuits loaded",
    re.IGNORECASE)
GUESSES = "* bias block guesses"
# 1 pA a volt from every node, a third start only
SHUNT = ".option rshunt=1e12"
CHANNEL = ROOT / "channel" / "channel.sp"
CHANNEL_INCLUDE = ".include $ROOT/channel/channel.sp"


class Failure(Exception):
    """A block deck or a measurement that could not be completed."""


def check_channel(channel):
    """Fail unless the channel file's channel subcircuit takes the length that every bench gives it."""
    try:
        parameters = subckt_parameters(Path(channel).read_text(), "channel")
    except (OSError, ValueError) as problem:
        raise Failure(f"error: channel {channel}: {problem}") from None
    if "length" not in parameters:
        raise Failure(f"error: the channel subcircuit of {channel} has no parameter length, which the benches set "
                      "to the channel length on every channel instance")


def deck_text(name, header, netlist, guesses=True, channel_length=1.0, shunt=False, channel=CHANNEL):
    source = (ROOT / "benches" / "model" / f"{name}.sp").read_text().splitlines()
    body, skip = [], 0
    for line in source[1:]:
        if line.strip() == CHANNEL_INCLUDE:
            body.append(f".include {channel}")
            continue
        if line.startswith(GUESSES):
            skip = 0 if guesses else 2
        elif skip and line.startswith(".nodeset"):
            skip -= 1
            continue
        if shunt and line.startswith(".control"):
            body.append(SHUNT)
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([source[0], f".include {header}", f".include {netlist}",
                      f".param channel_length={channel_length:g}", *body, ""])


def run_deck(name, header, netlist, run_dir, env, outputs, channel_length=1.0, channel=CHANNEL):
    """The deck with the bias block's guesses, once more without them if its operating point fails, and a third
    time without them and with 1e12 ohm from every node to ground if that fails too.

    ngspice's first Newton step from zero can turn the npn13G2 self-heating nodes to NaN, and whether gmin
    and source stepping then recover depends on the starting guesses: the slicer_clock deck failed at slow
    with them and at tt without them, and at slow with the slicer's emitter resistors (0237e33) both failed
    and the third start converged.
    """
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist, channel_length=channel_length, channel=channel))
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    try:
        return run_deck_text(deck, run_dir, env, outputs)
    except Failure as first:
        if GUESSES not in deck.read_text():
            raise
        bare = run_dir / f"{name}_no_guesses.sp"
        bare.write_text(deck_text(name, header, netlist, guesses=False, channel_length=channel_length,
                                  channel=channel))
        try:
            text = run_deck_text(bare, run_dir, env, outputs)
        except Failure as second:
            shunted = run_dir / f"{name}_shunt.sp"
            shunted.write_text(deck_text(name, header, netlist, guesses=False, channel_length=channel_length,
                                         shunt=True, channel=channel))
            try:
                text = run_deck_text(shunted, run_dir, env, outputs)
            except Failure as third:
                raise Failure(f"{first}\n{second}\n{third}") from None
            print(f"note: {name}: the operating point failed with and without the bias guesses, and converged "
                  "with 1e12 ohm from every node", flush=True)
            return text
        print(f"note: {name}: the operating point with the bias guesses failed, and without them converged",
              flush=True)
        return text


def run_deck_text(deck, run_dir, env, outputs=()):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if NGSPICE_FAILURE.search(line)]
    missing = [output for output in outputs if not (run_dir / output).exists()]
    if result.returncode != 0 or problems or missing:
        shown = "; ".join(problems[:4]) or f"exit status {result.returncode}, missing {', '.join(missing)}"
        raise Failure(f"error: ngspice failed on {deck} (log {log}): {shown}")
    return text


DECK_WORK = {
    "frontend_ac": [f"frontend_b_{boost}" for boost in BOOSTS],
    "slicer_sweep": ["slicer_sweep"],
    "slicer_clock": ["slicer_clock"],
}
SHARED = ROOT / "build" / "model_decks"


def deck_key(header, netlist, channel_length, channel):
    """One key for every input of the block decks: header, netlist, channel, length, deck sources and this file,
    which writes the decks from them.

    Comment lines are left out, because signoff names the bench in the netlist's first line.
    """
    digest = hashlib.sha256()
    for path in [header, netlist, channel, *sorted((ROOT / "benches" / "model").glob("*.sp")), Path(__file__)]:
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.lstrip().startswith("*")).encode())
        digest.update(b"\0")
    digest.update(f"{channel_length:g}".encode())
    return digest.hexdigest()[:24]


def shared_decks(header, netlist, run_dir, jobs=2, channel_length=1.0, channel=CHANNEL, shared=SHARED,
                 runner=None):
    """The block decks' results, run once for one set of inputs however many benches ask for them.

    The model bench and the lane bench both need the decks at their corner. The first to take the lock on the
    inputs' key runs them and keeps their outputs and logs under shared/KEY; the other waits and copies them.
    A kept set missing a file is run again.
    """
    runner = runner or run_decks
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(header, netlist, channel_length, channel)
    kept = shared / key
    outputs = [output for names in DECK_WORK.values() for output in names]
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        logs = {name: kept / f"{name}.kept.log" for name in DECK_WORK}
        if (kept / "done").exists() and all(path.exists() for path in [*(kept / o for o in outputs), *logs.values()]):
            for name in outputs:
                shutil.copy(kept / name, run_dir / name)
            print(f"note: block decks' results copied from {kept}, run by another bench with the same inputs",
                  flush=True)
            return {name: path.read_text(errors="replace") for name, path in logs.items()}
        texts = runner(header, netlist, run_dir, jobs, channel_length, channel)
        shutil.rmtree(kept, ignore_errors=True)
        kept.mkdir()
        for name in outputs:
            shutil.copy(run_dir / name, kept / name)
        for name, path in logs.items():
            path.write_text(texts[name])
        (kept / "done").write_text(f"{run_dir}\n")
        return texts


def run_decks(header, netlist, run_dir, jobs=2, channel_length=1.0, channel=CHANNEL):
    env = spice_environment(run_dir)
    # the two transients first, so two processes finish together
    order = ["slicer_clock", "slicer_sweep", "frontend_ac"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, name, header, netlist, run_dir, env, DECK_WORK[name], channel_length,
                                     channel) for name in order}
        logs, failures = {}, []
        for name in order:
            try:
                logs[name] = futures[name].result()
            except Failure as failure:
                failures.append(str(failure))
    if failures:
        raise Failure("\n".join(failures))
    return logs


def frontend(run_dir):
    """Transfer functions per boost: pins, victim and neighbour at the ctle input, and the ctle itself."""
    boosts = {}
    frequency = None
    for boost in BOOSTS:
        data = read_wrdata(run_dir / f"frontend_b_{boost}", FRONTEND_VECTORS, complex_values=True)
        if frequency is not None and not numpy.array_equal(frequency, data["scale"]):
            raise Failure(f"error: boost {boost} has its own frequency grid")
        frequency = data["scale"]
        boosts[boost] = data
    return frequency, boosts


def as_table(values):
    return {"re": [float(value) for value in values.real], "im": [float(value) for value in values.imag]}


def slicer_sweep(run_dir):
    data = read_wrdata(run_dir / "slicer_sweep", ["slicer_input", "preamp"])
    thresholds = {code: 1e3 * triangle_threshold(data["scale"], data["slicer_input"], data["preamp"], *window)
                  for code, window in SWEEP_WINDOWS.items()}
    step = (thresholds[63] - thresholds[-63]) / 126
    return {"step_mv": step, "offset_mv": thresholds[0], "thresholds_mv": thresholds}


def slicer_clock(run_dir):
    data = read_wrdata(run_dir / "slicer_clock", CLOCK_VECTORS)
    time = data["scale"]
    clock = {edge: crossing_delay(time, data["pins_clock"], data["slicer_clock"], *CLOCK_WINDOW, edge=edge)
             for edge in ("rising", "falling")}

    # preamp delay on the 1010 bits, from their arrival at the slicer input to em, whose clock is held
    arrived = numpy.nonzero(numpy.abs(data["slicer_input"]) > 0.02)[0]
    if arrived.size == 0:
        raise Failure("error: the data never reaches the slicer input")
    start = time[arrived[0]] + 2 * UI
    preamp = preamp_delay(time, data["slicer_input"], data["preamp_em"], start, start + 16 * UI, PREAMP_GUESS,
                          PREAMP_TOLERANCE)

    # decisions on the ramp: input held a preamp delay before the clock edge, output at the next clock edge;
    # each slicer on its own, since their loads give them thresholds a fraction of a step apart
    bands, decisions = [], 0
    for name, edge in BAND_SLICERS.items():
        other = "falling" if edge == "rising" else "rising"
        instants = crossings(time, data["slicer_clock"], 0.0, edge)
        ends = crossings(time, data["slicer_clock"], 0.0, other)
        instants = instants[(instants > RAMP_WINDOW[0]) & (instants < RAMP_WINDOW[1])]
        inputs, outputs = [], []
        for instant in instants:
            later = ends[ends > instant]
            if later.size:
                inputs.append(numpy.interp(instant - preamp, time, data["slicer_input"]))
                outputs.append(numpy.interp(later[0] - 2e-12, time, data[name]))
        swing = float(numpy.median(numpy.abs(outputs)))
        bands.append(1e3 * metastable_band(inputs, outputs, swing))
        decisions += len(inputs)
    band = max(bands)
    return {"rising_delay_s": clock["rising"], "falling_delay_s": clock["falling"]}, preamp, band, decisions


def parameters_at(boost, frequency, boosts, clock, slicer, corner):
    data = boosts[boost]
    return {
        "corner": corner,
        "ui_s": UI,
        "edge_s": EDGE,
        "source_level_v": SOURCE_LEVEL,
        "frequency_hz": [float(value) for value in frequency],
        "channel": {name: as_table(data[name]) for name in ("pins", "victim", "neighbour")},
        "ctle": {"boost": boost, **as_table(data["slicer_input"] / data["victim"])},
        "clock": clock,
        "slicer": slicer,
        "offsets_mv": {name: slicer["offset_mv"] for name in SLICERS},
    }


def choose_boost(frequency, boosts, clock, slicer, corner):
    """The boost with the widest-open quiet conditioned eye, and every boost's height."""
    heights = {}
    for boost in BOOSTS:
        model = LaneModel(parameters_at(boost, frequency, boosts, clock, slicer, corner))
        heights[boost] = model.eye(active=False)["height_mv"]
    best = max(BOOSTS, key=lambda boost: (heights[boost], -boost))
    return best, heights


def count_errors(model, codes, groups=8):
    """Decisions that differ from the sent bits over groups of 32, from a known previous bit."""
    model.bit = 0
    model.previous = int(model.pattern[-1])
    errors = 0
    for _ in range(groups):
        first = model.bit
        lines, _ = model.group(codes)
        sent = [int(model.pattern[(first + index) % PRBS_PERIOD]) for index in range(len(lines))]
        errors += sum(line != bit for line, bit in zip(lines, sent))
    return errors


def model_figures(model, results, codes, peak=None):
    """Eye with the aggressor at its worst alignment and without it, cursors, sampling instant and errors."""
    offset, phase, _ = worst_alignment(results)
    worst = model.eye(offset, phase, codes=codes)
    quiet = model.eye(active=False)
    if peak is None:
        peak = model.peak_distortion()
    cursors = model.cursors_mv()
    errors = 0
    for result in results:
        model.set_aggressor(result[0], result[1], True)
        errors += count_errors(model, codes)
    return {
        "eye_height_mv": worst["height_mv"],
        "peak_distortion_mv": peak["height_mv"],
        "eye_quiet_mv": quiet["height_mv"],
        "xtalk_loss_pct": 100 * (quiet["height_mv"] - worst["height_mv"]) / quiet["height_mv"],
        "eye_width_ui": worst["width_ui"],
        "eye_left_ui": worst["left_ui"],
        "eye_right_ui": worst["right_ui"],
        "margin_step_mv": abs(model.step_mv),
        "worst_offset_bits": offset,
        "worst_phase_ui": phase,
        "main_cursor_mv": cursors[0],
        "h1_mv": cursors[1],
        "sample_ps": -(worst["left_ui"] + worst["right_ui"]) / 2 * UI * 1e12,
        "errors": errors,
        "bits": 8 * 32 * len(results),
    }


def run(header, netlist, run_dir, corner="hand", jobs=2, channel_length=1.0, channel=CHANNEL):
    """Block decks at the corner of header and netlist, then the model: (parameters, figures, notes).

    Raises Failure when a deck or a measurement fails. The lane bench calls this in its own process.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, channel):
        if not Path(path).exists():
            raise Failure(f"error: {path} does not exist")
    check_channel(channel)
    shared_decks(Path(header).resolve(), Path(netlist).resolve(), run_dir, jobs, channel_length,
                 Path(channel).resolve())
    return evaluate(run_dir, corner)


def evaluate(run_dir, corner):
    """Parameters and figures from the block decks' results in run_dir."""
    try:
        frequency, boosts = frontend(run_dir)
        sweep = slicer_sweep(run_dir)
        clock, preamp, band, decisions = slicer_clock(run_dir)
    except (ValueError, OSError) as problem:
        raise Failure(f"error: block deck results not measured: {problem}") from None
    slicer = {"step_mv": sweep["step_mv"], "offset_mv": sweep["offset_mv"], "band_mv": band,
              "preamp_delay_s": preamp}
    boost, heights = choose_boost(frequency, boosts, clock, slicer, corner)
    parameters = parameters_at(boost, frequency, boosts, clock, slicer, corner)
    model = LaneModel(parameters)
    results = sweep_aggressor(model)
    offset, phase, _ = worst_alignment(results)

    # the logic trains with the aggressor where the lane bench will put it
    try:
        trained = train(parameters, run_dir / "train", boost, (offset, phase))
    except TrainingError as error:
        raise Failure(f"error: the logic's training around the model failed: {error}") from None
    codes = trained["codes"]

    peak = model.peak_distortion()
    try:
        figures = model_figures(model, results, codes, peak)
    except ValueError as problem:
        raise Failure(f"error: the model's eye not measured: {problem}") from None
    figures.update({f"code_{name}": code for name, code in codes.items()})
    figures.update({
        "train_errors": trained["prbs_errors"],
        "train_bits": trained["prbs_bits"],
        "boost": boost,
        "dac_offset_mv": sweep["offset_mv"],
        "band_mv": band,
        "preamp_delay_ps": preamp * 1e12,
        "clock_rise_delay_ps": clock["rising_delay_s"] * 1e12,
        "clock_fall_delay_ps": clock["falling_delay_s"] * 1e12,
    })
    edges = ", ".join(f"{name} {'missing' if edge is None else edge}" for name, edge in trained["scan_edges"].items())
    notes = [
        "quiet eye by boost: " + ", ".join(f"{boost} {height:.1f} mV" for boost, height in heights.items()),
        "codes from the logic's training around the model (cocotb on Icarus, aggressor at the worst alignment): "
        + ", ".join(f"{name} {code:+d}" for name, code in codes.items()),
        "trims " + ", ".join(f"{name} {trim:+d}" for name, trim in trained["trims"].items())
        + f"; h1 {trained['h1']} steps ({trained['h1'] * model.step_mv:.1f} mV) against the model's h1 cursor "
        f"{figures['h1_mv']:.1f} mV",
        f"scan edges in steps from the monitor's trim: {edges}",
        f"training PRBS check: {trained['prbs_errors']} errors in {trained['prbs_bits']} bits, "
        f"prbs_lock {trained['prbs_lock']}, trace {trained['trace']}",
        "errors and bits are the model's own decisions with the trained codes over every aggressor alignment",
        f"band from {decisions} ramp decisions; a band without an unclean decision is the ramp's step, a bound",
        f"peak_distortion_mv gates nothing: every cursor but main and h1 at its worst sign, the victim's from h2 "
        f"on adding to {peak['cursors_mv']:.1f} mV and the neighbour's, at its worst phase, to "
        f"{peak['aggressor_mv']:.1f} mV",
        "eye width and its ends at the trained codes' thresholds, in UI from the sampling instant, "
        "at the worst alignment; sample_ps is the sampling instant less the centre of that span",
        f"preamp delay from em with its clock held, against a hand figure of {PREAMP_GUESS * 1e12:.1f} ps",
    ]
    parameters["codes"] = codes
    parameters["training"] = {"aggressor": [offset, phase],
                              **{name: value for name, value in trained.items() if name != "trace"}}
    return parameters, figures, notes


FORMATS = {"worst_offset_bits": "{:d}", "boost": "{:d}", "errors": "{:d}", "bits": "{:d}",
           "worst_phase_ui": "{:.1f}", "train_errors": "{:d}", "train_bits": "{:d}",
           **{f"code_{name}": "{:d}" for name in SLICERS}}


def main():
    parser = argparse.ArgumentParser(description="block decks and the bit-by-bit model at one corner")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--channel", type=Path, default=CHANNEL,
                        help="channel file in place of the project's, whose channel subcircuit takes length")
    parser.add_argument("--channel-length", type=float, default=1.0,
                        help="the channel scaled to this share of its length")
    parser.add_argument("--parameters-out", type=Path, default=None,
                        help="write the corner's parameter set as JSON, for the logic bench")
    args = parser.parse_args()
    if not args.channel_length > 0:
        parser.error(f"channel length {args.channel_length} is not above zero")
    if args.header is None or args.netlist is None:
        parser.error("no header or netlist: set SIGNOFF_HEADER and SIGNOFF_NETLIST or give --header, --netlist")
    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    try:
        parameters, figures, notes = run(args.header, args.netlist, args.dir, corner,
                                         channel_length=args.channel_length, channel=args.channel)
    except Failure as failure:
        sys.stdout.flush()
        sys.exit(str(failure))
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        if value != value:
            print(f"note: no {name}, as the eye is closed at the sampling instant")
            continue
        print(f"{name} = " + FORMATS.get(name, "{:.4g}").format(value))
    if args.parameters_out:
        options = "" if args.channel.resolve() == CHANNEL else f" --channel {args.channel}"
        if args.channel_length != 1:
            options += f" --channel-length {args.channel_length:g}"
        parameters["made_by"] = (f"python3 benches/model.py{options} --parameters-out {args.parameters_out}, "
                                 f"with the header and netlist of the model bench at the {corner} corner")
        args.parameters_out.parent.mkdir(parents=True, exist_ok=True)
        args.parameters_out.write_text(json.dumps(parameters, indent=1) + "\n")


if __name__ == "__main__":
    main()
