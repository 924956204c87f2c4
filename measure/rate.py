import numpy

from measure.crossings import crossings


def data_rate_gbps(time, clock_diff):
    """Half-rate DDR data rate from the differential clock: two bits a clock period, in Gb/s to 0.001."""
    edges = crossings(time, clock_diff, 0.0, "rising")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising clock edges, need at least 3")
    periods = numpy.diff(edges)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    # a glitch or a missing edge would bias the mean
    if numpy.any(numpy.abs(periods - period) > 0.1 * period):
        raise ValueError(f"clock periods from {periods.min():.4e} to {periods.max():.4e} s, not steady")
    return round(2.0 / period / 1e9, 3)
