import math

import numpy

from measure.energy import window_mean


def supply_drift_pct(time, current, t_first, t_last, period):
    """Change of a supply current's mean from the first to the last tenth of [t_first, t_last], in %.

    Each tenth is rounded to a whole number of periods of the switching pattern, at least one, so that a
    part of the pattern does not bias either mean. The sign follows the current.
    """
    if not t_last > t_first:
        raise ValueError(f"window {t_first:.4e} to {t_last:.4e} s is empty")
    if not period > 0:
        raise ValueError(f"period {period} s is not positive")
    cycles = max(1, round((t_last - t_first) / 10 / period))
    span = cycles * period
    if 2 * span > t_last - t_first:
        raise ValueError(f"the window of {t_last - t_first:.4e} s holds fewer than two periods of {period:.4e} s")
    first = window_mean(time, current, t_first, t_first + span)
    last = window_mean(time, current, t_last - span, t_last)
    if not first > 0:
        raise ValueError(f"mean current {first:.4e} A in the first tenth is not drawn from the supply")
    return float(100 * (last - first) / first)


def check_settled(drifts, limit_pct=1.0):
    """Fail if any supply current moved more than limit_pct; return the worst (name, %)."""
    if not drifts:
        raise RuntimeError("no supply current drift to check")
    for name, drift in drifts.items():
        if not numpy.isfinite(drift):
            raise RuntimeError(f"supply {name} drift is {drift}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    if abs(drifts[worst]) > limit_pct:
        raise RuntimeError(
            f"supply {worst} current moved {drifts[worst]:+.3f} % between the first and last tenth of the "
            f"compared bits, limit {limit_pct} %")
    return worst, drifts[worst]
