import numpy


def waveform(time, value):
    """Time and value as float arrays, checked: same length, at least two points, finite, time forward."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} differ in shape")
    if time.size < 2:
        raise ValueError("fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise ValueError("waveform is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, value


def crossings(time, value, level=0.0, edge="rising"):
    """Times at which value crosses level, by linear interpolation between samples."""
    time, value = waveform(time, value)
    before = value[:-1] - level
    after = value[1:] - level
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if edge == "rising":
        chosen = rising
    elif edge == "falling":
        chosen = falling
    elif edge == "both":
        chosen = rising | falling
    else:
        raise ValueError(f"edge {edge!r} is not rising, falling or both")
    index = numpy.nonzero(chosen)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 + (t1 - t0) * v0 / (v0 - v1)
