import argparse
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.lane import PRBS_PERIOD, LaneModel, sweep_aggressor, worst_alignment  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def error_rate(margins_mv, sigmas_mv):
    """Mean of Q(margin / sigma) over the bits; a negative margin is a decision on the wrong side."""
    margins = numpy.asarray(margins_mv, dtype=float)
    sigmas = numpy.asarray(sigmas_mv, dtype=float)
    if margins.ndim != 1 or margins.shape != sigmas.shape or margins.size == 0:
        raise ValueError("margins and sigmas must be two equal, non-empty series")
    if not numpy.all(numpy.isfinite(margins)) or not numpy.all(sigmas > 0):
        raise ValueError("margins not finite or sigmas not positive")
    return float(numpy.mean([0.5 * math.erfc(margin / sigma / math.sqrt(2)) for margin, sigma in
                             zip(margins, sigmas)]))


def input_noise_mv(bench, header, netlist, run_dir, boost):
    """Preamp output noise of the .noise deck referred to the slicer input, rms in mV."""
    text = bench.deck_text("noise", header, netlist)
    bits = {f"b{bit}": (boost >> bit) & 1 for bit in range(3)}
    text = text.replace(".param b0=0 b1=0 b2=0", ".param " + " ".join(f"{k}={v}" for k, v in bits.items()))
    env = bench.spice_environment(run_dir)
    deck = run_dir / "noise.sp"
    deck.write_text(text)
    log = bench.run_deck_text(deck, run_dir, env)
    values = {}
    for name in ("preamp_gain", "preamp_noise_v"):
        found = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"{name} =")]
        if len(found) != 1:
            raise SystemExit(f"error: {len(found)} lines of {name} in {deck.with_suffix('.log')}")
        values[name] = float(found[0])
    if not values["preamp_gain"] > 0:
        raise SystemExit(f"error: preamp gain {values['preamp_gain']}")
    return 1e3 * values["preamp_noise_v"] / values["preamp_gain"]


def main():
    parser = argparse.ArgumentParser(description="error-rate estimate of the model at one corner")
    parser.add_argument("--parameters", type=Path, required=True, help="parameter set from benches/model.py")
    parser.add_argument("--header", type=Path, required=True, help="the corner's header from signoff sim")
    parser.add_argument("--netlist", type=Path, required=True, help="the corner's cells from signoff sim")
    parser.add_argument("--dir", type=Path, default=Path("build/ber_estimate"))
    parser.add_argument("--jitter-ps", type=float, default=1.0, help="clock jitter assumed, rms")
    args = parser.parse_args()
    args.dir = args.dir.resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    bench = load_bench()
    parameters = json.loads(args.parameters.read_text())
    model = LaneModel(parameters)
    codes = parameters["codes"]
    try:
        noise = input_noise_mv(bench, args.header.resolve(), args.netlist.resolve(), args.dir,
                               parameters["ctle"]["boost"])
    except bench.Failure as failure:
        sys.exit(str(failure))

    offset, phase, _ = worst_alignment(sweep_aggressor(model))
    model.set_aggressor(offset, phase, True)
    time, wave = model.slicer_input(offset, phase, True)
    slope = numpy.gradient(wave, time * 1e12)
    margins, sigmas = [], []
    for bit in range(2 * PRBS_PERIOD):
        sent = int(model.pattern[bit % PRBS_PERIOD])
        previous = int(model.pattern[(bit - 1) % PRBS_PERIOD])
        name = ("ep" if previous else "em") if bit % 2 == 0 else ("op" if previous else "om")
        margin = model.value_mv(bit) - codes[name] * model.step_mv - model.offsets_mv[name]
        margins.append(margin if sent else -margin)
        rate = numpy.interp(model.instants[bit], time, slope)
        sigmas.append(math.hypot(noise, rate * args.jitter_ps))
    rate = error_rate(margins, sigmas)
    print(f"note: estimate from the model at {parameters.get('corner', 'an unnamed')} corner, aggressor at "
          f"{offset} bits and {phase:.1f} UI, input noise from .noise of ctle and slicer preamp, "
          f"clock jitter assumed {args.jitter_ps:g} ps rms, gaussian")
    print(f"input_noise_mv = {noise:.4g}")
    print(f"jitter_ps = {args.jitter_ps:.4g}")
    print(f"smallest_margin_mv = {min(margins):.4g}")
    print(f"ber_estimate = {rate:.3g}")


if __name__ == "__main__":
    main()
