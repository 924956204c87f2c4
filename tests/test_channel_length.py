import subprocess
import sys
from pathlib import Path

import pytest

from measure.device_voltage import subckt_parameters
from tests.test_model_bench import bench

ROOT = Path(__file__).resolve().parent.parent
NO_LENGTH = ROOT / "tests" / "cases" / "channel_no_length.sp"


def test_project_channel_takes_length_and_the_case_does_not():
    assert subckt_parameters((ROOT / "channel" / "channel.sp").read_text(), "channel") == {"length": "1"}
    assert subckt_parameters(NO_LENGTH.read_text(), "channel") == {}
    # the inner cells of the case keep theirs
    assert subckt_parameters(NO_LENGTH.read_text(), "channel_section") == {"length": "1"}


def test_parameters_over_continuations_and_spaces():
    text = "* ladder\n.SUBCKT Channel a b\n+ c d gnd params: Length = 1.2 rel=10\nr1 a b 1\n.ends\n"
    assert subckt_parameters(text, "channel") == {"length": "1.2", "rel": "10"}
    with pytest.raises(ValueError, match="no .subckt channel"):
        subckt_parameters(".subckt channel_skin a b length=1\n.ends\n", "channel")


def test_model_deck_includes_the_channel_given():
    text = bench.deck_text("frontend_ac", "h.spice", "c.spice", channel=NO_LENGTH)
    assert f".include {NO_LENGTH}" in text and "channel/channel.sp" not in text
    assert f".include {ROOT / 'channel' / 'channel.sp'}" in bench.deck_text("slicer_clock", "h.spice", "c.spice")


def bench_run(tmp_path, script, channel):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist.write_text("* no cells\n")
    run = tmp_path / "run"
    result = subprocess.run([sys.executable, script, "--header", str(header), "--netlist", str(netlist),
                             "--dir", str(run), "--channel", str(channel)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    decks = sorted(path.name for path in run.rglob("*.sp")) if run.exists() else []
    return result, decks


@pytest.mark.parametrize("script", ["benches/model.py", "benches/lane.py"])
def test_channel_without_length_fails_before_any_simulation(tmp_path, script):
    result, decks = bench_run(tmp_path, script, NO_LENGTH)
    assert result.returncode != 0
    assert "no parameter length" in result.stderr and str(NO_LENGTH) in result.stderr
    assert decks == [] and "=" not in result.stdout


def test_model_bench_missing_channel_fails(tmp_path):
    with pytest.raises(bench.Failure, match="does not exist"):
        bench.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                  channel=tmp_path / "nochannel.sp")
    (tmp_path / "header.spice").write_text("\n")
    (tmp_path / "cells.spice").write_text("\n")
    (tmp_path / "garbled.sp").write_text("+ continued\n")
    with pytest.raises(bench.Failure, match="garbled.sp"):
        bench.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", channel=tmp_path / "garbled.sp")
