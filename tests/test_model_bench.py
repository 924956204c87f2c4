import importlib.util
from pathlib import Path

import pytest

from tests.test_model_lane import parameters

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_codes_from_h1_and_offsets():
    model = bench.LaneModel(parameters())
    assert bench.model_codes(model) == {"ep": 10, "em": -10, "op": 10, "om": -10, "mon": 0}
    model.offsets_mv.update({"ep": 5.0, "mon": -5.0})
    assert bench.model_codes(model) == {"ep": 8, "em": -10, "op": 10, "om": -10, "mon": 2}


def test_error_count_of_right_and_wrong_codes():
    model = bench.LaneModel(parameters())
    assert bench.count_errors(model, bench.model_codes(model)) == 0
    # every +h1 decision forced to 0 and every -h1 decision to 1: the output alternates
    wrong = bench.count_errors(model, {"ep": 63, "em": -63, "op": 63, "om": -63, "mon": 0})
    assert 64 < wrong < 192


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
