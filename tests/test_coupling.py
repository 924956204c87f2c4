import numpy
import pytest

from measure.coupling import check_coupling, coupling_drift_mv

T_FIRST = 15.025e-9  # on a ripple peak
WINDOW = 1e-9


def capacitor(drift_mv):
    time = numpy.linspace(0, 20e-9, 20001)
    settling = drift_mv * 1e-3 * (1 - numpy.exp(-time / 2e-9))
    ripple = 2e-3 * numpy.sin(2 * numpy.pi * time / 100e-12)
    return time, 0.6 + settling + ripple


def test_drift_fails_and_passes():
    large = coupling_drift_mv(*capacitor(5.0), T_FIRST, WINDOW)
    small = coupling_drift_mv(*capacitor(0.5), T_FIRST, WINDOW)
    assert large == pytest.approx(5.0, abs=0.02)
    assert small == pytest.approx(0.5, abs=0.02)
    with pytest.raises(RuntimeError):
        check_coupling({"rxp": large})
    assert check_coupling({"rxp": small}) == ("rxp", small)


def test_downward_drift_is_absolute():
    assert coupling_drift_mv(*capacitor(-5.0), T_FIRST, WINDOW) == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("drifts", [{"rxp": 3.0, "ckn": 5.0}, {"ckn": 5.0, "rxp": 3.0}])
def test_worst_named(drifts):
    with pytest.raises(RuntimeError, match="ckn"):
        check_coupling(drifts)


def test_cannot_check_raises():
    with pytest.raises(RuntimeError):
        check_coupling({})
    with pytest.raises(RuntimeError):
        check_coupling({"rxp": float("nan")})
