import json
from pathlib import Path

from measure.prbs import prbs7
from model.lane import LaneModel

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def test_typical_parameter_set_decides_prbs7_without_error():
    parameters = json.loads(CASE.read_text())
    assert parameters["corner"] == "tt"
    assert "benches/model.py" in parameters["made_by"]
    model = LaneModel(parameters, seed=1)
    codes = parameters["codes"]
    pattern = prbs7(127).tolist()
    model.previous = pattern[-1]
    for group in range(16):
        lines, mon = model.group(codes)
        assert lines == [pattern[(32 * group + index) % 127] for index in range(32)]
        assert mon == lines[0]


def test_typical_parameter_set_is_quiet_without_input():
    model = LaneModel(json.loads(CASE.read_text()), seed=1)
    for name in model.offsets_mv:
        model.offsets_mv[name] = 0.0
    lines, mon = model.group({"ep": 3, "em": 3, "op": -3, "om": -3, "mon": -3}, quiet=True)
    assert lines == [0, 1] * 16
    assert mon == 1
