import argparse
import os
import sys
from pathlib import Path

import numpy

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from measure.clocking import crossing_delay, edge_rate  # noqa: E402
from measure.eye import conditioned_eye, sampling_skew  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from measure.self_heating import without_self_heating  # noqa: E402

UI = lane.UI
EYE_BITS = 254
TAIL_BITS = 6
STOP_AT = 12e-9
STOP_LENGTH = 20e-9
RESUMED = 6e-9
# the stop window is read from 2 ns after the last edge, once the receiver has let go
STOP_SETTLE = 2e-9
VDD_RAMP = (0.1e-9, 0.6e-9)
WORD_MHZ = 312.5
SKEW_LIMIT_PS = 10.0

BLOCKS = """
* pins and termination
xpad_rxp rxp vcc 0 rx_pad
xpad_rxn rxn vcc 0 rx_pad
xterm_rx rxp rxn 0 rx_term
xpad_ckp ckp vcc 0 rx_pad
xpad_ckn ckn vcc 0 rx_pad
xterm_ck ckp ckn 0 rx_term

xbias iref vbn vcm vcas vcc vdd 0 bias

* data path
xac_rx rxp rxn acp acn vcm 0 ac_couple
xctle acp acn sinp sinn boost0 boost1 boost2 vcc vdd 0 vbn ctle
xep sinp sinn ck5p ck5n epp epn trim_epp trim_epn vcc 0 vbn vcas slicer
xem sinp sinn ck5p ck5n emp emn trim_emp trim_emn vcc 0 vbn vcas slicer
xop sinp sinn ck5n ck5p opp opn trim_opp trim_opn vcc 0 vbn vcas slicer
xom sinp sinn ck5n ck5p omp omn trim_omp trim_omn vcc 0 vbn vcas slicer
xmon sinp sinn ck5p ck5n dmp dmn trim_monp trim_monn vcc 0 vbn vcas slicer
xdac_ep trim_epp trim_epn code_ep0 code_ep1 code_ep2 code_ep3 code_ep4 code_ep5 code_ep6 vcc vdd 0 vbn slicer_dac
xdac_em trim_emp trim_emn code_em0 code_em1 code_em2 code_em3 code_em4 code_em5 code_em6 vcc vdd 0 vbn slicer_dac
xdac_op trim_opp trim_opn code_op0 code_op1 code_op2 code_op3 code_op4 code_op5 code_op6 vcc vdd 0 vbn slicer_dac
xdac_om trim_omp trim_omn code_om0 code_om1 code_om2 code_om3 code_om4 code_om5 code_om6 vcc vdd 0 vbn slicer_dac
xdac_mon trim_monp trim_monn code_mon0 code_mon1 code_mon2 code_mon3 code_mon4 code_mon5 code_mon6 vcc vdd 0 vbn
+ slicer_dac
xmux_e epp epn emp emn lop lon ckdp ckdn dep den lep len vcc 0 vbn dfe_mux
xmux_o opp opn omp omn lep len ckdn ckdp dop don lop lon vcc 0 vbn dfe_mux

* forwarded clock, each block on its own vcc branch
vm_rx vcc vcc_rx 0
vm_bufs vcc vcc_bufs 0
vm_bufd vcc vcc_bufd 0
xac_ck ckp ckn ckacp ckacn vcm 0 ac_couple
{clock_path}

* wire loads as in the lane
xw_sinp sinp 0 cparasitic c=20f
xw_sinn sinn 0 cparasitic c=20f
xw_ck5p ck5p 0 cparasitic c=30f
xw_ck5n ck5n 0 cparasitic c=30f
xw_ckdp ckdp 0 cparasitic c=30f
xw_ckdn ckdn 0 cparasitic c=30f
xw_dep dep 0 cparasitic c=10f
xw_den den 0 cparasitic c=10f
xw_dop dop 0 cparasitic c=10f
xw_don don 0 cparasitic c=10f
xw_lep lep 0 cparasitic c=8f
xw_len len 0 cparasitic c=8f
xw_lop lop 0 cparasitic c=8f
xw_lon lon 0 cparasitic c=8f
"""

