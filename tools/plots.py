import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))

from lane_cases import SLICERS, STEP_MV, TRACE_COLUMNS, TRACE_FLAGS
from measure.rawfile import read_raw

PLOTS = ROOT / "doc" / "plots"
WORK = ROOT / "build" / "plots"
TRAINING_SECONDS = 900
TRAINING_COMMAND = "python3 tools/plots.py training"
PHASE_NAMES = {"start": "reset, clock up", "calibration": "offset calibration", "adaptation": "h1 adaptation",
               "scan": "margin scan", "prbs": "PRBS check"}

CHANNEL_SWEEP = """channel sweep
.include {channel}
vsp sp 0 dc 0 ac 0.1
vsn sn 0 dc 0 ac 0.1 180
rsp sp vp_in 50
rsn sn vn_in 50
xthru vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out 0 channel
rap ap_in 0 50
ran an_in 0 50
rlp vp_out 0 50
rln vn_out 0 50
rlap ap_out 0 50
rlan an_out 0 50
vxp xp 0 dc 0 ac 0.1
vxn xn 0 dc 0 ac 0.1 180
rxp xp xap_in 50
rxn xn xan_in 50
xfext xvp_in xvn_in xap_in xan_in xvp_out xvn_out xap_out xan_out 0 channel
rxvp xvp_in 0 50
rxvn xvn_in 0 50
rxlp xvp_out 0 50
rxln xvn_out 0 50
rxlap xap_out 0 50
rxlan xan_out 0 50
.control
set num_threads=1
ac dec 100 10meg 20g
let sdd21 = db(2*(v(vp_out)-v(vn_out))/0.2)
let fext = db(2*(v(xvp_out)-v(xvn_out))/0.2)
wrdata {out} sdd21 fext
.endc
.end
"""


class PlotError(Exception):
    pass


