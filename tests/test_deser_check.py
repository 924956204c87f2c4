import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deser_check import (WORD, boundaries, check_bits, cmos_latch, input_delays, launch_delays,  # noqa: E402
                          monitor_bit, read_wrdata, sent_bit, serial_pwl, windows)
from deser_check import PERIOD as PATTERN_PERIOD  # noqa: E402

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


LATCH_PERIOD = 1.6e-9


def latch_waves(skew, setup, hold):
    """625 MHz ck falling at 1.8 ns + k LATCH_PERIOD, ckn its complement moved by skew, data changing setup
    before and hold after each falling edge of ck."""
    time = np.arange(0, 20e-9, STEP)
    phase = ((time - 1e-9) % LATCH_PERIOD) < LATCH_PERIOD / 2
    phase_n = ((time - 1e-9 - skew) % LATCH_PERIOD) >= LATCH_PERIOD / 2
    fall = 1.8e-9 + LATCH_PERIOD * np.arange(12)
    edges = np.sort(np.concatenate([fall - setup, fall + hold]))
    data = (np.searchsorted(edges, time) % 2).astype(float)
    return {"time": time, "ck": VDD * phase, "ckn": VDD * phase_n, "d": VDD * data}


@pytest.mark.parametrize("skew, setup, hold", [(20e-12, 300e-12, 180e-12), (-20e-12, 280e-12, 200e-12)])
def test_latch_window_takes_the_later_clock_either_order(skew, setup, hold):
    # ckn late by 20 ps takes 20 ps off the hold; early, off the set-up
    found = windows(latch_waves(skew, 300e-12, 200e-12), VDD, 2e-9,
                    cmos_latch("b3", "t6_0_e1", "d", "ck", "ckn", 8e-10))
    assert found["b3"][0] == pytest.approx(setup, abs=1.5e-12)
    assert found["b3"][1] == pytest.approx(hold, abs=1.5e-12)
    assert found["b3"][2] == 8e-10


def test_latch_open_low_closes_on_the_rising_edge():
    # ck rises 800 ps after it falls: the data edges 200 ps after and 300 ps before the falling edge lie
    # 600 ps before and 500 ps after it
    found = windows(latch_waves(0, 300e-12, 200e-12), VDD, 2e-9,
                    cmos_latch("b3", "t6_0_l1", "d", "ckn", "ck", 8e-10))
    assert found["b3"][0] == pytest.approx(600e-12, abs=1.5e-12)
    assert found["b3"][1] == pytest.approx(500e-12, abs=1.5e-12)


def test_latch_without_complement_fails():
    w = latch_waves(0, 300e-12, 200e-12)
    del w["ckn"]
    with pytest.raises(KeyError):
        windows(w, VDD, 2e-9, cmos_latch("b3", "t6_0_e1", "d", "ck", "ckn", 8e-10))


def test_latch_with_quiet_data_fails():
    w = latch_waves(0, 300e-12, 200e-12)
    w["d"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError, match="t6_0_e1"):
        windows(w, VDD, 2e-9, cmos_latch("b3", "t6_0_e1", "d", "ck", "ckn", 8e-10))


def test_every_cmos_latch_is_timed_on_both_clocks():
    cmos = [b for b in boundaries() if b[0] in ("b3", "r3", "b4", "r4")]
    assert len(cmos) == 2 * (8 * 5 + 3 + 16 * 5 + 3)
    clocks = {}
    for name, element, _, clock, _, rising in cmos:
        clocks.setdefault(element, set()).add((clock[0].split(".")[-1], rising))
    assert clocks["t6_0_e1"] == {("k625", False), ("k625n", True)}
    assert clocks["t6_0_l1"] == {("k625n", False), ("k625", True)}
    assert clocks["t3m_e2"] == {("k312n", False), ("k312", True)}



CK5_PERIOD = 200e-12


def input_waves(even, odd, monitor):
    """ck5 with rising differential crossings at 100 ps + k CK5_PERIOD and 20 ps edges; dep, dop and dm toggle
    once a period, each the k-th entry of its delay list (cycled) after its own ck5 crossing."""
    time = np.arange(0, 6.4e-9, 0.25e-12)
    phase = ((time - 90e-12) % CK5_PERIOD) / 20e-12
    clock = 0.3 * (np.clip(phase, 0, 1) - np.clip(phase - CK5_PERIOD / 2 / 20e-12, 0, 1)) - 0.15
    waves = {"time": time, "ck5p": 1.5 + clock / 2, "ck5n": 1.5 - clock / 2}
    for net, delays, first in (("de", even, 100e-12), ("do", odd, 200e-12), ("dm", monitor, 100e-12)):
        edges = first + CK5_PERIOD * np.arange(32) + np.resize(delays, 32)
        level = 0.3 * ((np.searchsorted(edges, time) % 2) - 0.5)
        waves[net + "p"] = 2.3 + level / 2
        waves[net + "n"] = 2.3 - level / 2
    return waves


@pytest.mark.parametrize("even", [[30e-12, 55e-12], [55e-12, 30e-12]])
def test_input_known_delays_either_order(even):
    found = input_delays(input_waves(even, [42e-12], [20e-12, 70e-12]), 0.5e-9)
    assert found["de"][0] == pytest.approx(30e-12, abs=0.5e-12)
    assert found["de"][1] == pytest.approx(55e-12, abs=0.5e-12)
    # dop is timed from the falling crossing, 100 ps after the rising one
    assert found["do"][0] == pytest.approx(42e-12, abs=0.5e-12)
    assert found["do"][1] == pytest.approx(42e-12, abs=0.5e-12)
    assert found["dm"][0] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["dm"][1] == pytest.approx(70e-12, abs=0.5e-12)


