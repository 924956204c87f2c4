import numpy
import pytest

from measure.crossings import crossings

FREQUENCY = 1e9
PHASE = 0.3


def sine():
    time = numpy.linspace(0, 5e-9, 5001)
    return time, numpy.sin(2 * numpy.pi * FREQUENCY * time + PHASE)


def test_rising_and_falling():
    time, value = sine()
    first_rising = (2 * numpy.pi - PHASE) / (2 * numpy.pi * FREQUENCY)
    first_falling = (numpy.pi - PHASE) / (2 * numpy.pi * FREQUENCY)
    rising = crossings(time, value, edge="rising")
    falling = crossings(time, value, edge="falling")
    assert rising == pytest.approx(first_rising + numpy.arange(5) / FREQUENCY, abs=1e-15)
    assert falling == pytest.approx(first_falling + numpy.arange(5) / FREQUENCY, abs=1e-15)
    assert numpy.array_equal(crossings(time, value, edge="both"), numpy.sort(numpy.r_[rising, falling]))


def test_level():
    time, value = sine()
    rising = crossings(time, value, level=0.5)
    expected = (numpy.pi / 6 - PHASE) / (2 * numpy.pi * FREQUENCY)
    assert rising[0] == pytest.approx(expected, abs=1e-14)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, numpy.nan, 1]),
    ([0], [1]),
    ([0, 2, 1], [0, 1, 2]),
])
def test_garbled_raises(time, value):
    with pytest.raises(ValueError):
        crossings(time, value)


def test_unknown_edge_raises():
    time, value = sine()
    with pytest.raises(ValueError):
        crossings(time, value, edge="up")
