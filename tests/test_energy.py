import numpy
import pytest

from measure.energy import energy_pj_bit

TIME = numpy.linspace(0, 10e-9, 10001)


def test_constant_currents():
    currents = {"vcc": (2.5, numpy.full(TIME.size, 42e-3)), "vdd": (1.2, numpy.full(TIME.size, 3.4e-3))}
    expected = (2.5 * 42e-3 + 1.2 * 3.4e-3) / 10e9 * 1e12
    assert energy_pj_bit(TIME, currents, 1e-9, 9e-9, 10.0) == pytest.approx(expected)


def test_square_wave_current():
    # 40 mA for 25 % of each 800 ps period, window of whole periods off the grid
    square = numpy.where((TIME % 800e-12) < 200e-12, 40e-3, 0.0)
    energy = energy_pj_bit(TIME, {"vcc": (2.5, square)}, 0.4e-9, 8.4e-9, 10.0)
    assert energy == pytest.approx(2.5 * 10e-3 / 10e9 * 1e12, rel=2e-3)


def test_window_outside_raises():
    currents = {"vcc": (2.5, numpy.full(TIME.size, 1e-3))}
    with pytest.raises(ValueError):
        energy_pj_bit(TIME, currents, 5e-9, 11e-9, 10.0)
    with pytest.raises(ValueError):
        energy_pj_bit(TIME, currents, 5e-9, 4e-9, 10.0)


def test_negative_average_raises():
    currents = {"vcc": (2.5, numpy.full(TIME.size, 42e-3)), "vdd": (1.2, numpy.full(TIME.size, -3.4e-3))}
    with pytest.raises(ValueError, match="vdd"):
        energy_pj_bit(TIME, currents, 1e-9, 9e-9, 10.0)
