import numpy
import pytest

from measure.clocking import crossing_delay, edge_rate, eye_span
from measure.prbs import prbs7

UI = 100e-12
STEP = 1e-12


def nrz(bits, edge=30e-12):
    """Bits of +-50 mV on a 1 ps grid, linear edges centred on the bit boundaries."""
    time = numpy.arange(0, (len(bits) + 2) * UI, STEP)
    level = numpy.where(numpy.asarray(bits) > 0, 0.05, -0.05)
    index = numpy.clip((time / UI).astype(int), 0, len(bits) - 1)
    signal = level[index].astype(float)
    ramp = edge / 0.8
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            near = numpy.abs(time - k * UI) < ramp / 2
            signal[near] = level[k - 1] + (level[k] - level[k - 1]) * (time[near] - k * UI + ramp / 2) / ramp
    return time, signal


def square(frequency, stop, delay=0.0):
    time = numpy.arange(0, stop, STEP)
    phase = numpy.floor(2 * (time - delay) * frequency)
    value = numpy.where(phase % 2 == 0, 1.0, -1.0)
    return time, value


# the previous decision keeps the early side open until the previous bit's edge ramp begins
EARLY_END = -0.5 - 0.375 / 2
LATE_END = 0.5


@pytest.mark.parametrize("shift_ui", [0.13, -0.21])
def test_eye_centre_against_sample_shift(shift_ui):
    bits = prbs7(200)
    time, signal = nrz(bits)
    samples = (numpy.arange(10, 190) + 0.5 + shift_ui) * UI
    span = eye_span(time, signal, samples, bits[10:190], UI)
    assert span["low_ui"] == pytest.approx(EARLY_END - shift_ui, abs=0.011)
    assert span["high_ui"] == pytest.approx(LATE_END - shift_ui, abs=0.006)
    assert span["centre_ui"] == pytest.approx((EARLY_END + LATE_END) / 2 - shift_ui, abs=0.008)


def test_eye_picks_tallest_span():
    bits = prbs7(200)
    time, signal = nrz(bits)
    samples = (numpy.arange(10, 190) + 0.5) * UI
    # the offsets reach into both neighbouring bits, whose spans must not be chosen
    wide = eye_span(time, signal, samples, bits[10:190], UI, offsets=numpy.arange(-150, 151) / 100)
    assert wide["centre_ui"] == pytest.approx((EARLY_END + LATE_END) / 2, abs=0.008)
    assert wide["tallest_mv"] == pytest.approx(100.0, abs=0.1)


def test_eye_open_at_the_end_raises():
    bits = prbs7(200)
    time, signal = nrz(bits)
    samples = (numpy.arange(10, 190) + 0.5) * UI
    with pytest.raises(ValueError):
        eye_span(time, signal, samples, bits[10:190], UI, offsets=numpy.arange(-20, 21) / 100)


def test_eye_closed_raises():
    bits = prbs7(200)
    time, signal = nrz(bits)
    samples = (numpy.arange(10, 190) + 0.5) * UI
    with pytest.raises(ValueError):
        eye_span(time, signal, samples, 1 - bits[10:190], UI)


def test_eye_garbled_raises():
    bits = prbs7(200)
    time, signal = nrz(bits)
    signal[50] = numpy.nan
    with pytest.raises(ValueError):
        eye_span(time, signal, (numpy.arange(10, 190) + 0.5) * UI, bits[10:190], UI)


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
