import argparse
import re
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

from measure.rawfile import read_raw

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


def channel_plot(output):
    with tempfile.TemporaryDirectory() as folder:
        deck, data = Path(folder) / "sweep.sp", Path(folder) / "sweep.txt"
        deck.write_text(CHANNEL_SWEEP.format(channel=ROOT / "channel" / "channel.sp", out=data))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if done.returncode or not data.exists():
            sys.exit(f"ngspice failed on the channel sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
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


def eye_plot(run_dir, output, title):
    import lane
    data = read_raw(run_dir / "lane.raw")
    log = (run_dir / "figures.txt").read_text() if (run_dir / "figures.txt").exists() else ""
    time = data["time"]
    signal = (data["v(xlane.sinp)"] - data["v(xlane.sinn)"]) * 1e3
    clock = data["v(xlane.ck5p)"] - data["v(xlane.ck5n)"]
    instants, _ = lane.sampling_instants(time, clock)
    start = lane.DATA_START + lane.SETTLING_BITS * lane.UI + 1.1e-9
    instants = instants[instants > start]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    offsets = numpy.linspace(-lane.UI, lane.UI, 201)
    for instant in instants[:-2]:
        axis.plot(offsets / lane.UI, numpy.interp(instant + offsets, time, signal), color="tab:blue",
                  linewidth=0.3, alpha=0.35)
    axis.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time from the slicer clock crossing (UI)")
    axis.set_ylabel("slicer input (mV differential)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("plot", choices=["channel", "eye"])
    parser.add_argument("--run", type=Path, help="lane run folder holding lane.raw, for the eye")
    parser.add_argument("--title", default="")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()
    if args.plot == "channel":
        channel_plot(args.output)
    else:
        if args.run is None or not (args.run / "lane.raw").exists():
            sys.exit("the eye needs --run with a lane.raw in it")
        eye_plot(args.run, args.output, args.title)


if __name__ == "__main__":
    main()
