import numpy

from measure.crossings import waveform


def window_mean(time, value, t0, t1):
    """Time average of value over [t0, t1], trapezoid rule with the window ends interpolated."""
    time, value = waveform(time, value)
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s is not inside {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > t0) & (time < t1)
    t = numpy.concatenate(([t0], time[inside], [t1]))
    v = numpy.concatenate(([numpy.interp(t0, time, value)], value[inside], [numpy.interp(t1, time, value)]))
    return numpy.sum((v[1:] + v[:-1]) / 2 * numpy.diff(t)) / (t1 - t0)


def energy_pj_bit(time, currents, t0, t1, rate_gbps):
    """Average power drawn from the supplies over [t0, t1] divided by the bit rate, in pJ/bit.

    currents maps a supply name to (supply volts, current drawn from it in A, positive).
    """
    if not currents:
        raise ValueError("no supply currents")
    if not rate_gbps > 0:
        raise ValueError(f"rate {rate_gbps} Gb/s is not positive")
    power = 0.0
    for name, (volts, current) in currents.items():
        drawn = window_mean(time, current, t0, t1)
        if not drawn > 0:
            raise ValueError(f"{name} average current {drawn:.4e} A is not drawn from the supply")
        power += volts * drawn
    # W / (Gb/s) = nJ/bit
    return 1e3 * power / rate_gbps
