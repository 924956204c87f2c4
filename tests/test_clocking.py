import numpy
import pytest

from measure.clocking import crossing_delay, edge_rate

UI = 100e-12
STEP = 1e-12


def square(frequency, stop, delay=0.0):
    time = numpy.arange(0, stop, STEP)
    phase = numpy.floor(2 * (time - delay) * frequency)
    value = numpy.where(phase % 2 == 0, 1.0, -1.0)
    return time, value


def test_delay_of_a_delayed_copy():
    time, clock = square(5e9, 4e-9)
    _, late = square(5e9, 4e-9, delay=37e-12)
    delay = crossing_delay(time, clock, late, 0.5e-9, 3.5e-9, guess=30e-12)
    assert delay == pytest.approx(37e-12, abs=0.5e-12)
    # the same pair read the other way is an advance
    assert crossing_delay(time, late, clock, 0.5e-9, 3.5e-9, guess=-30e-12) == pytest.approx(-37e-12, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_delay_averages_both_edges(rise, fall):
    time, clock = square(5e9, 4e-9)
    _, up = square(5e9, 4e-9, delay=rise)
    _, down = square(5e9, 4e-9, delay=fall)
    late = numpy.where(clock > 0, up, down)
    late = numpy.where((up > 0) & (down > 0), 1.0, numpy.where((up < 0) & (down < 0), -1.0, late))
    assert crossing_delay(time, clock, late, 0.5e-9, 3.5e-9, guess=15e-12) == pytest.approx(15e-12, abs=0.5e-12)
    assert crossing_delay(time, clock, late, 0.5e-9, 3.5e-9, guess=15e-12, edge="rising") == \
        pytest.approx(rise, abs=0.5e-12)


def test_delay_missing_edge_raises():
    time, clock = square(5e9, 4e-9)
    late = numpy.where(time < 2e-9, clock, 1.0)
    with pytest.raises(ValueError):
        crossing_delay(time, clock, late, 0.5e-9, 3.5e-9, guess=0.0)


def test_delay_empty_window_raises():
    time, clock = square(5e9, 4e-9)
    with pytest.raises(ValueError):
        crossing_delay(time, clock, clock, 3e-9, 1e-9)


def test_edge_rate_running_and_stopped():
    time, word = square(312.5e6, 60e-9)
    count, mhz = edge_rate(time, word, 0.0, 5e-9, 55e-9)
    assert mhz == pytest.approx(312.5, rel=1e-3)
    assert count == pytest.approx(50 * 0.3125, abs=1)
    stopped = numpy.where(time > 20e-9, 1.0, word)
    assert edge_rate(time, stopped, 0.0, 25e-9, 55e-9) == (0, 0.0)
    _, half = square(156.25e6, 60e-9)
    assert edge_rate(time, half, 0.0, 5e-9, 55e-9)[1] == pytest.approx(156.25, rel=1e-3)


def test_edge_rate_bad_window_raises():
    time, word = square(312.5e6, 60e-9)
    with pytest.raises(ValueError):
        edge_rate(time, word, 0.0, 50e-9, 70e-9)
    with pytest.raises(ValueError):
        edge_rate(time, word, 0.0, 30e-9, 20e-9)
