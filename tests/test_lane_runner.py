import os
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest

from measure.crossings import crossings
from measure.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from lane import EDGE, SWING, UI, nrz_pwl  # noqa: E402

T_START = 0.2e-9


def sampled(bits, t_start=T_START):
    times, values = nrz_pwl(bits, t_start)
    grid = numpy.arange(0, t_start + (len(bits) + 2) * UI, 0.1e-12)
    return grid, numpy.interp(grid, times, values)


def test_crossings_on_bit_boundaries():
    bits = prbs7(60)
    grid, wave = sampled(bits)
    expected = T_START + UI * numpy.nonzero(numpy.diff(bits))[0] + UI
    found = crossings(grid, wave, 0.0, "both")
    found = found[found > T_START + UI / 2]
    assert found.size == expected.size
    assert numpy.max(numpy.abs(found - expected)) < 0.05e-12


def test_zero_before_first_edge():
    bits = prbs7(20)
    times, values = nrz_pwl(bits, T_START)
    assert times[0] == 0 and values[0] == 0
    assert numpy.all(values[times <= T_START] == 0)
    grid, wave = sampled(bits)
    assert numpy.all(wave[grid <= T_START] == 0)
    assert wave[numpy.searchsorted(grid, T_START + UI / 2)] == pytest.approx(
        SWING / 2 if bits[0] else -SWING / 2)


def test_edge_is_30ps_10_90():
    bits = numpy.array([0, 0, 1, 1])
    grid, wave = sampled(bits)
    low, high = -SWING / 2 + 0.1 * SWING, -SWING / 2 + 0.9 * SWING
    rise = crossings(grid, wave, high, "rising")[-1] - crossings(grid, wave, low, "rising")[-1]
    assert rise == pytest.approx(EDGE, abs=0.2e-12)


def test_first_edge_after_time_zero():
    with pytest.raises(ValueError):
        nrz_pwl([1, 0], 0.0)


