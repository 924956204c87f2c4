import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from reset_check import (EDGE_LIMIT, block_of, device_peaks, longest_stay, partial_swings,  # noqa: E402
                         worst_by_block)

VDD = 1.2
STEP = 1e-12


def clock(time, period, first_rise, edge=20e-12):
    """Rail-to-rail clock with linear edges, rising from first_rise + k period."""
    phase = (time - first_rise) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall) * (time >= first_rise)


def test_clean_clock_has_no_partial_swing():
    time = np.arange(0, 10e-9, STEP)
    partial, judged = partial_swings(time, clock(time, 1.6e-9, 1e-9), VDD, 0.5e-9, 9e-9)
    # rises at 1.0, 2.6, ... and falls 0.8 ns later, up to 9 ns
    assert judged == 10
    assert partial == 0


def test_runt_is_counted_once_for_each_crossing():
    time = np.arange(0, 10e-9, STEP)
    x = clock(time, 1.6e-9, 1e-9)
    # a pulse to 0.7 vdd in the low phase at 6.9 ns crosses vdd/2 twice, and its rising crossing never
    # reaches the rail
    runt = (time > 6.9e-9) & (time < 7e-9)
    x[runt] = 0.7 * VDD
    partial, _ = partial_swings(time, x, VDD, 0.5e-9, 9e-9)
    assert partial == 1


def test_partial_swing_outside_the_window_is_not_judged():
    time = np.arange(0, 10e-9, STEP)
    x = clock(time, 1.6e-9, 1e-9)
    x[(time > 6.9e-9) & (time < 7e-9)] = 0.7 * VDD
    partial, _ = partial_swings(time, x, VDD, 7.5e-9, 9e-9)
    assert partial == 0


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        partial_swings(np.arange(5) * STEP, np.zeros(4), VDD, 0, 1)
    with pytest.raises(ValueError):
        longest_stay(np.arange(5) * STEP, np.zeros(4), VDD, 0, 1)


def test_edge_stay_is_its_own_length():
    time = np.arange(0, 10e-9, STEP)
    # a 100 ps ramp spends 60 ps between 20 % and 80 %
    x = VDD * np.clip((time - 3e-9) / 100e-12, 0, 1)
    longest, count = longest_stay(time, x, VDD, 1e-9, 9e-9)
    assert longest == pytest.approx(60e-12, abs=2.5e-12)
    assert count == 0


def test_mid_level_is_a_long_stay():
    time = np.arange(0, 10e-9, STEP)
    x = VDD * np.clip((time - 3e-9) / 20e-12, 0, 1)
    # half of vdd for 300 ps before the level goes on to the rail
    x[(time > 3e-9) & (time < 3.3e-9)] = 0.5 * VDD
    longest, count = longest_stay(time, x, VDD, 1e-9, 9e-9)
    assert longest == pytest.approx(300e-12, abs=20e-12)
    assert longest > EDGE_LIMIT
    assert count == 1


def test_device_peak_known_answer():
    time = np.arange(0, 1e-9, STEP)
    gate = 1.3 * (time > 0.5e-9)
    drain = np.full_like(time, 1.2)
    source = np.full_like(time, -0.05)
    devices = [("xclock_run0.xsync_m1.xm1", "sg13_lv_nmos", ["d", "g", "s", "0"])]
    peaks = device_peaks(devices, {"d": drain, "g": gate, "s": source})
    volts, nets = peaks["xclock_run0.xsync_m1.xm1"]
    # the gate at 1.3 V against the source at -0.05 V
    assert volts == pytest.approx(1.35, abs=1e-9)
    assert nets == ("g", "s")


@pytest.mark.parametrize("first, second", [(1.25, 1.34), (1.34, 1.25)])
def test_worst_device_of_a_block_either_order(first, second):
    time = np.arange(0, 1e-9, STEP)
    waves = {"a": np.full_like(time, first), "b": np.full_like(time, second)}
    devices = [("xclock_low.xsync_s1.xm1", "sg13_lv_nmos", ["a", "0", "0", "0"]),
               ("xclock_low.xsync_s2.xm1", "sg13_lv_nmos", ["b", "0", "0", "0"]),
               ("xclock_low.xdiv625.xm1", "sg13_lv_nmos", ["a", "0", "0", "0"])]
    worst = worst_by_block(device_peaks(devices, waves))
    assert worst["sync"][0] == pytest.approx(1.34)
    assert worst["sync"][1] == ("xclock_low.xsync_s2.xm1" if second > first else "xclock_low.xsync_s1.xm1")
    assert worst["div625"][0] == pytest.approx(first)


def test_missing_net_fails():
    time = np.arange(0, 1e-9, STEP)
    devices = [("xclock_low.xdiv312.xm3", "sg13_lv_pmos", ["d", "g", "s", "vdd"])]
    with pytest.raises(KeyError):
        device_peaks(devices, {"d": time, "g": time, "s": time})


def test_not_finite_fails():
    time = np.arange(0, 1e-9, STEP)
    bad = np.full_like(time, np.nan)
    devices = [("xclock_low.xdiv312.xm3", "sg13_lv_pmos", ["d", "g", "s", "0"])]
    with pytest.raises(ValueError):
        device_peaks(devices, {"d": time, "g": bad, "s": time})


def test_blocks():
    assert block_of("xclock_high.xmk1tn") == "sync"
    assert block_of("xclock_high.xsync_m2.xm5") == "sync"
    assert block_of("xclock_high.xdiv625.xm7") == "div625"
    assert block_of("xclock_high.xdiv312.xm7") == "div312"
    assert block_of("xclock_high.xmk625bp") == "drivers"


def test_garbled_raw_file_fails(tmp_path):
    import subprocess
    (tmp_path / "reset_release.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    script = Path(__file__).resolve().parents[1] / "benches" / "reset_check.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "reset_check" in done.stderr
