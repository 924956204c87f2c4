import numpy
import pytest

from measure.settling import check_settled, drift_limit_pct, supply_drift_pct, tenth_span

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
    for limit in [float("nan"), 0.0, -1.0]:
        with pytest.raises(RuntimeError, match="limit"):
            check_settled({"vcc": 0.1, "vdd": 0.1}, limit)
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


# four 32-bit words, the lane's pattern period, and the windows of one 1024-bit run and of a 512-bit run
PATTERN = 12.8e-9
LONG = 102.4e-9
SHORT = 51.2e-9


def test_limit_keeps_the_long_runs_rate():
    # tenths' centres 89.6 ns apart in a 1024-bit run, 38.4 ns in a 512-bit run and 12.8 ns in a 256-bit run
    assert drift_limit_pct(LONG, LONG, PATTERN) == pytest.approx(1.0)
    assert drift_limit_pct(SHORT, LONG, PATTERN) == pytest.approx(38.4 / 89.6)
    assert drift_limit_pct(25.6e-9, LONG, PATTERN) == pytest.approx(12.8 / 89.6)
    assert drift_limit_pct(SHORT, LONG, PATTERN, 2.0) == pytest.approx(2 * 38.4 / 89.6)


def ramp(t_first, t_last, at_first, at_last, period=PATTERN):
    """A current rising linearly from at_first at t_first to at_last at t_last, with a spike every period."""
    time = numpy.arange(0, 150e-9, 2e-12)
    current = at_first + (at_last - at_first) * (time - t_first) / (t_last - t_first)
    return time, current + 5e-3 * ((time % period) / period < 0.05)


def test_short_run_with_the_unsettled_lanes_drift_fails():
    # 38.6 mA from 20 to 30 ns and 41.6 mA from 130 to 140 ns, a 512-bit run from 20 ns
    time, current = ramp(25e-9, 135e-9, 38.6e-3, 41.6e-3)
    drift = supply_drift_pct(time, current, 20e-9, 20e-9 + SHORT, PATTERN)
    # mean 38.6 + 3 x 1.4 / 110 mA against 38.6 + 3 x 39.8 / 110 mA, spikes adding 0.25 mA to each
    assert drift == pytest.approx(100 * 3 * 38.4 / 110 / (38.6 + 3 * 1.4 / 110 + 0.25), rel=1e-3)
    with pytest.raises(RuntimeError, match="vcc"):
        check_settled({"vcc": drift, "vdd": 0.0}, drift_limit_pct(SHORT, LONG, PATTERN))
    # it would pass a bare 1 % over the short run only if the drift were a third of this
    assert 2.5 < drift < 3.0


def test_short_run_of_a_settled_lane_passes():
    # 0.2 % between the tenths' centres of a 512-bit run
    time, current = ramp(26.4e-9, 64.8e-9, 40.0e-3, 40.08e-3)
    drift = supply_drift_pct(time, current, 20e-9, 20e-9 + SHORT, PATTERN)
    assert drift == pytest.approx(0.08 / 40.25 * 100, rel=1e-3)
    assert check_settled({"vcc": drift, "vdd": -0.1}, drift_limit_pct(SHORT, LONG, PATTERN)) == ("vcc", drift)


@pytest.mark.parametrize("share", [1.0, 1 - 1e-12, 1 + 1e-12])
def test_window_of_two_tenths_by_rounding_is_measured(share):
    window = 2 * PATTERN * share
    assert tenth_span(window, PATTERN) == PATTERN
    assert drift_limit_pct(window, LONG, PATTERN) == pytest.approx(12.8 / 89.6)
    time, current = ramp(20e-9, 20e-9 + window, 40e-3, 40e-3)
    assert abs(supply_drift_pct(time, current, 20e-9, 20e-9 + window, PATTERN)) < 0.01


def test_lane_window_at_the_guard_is_measured():
    # a 256-bit window at the pins 0.9002 ns after the data start, whose length rounds below 25.6 ns
    ui = 100e-12
    first = 2e-9 + 0.9002e-9 + 64 * ui
    last = first + 256 * ui
    pattern = 4 * (32 * ui)
    assert last - first < 2 * pattern
    assert tenth_span(last - first, pattern) == pattern


@pytest.mark.parametrize("window", [2 * PATTERN * (1 - 1e-4), 1.5 * PATTERN, 0.0, -SHORT])
def test_window_short_of_two_tenths_fails(window):
    with pytest.raises(ValueError):
        tenth_span(window, PATTERN)
    with pytest.raises(ValueError):
        drift_limit_pct(window, LONG, PATTERN)


def test_garbled_limit_fails():
    for case in [dict(reference_window=PATTERN * 1.5), dict(reference_limit_pct=0.0),
                 dict(reference_limit_pct=float("nan")), dict(period=0.0)]:
        arguments = {**dict(window=SHORT, reference_window=LONG, period=PATTERN), **case}
        with pytest.raises(ValueError):
            drift_limit_pct(**arguments)