def test_input_missing_net_fails():
    w = input_waves([30e-12], [42e-12], [20e-12])
    del w["don"]
    with pytest.raises(KeyError):
        input_delays(w, 0.5e-9)


def test_input_quiet_data_fails():
    w = input_waves([30e-12], [42e-12], [20e-12])
    w["dmp"] = w["dmn"] + 0.1
    with pytest.raises(ValueError, match="dm"):
        input_delays(w, 0.5e-9)


def test_input_stopped_clock_fails():
    w = input_waves([30e-12], [42e-12], [20e-12])
    w["ck5p"] = w["ck5n"] - 0.15
    with pytest.raises(ValueError):
        input_delays(w, 0.5e-9)


def test_sources_put_bit_zero_on_the_first_rising_crossing():
    # bit n is centred on 100 ps + n UI, so the even bits sit on the rising crossings of ck5
    pairs = serial_pwl([1, 0, 0, 1]).replace("\n+ ", " ").split()
    points = [(pairs[k], int(pairs[k + 1])) for k in range(0, len(pairs), 2)]
    levels = dict(points)
    assert levels["31.25p"] == 1 and levels["68.75p"] == 1
    assert levels["131.25p"] == 1 and levels["168.75p"] == -1
    assert levels["331.25p"] == -1 and levels["368.75p"] == 1
    assert points[-1] == ("400.00p", 1)


def write_wave(path, end):
    time = np.linspace(0, end, 200)
    np.savetxt(path, np.column_stack([time, np.sin(time * 1e9)]), header="time v(line0)", comments="")


def test_run_that_reached_its_end_reads(tmp_path):
    write_wave(tmp_path / "deser_start0.txt", 40e-9)
    assert read_wrdata(str(tmp_path / "deser_start0.txt"), 40e-9)["time"][-1] == pytest.approx(40e-9)


def test_run_stopped_early_fails(tmp_path):
    # a transient that stopped with 'timestep too small' at 37 ns still writes its waveform
    write_wave(tmp_path / "deser_start0.txt", 37.03e-9)
    with pytest.raises(ValueError, match="before"):
        read_wrdata(str(tmp_path / "deser_start0.txt"), 40e-9)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "deser_start0.txt").write_text("time v(line0)\n1e-12 0.1\n2e-12\n")
    with pytest.raises(ValueError):
        read_wrdata(str(tmp_path / "deser_start0.txt"), 40e-9)


def word_waves(n0, words=5, mon_flip=False):
    """clk_word rising at 1 ns + k PERIOD, and after each rise line i and mon carry the bits of word k from
    bit n0 of the sent pattern."""
    time = np.arange(0, 1e-9 + (words + 1) * PERIOD, 4 * STEP)
    waves = {"time": time, "clk_word": square(time, 1e-9)}
    word = np.clip(((time - 1e-9 - 100e-12) // PERIOD).astype(int), 0, None)
    for i in range(WORD):
        waves["line%d" % i] = VDD * np.array([sent_bit(n0 + WORD * k + i) for k in word], dtype=float)
    waves["mon"] = VDD * np.array([monitor_bit(n0 + WORD * k) ^ mon_flip for k in word], dtype=float)
    return waves


@pytest.mark.parametrize("n0", [0, 38])
def test_bit_order_known_offset(n0):
    errors, mon_errors, count, found, t_from = check_bits(word_waves(n0, words=6), VDD, 0.5e-9)
    assert (errors, mon_errors) == (0, 0)
    # the first word checked is the fourth launched, three words on
    assert found % PATTERN_PERIOD == (n0 + 3 * WORD) % PATTERN_PERIOD
    assert count == 4
    # timed from the third rising edge of clk_word, the launch of the word ahead of the first one checked
    assert t_from == pytest.approx(1e-9 + 2 * PERIOD + 10e-12, abs=1e-12)


def test_odd_offset_is_a_swap():
    errors, _, count, _, _ = check_bits(word_waves(7, words=6), VDD, 0.5e-9)
    assert errors >= WORD * count


def test_monitor_on_the_wrong_bit_fails():
    _, mon_errors, count, _, _ = check_bits(word_waves(0, words=6, mon_flip=True), VDD, 0.5e-9)
    assert mon_errors == count


def test_too_few_words_fails():
    with pytest.raises(ValueError, match="words"):
        check_bits(word_waves(0, words=4), VDD, 0.5e-9)


def test_every_line_changes_at_every_word():
    for n in range(PATTERN_PERIOD):
        assert sent_bit(n) != sent_bit(n + WORD)


def test_first_boundary_elements_and_their_phases():
    b0 = {element: (data, clock) for name, element, data, clock, _, _ in boundaries() if name == "b0"}
    assert set(b0) == {"xeven_a", "xeven_b", "xeven", "xmon_mux", "xmon_a", "xmon_b", "xmon_even"}
    # the added latches are open in the mux latch's phase, the re-timing latches in the other
    for element in ("xeven_a", "xeven_b", "xmon_mux", "xmon_a", "xmon_b"):
        assert b0[element][1] == ("ck5p", "ck5n")
    for element in ("xeven", "xmon_even"):
        assert b0[element][1] == ("ck5n", "ck5p")
    assert b0["xeven"][0] == ("xdeser.e5bp", "xdeser.e5bn")
    assert b0["xmon_even"][0] == ("xdeser.m5cp", "xdeser.m5cn")