def test_ngspice_failure_exits_nonzero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("xbroken a b no_such_cell\n")
    env = {name: value for name, value in os.environ.items()
           if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    started = time.monotonic()
    result = subprocess.run(
        [sys.executable, "benches/lane.py", "--lane", "benches/behav/lane_behav.sp", "--header", str(header),
         "--netlist", str(netlist), "--dir", str(tmp_path / "run")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no_such_cell" in result.stderr
    assert "errors =" not in result.stdout
    assert time.monotonic() - started < 30


def test_eye_error_against_the_lane_either_side():
    from lane import eye_error_pct

    assert eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert eye_error_pct(100.0, 50.0) == pytest.approx(100.0)


def test_eye_error_without_a_lane_eye_fails():
    from lane import Failure, eye_error_pct

    for model, lane_eye in [(100.0, 0.0), (100.0, float("nan")), (float("nan"), 100.0), (100.0, -5.0)]:
        with pytest.raises(Failure):
            eye_error_pct(model, lane_eye)


def test_code_table_takes_each_slicer_code():
    from lane import code_table

    codes = code_table(4, {"ep": 11, "em": -11, "op": 10, "om": -9, "mon": 0})
    assert [codes[f"boost{bit}"] for bit in range(3)] == [0, 0, 1]
    assert [codes[f"code_ep{bit}"] for bit in range(7)] == [1, 1, 0, 1, 0, 0, 0]
    assert [codes[f"code_em{bit}"] for bit in range(7)] == [1, 1, 0, 1, 0, 0, 1]
    assert [codes[f"code_om{bit}"] for bit in range(7)] == [1, 0, 0, 1, 0, 0, 1]
    with pytest.raises(SystemExit):
        code_table(2, {"ep": 1, "em": -1, "op": 1, "om": -1})


def test_start_state_leaves_kit_inner_nodes_to_the_operating_point():
    from lane import COUPLING_CAPS, start_state

    front = {inner: 1.0 for _, inner in COUPLING_CAPS.values()}
    front.update({"v(xlane.xbias.top)": 1.48, "v(xlane.xbias.xd1.t)": 0.74, "v(xlane.xbias.xd1.s1)": 0.0,
                  "v(xlane.xbias.xd10.t)": 0.5, "v(xlane.xdeser.k1)": 9.0})
    deser = {"v(xlane.xdeser.k1)": 0.22, "v(xlane.xdeser.xrp.dt)": 0.0}
    text = " ".join(start_state(front, deser, ["xlane.xbias.xd1", "xlane.xdeser.xrp"]))
    assert "v(xlane.xbias.top)=1.480000" in text and "v(xlane.xbias.xd10.t)=0.500000" in text
    assert "v(xlane.xdeser.k1)=0.220000" in text and "9.000000" not in text
    assert "xd1.t" not in text and "xd1.s1" not in text and "xrp.dt" not in text


def test_start_state_without_a_coupling_node_fails():
    from lane import Failure, start_state

    with pytest.raises(Failure):
        start_state({"v(xlane.xbias.top)": 1.48}, {})


def test_guess_lines_drop_the_left_and_inner_nodes_only():
    from lane import guess_lines

    levels = {"v(xdeser.xeven.xq1.t)": 1.0, "v(xdeser.xbuf_c2a.t)": 0.5, "v(xdeser.div1ap)": 2.2,
              "v(xdeser.xeven.xq10.t)": 0.25}
    held = guess_lines(levels, ".ic", ["v(xdeser.div1ap)"], ["xdeser.xeven.xq1"])
    assert held.startswith(".ic ")
    assert "xq1.t" not in held and "div1ap" not in held
    assert "v(xdeser.xbuf_c2a.t)=0.500000" in held and "v(xdeser.xeven.xq10.t)=0.250000" in held
    assert guess_lines(levels, ".nodeset").count("=") == 4


def test_corner_step_takes_its_own_corner_only():
    from lane import corner_step

    assert corner_step(["slow=5", "fast=2"], "slow", 10.0) == 5.0
    assert corner_step(["slow=5", "fast=2"], "fast", 10.0) == 2.0
    assert corner_step(["slow=5"], "tt", 10.0) == 10.0
    assert corner_step([], "slow", 10.0) == 10.0


@pytest.mark.parametrize("item", ["slow", "slow=", "=5", "slow=five", "slow=-5", "slow=0"])
def test_corner_step_garbled_fails(item):
    from lane import corner_step

    with pytest.raises(ValueError):
        corner_step([item], "slow", 10.0)


def test_control_end_rounds_up_to_the_written_resolution():
    assert "tran 1p 39.0262n 0 10p" in lane.control("lane.raw", 39.02613e-9, 10e-12, ["time"], [])
    assert "tran 1p 39.0262n 0 10p" in lane.control("lane.raw", 39.02619e-9, 10e-12, ["time"], [])
    assert "tran 1p 2.5000n 0 5p" in lane.control("lane.raw", 2.5e-9, 5e-12, ["time"], [])


def test_channel_instance_takes_a_length_other_than_one():
    bits = prbs7(8)
    whole = lane.sources(bits, bits, 0.0, 2e-9, 0.0)
    assert "0 channel\n" in whole and "length=" not in whole
    assert lane.sources(bits, bits, 0.0, 2e-9, 0.0, channel_length=1.0) == whole
    for length, written in [(0.8, "0 channel length=0.8\n"), (1.2, "0 channel length=1.2\n")]:
        assert lane.sources(bits, bits, 0.0, 2e-9, 0.0, channel_length=length) == whole.replace(
            "0 channel\n", written)


@pytest.mark.parametrize("option", [["--channel-length", "0"], ["--channel-length", "-1.2"],
                                    ["--channel-length", "long"], ["--model-jobs", "0"]])
def test_garbled_channel_length_or_jobs_fail(tmp_path, option):
    result = subprocess.run([sys.executable, "benches/lane.py", "--header", "h.spice", "--netlist", "c.spice",
                             "--dir", str(tmp_path), *option], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and option[0] in result.stderr
