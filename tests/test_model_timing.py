import numpy
import pytest

from measure.slicer_timing import crossing_delay, metastable_band, triangle_threshold

TIME = numpy.arange(0, 4e-9, 1e-12)


def test_delay_of_a_delayed_clock():
    clock = numpy.sin(2 * numpy.pi * 5e9 * TIME)
    late = numpy.sin(2 * numpy.pi * 5e9 * (TIME - 37e-12))
    assert crossing_delay(TIME, clock, late, "rising", 0.5e-9, 3.5e-9, 100e-12) == pytest.approx(37e-12, abs=0.2e-12)
    assert crossing_delay(TIME, clock, late, "falling", 0.5e-9, 3.5e-9, 100e-12) == pytest.approx(37e-12, abs=0.2e-12)
    # the other way round the next crossing is a period less the delay away
    assert crossing_delay(TIME, late, clock, "rising", 0.5e-9, 3.5e-9, 200e-12) == pytest.approx(163e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        crossing_delay(TIME, late, clock, "rising", 0.5e-9, 3.5e-9, 100e-12)
    with pytest.raises(ValueError):
        crossing_delay(TIME, clock, late, "up", 0.5e-9, 3.5e-9, 100e-12)


def test_triangle_threshold_cancels_the_delay():
    triangle = 0.1 - 0.2 * numpy.abs(TIME - 2e-9) / 2e-9
    late = numpy.interp(TIME - 20e-12, TIME, triangle)
    threshold = triangle_threshold(TIME, triangle, late - 0.03, 0.1e-9, 3.9e-9)
    assert threshold == pytest.approx(0.03, abs=1e-5)
    assert triangle_threshold(TIME, triangle, late + 0.03, 0.1e-9, 3.9e-9) == pytest.approx(-0.03, abs=1e-5)
    with pytest.raises(ValueError):
        triangle_threshold(TIME, triangle, late - 0.03, 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        triangle_threshold(TIME, triangle, late - 0.5, 0.1e-9, 3.9e-9)


def test_clean_transition_gives_the_ramp_step():
    inputs = numpy.arange(20) * 0.1
    outputs = numpy.where(inputs > 0.95, 0.3, -0.3)
    assert metastable_band(inputs, outputs, 0.3) == pytest.approx(0.1)
    assert metastable_band(inputs[::-1], outputs[::-1], 0.3) == pytest.approx(0.1)


def test_unclean_decisions_widen_the_band():
    inputs = numpy.arange(20) * 0.1
    outputs = numpy.where(inputs > 0.95, 0.3, -0.3)
    outputs[8] = 0.3
    outputs[12] = 0.05
    assert metastable_band(inputs, outputs, 0.3) == pytest.approx(0.4)
    assert metastable_band(inputs[::-1], outputs[::-1], 0.3) == pytest.approx(0.4)


@pytest.mark.parametrize("inputs, outputs, swing", [
    ([0, 1, 2, 3], [-0.3, -0.3, -0.3, -0.3], 0.3),
    ([0, 1, 2], [-0.3, 0.3, 0.3], 0.3),
    ([0, 1, 2, 3], [-0.3, 0.3, 0.3], 0.3),
    ([0, 1, numpy.nan, 3], [-0.3, -0.3, 0.3, 0.3], 0.3),
    ([0, 1, 2, 3], [-0.3, -0.3, 0.3, 0.3], 0.0),
])
def test_garbled_ramps_fail(inputs, outputs, swing):
    with pytest.raises(ValueError):
        metastable_band(inputs, outputs, swing)
