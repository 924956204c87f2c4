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


def _inside(time, sample_times, earliest_ui, latest_ui, ui):
    earliest = sample_times.min() + earliest_ui * ui
    latest = sample_times.max() + latest_ui * ui
    if earliest < time[0] or latest > time[-1]:
        raise ValueError(f"sampling from {earliest:.4e} to {latest:.4e} s leaves the waveform")


def _pooled(waveforms, ui, offsets, even=False):
    """Samples of every waveform at its sample times plus each offset, with the bits' patterns, pooled.

    Each waveform is (time, signal, sample_times, decisions) and, with even, also the bits that the even
    slicers decide. The first bit of each waveform gives only the previous decision of its second.
    """
    waveforms = list(waveforms)
    if not waveforms:
        raise ValueError("no waveforms")
    samples, current, previous, phase = [], [], [], []
    for number, item in enumerate(waveforms):
        if len(item) != (5 if even else 4):
            raise ValueError(f"waveform {number} has {len(item)} parts, not {5 if even else 4}")
        time, signal, sample_times, decisions = _checked_bits(*item[:4], ui)
        _inside(time, sample_times, offsets[0], offsets[-1], ui)
        if even:
            parity = numpy.asarray(item[4])
            if parity.shape != decisions.shape or parity.dtype != bool:
                raise ValueError(f"even must be {decisions.shape[0]} booleans, not {parity.shape} of {parity.dtype}")
            phase.append(parity[1:])
        instants = sample_times[1:, None] + offsets[None, :] * ui
        samples.append(1e3 * numpy.interp(instants, time, signal))
        current.append(decisions[1:] == 1)
        previous.append(decisions[:-1] == 1)
    current, previous = numpy.concatenate(current), numpy.concatenate(previous)
    patterns = {
        "ones_prev1": current & previous,
        "zeros_prev1": ~current & previous,
        "ones_prev0": current & ~previous,
        "zeros_prev0": ~current & ~previous,
    }
    for name, chosen in patterns.items():
        if not numpy.any(chosen):
            raise ValueError(f"no bit of pattern {name}")
    pooled = {"samples": numpy.concatenate(samples), "current": current, "previous": previous,
              "patterns": patterns}
    if even:
        pooled["even"] = numpy.concatenate(phase)
    return pooled


def pooled_height(waveforms, ui):
    """DFE-conditioned eye height over the bits of several waveforms together, in mV.

    waveforms holds (time, signal, sample_times, decisions) for each run. The samples are split by the
    previous decision. height_ones_* is the lowest one and height_zeros_* the highest zero of each pattern
    over every run, the four edges that the margin scan finds, and the height is the smaller of the two
    halves, so it is never above the worst run's own.
    """
    pooled = _pooled(waveforms, ui, numpy.zeros(1))
    samples = pooled["samples"][:, 0]
    level = {name: samples[chosen].min() if name.startswith("ones") else samples[chosen].max()
             for name, chosen in pooled["patterns"].items()}
    prev1 = level["ones_prev1"] - level["zeros_prev1"]
    prev0 = level["ones_prev0"] - level["zeros_prev0"]
    return {
        "height_mv": float(min(prev1, prev0)),
        "height_prev1_mv": float(prev1),
        "height_prev0_mv": float(prev0),
        **{f"height_{name}": float(value) for name, value in level.items()},
        "bits": int(samples.size),
    }


def conditioned_height(time, signal, sample_times, decisions, ui):
    """DFE-conditioned eye height at the sample times of one waveform, in mV (see pooled_height)."""
    return pooled_height([(time, signal, sample_times, decisions)], ui)


def pooled_span(waveforms, ui, thresholds, offsets=None):
    """Open span of sampling offsets around offset 0 at the data slicers' own thresholds, in UI, over the bits
    of several waveforms together.

    waveforms holds (time, signal, sample_times, decisions, even) for each run, where even marks the bits
    that the even slicers decide. thresholds holds the ep, em, op and om thresholds in mV, each its code
    times the DAC step plus its offset. A bit after a one is read against the +h1 slicer of its phase and a
    bit after a zero against the -h1 slicer, and the span is open while every one of every run stays above
    its threshold and every zero below it. The ends are interpolated to the zero of the smallest margin. A
    span closed at offset 0 has width 0 and no ends, and a span that reaches either end of the offsets
    raises.
    """
    if not isinstance(thresholds, dict) or set(thresholds) != set(DATA_SLICERS):
        raise ValueError(f"thresholds must name exactly {', '.join(DATA_SLICERS)}")
    for name in DATA_SLICERS:
        value = thresholds[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"threshold {name} = {value!r} is not a finite number")
    offsets = SCAN_OFFSETS if offsets is None else numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or not numpy.any(offsets == 0) or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets must rise and include 0")
    pooled = _pooled(waveforms, ui, offsets, even=True)
    current, previous, phase = pooled["current"], pooled["previous"], pooled["even"]

    # the slicer that decides each bit
    level = numpy.select([phase & previous, phase & ~previous, ~phase & previous],
                         [thresholds["ep"], thresholds["em"], thresholds["op"]], thresholds["om"])
    sign = numpy.where(current, 1.0, -1.0)
    margin = (sign[:, None] * (pooled["samples"] - level[:, None])).min(axis=0)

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


def threshold_span(time, signal, sample_times, decisions, ui, thresholds, even, offsets=None):
    """Open span at the data slicers' own thresholds over the bits of one waveform, in UI (see pooled_span)."""
    return pooled_span([(time, signal, sample_times, decisions, even)], ui, thresholds, offsets)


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
