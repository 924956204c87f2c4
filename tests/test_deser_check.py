import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deser_check import WORD, launch_delays  # noqa: E402

VDD = 1.2
PERIOD = 3.2e-9
STEP = 1e-12


def square(time, first_rise, edge=20e-12):
    """Rail-to-rail clock of PERIOD, rising from first_rise + k PERIOD, with linear edges."""
    phase = ((time - first_rise) % PERIOD) / PERIOD
    high = np.clip(phase * PERIOD / edge, 0, 1) * (phase < 0.5)
    fall = np.clip(1 - (phase - 0.5) * PERIOD / edge, 0, 1) * (phase >= 0.5)
    return VDD * (high + fall)


def waves(delays, mon_delay):
    time = np.arange(0, 30e-9, STEP)
    waves = {"time": time, "clk_word": square(time, 1e-9)}
    for k in range(WORD):
        # a line toggles on every launch, as a stream of alternate bits would
        waves["line%d" % k] = VDD * (((time - 1e-9 - delays.get(k, 100e-12)) // PERIOD) % 2)
    waves["mon"] = VDD * (((time - 1e-9 - mon_delay) // PERIOD) % 2)
    return waves


@pytest.mark.parametrize("delays", [{0: 60e-12, 31: 150e-12}, {0: 150e-12, 31: 60e-12}])
def test_known_delays_either_order(delays):
    # clk_word crosses vdd/2 half way up its 20 ps edge
    found = launch_delays(waves(delays, 90e-12), VDD, 2e-9)
    assert found["line"][0] == pytest.approx(50e-12, abs=1.5e-12)
    assert found["line"][1] == pytest.approx(140e-12, abs=1.5e-12)
    assert found["mon"][0] == pytest.approx(80e-12, abs=1.5e-12)
    assert found["mon"][1] == pytest.approx(80e-12, abs=1.5e-12)


def test_no_clock_fails():
    w = waves({}, 90e-12)
    w["clk_word"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError):
        launch_delays(w, VDD, 2e-9)


def test_missing_line_fails():
    w = waves({}, 90e-12)
    del w["line7"]
    with pytest.raises(KeyError):
        launch_delays(w, VDD, 2e-9)


def test_quiet_line_fails():
    w = waves({}, 90e-12)
    w["mon"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError, match="mon"):
        launch_delays(w, VDD, 2e-9)