CLOCK_PATH = """xclk_rx ckacp ckacn ckrxp ckrxn vcc_rx 0 vbn clk_rx
xclk_buf_s ckrxp ckrxn ck5p ck5n vcc_bufs 0 vbn clk_buf stage=1
xclk_buf_d ckrxp ckrxn ckdp ckdn vcc_bufd 0 vbn clk_buf stage=1"""

# the skew run keeps only the deser's latches on the 5 GHz clock; its divider latches take the even line in
# place of each other's outputs, the same clock load without a ring that the operating point cannot solve
FIRST_RANK = """
* deser latches on ckd, with the 2.5 GHz buffers that load the divider
xeven dep den ckdn ckdp e5p e5n vcc 0 vbn cml_latch
xmon_mux dmp dmn ckdp ckdn m5ap m5an vcc 0 vbn cml_latch units=3
xmon_even m5ap m5an ckdn ckdp m5p m5n vcc 0 vbn cml_latch
xdiv1a e5p e5n ckdp ckdn div1ap div1an vcc 0 vbn cml_latch
xdiv1b div1ap div1an ckdn ckdp div1bp div1bn vcc 0 vbn cml_latch
xbuf_c2a div1ap div1an c2p c2n vcc 0 vbn clk_buf units=4
xbuf_c2b div1ap div1an c2bp c2bn vcc 0 vbn clk_buf units=4
xw_c2p c2p 0 cparasitic c=60f
xw_c2n c2n 0 cparasitic c=60f
xw_c2bp c2bp 0 cparasitic c=60f
xw_c2bn c2bn 0 cparasitic c=60f
"""

DESER = """
xdeser dep den dop don dmp dmn ckdp ckdn rst_n
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31
+ mon clk_word vcc vdd 0 vbn deser
"""


def arguments():
    parser = argparse.ArgumentParser(description="clock path against the data eye, and a stop of the forwarded clock")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR", "build/clk_path"))
    parser.add_argument("--channel", type=Path, default=ROOT / "channel" / "channel.sp")
    parser.add_argument("--deser", type=Path, default=ROOT / "circuits" / "deser.sp")
    parser.add_argument("--clock-path", type=Path, default=None,
                        help="file with the clock path's instance lines, in place of the lane's")
    parser.add_argument("--part", choices=["skew", "stop", "both"], default="both")
    parser.add_argument("--bits", type=int, default=EYE_BITS, help="bits read for the eye")
    parser.add_argument("--max-step", type=float, default=2.0, help="transient maximum step of the skew run, ps")
    parser.add_argument("--stop-max-step", type=float, default=5.0, help="transient maximum step of the stop run, ps")
    # one block deck at a time, because make clk_path runs the corners side by side
    parser.add_argument("--model-jobs", type=int, default=1, help="ngspice runs of the model's block decks at once")
    args = parser.parse_args()
    if args.header is None or args.netlist is None:
        parser.error("no header or netlist: set SIGNOFF_HEADER and SIGNOFF_NETLIST or give --header, --netlist")
    if args.model_jobs < 1:
        parser.error(f"--model-jobs {args.model_jobs} is not a positive count")
    args.max_step *= 1e-12
    args.stop_max_step *= 1e-12
    args.corner = os.environ.get("SIGNOFF_CORNER", "hand")
    args.dir = args.dir.resolve()
    return args


def stopped_clock(first_rising, start, stop, resume, end):
    """Clock PWL that runs from start, holds zero differential from stop to resume, then runs again."""
    ramp = lane.EDGE / 0.8
    first, bits = lane.clock_bits(first_rising, start, int((stop - start) / UI) + 4)
    times, values = lane.nrz_pwl(bits, first)
    # last boundary before the stop, where the clock falls to zero over half an edge
    boundary = first + UI * int((stop - first) / UI)
    keep = times <= boundary - ramp / 2
    times, values = list(times[keep]), list(values[keep])
    times += [boundary]
    values += [0.0]
    again, bits = lane.clock_bits(first_rising, resume, int((end - resume) / UI) + 4)
    later, levels = lane.nrz_pwl(bits, again)
    return numpy.r_[times, later[1:]], numpy.r_[values, levels[1:]], boundary, again


