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


def test_channel_instance_always_takes_the_length():
    bits = prbs7(8)
    whole = lane.sources(bits, bits, 0.0, 2e-9, 0.0)
    assert "0 channel length=1\n" in whole
    for length, written in [(0.8, "0 channel length=0.8\n"), (1.2, "0 channel length=1.2\n")]:
        assert lane.sources(bits, bits, 0.0, 2e-9, 0.0, channel_length=length) == whole.replace(
            "0 channel length=1\n", written)


@pytest.mark.parametrize("option", [["--channel-length", "0"], ["--channel-length", "-1.2"],
                                    ["--channel-length", "long"], ["--model-jobs", "0"], ["--runs", "0"],
                                    ["--runs", "3"], ["--bits", "0"], ["--runs", "2", "--bits", "1000"]])
def test_garbled_channel_length_or_jobs_fail(tmp_path, option):
    result = subprocess.run([sys.executable, "benches/lane.py", "--header", "h.spice", "--netlist", "c.spice",
                             "--dir", str(tmp_path), *option], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and (option[0] in result.stderr or "bits" in result.stderr)


@pytest.mark.parametrize("offset", [0, 99])
def test_two_runs_compare_the_bits_of_one_long_run(offset):
    # one run of 1024 compared bits against two of 512, victim and neighbour alike
    long_victim, = lane.run_streams(1, 1024)
    long_neighbour, = lane.run_streams(1, 1024, offset)
    victims = lane.run_streams(2, 512)
    neighbours = lane.run_streams(2, 512, offset)
    settle = lane.SETTLING_BITS
    assert [run.size for run in victims + neighbours] == [settle + 512 + 96] * 4
    assert long_victim.size == settle + 1024 + 96
    assert numpy.array_equal(numpy.concatenate([run[settle:settle + 512] for run in victims]),
                             long_victim[settle:settle + 1024])
    assert numpy.array_equal(numpy.concatenate([run[settle:settle + 512] for run in neighbours]),
                             long_neighbour[settle:settle + 1024])
    # each run's neighbour keeps its lead on the victim, and run 1 starts 512 bits on
    stream = prbs7(2000)
    for number, (victim, neighbour) in enumerate(zip(victims, neighbours)):
        assert numpy.array_equal(victim, stream[512 * number:512 * number + victim.size])
        assert numpy.array_equal(neighbour, stream[512 * number + offset:512 * number + offset + victim.size])
    assert not numpy.array_equal(victims[0], victims[1])


def test_run_streams_garbled_fail():
    for runs, compared, lead in [(0, 512, 0), (2, 0, 0), (2, 512, -1)]:
        with pytest.raises(ValueError):
            lane.run_streams(runs, compared, lead)


def run_figures(errors, bits, **more):
    figures = {"errors": errors, "bits": bits, "rate_gbps": 10.0, "cap_drift_mv": 0.5, "energy_pj_bit": 11.0,
               "supply_drift_vcc_pct": 0.1, "supply_drift_vdd_pct": -0.1, "supply_drift_limit_pct": 0.43,
               "end_ns": 69.3}
    figures.update(more)
    return {"figures": figures, "failures": [], "drifts": {"rxp": 0.5}, "eye": None}


def test_errors_and_bits_add_over_runs():
    figures, failures = lane.pool_runs([run_figures(2, 512), run_figures(3, 512)], None)
    assert failures == []
    assert (figures["errors"], figures["bits"], figures["runs"]) == (5, 1024, 2)
    assert (figures["run0_errors"], figures["run1_errors"], figures["run0_bits"]) == (2, 3, 512)


@pytest.mark.parametrize("first, second", [((10.0, 0.3, 0.2), (9.9, -0.5, 0.1)), ((9.9, -0.5, 0.1), (10.0, 0.3, 0.2))])
def test_rate_and_drifts_are_the_worst_run(first, second):
    runs = [run_figures(0, 512, rate_gbps=rate, supply_drift_vcc_pct=vcc, cap_drift_mv=cap, energy_pj_bit=energy)
            for (rate, vcc, cap), energy in [(first, 11.0), (second, 12.0)]]
    figures, _ = lane.pool_runs(runs, None)
    assert figures["rate_gbps"] == 9.9
    assert figures["supply_drift_vcc_pct"] == -0.5
    assert figures["cap_drift_mv"] == 0.2
    assert figures["energy_pj_bit"] == pytest.approx(11.5)


@pytest.mark.parametrize("missing", ["errors", "bits"])
def test_run_without_a_figure_fails(missing):
    quiet = run_figures(0, 512)
    del quiet["figures"][missing]
    for runs in ([run_figures(0, 512), quiet], [quiet, run_figures(0, 512)]):
        figures, failures = lane.pool_runs(runs, None)
        assert missing not in figures
        assert any(missing in failure and "run" in failure for failure in failures)


def test_failed_measurement_of_a_run_is_kept():
    broken = run_figures(0, 512)
    broken["failures"] = ["errors: no lock"]
    _, failures = lane.pool_runs([run_figures(0, 512), broken], None)
    assert "run 1: errors: no lock" in failures


def eye_of(main, late=0.0):
    """A run's eye: y[k] = main s[k] + 16 mV s[k-1], sampled late UI, with the even slicers on even bits."""
    bits = prbs7(200)
    s = 2.0 * bits - 1
    level = main * s + 0.016 * numpy.r_[-1.0, s[:-1]]
    centres = (numpy.arange(200) + 0.5) * UI
    time = numpy.arange(4001) * UI / 20
    chosen = slice(10, -10)
    return (time, numpy.interp(time, centres, level), centres[chosen] + late * UI, bits[chosen],
            numpy.arange(200)[chosen] % 2 == 0)


SLICER_LEVELS = {"thresholds_mv": {"ep": 22.0, "em": -10.0, "op": 22.0, "om": -10.0}, "preamp_delay_s": 0.0}


@pytest.mark.parametrize("mains", [(0.060, 0.050), (0.050, 0.060)])
def test_height_is_the_worst_run(mains):
    runs = [run_figures(0, 512) for _ in mains]
    for run, main in zip(runs, mains):
        run["eye"] = eye_of(main)
    figures, failures = lane.pool_runs(runs, SLICER_LEVELS)
    assert failures == []
    assert figures["eye_height_mv"] == pytest.approx(100.0)
    # a 6 mV offset closes the 60 mV run at 0.45 UI and the 50 mV run at 0.44 UI either side
    assert figures["eye_left_ui"] == pytest.approx(-0.44, abs=0.003)
    assert figures["eye_right_ui"] == pytest.approx(0.44, abs=0.003)


def test_run_without_an_eye_fails():
    runs = [run_figures(0, 512), run_figures(0, 512)]
    runs[0]["eye"] = eye_of(0.060)
    figures, failures = lane.pool_runs(runs, SLICER_LEVELS)
    assert "eye_height_mv" not in figures and any("no eye from run 1" in failure for failure in failures)


def test_checks_hold_in_each_run():
    runs = [run_figures(0, 512), run_figures(0, 512)]
    assert lane.run_checks(runs, {}) == []
    runs[1]["drifts"] = {"rxp": 0.5, "ckn": 2.5}
    runs[0]["figures"]["supply_drift_vdd_pct"] = -0.5
    verdicts = lane.run_checks(runs, {"lv_max_v": 1.2})
    assert len(verdicts) == 2
    coupling, = [verdict for verdict in verdicts if "coupling" in verdict]
    settling, = [verdict for verdict in verdicts if "settling" in verdict]
    assert "coupling check failed in run 1" in coupling and "ckn" in coupling
    assert "settling check failed in run 0" in settling and "vdd" in settling
    # a run without its limit or a drift fails
    del runs[1]["figures"]["supply_drift_limit_pct"]
    assert any("run 1" in verdict for verdict in lane.run_checks(runs, {}) if "settling" in verdict)


def test_cpu_of_every_simulation_over_the_simulated_bits():
    logs = {name: f"Total analysis time (seconds) = {seconds}" for name, seconds in
            [("centring.log", 10), ("run0/lane.log", 1000), ("run1/lane.log", 1200), ("run0/lane_stopped.log", 50)]}
    figures = lane.cpu_figures(logs, ["run0/lane.log", "run1/lane.log"], 1344)
    assert (figures["run0_cpu_s"], figures["run1_cpu_s"]) == (1000, 1200)
    assert figures["cpu_s"] == 2260 and figures["cpu_s_lane"] == 2200
    assert figures["cpu_s_per_bit"] == pytest.approx(2260 / 1344)
    with pytest.raises(lane.Failure, match="run1"):
        lane.cpu_figures({**logs, "run1/lane.log": "stopped"}, ["run0/lane.log", "run1/lane.log"], 1344)


SHORT_DECK = """short rc
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set filetype=binary
tran 1p 1n
write lane.raw v(a) v(b)
rusage
quit
.endc
.end
"""


def test_run_that_stopped_early_fails(tmp_path):
    folders = [tmp_path / "run0", tmp_path / "run1"]
    decks = [lambda step: SHORT_DECK, lambda step: SHORT_DECK.replace("tran 1p 1n", "tran 1p 2n")]
    with pytest.raises(lane.Failure) as failure:
        lane.run_lanes(folders, decks, dict(os.environ), 2e-9, 10e-12, True)
    message = str(failure.value)
    assert message.startswith("run0:") and "stopped at" in message and "run1" not in message
    assert (folders[1] / "lane.raw").exists() and not (folders[0] / "lane_stopped.log").exists()


def test_half_step_retry_is_each_runs_own(tmp_path, monkeypatch):
    calls = []

    def fake(deck, text, run_dir, env, raw, tstop):
        calls.append((run_dir.name, text))
        (run_dir / "lane.log").write_text(text)
        if run_dir.name == "run0" and text == "10":
            raise lane.Failure("error: ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return {"time": numpy.array([0.0, tstop])}, text

    monkeypatch.setattr(lane, "run_ngspice", fake)
    decks = [lambda step: f"{step * 1e12:g}"] * 2
    results = lane.run_lanes([tmp_path / "run0", tmp_path / "run1"], decks, {}, 1e-9, 10e-12, True)
    assert sorted(calls) == [("run0", "10"), ("run0", "5"), ("run1", "10")]
    assert [step for _, step in results] == [5e-12, 10e-12]
    assert (tmp_path / "run0" / "lane_stopped.log").read_text() == "10"
    assert not (tmp_path / "run1" / "lane_stopped.log").exists()
    calls.clear()
    with pytest.raises(lane.Failure, match="run0"):
        lane.run_lanes([tmp_path / "run0", tmp_path / "run1"], decks, {}, 1e-9, 10e-12, False)
