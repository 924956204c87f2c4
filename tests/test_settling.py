import numpy
import pytest

from measure.settling import check_settled, supply_drift_pct

PERIOD = 3.2e-9
T_FIRST = 20e-9
# 1024 bits, so a tenth holds three whole word periods and a part of a fourth
T_LAST = T_FIRST + 102.4e-9


def supply(slope, spike=0.0):
    """40 mA changing linearly by slope over the window, with a narrow spike every period."""
    time = numpy.arange(0, T_LAST + 1e-9, 2e-12)
    current = 40e-3 * (1 + slope * (time - T_FIRST) / (T_LAST - T_FIRST))
    phase = (time % PERIOD) / PERIOD
    current = current + spike * (phase < 0.05)
    return time, current


def test_flat_passes():
    drift = supply_drift_pct(*supply(0.0, spike=20e-3), T_FIRST, T_LAST, PERIOD)
    assert abs(drift) < 0.05
    assert check_settled({"vcc": drift, "vdd": 0.0})[0] in ("vcc", "vdd")


def test_drifting_fails():
    # each tenth is cut to three periods, so its centre lies 4.8 ns from the window's end
    drift = supply_drift_pct(*supply(0.05), T_FIRST, T_LAST, PERIOD)
    centre = 4.8e-9 / (T_LAST - T_FIRST)
    expected = 100 * 0.05 * (1 - 2 * centre) / (1 + 0.05 * centre)
    assert drift == pytest.approx(expected, rel=1e-3)
    assert drift == pytest.approx(4.52, abs=0.01)
    with pytest.raises(RuntimeError, match="vcc"):
        check_settled({"vcc": drift, "vdd": 0.1})


def test_falling_current_is_negative():
    drift = supply_drift_pct(*supply(-0.05), T_FIRST, T_LAST, PERIOD)
    assert drift == pytest.approx(-4.54, abs=0.01)
    with pytest.raises(RuntimeError):
        check_settled({"vdd": drift})


def test_pattern_period_cancels():
    # word currents repeat every four words, and a tenth of 1024 bits rounds to one such pattern
    time, current = supply(0.0)
    word = (time // PERIOD) % 4
    current = current * (1 + 0.15 * (word == 3))
    assert abs(supply_drift_pct(time, current, T_FIRST, T_LAST, 4 * PERIOD)) < 0.05
    assert abs(supply_drift_pct(time, current, T_FIRST, T_LAST, PERIOD)) > 1


def test_part_cycle_is_left_out():
    # the window starts inside a spike, and a tenth with its part cycle would read -1 %
    time, current = supply(0.0, spike=40e-3)
    assert abs(supply_drift_pct(time, current, 9.65e-9, 42.0e-9, PERIOD)) < 0.01


@pytest.mark.parametrize("drifts, worst", [
    ({"vcc": 0.5, "vdd": -1.5}, "vdd"),
    ({"vdd": -1.5, "vcc": 0.5}, "vdd"),
    ({"vcc": 1.5, "vdd": -0.5}, "vcc"),
    ({"vdd": -0.5, "vcc": 1.5}, "vcc"),
])
def test_worst_named(drifts, worst):
    with pytest.raises(RuntimeError, match=worst):
        check_settled(drifts)


@pytest.mark.parametrize("drifts, worst", [({"vcc": 0.5, "vdd": -0.9}, "vdd"), ({"vdd": 0.2, "vcc": 0.9}, "vcc")])
def test_worst_returned(drifts, worst):
    assert check_settled(drifts) == (worst, drifts[worst])


def test_missing_or_garbled_fails():
    time, current = supply(0.0)
    with pytest.raises(RuntimeError):
        check_settled({})
    with pytest.raises(RuntimeError):
        check_settled({"vcc": float("nan")})
    with pytest.raises(ValueError):
        supply_drift_pct(time, current, T_FIRST, T_LAST + 10e-9, PERIOD)
    with pytest.raises(ValueError):
        supply_drift_pct(time, current, T_LAST, T_FIRST, PERIOD)
    with pytest.raises(ValueError):
        supply_drift_pct(time, current, T_FIRST, T_FIRST + 6e-9, PERIOD)
    with pytest.raises(ValueError):
        supply_drift_pct(time, current[:-1], T_FIRST, T_LAST, PERIOD)
    with pytest.raises(ValueError):
        supply_drift_pct(time, -current, T_FIRST, T_LAST, PERIOD)
    with pytest.raises(ValueError):
        supply_drift_pct([], [], T_FIRST, T_LAST, PERIOD)
