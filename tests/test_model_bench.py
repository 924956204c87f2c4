import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from tests.test_model_lane import parameters

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


RIGHT = {"ep": 10, "em": -10, "op": 10, "om": -10, "mon": 0}
WRONG = {"ep": 63, "em": -63, "op": 63, "om": -63, "mon": 0}


def test_error_count_of_right_and_wrong_codes():
    model = bench.LaneModel(parameters())
    assert bench.count_errors(model, RIGHT) == 0
    # every +h1 decision forced to 0 and every -h1 decision to 1: the output alternates
    wrong = bench.count_errors(model, WRONG)
    assert 64 < wrong < 192


def test_figures_count_errors_with_the_codes_given():
    model = bench.LaneModel(parameters(neighbour=0.1))
    results = bench.sweep_aggressor(model, offsets=[3, 40], phases=[0, 5])
    right = bench.model_figures(model, results, RIGHT)
    assert right["errors"] == 0 and right["bits"] == 4 * 8 * 32
    assert right["h1_mv"] == pytest.approx(25, abs=2) and right["margin_step_mv"] == 2.5
    assert (right["worst_offset_bits"], right["worst_phase_ui"]) == bench.worst_alignment(results)[:2]
    assert bench.model_figures(model, results, WRONG)["errors"] > 4 * 64


def test_peak_distortion_figure_lies_below_the_prbs7_eye():
    model = bench.LaneModel(parameters(neighbour=0.1))
    results = bench.sweep_aggressor(model, offsets=[3, 40], phases=[0, 5])
    figures = bench.model_figures(model, results, RIGHT)
    # 2 x (100 - 10) less the edges' ripple of 30 GHz harmonics
    assert figures["peak_distortion_mv"] == pytest.approx(180, abs=5)
    assert figures["peak_distortion_mv"] <= figures["eye_height_mv"]
    quiet = bench.LaneModel(parameters()).peak_distortion(active=False)["height_mv"]
    assert figures["peak_distortion_mv"] < quiet - 15


def test_trained_figures_print_as_integers():
    assert bench.FORMATS["code_em"].format(-10) == "-10"
    assert bench.FORMATS["train_bits"].format(63936) == "63936"
    with pytest.raises(ValueError):
        bench.FORMATS["train_errors"].format(1.5)


