import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.slicer_offset_nodeset import node_voltages, nodeset_lines

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_offset.sp"
STAND_INS = ROOT / "tests" / "cases" / "slicer_offset_stand_ins.sp"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, offset_mv, hysteresis_mv=0.0, step_mv=2.0, edit=None):
    stand_ins = STAND_INS.read_text()
    if edit:
        stand_ins = edit(stand_ins)
    # the node guesses name nets inside the real cells, which the stand-ins lack
    deck = DECK.read_text().replace(".include $ROOT/benches/slicer_offset.nodeset", "")
    title, body = deck.split("\n", 1)
    text = "\n".join([
        title,
        f".param offset_mv={offset_mv} hysteresis_mv={hysteresis_mv} step_mv={step_mv}",
        stand_ins,
        body,
    ])
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, log


@needs_ngspice
@pytest.mark.parametrize("offset_mv, code, residual_mv", [(-7.3, 4, 0.7), (7.3, -3, 1.3)])
def test_known_offset_is_trimmed(tmp_path, offset_mv, code, residual_mv):
    figures, _ = run_deck(tmp_path, offset_mv)
    assert abs(figures["untrimmed_offset_mv"] - offset_mv) <= 0.6
    assert figures["trim_code"] == code
    assert abs(figures["residual_mv"] - residual_mv) <= 0.2


@needs_ngspice
@pytest.mark.parametrize("hysteresis_mv", [4.0, -4.0])
def test_residual_is_the_worse_threshold(tmp_path, hysteresis_mv):
    figures, _ = run_deck(tmp_path, -7.3, hysteresis_mv)
    after_one = figures["threshold_after_one_mv"]
    after_zero = figures["threshold_after_zero_mv"]
    assert abs((after_zero - after_one) - hysteresis_mv) <= 0.3
    assert abs(figures["untrimmed_hysteresis_mv"] + hysteresis_mv) <= 1.1
    assert figures["residual_mv"] == pytest.approx(max(abs(after_one), abs(after_zero)), abs=1e-6)
    assert figures["residual_mv"] >= 1.9


@needs_ngspice
def test_offset_beyond_the_dac_range_reads_large(tmp_path):
    figures, _ = run_deck(tmp_path, -200.0)
    assert figures["trim_code"] == 63
    assert figures["residual_mv"] >= 15.5


@needs_ngspice
def test_missing_slicer_output_prints_no_residual(tmp_path):
    figures, log = run_deck(tmp_path, -7.3, edit=lambda text: text.replace("boutp outp", "boutp unused"))
    assert "residual_mv" not in figures
    assert "rror" in log


def test_nodeset_follows_vcc_above_mid_supply():
    text = "v(vbn) = 5.1e-01\nv(xbias.top) = 1.6\nn.xq1.n#gp = 0.3\nvcc = 2.5\n"
    lines = nodeset_lines(node_voltages(text), "test")
    assert "v(vbn)=0.5100" in lines
    assert "v(xbias.top)={vcc-0.9000}" in lines
    assert "#gp" not in lines and "v(vcc)" not in lines


def test_garbled_operating_point_fails():
    with pytest.raises(SystemExit):
        node_voltages("v(vbn) = five\n")
    with pytest.raises(SystemExit):
        nodeset_lines({}, "test")
