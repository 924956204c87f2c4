import math

import numpy

from measure.crossings import waveform

DATA_SLICERS = ("ep", "em", "op", "om")
SCAN_OFFSETS = numpy.arange(-100, 101) / 100


def _checked_bits(time, signal, sample_times, decisions, ui):
    time, signal = waveform(time, signal)
    sample_times = numpy.asarray(sample_times, dtype=float)
    decisions = numpy.asarray(decisions)
    if sample_times.ndim != 1 or sample_times.shape != decisions.shape:
        raise ValueError(f"{sample_times.shape} sample times for {decisions.shape} decisions")
    if sample_times.size < 2:
        raise ValueError("fewer than two bits")
    if not numpy.all(numpy.isfinite(sample_times)) or numpy.any((decisions != 0) & (decisions != 1)):
        raise ValueError("sample times not finite or decisions not 0 and 1")
    if not ui > 0:
        raise ValueError(f"ui {ui} is not positive")
    return time, signal, sample_times, decisions


def _patterns(decisions):
    # bit k against its previous decision d[k-1]; bit 0 has none
    current = decisions[1:] == 1
    previous = decisions[:-1] == 1
    patterns = {
        "ones_prev1": current & previous,
        "zeros_prev1": ~current & previous,
        "ones_prev0": current & ~previous,
        "zeros_prev0": ~current & ~previous,
    }
    for name, chosen in patterns.items():
        if not numpy.any(chosen):
            raise ValueError(f"no bit of pattern {name}")
    return current, previous, patterns


def _inside(time, sample_times, earliest_ui, latest_ui, ui):
    earliest = sample_times.min() + earliest_ui * ui
    latest = sample_times.max() + latest_ui * ui
    if earliest < time[0] or latest > time[-1]:
        raise ValueError(f"sampling from {earliest:.4e} to {latest:.4e} s leaves the waveform")


def conditioned_height(time, signal, sample_times, decisions, ui):
    """DFE-conditioned eye height at the sample times, in mV.

    The samples are split by the previous decision. height_ones_* is the lowest one and height_zeros_*
    the highest zero of each pattern, the four edges that the margin scan finds, and the height is the
    smaller of the two halves.
    """
    time, signal, sample_times, decisions = _checked_bits(time, signal, sample_times, decisions, ui)
    _, _, patterns = _patterns(decisions)
    _inside(time, sample_times, 0.0, 0.0, ui)

    samples = 1e3 * numpy.interp(sample_times[1:], time, signal)
    level = {name: samples[chosen].min() if name.startswith("ones") else samples[chosen].max()
             for name, chosen in patterns.items()}
    prev1 = level["ones_prev1"] - level["zeros_prev1"]
    prev0 = level["ones_prev0"] - level["zeros_prev0"]
    return {
        "height_mv": float(min(prev1, prev0)),
        "height_prev1_mv": float(prev1),
        "height_prev0_mv": float(prev0),
        **{f"height_{name}": float(value) for name, value in level.items()},
        "bits": int(sample_times.size - 1),
    }


def threshold_span(time, signal, sample_times, decisions, ui, thresholds, even, offsets=None):
    """Open span of sampling offsets around offset 0 at the data slicers' own thresholds, in UI.

    thresholds holds the ep, em, op and om thresholds in mV, each its code times the DAC step plus its
    offset. even marks the bits that the even slicers decide. A bit after a one is read against the +h1
    slicer of its phase and a bit after a zero against the -h1 slicer, and the span is open while every
    one stays above its threshold and every zero below it. The ends are interpolated to the zero of the
    smallest margin. A span closed at offset 0 has width 0 and no ends, and a span that reaches either
    end of the offsets raises.
    """
    time, signal, sample_times, decisions = _checked_bits(time, signal, sample_times, decisions, ui)
    current, previous, _ = _patterns(decisions)
    if not isinstance(thresholds, dict) or set(thresholds) != set(DATA_SLICERS):
        raise ValueError(f"thresholds must name exactly {', '.join(DATA_SLICERS)}")
    for name in DATA_SLICERS:
        value = thresholds[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"threshold {name} = {value!r} is not a finite number")
    even = numpy.asarray(even)
    if even.shape != decisions.shape or even.dtype != bool:
        raise ValueError(f"even must be {decisions.shape[0]} booleans, not {even.shape} of {even.dtype}")
    offsets = SCAN_OFFSETS if offsets is None else numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or not numpy.any(offsets == 0) or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets must rise and include 0")
    _inside(time, sample_times, offsets[0], offsets[-1], ui)

    # the slicer that decides each bit
    phase = even[1:]
    level = numpy.select([phase & previous, phase & ~previous, ~phase & previous],
                         [thresholds["ep"], thresholds["em"], thresholds["op"]], thresholds["om"])
    sign = numpy.where(current, 1.0, -1.0)

    instants = sample_times[1:, None] + offsets[None, :] * ui
    samples = 1e3 * numpy.interp(instants, time, signal)
    margin = (sign[:, None] * (samples - level[:, None])).min(axis=0)

    zero = int(numpy.nonzero(offsets == 0)[0][0])
    if margin[zero] <= 0:
        return {"width_ui": 0.0, "left_ui": math.nan, "right_ui": math.nan}
    low = zero
    while low > 0 and margin[low - 1] > 0:
        low -= 1
    high = zero
    while high < offsets.size - 1 and margin[high + 1] > 0:
        high += 1
    if low == 0 or high == offsets.size - 1:
        raise ValueError(f"the eye is still open at {offsets[0] if low == 0 else offsets[-1]:+.2f} UI, "
                         "the end of the scan")

    def end(outside, inside):
        share = margin[inside] / (margin[inside] - margin[outside])
        return float(offsets[inside] + share * (offsets[outside] - offsets[inside]))

    left, right = end(low - 1, low), end(high + 1, high)
    return {"width_ui": right - left, "left_ui": left, "right_ui": right}


def sampling_skew(span, ui):
    """Sampling instant less the centre of an open span from threshold_span, in seconds, positive when late."""
    try:
        left, right = float(span["left_ui"]), float(span["right_ui"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"no span ends in {span!r}") from None
    if not ui > 0:
        raise ValueError(f"ui {ui} is not positive")
    if not (math.isfinite(left) and math.isfinite(right)) or not left < 0 < right:
        raise ValueError(f"span from {left} to {right} UI does not hold the sampling instant")
    return -(left + right) / 2 * ui


def conditioned_eye(time, signal, sample_times, decisions, ui, thresholds, even, offsets=None):
    """Conditioned height at the sample times and the span at the slicers' thresholds, together."""
    eye = conditioned_height(time, signal, sample_times, decisions, ui)
    eye.update(threshold_span(time, signal, sample_times, decisions, ui, thresholds, even, offsets))
    return eye
