import numpy

from measure.crossings import waveform


def conditioned_eye(time, signal, sample_times, decisions, ui, offsets=None):
    """DFE-conditioned eye: samples split by the previous decision, height the smaller half's.

    offsets are sampling offsets in UI and must include 0 (default -0.5 to 0.5 UI in 0.01 UI).
    Levels and heights are in mV, width in UI. height_ones_* is the lowest one and height_zeros_*
    the highest zero of each pattern, the four edges that the margin scan finds.
    """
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
    if offsets is None:
        offsets = numpy.arange(-50, 51) / 100
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not numpy.any(offsets == 0) or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets must rise and include 0")
    earliest = sample_times.min() + offsets[0] * ui
    latest = sample_times.max() + offsets[-1] * ui
    if earliest < time[0] or latest > time[-1]:
        raise ValueError(f"sampling from {earliest:.4e} to {latest:.4e} s leaves the waveform")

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

    def levels(offset):
        samples = 1e3 * numpy.interp(sample_times[1:] + offset * ui, time, signal)
        return {
            "ones_prev1": samples[patterns["ones_prev1"]].min(),
            "zeros_prev1": samples[patterns["zeros_prev1"]].max(),
            "ones_prev0": samples[patterns["ones_prev0"]].min(),
            "zeros_prev0": samples[patterns["zeros_prev0"]].max(),
        }

    def height(level):
        return min(level["ones_prev1"] - level["zeros_prev1"], level["ones_prev0"] - level["zeros_prev0"])

    centre = levels(0.0)
    heights = numpy.array([height(levels(offset)) for offset in offsets])
    zero = int(numpy.nonzero(offsets == 0)[0][0])
    width = 0.0
    if heights[zero] > 0:
        low = zero
        while low > 0 and heights[low - 1] > 0:
            low -= 1
        high = zero
        while high < offsets.size - 1 and heights[high + 1] > 0:
            high += 1
        width = float(offsets[high] - offsets[low])

    return {
        "height_mv": float(height(centre)),
        "width_ui": width,
        "height_prev1_mv": float(centre["ones_prev1"] - centre["zeros_prev1"]),
        "height_prev0_mv": float(centre["ones_prev0"] - centre["zeros_prev0"]),
        "height_ones_prev1": float(centre["ones_prev1"]),
        "height_zeros_prev1": float(centre["zeros_prev1"]),
        "height_ones_prev0": float(centre["ones_prev0"]),
        "height_zeros_prev0": float(centre["zeros_prev0"]),
        "bits": int(sample_times.size - 1),
    }
