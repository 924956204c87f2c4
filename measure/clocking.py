import numpy

from measure.crossings import crossings, waveform


def crossing_delay(time, reference, delayed, start, stop, guess=0.0, tolerance=50e-12, edge="both"):
    """Mean delay from the zero crossings of reference in [start, stop] to those of delayed.

    Each reference crossing is paired with the delayed crossing of the same direction nearest to it
    plus guess. A pair further than tolerance from guess means a missing or extra edge, and raises.
    """
    time, reference = waveform(time, reference)
    _, delayed = waveform(time, delayed)
    if not stop > start:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is empty")
    delays = []
    for direction in (("rising", "falling") if edge == "both" else (edge,)):
        found = crossings(time, reference, 0.0, direction)
        found = found[(found >= start) & (found <= stop)]
        later = crossings(time, delayed, 0.0, direction)
        if found.size == 0:
            continue
        if later.size == 0:
            raise ValueError(f"no {direction} crossing of the delayed waveform")
        target = found + guess
        nearest = later[numpy.abs(later[None, :] - target[:, None]).argmin(axis=1)]
        delays.append(nearest - found)
    if not delays:
        raise ValueError(f"no crossing of the reference from {start:.4e} to {stop:.4e} s")
    delays = numpy.concatenate(delays)
    worst = numpy.abs(delays - guess).max()
    if worst > tolerance:
        raise ValueError(f"a crossing pair is {worst:.3e} s from the guess of {guess:.3e} s")
    return float(delays.mean())


def edge_rate(time, value, level, start, stop):
    """Rising crossings of level in [start, stop], and their rate in MHz (0 for fewer than two)."""
    time, value = waveform(time, value)
    if not stop > start:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s leaves the waveform")
    edges = crossings(time, value, level, "rising")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return int(edges.size), 0.0
    return int(edges.size), float((edges.size - 1) / (edges[-1] - edges[0]) / 1e6)