def test_deck_takes_the_corner_header_and_cells(tmp_path):
    text = bench.deck_text("frontend_ac", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("model front end ac")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "$ROOT" not in text and "set num_threads=1" in text


def test_missing_deck_outputs_fail(tmp_path):
    with pytest.raises(OSError):
        bench.frontend(tmp_path)
    (tmp_path / "slicer_sweep").write_text("0 1\n1e-12 garbled\n")
    with pytest.raises(ValueError):
        bench.slicer_sweep(tmp_path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(bench.Failure):
        bench.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")


def test_deck_without_guesses_drops_only_the_bias_guesses():
    kept = bench.deck_text("slicer_sweep", "h.spice", "c.spice")
    bare = bench.deck_text("slicer_sweep", "h.spice", "c.spice", guesses=False)
    assert "v(xbias.top)" in kept and "v(xbias.top)" not in bare
    assert "v(xbias.pg)" in kept and "v(xbias.pg)" not in bare
    assert "v(xs3.mp)" in bare
    assert len(kept.splitlines()) - len(bare.splitlines()) == 2


def test_deck_gives_every_channel_the_length():
    for length, written in [(1.0, "1"), (0.8, "0.8"), (1.2, "1.2")]:
        for name, count in [("frontend_ac", 2), ("slicer_clock", 1)]:
            text = bench.deck_text(name, "h.spice", "c.spice", channel_length=length)
            lines = text.splitlines()
            assert lines[3] == f".param channel_length={written}"
            channels = [line for line in lines if line.startswith("x") and " channel" in line]
            assert len(channels) == count
            assert all(line.endswith(" channel length={channel_length}") for line in channels)
    assert bench.deck_text("frontend_ac", "h.spice", "c.spice") == bench.deck_text(
        "frontend_ac", "h.spice", "c.spice", channel_length=1.0)


@pytest.mark.parametrize("length", ["0", "-0.8", "short"])
def test_garbled_channel_length_fails(tmp_path, length):
    result = subprocess.run([sys.executable, "benches/model.py", "--header", "h.spice", "--netlist", "c.spice",
                             "--dir", str(tmp_path), "--channel-length", length], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2 and "--channel-length" in result.stderr


def test_shunted_deck_adds_only_the_shunt_before_control():
    bare = bench.deck_text("slicer_clock", "h.spice", "c.spice", guesses=False).splitlines()
    shunted = bench.deck_text("slicer_clock", "h.spice", "c.spice", guesses=False, shunt=True).splitlines()
    assert shunted.count(bench.SHUNT) == 1
    at = shunted.index(bench.SHUNT)
    assert shunted[at + 1] == ".control"
    assert shunted[:at] + shunted[at + 1:] == bare


def fake_runs(monkeypatch, converging):
    tried = []

    def run(deck, run_dir, env, outputs=()):
        tried.append(deck.name)
        if deck.name not in converging:
            raise bench.Failure(f"error: {deck.name} did not converge")
        return deck.read_text()

    monkeypatch.setattr(bench, "run_deck_text", run)
    return tried


def test_third_start_runs_only_after_two_failures(tmp_path, monkeypatch, capsys):
    tried = fake_runs(monkeypatch, {"slicer_clock_shunt.sp"})
    text = bench.run_deck("slicer_clock", "h.spice", "c.spice", tmp_path, {}, [])
    assert tried == ["slicer_clock.sp", "slicer_clock_no_guesses.sp", "slicer_clock_shunt.sp"]
    assert bench.SHUNT in text and "v(xbias.top)" not in text
    assert "1e12 ohm" in capsys.readouterr().out

    tried = fake_runs(monkeypatch, {"slicer_clock_no_guesses.sp", "slicer_clock_shunt.sp"})
    text = bench.run_deck("slicer_clock", "h.spice", "c.spice", tmp_path, {}, [])
    assert tried == ["slicer_clock.sp", "slicer_clock_no_guesses.sp"]
    assert bench.SHUNT not in text


def test_three_failed_starts_fail_with_every_message(tmp_path, monkeypatch):
    fake_runs(monkeypatch, set())
    with pytest.raises(bench.Failure) as failure:
        bench.run_deck("slicer_clock", "h.spice", "c.spice", tmp_path, {}, [])
    message = str(failure.value)
    for deck in ("slicer_clock.sp", "slicer_clock_no_guesses.sp", "slicer_clock_shunt.sp"):
        assert f"{deck} did not converge" in message


def deck_inputs(folder, corner="tt"):
    header, netlist, channel = folder / "header.sp", folder / "netlist.sp", folder / "channel.sp"
    header.write_text(f"* run at {corner}\n.lib cornerMOSlv.lib mos_{corner}\n")
    netlist.write_text(".subckt lane a b\n.ends\n")
    channel.write_text(".subckt channel a b length=1\n.ends\n")
    return header, netlist, channel


def fake_runner(calls, value="1.0"):
    def runner(header, netlist, run_dir, jobs, channel_length, channel):
        calls.append(run_dir)
        for outputs in bench.DECK_WORK.values():
            for output in outputs:
                (run_dir / output).write_text(f"{output} {value}\n")
        return {name: f"log of {name}" for name in bench.DECK_WORK}
    return runner


def test_shared_decks_run_once_for_the_same_inputs(tmp_path):
    header, netlist, channel = deck_inputs(tmp_path)
    calls, first, second = [], tmp_path / "model", tmp_path / "lane"
    first.mkdir(), second.mkdir()
    shared = tmp_path / "shared"
    logs = bench.shared_decks(header, netlist, first, channel=channel, shared=shared, runner=fake_runner(calls))
    again = bench.shared_decks(header, netlist, second, channel=channel, shared=shared,
                               runner=fake_runner(calls, "2.0"))
    assert calls == [first] and logs == again
    assert (second / "slicer_clock").read_text() == "slicer_clock 1.0\n"
    assert sorted(p.name for p in second.iterdir()) == sorted(o for v in bench.DECK_WORK.values() for o in v)


def test_shared_decks_run_again_for_another_corner_length_or_a_lost_file(tmp_path):
    header, netlist, channel = deck_inputs(tmp_path)
    calls, shared = [], tmp_path / "shared"
    folders = [tmp_path / f"run{number}" for number in range(4)]
    for folder in folders:
        folder.mkdir()
    bench.shared_decks(header, netlist, folders[0], channel=channel, shared=shared, runner=fake_runner(calls))
    bench.shared_decks(header, netlist, folders[1], channel=channel, channel_length=0.5, shared=shared,
                       runner=fake_runner(calls))
    header.write_text("* run at fast\n.lib cornerMOSlv.lib mos_ff\n")
    bench.shared_decks(header, netlist, folders[2], channel=channel, shared=shared, runner=fake_runner(calls))
    kept = shared / bench.deck_key(header, netlist, 1.0, channel)
    (kept / "frontend_b_3").unlink()
    bench.shared_decks(header, netlist, folders[3], channel=channel, shared=shared, runner=fake_runner(calls))
    assert calls == folders


def test_shared_decks_keep_nothing_from_a_failed_run(tmp_path):
    header, netlist, channel = deck_inputs(tmp_path)
    shared, folder = tmp_path / "shared", tmp_path / "run"
    folder.mkdir()

    def failing(*_):
        raise bench.Failure("error: ngspice failed on slicer_clock.sp")
    with pytest.raises(bench.Failure):
        bench.shared_decks(header, netlist, folder, channel=channel, shared=shared, runner=failing)
    calls = []
    bench.shared_decks(header, netlist, folder, channel=channel, shared=shared, runner=fake_runner(calls))
    assert calls == [folder]


def test_shared_decks_fail_on_a_missing_input(tmp_path):
    header, netlist, channel = deck_inputs(tmp_path)
    netlist.unlink()
    with pytest.raises(OSError):
        bench.shared_decks(header, netlist, tmp_path, channel=channel, shared=tmp_path / "shared",
                           runner=fake_runner([]))


def test_deck_key_reads_past_comments_only(tmp_path):
    header, netlist, channel = deck_inputs(tmp_path)
    netlist.write_text("* The cells of bench model\n.subckt lane a b\nr1 a b 1k\n.ends\n")
    key = bench.deck_key(header, netlist, 1.0, channel)
    netlist.write_text("* The cells of bench lane\n.subckt lane a b\nr1 a b 1k\n.ends\n")
    assert bench.deck_key(header, netlist, 1.0, channel) == key
    netlist.write_text("* The cells of bench lane\n.subckt lane a b\nr1 a b 2k\n.ends\n")
    assert bench.deck_key(header, netlist, 1.0, channel) != key