def deck(args, paths, codes, stimulus, body, vdd_source, extra, saves, tstop, raw, max_step):
    return "\n".join([
        f"* clock path at {args.corner}",
        f".include {paths['header']}",
        f".include {paths['netlist']}",
        f".include {paths['channel']}",
        *extra,
        "vvcc vcc 0 {vcc}",
        vdd_source,
        "iiref 0 iref 100u",
        lane.deck_codes(codes),
        stimulus,
        body,
        ".option warn=1 maxwarns=100000",
        lane.control(raw.name, tstop, max_step, ["time", *saves], saves),
        ".end",
        "",
    ])


def clock_lines(args):
    if args.clock_path is None:
        return CLOCK_PATH
    return args.clock_path.read_text().strip()


def start_levels(args, env, paths, codes, stimulus, every, name):
    """.ic line from the powered front end's operating point, solved with an ideal deser.

    The whole deck's operating point does not converge. With every front-end node held (every) the skew
    deck's operating point converges at once with vdd up. The stop deck powers vdd up from zero, which the
    real deser needs, and holds only vbn and the coupling capacitors' inner nodes, so that they start where
    the powered front end keeps them.
    """
    circuit = "\n".join([stimulus, BLOCKS.replace("{clock_path}", clock_lines(args)) + DESER])
    front = lane.front_end_op(args, env, paths, [], codes, circuit, name=name)
    held = ["v(vbn)", "v(acp)", "v(acn)", "v(ckacp)", "v(ckacn)"]
    for node in held:
        if node not in front:
            raise lane.Failure(f"error: the front end's operating point has no {node}")
    if every:
        # the ideal deser's nodes and its outputs are not in the skew deck; the devices' own nodes (thermal
        # ones among them) are left free, as holding them stalls the operating point at slow
        held = [node for node in front if node.count(".") <= 1
                and not node.startswith(("v(xdeser.", "v(line", "v(mon)", "v(clk_word)"))]
    return lane.wrap([f"{node}={front[node]:.6f}" for node in held], ".ic")


def skew_run(args, env, paths, codes, slicers, sent, neighbour, data_delay, first_rising):
    tstop = lane.DATA_START + data_delay + sent.size * UI
    raw = args.dir / "skew.raw"
    stimulus = lane.sources(sent, neighbour, first_rising, tstop, args.aggressor_phase)
    body = "\n".join([BLOCKS.replace("{clock_path}", clock_lines(args)) + FIRST_RANK,
                      start_levels(args, env, paths, codes, stimulus, every=True, name="op_skew")])
    saves = ["v(sinp)", "v(sinn)", "v(ck5p)", "v(ck5n)", "v(ckp)", "v(ckn)", "i(vm_rx)", "i(vm_bufs)", "i(vm_bufd)"]
    text = deck(args, paths, codes, stimulus, body, "vvdd vdd 0 {vdd}", [], saves, tstop, raw, args.max_step)
    data, _ = lane.run_ngspice(args.dir / "skew.sp", text, args.dir, env, raw, tstop)
    time = data["time"]
    signal = data["v(sinp)"] - data["v(sinn)"]
    clock = data["v(ck5p)"] - data["v(ck5n)"]
    pins = data["v(ckp)"] - data["v(ckn)"]
    first = lane.DATA_START + data_delay + lane.SETTLING_BITS * UI
    last = first + args.bits * UI
    figures = {}

    # clock path delay, pins to slicer clock inputs, within half a clock period
    figures["delay_ps"] = 1e12 * crossing_delay(time, pins, clock, first, last, guess=0.0, tolerance=UI)

    # lane's sampling instants, a held preamp delay before the slicer clock crossings
    instants, rising = lane.sampling_instants(time, clock)
    bit_index = lane.align_samples(time, signal, instants, sent, data_delay)
    chosen = (bit_index >= lane.SETTLING_BITS) & (bit_index < lane.SETTLING_BITS + args.bits)
    if chosen.sum() != args.bits or not numpy.all(numpy.diff(bit_index[chosen]) == 1):
        raise lane.Failure(f"error: {chosen.sum()} of {args.bits} bits sampled in the eye window")
    held = instants[chosen] - slicers["preamp_delay_s"]

    # eye at the trained thresholds
    eye = conditioned_eye(time, signal, held, sent[bit_index[chosen]], UI, slicers["thresholds_mv"], rising[chosen])
    figures["eye_height_mv"] = eye["height_mv"]
    figures["eye_width_ui"] = eye["width_ui"]
    figures["eye_left_ui"] = eye["left_ui"]
    figures["eye_right_ui"] = eye["right_ui"]
    figures["skew_ps"] = 1e12 * sampling_skew(eye, UI)
    figures["bits"] = args.bits

    # swing and supply current over the eye window
    window = (time >= first) & (time <= last)
    figures["swing_mv"] = 1e3 * numpy.ptp(data["v(ck5p)"][window])
    figures["swing_mvppd"] = 1e3 * numpy.ptp(clock[window])
    for name, source in [("icc_rx_ma", "vm_rx"), ("icc_buf_ma", "vm_bufs")]:
        current = data[f"i({source})"][window]
        figures[name] = 1e3 * numpy.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
    current = data["i(vm_bufd)"][window]
    figures["icc_buf_ma"] += 1e3 * numpy.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
    return figures


