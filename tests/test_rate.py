import numpy
import pytest

from measure.rate import data_rate_gbps

SWING = 0.3
EDGE_10_90 = 30e-12


def clock(frequency, periods=100):
    # non-uniform grid, steps from 1 to 7 ps
    rng = numpy.random.default_rng(7)
    time = numpy.cumsum(rng.uniform(1e-12, 7e-12, int(periods / frequency / 4e-12)))
    phase = (frequency * time + 0.123) % 1
    triangle = 1 - 4 * numpy.abs(phase - 0.5)
    # the full 0 to 100 % edge is 30 ps / 0.8
    slope = 1 / (2 * frequency * EDGE_10_90 / 0.8)
    return time, SWING * numpy.clip(slope * triangle, -1, 1)


@pytest.mark.parametrize("frequency, rate", [(4.999e9, 9.998), (5e9, 10.0)])
def test_rate(frequency, rate):
    assert data_rate_gbps(*clock(frequency)) == rate


def test_too_few_edges_raises():
    with pytest.raises(ValueError):
        data_rate_gbps(*clock(5e9, periods=2))
