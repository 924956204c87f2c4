import numpy

from measure.crossings import crossings, waveform


def crossing_delay(time, reference, delayed, edge, start, stop, limit):
    """Mean delay from each crossing of reference in [start, stop] to the next crossing of delayed, same edge.

    A reference crossing with no delayed crossing within limit is skipped; fewer than three matches fail.
    """
    first = crossings(time, reference, 0.0, edge)
    second = crossings(time, delayed, 0.0, edge)
    first = first[(first >= start) & (first <= stop)]
    delays = []
    for instant in first:
        later = second[second >= instant]
        if later.size and later[0] - instant <= limit:
            delays.append(later[0] - instant)
    if len(delays) < 3:
        raise ValueError(f"{len(delays)} matched {edge} crossings between {start:.3e} and {stop:.3e} s")
    return float(numpy.mean(delays))


def triangle_threshold(time, inp, out, start, stop):
    """Input at which out crosses zero on a slow triangle in [start, stop], the mean of the rising and falling
    crossings, so the delay from inp to out cancels."""
    time, inp = waveform(time, inp)
    out = waveform(time, out)[1]
    window = (time >= start) & (time <= stop)
    rising = crossings(time[window], out[window], 0.0, "rising")
    falling = crossings(time[window], out[window], 0.0, "falling")
    if rising.size != 1 or falling.size != 1:
        raise ValueError(f"{rising.size} rising and {falling.size} falling crossings between {start:.3e} "
                         f"and {stop:.3e} s, one each expected")
    return float((numpy.interp(rising[0], time, inp) + numpy.interp(falling[0], time, inp)) / 2)


def metastable_band(inputs, outputs, swing):
    """Input span over which decisions on a slow ramp are not clean, in the unit of inputs.

    A clean decision has |output| of at least half the full swing and the sign of the ramp's side.
    The span runs from the lowest input that is not a clean zero to the highest that is not a clean one.
    When every decision is clean, it is the gap between the last zero and the first one, a bound.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 4:
        raise ValueError("inputs and outputs must be two equal series of at least four decisions")
    if not numpy.all(numpy.isfinite(inputs)) or not numpy.all(numpy.isfinite(outputs)) or not swing > 0:
        raise ValueError("inputs, outputs or swing not finite and positive")
    clean_one = outputs >= swing / 2
    clean_zero = outputs <= -swing / 2
    if not numpy.any(clean_one) or not numpy.any(clean_zero):
        raise ValueError("the ramp does not reach clean decisions of both signs")
    lowest = inputs[~clean_zero].min()
    highest = inputs[~clean_one].max()
    return float(abs(highest - lowest))
