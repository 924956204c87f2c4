import numpy
import pytest

from measure.eye import conditioned_eye
from measure.prbs import prbs7

UI = 100e-12
A = 0.060
H1 = 0.016


def lane(main, h1, gain=0.0, bits=400):
    """y[k] = (A + gain s[k-1]) s[k] + h1 s[k-1], linear between bit centres."""
    decisions = prbs7(bits)
    s = 2.0 * decisions - 1
    previous = numpy.r_[-1.0, s[:-1]]
    level = (main + gain * previous) * s + h1 * previous
    centres = (numpy.arange(bits) + 0.5) * UI
    time = numpy.arange(20 * bits + 1) * UI / 20
    return time, numpy.interp(time, centres, level), centres, decisions


def test_height_and_width_closed_form():
    time, signal, centres, decisions = lane(A, H1)
    # halves both 2A; unconditioned or d[k-2] would give 2A - 2H1
    eye = conditioned_eye(time, signal, centres[1:-1], decisions[1:-1], UI, numpy.arange(-99, 100) / 100)
    assert eye["height_mv"] == pytest.approx(120.0)
    assert eye["height_ones_prev1"] == pytest.approx(76.0)
    assert eye["height_zeros_prev0"] == pytest.approx(-76.0)
    # open while offset < A / (2A - H1) late and < A / (A + H1) early
    assert eye["width_ui"] == pytest.approx(0.57 + 0.78)


def test_default_sweep():
    # negative h1 closes the late side at A / (2A + 16 mV), the early side stays open past 0.5 UI
    time, signal, centres, decisions = lane(A, -H1)
    eye = conditioned_eye(time, signal, centres[1:-1], decisions[1:-1], UI)
    assert eye["height_mv"] == pytest.approx(120.0)
    assert eye["width_ui"] == pytest.approx(0.44 + 0.5)


@pytest.mark.parametrize("gain, smaller", [(0.01, "height_prev0_mv"), (-0.01, "height_prev1_mv")])
def test_smaller_half_taken(gain, smaller):
    time, signal, centres, decisions = lane(A, H1, gain)
    eye = conditioned_eye(time, signal, centres[1:-1], decisions[1:-1], UI)
    assert eye[smaller] == pytest.approx(100.0)
    assert eye["height_mv"] == pytest.approx(100.0)
    assert max(eye["height_prev0_mv"], eye["height_prev1_mv"]) == pytest.approx(140.0)


def test_closed_eye_reported_as_is():
    time, signal, centres, decisions = lane(A, H1, gain=-0.07)
    eye = conditioned_eye(time, signal, centres[1:-1], decisions[1:-1], UI)
    assert eye["height_mv"] == pytest.approx(-20.0)
    assert eye["width_ui"] == 0.0


def test_bad_input_raises():
    time, signal, centres, decisions = lane(A, H1)
    with pytest.raises(ValueError):
        conditioned_eye(time, signal, [], [], UI)
    with pytest.raises(ValueError):
        conditioned_eye(time, signal, centres[1:-1], decisions[1:-2], UI)
    with pytest.raises(ValueError):
        conditioned_eye(time[:-1], signal, centres[1:-1], decisions[1:-1], UI)
    # sweep past the end of the waveform
    with pytest.raises(ValueError):
        conditioned_eye(time[:-5], signal[:-5], centres[1:], decisions[1:], UI)
