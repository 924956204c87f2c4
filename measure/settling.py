import math

import numpy

from measure.energy import window_mean

# a window that holds two tenths by rounding alone is still measured
GUARD_TOLERANCE = 1e-6


def tenth_span(window, period):
    """Length of the first and of the last tenth of a window, rounded to whole periods of the pattern, at least
    one, and checked to fit the window twice."""
    if not window > 0:
        raise ValueError(f"window of {window:.4e} s is empty")
    if not period > 0:
        raise ValueError(f"period {period} s is not positive")
    span = max(1, round(window / 10 / period)) * period
    if 2 * span > window * (1 + GUARD_TOLERANCE):
        raise ValueError(f"the window of {window:.4e} s holds fewer than two periods of {period:.4e} s")
    return span


def supply_drift_pct(time, current, t_first, t_last, period):
    """Change of a supply current's mean from the first to the last tenth of [t_first, t_last], in %.

    Each tenth is rounded to a whole number of periods of the switching pattern (tenth_span), so that a
    part of the pattern does not bias either mean. The sign follows the current.
    """
    if not t_last > t_first:
        raise ValueError(f"window {t_first:.4e} to {t_last:.4e} s is empty")
    span = tenth_span(t_last - t_first, period)
    first = window_mean(time, current, t_first, t_first + span)
    last = window_mean(time, current, t_last - span, t_last)
    if not first > 0:
        raise ValueError(f"mean current {first:.4e} A in the first tenth is not drawn from the supply")
    return float(100 * (last - first) / first)


def drift_limit_pct(window, reference_window, period, reference_limit_pct=1.0):
    """The drift allowed over a window at the rate that reference_limit_pct allows over reference_window.

    The limit scales with the distance between the centres of the first and last tenth (tenth_span), so a
    short run is held to the drift rate of a long one.
    """
    if not (math.isfinite(reference_limit_pct) and reference_limit_pct > 0):
        raise ValueError(f"reference limit {reference_limit_pct} % is not positive")
    distance = window - tenth_span(window, period)
    reference = reference_window - tenth_span(reference_window, period)
    if not reference > 0:
        raise ValueError(f"the reference window of {reference_window:.4e} s has its tenths' centres together")
    return float(reference_limit_pct * distance / reference)


def check_settled(drifts, limit_pct=1.0):
    """Fail if any supply current moved more than limit_pct; return the worst (name, %)."""
    if not drifts:
        raise RuntimeError("no supply current drift to check")
    if not limit_pct > 0:
        raise RuntimeError(f"supply drift limit {limit_pct} % is not a positive number")
    for name, drift in drifts.items():
        if not numpy.isfinite(drift):
            raise RuntimeError(f"supply {name} drift is {drift}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    if abs(drifts[worst]) > limit_pct:
        raise RuntimeError(
            f"supply {worst} current moved {drifts[worst]:+.3f} % between the first and last tenth of the "
            f"compared bits, limit {limit_pct:.3g} %")
    return worst, drifts[worst]