def channel_plot(output):
    channel = ROOT / "channel" / "channel.sp"
    if not channel.exists():
        raise PlotError(f"the channel plot needs {channel}, which is missing")
    with tempfile.TemporaryDirectory() as folder:
        deck, data = Path(folder) / "sweep.sp", Path(folder) / "sweep.txt"
        deck.write_text(CHANNEL_SWEEP.format(channel=channel, out=data))
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        except FileNotFoundError:
            raise PlotError("the channel plot needs ngspice, which is not on the path") from None
        if done.returncode or not data.exists():
            raise PlotError(f"ngspice failed on the channel sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        table = numpy.loadtxt(data)
    frequency, sdd21, fext = table[:, 0], table[:, 1], table[:, 3]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency / 1e9, sdd21, label="Sdd21, victim")
    axis.semilogx(frequency / 1e9, fext, label="far-end crosstalk from the neighbour")
    axis.axvline(5, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-60, 2)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("channel/channel.sp, ngspice .ac, 100 ohm terminations", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lane_figures(run_dir, names):
    """Figures that the lane bench printed in its run folder's command.log."""
    log = Path(run_dir) / "command.log"
    if not log.exists():
        raise PlotError(f"the eye needs the lane bench's output, and {log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{log}: {line!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{log} prints no {', '.join(missing)}")
    return figures


def lane_raws(run_dir):
    """The lane transients of a lane bench's run folder, one raw file a run (run0/lane.raw, run1/lane.raw)."""
    raws = sorted(Path(run_dir).glob("run[0-9]*/lane.raw"))
    if not raws:
        raise PlotError(f"the eye needs a lane run folder with run0/lane.raw in it, and {run_dir} has none")
    return raws


def eye_traces(raw, preamp_delay_ps):
    """Slicer input (mV) and its sampling instants after the settling bits, from one lane transient."""
    import lane
    try:
        data = read_raw(raw)
        time = data["time"]
        signal = (data["v(xlane.sinp)"] - data["v(xlane.sinn)"]) * 1e3
        clock = data["v(xlane.ck5p)"] - data["v(xlane.ck5n)"]
        instants, _ = lane.sampling_instants(time, clock)
    except KeyError as error:
        raise PlotError(f"{raw} has no trace {error}, which the eye needs") from None
    except (ValueError, lane.Failure) as error:
        raise PlotError(f"the eye can't be drawn from {raw}: {error}") from None

    # sampling instant: the clock crossing less the preamp delay, as the lane bench reads it
    instants = instants - preamp_delay_ps * 1e-12
    start = lane.DATA_START + lane.SETTLING_BITS * lane.UI + 1.1e-9
    instants = instants[instants > start]
    if len(instants) < 3:
        raise PlotError(f"{raw} holds {len(instants)} slicer clock crossings after settling, too few for an eye")
    return time, signal, instants[:-2]


def eye_plot(run_dir, output, title):
    import lane
    raws = lane_raws(run_dir)
    figures = lane_figures(run_dir, ("preamp_delay_ps", "eye_left_ui", "eye_right_ui"))
    traces = [eye_traces(raw, figures["preamp_delay_ps"]) for raw in raws]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    offsets = numpy.linspace(-lane.UI, lane.UI, 201)
    for time, signal, instants in traces:
        for instant in instants:
            axis.plot(offsets / lane.UI, numpy.interp(instant + offsets, time, signal), color="tab:blue",
                      linewidth=0.3, alpha=0.35)
    axis.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    for end in (figures["eye_left_ui"], figures["eye_right_ui"]):
        axis.axvline(end, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from the sampling instant (UI); dashed: width at the slicers' thresholds")
    axis.set_ylabel("slicer input (mV differential)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_trace(path):
    """Columns of a training trace as arrays; a missing, short, garbled or unordered trace is an error."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"the training trace {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != TRACE_COLUMNS:
        raise PlotError(f"{path} does not start with the trace columns {','.join(TRACE_COLUMNS)}")
    if len(rows) < 3:
        raise PlotError(f"{path} holds {len(rows) - 1} rows, too few for a trace")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TRACE_COLUMNS):
            raise PlotError(f"{path} line {number} has {len(row)} fields, not {len(TRACE_COLUMNS)}")
        try:
            values = [float(row[0]), row[1], *(int(field) for field in row[2:])]
        except ValueError:
            raise PlotError(f"{path} line {number} is not a trace row: {','.join(row)}") from None
        if row[1] not in PHASE_NAMES:
            raise PlotError(f"{path} line {number} names an unknown phase {row[1]!r}")
        for name, value in zip(TRACE_COLUMNS, values):
            columns[name].append(value)
    trace = {name: numpy.array(values) for name, values in columns.items()}
    if not numpy.all(numpy.isfinite(trace["time_us"])) or numpy.any(numpy.diff(trace["time_us"]) <= 0):
        raise PlotError(f"{path} has times that do not rise")
    return trace


def phase_spans(trace):
    """(phase, first time, last time) for each run of one phase, in order."""
    spans = []
    for time, phase in zip(trace["time_us"], trace["phase"]):
        if spans and spans[-1][0] == phase:
            spans[-1][2] = time
        else:
            spans.append([phase, time, time])
    return [tuple(span) for span in spans]


def run_training(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    trace = work / "training_trace.csv"
    log = work / "training.log"
    if trace.exists():
        trace.unlink()

    # the plot is the typical model's, so another lane named in the caller's environment is dropped
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("LOGIC_LANE_MODULE", "LOGIC_LANE_PARAMETERS")}
    environment["LOGIC_TRACE"] = str(trace)
    command = [sys.executable, str(ROOT / "tb" / "run_logic.py"), "--case", "normal_training",
               "--out", str(work / "logic")]
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=TRAINING_SECONDS)
    except subprocess.TimeoutExpired:
        raise PlotError(f"the logic bench ran past {TRAINING_SECONDS} s on normal_training") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PlotError(f"the logic bench could not run normal_training, see {log}")
    if "case normal_training: pass" not in done.stdout.splitlines():
        raise PlotError(f"normal_training did not pass, so no training plot is drawn; see {log} and {trace}")
    return trace


def shade_phases(axis, spans, label):
    colours = {"start": "white", "calibration": "#fbe9d4", "adaptation": "#f0f0f0", "scan": "#e0ecf7",
               "prbs": "#e3f2e1"}
    for phase, first, last in spans:
        axis.axvspan(first, last, color=colours[phase], linewidth=0, zorder=0)
        if label and phase not in ("start", "calibration"):
            axis.text((first + last) / 2, 1.01, PHASE_NAMES[phase], transform=axis.get_xaxis_transform(),
                      ha="center", va="bottom", fontsize=7)


def training_plot(trace_path, output):
    trace = read_trace(trace_path)
    spans = phase_spans(trace)
    calibration = [(first, last) for phase, first, last in spans if phase == "calibration"]
    if not calibration:
        raise PlotError(f"{trace_path} holds no calibration rows")
    time = trace["time_us"]
    colours = dict(zip(SLICERS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), dpi=90, sharey="row",
                                gridspec_kw={"width_ratios": (1, 3)})
    for column, limits in enumerate(((calibration[0][0] - 0.2, calibration[0][1] + 0.2), (0, time[-1]))):
        codes, levels = axes[0][column], axes[1][column]
        for name in SLICERS:
            codes.step(time, trace["code_" + name], where="post", color=colours[name], linewidth=0.8,
                       label=name)
        levels.step(time, trace["code_mon"] * STEP_MV, where="post", color="tab:purple", linewidth=0.6,
                    label="monitor threshold")
        levels.step(time, trace["h1"] * STEP_MV, where="post", color="black", linewidth=1.2, label="h1")
        for axis in (codes, levels):
            axis.set_xlim(*limits)
            axis.grid(True, linewidth=0.3)
            shade_phases(axis, spans, label=axis is codes and column == 1)
        levels.set_xlabel("time (us)")
    axes[0][0].set_title("offset calibration, zoomed", fontsize=7, pad=4)
    axes[0][0].set_ylabel("slicer code (steps)")
    axes[1][0].set_ylabel("h1, monitor threshold\n(mV, 2 mV a step)")
    axes[0][0].set_ylim(-66, 66)
    axes[1][0].set_ylim(-132, 132)
    axes[0][1].legend(loc="upper center", bbox_to_anchor=(0.45, 1.0), fontsize=7, ncol=5)
    axes[1][1].legend(loc="lower center", bbox_to_anchor=(0.45, 0.0), fontsize=7, ncol=2)

    adapted = int(trace["h1"][-1])
    figure.suptitle(f"normal_training, the logic (rtl/) on the bit-by-bit model at tt, h1 ends at {adapted} steps\n"
                    f"drawn by {TRAINING_COMMAND}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(
        description="the datasheet's plots; with no plot named, the channel loss and the training trace")
    parser.add_argument("plot", nargs="?", default="all", choices=["all", "channel", "training", "eye"])
    parser.add_argument("operands", nargs="*",
                        help="channel or training: OUTPUT; eye: RUN_DIR OUTPUT TITLE")
    parser.add_argument("--run", type=Path, help="lane bench run folder holding command.log and run0/lane.raw, run1/lane.raw, for the eye")
    parser.add_argument("--title", default="")
    parser.add_argument("--output", type=Path)
    parser.add_argument("--folder", type=Path, default=PLOTS, help="output folder when no plot is named")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder of the training trace")
    args = parser.parse_args()

    try:
        if args.plot == "eye":
            if len(args.operands) not in (0, 3):
                parser.error("the eye takes RUN_DIR OUTPUT TITLE")
            run, output, title = args.operands or (args.run, args.output, args.title)
            if run is None or output is None:
                parser.error("the eye needs a lane run folder and an output file")
            eye_plot(Path(run), Path(output), title)
            return 0
        if len(args.operands) > (0 if args.plot == "all" else 1):
            parser.error(f"too many operands for {args.plot}")
        if args.plot == "all":
            args.folder.mkdir(parents=True, exist_ok=True)
            outputs = {"channel": args.folder / "channel_loss.png", "training": args.folder / "training_tt.png"}
        else:
            given = Path(args.operands[0]) if args.operands else args.output
            outputs = {args.plot: given or PLOTS / ("channel_loss.png" if args.plot == "channel" else "training_tt.png")}
        if "channel" in outputs:
            channel_plot(outputs["channel"])
            print(f"channel loss: {outputs['channel']}")
        if "training" in outputs:
            training_plot(run_training(args.work), outputs["training"])
            print(f"training trace: {outputs['training']}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
