import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ber_estimate", Path(__file__).resolve().parent.parent / "tools"
                                              / "ber_estimate.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)


def test_known_gaussian_tails():
    assert tool.error_rate([0.0], [1.0]) == pytest.approx(0.5)
    assert tool.error_rate([7.034], [1.0]) == pytest.approx(1e-12, rel=0.01)
    # the mean over bits is ruled by the smallest margin, in either order
    assert tool.error_rate([7.034, 0.0], [1.0, 1.0]) == tool.error_rate([0.0, 7.034], [1.0, 1.0])
    assert tool.error_rate([14.07], [2.0]) == pytest.approx(1e-12, rel=0.01)
    assert tool.error_rate([-3.0], [1.0]) > 0.99


@pytest.mark.parametrize("margins, sigmas", [([], []), ([1.0], [0.0]), ([1.0, 2.0], [1.0]),
                                             ([float("nan")], [1.0])])
def test_garbled_margins_fail(margins, sigmas):
    with pytest.raises(ValueError):
        tool.error_rate(margins, sigmas)