def stop_run(args, env, paths, codes, sent, neighbour, data_delay, first_rising):
    tstop = STOP_AT + STOP_LENGTH + RESUMED
    raw = args.dir / "stop.raw"
    times, values, halted, resumed = stopped_clock(first_rising, lane.CLOCK_START, STOP_AT, STOP_AT + STOP_LENGTH,
                                                   tstop)
    count = int(tstop / UI)
    stimulus = lane.sources(sent[:count], neighbour[:count], first_rising, tstop, args.aggressor_phase,
                            clock_wave=(times, values))
    body = "\n".join([BLOCKS.replace("{clock_path}", clock_lines(args)) + DESER,
                      "vrst_n rst_n 0 pwl(0 0 2n 0 2.05n {vdd})",
                      start_levels(args, env, paths, codes, stimulus, every=False, name="op_stop")])
    vdd_source = f"vvdd vdd 0 pwl(0 0 {VDD_RAMP[0]:g} 0 {VDD_RAMP[1]:g} {{vdd}})"
    saves = ["v(clk_word)", "v(ckdp)", "v(ckdn)", "v(ckp)", "v(ckn)"]

    # the npn13G2 run without their self-heating node here: from vdd at zero the first Newton step turned it
    # to NaN at tt and neither gmin nor source stepping recovered, and a few kelvin do not decide whether the
    # dividers and clk_word run
    netlist = args.dir / "stop_cells_no_self_heating.spice"
    netlist.write_text(without_self_heating(paths["netlist"].read_text()))
    text = deck(args, {**paths, "netlist": netlist}, codes, stimulus, body, vdd_source,
                [f".include {args.deser.resolve()}"], saves, tstop, raw, args.stop_max_step)
    data, _ = lane.run_ngspice(args.dir / "stop.sp", text, args.dir, env, raw, tstop)
    time = data["time"]
    word = data["v(clk_word)"]
    vdd = lane.supply("vdd", paths["header"])
    figures = {}
    figures["word_edges"], figures["word_mhz"] = edge_rate(time, word, vdd / 2, halted - 8e-9, halted)
    figures["stop_word_edges"], figures["stop_word_mhz"] = edge_rate(time, word, vdd / 2, halted + STOP_SETTLE,
                                                                     resumed)
    figures["resume_word_edges"], _ = edge_rate(time, word, vdd / 2, resumed + 2e-9, tstop)
    ckd = data["v(ckdp)"] - data["v(ckdn)"]
    before = (time >= halted - 8e-9) & (time <= halted)
    during = (time >= halted + STOP_SETTLE) & (time <= resumed)
    figures["run_ckd_mvppd"] = 1e3 * numpy.ptp(ckd[before])
    figures["stop_ckd_mvppd"] = 1e3 * numpy.ptp(ckd[during])

    # a word clock that never ran before the stop says nothing of what the stop does to it
    if figures["word_edges"] < 2:
        raise lane.Failure(f"error: clk_word has {figures['word_edges']} rising edges in the 8 ns before the stop, "
                           f"with {figures['run_ckd_mvppd']:.3g} mVppd on ckd there")
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def main():
    args = arguments()
    args.dir.mkdir(parents=True, exist_ok=True)
    env = lane.spice_environment(args.dir)
    paths = {"header": args.header.resolve(), "netlist": args.netlist.resolve(), "channel": args.channel.resolve()}
    for path in [*paths.values(), args.deser]:
        if not path.exists():
            sys.exit(f"error: {path} does not exist")

    # codes, neighbour alignment, thresholds and held preamp delay as the lane bench takes them from the model
    try:
        boost, slicer_codes, alignment, model_figures, slicers = lane.trained_codes(args, paths, args.model_jobs)
    except lane.Failure as failure:
        sys.exit(str(failure))
    args.aggressor_offset, args.aggressor_phase = alignment
    codes = lane.code_table(boost, slicer_codes)
    print(f"note: boost {boost}, codes " + ", ".join(f"{name} {slicer_codes[name]:+d}" for name in lane.SLICERS)
          + f", aggressor {args.aggressor_offset} bits ahead and {args.aggressor_phase:.1f} UI late, "
          "from the logic's training on the model")
    print("note: thresholds " + ", ".join(f"{name} {value:+.2f} mV" for name, value in slicers["thresholds_mv"].items())
          + f", held preamp delay {slicers['preamp_delay_s'] * 1e12:.2f} ps")

    count = lane.SETTLING_BITS + args.bits + TAIL_BITS
    sent = prbs7(count + int((STOP_AT + STOP_LENGTH + RESUMED) / UI))
    neighbour = prbs7(sent.size + args.aggressor_offset)[args.aggressor_offset:]
    figures = {"boost": boost, **{f"code_{name}": slicer_codes[name] for name in lane.SLICERS},
               "aggressor_offset_bits": args.aggressor_offset, "aggressor_phase_ui": args.aggressor_phase,
               "preamp_delay_ps": slicers["preamp_delay_s"] * 1e12, "model_sample_ps": model_figures["sample_ps"]}
    show(figures)

    # each part's figures as soon as it ends, since the two runs take about 15 minutes each
    try:
        data_delay, clock_delay = lane.centre_clock(args, env, sent, paths)
        first_rising = (lane.DATA_START + data_delay + UI / 2 - clock_delay) % (2 * UI)
        if args.part in ("skew", "both"):
            skew = skew_run(args, env, paths, codes, slicers, sent[:count], neighbour[:count], data_delay,
                            first_rising)
            show(skew)
            print("note: skew_ps is the sampling instant (slicer clock crossing less the held preamp delay) less "
                  "the centre of the eye's span at the slicers' thresholds, positive when late; model_sample_ps "
                  "is the model's own figure for it")
            if abs(skew["skew_ps"]) > SKEW_LIMIT_PS:
                print(f"note: skew_ps {skew['skew_ps']:+.1f} ps is outside the +-{SKEW_LIMIT_PS:g} ps window")
            sys.stdout.flush()
        if args.part in ("stop", "both"):
            stop = stop_run(args, env, paths, codes, sent, neighbour, data_delay, first_rising)
            show(stop)
            if abs(stop["stop_word_mhz"] - WORD_MHZ) <= 0.1 * WORD_MHZ:
                print(f"note: clk_word free-runs at {stop['stop_word_mhz']:.1f} MHz with the clock stopped, "
                      "inside the 10 % window of clk_word_alive")
    except (lane.Failure, ValueError) as failure:
        message = str(failure)
        sys.exit(message if message.startswith("error:") else f"error: {message}")


if __name__ == "__main__":
    main()
