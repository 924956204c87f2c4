import numpy
import pytest

from measure.slicer_timing import metastable_band, triangle_threshold

TIME = numpy.arange(0, 4e-9, 1e-12)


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
    assert metastable_band(inputs, outputs, 0.3) == pytest.approx(0.6)
    assert metastable_band(inputs[::-1], outputs[::-1], 0.3) == pytest.approx(0.6)


def test_one_unresolved_decision_spans_its_neighbours():
    inputs = numpy.arange(20) * 0.1
    outputs = numpy.where(inputs > 0.95, 0.3, -0.3)
    outputs[10] = 0.02
    assert metastable_band(inputs, outputs, 0.3) == pytest.approx(0.2)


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
