import numpy

from measure.crossings import waveform
from measure.energy import window_mean


def coupling_drift_mv(time, cap_voltage, t_first, window):
    """Move of a coupling capacitor's voltage from t = 0, averaged over window before t_first, in mV."""
    time, cap_voltage = waveform(time, cap_voltage)
    if time[0] != 0:
        raise ValueError(f"waveform starts at {time[0]:.4e} s, not at the operating point")
    if not window > 0:
        raise ValueError(f"window {window} s is not positive")
    settled = window_mean(time, cap_voltage, t_first - window, t_first)
    return float(1e3 * abs(settled - cap_voltage[0]))


def check_coupling(drifts, limit_mv=2.0):
    """Fail if any coupling capacitor has drifted more than limit_mv; return the worst (name, mV)."""
    if not drifts:
        raise RuntimeError("no coupling capacitor drift to check")
    for name, drift in drifts.items():
        if not numpy.isfinite(drift):
            raise RuntimeError(f"coupling capacitor {name} drift is {drift}")
    worst = max(drifts, key=lambda name: drifts[name])
    if drifts[worst] > limit_mv:
        raise RuntimeError(
            f"coupling capacitor {worst} moved {drifts[worst]:.3f} mV from its operating point, "
            f"limit {limit_mv} mV")
    return worst, drifts[worst]
