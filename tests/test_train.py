import json
import sys
from pathlib import Path

import pytest

from tests.test_model_lane import parameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from lane_cases import TRACE_COLUMNS, training_settings  # noqa: E402
from train import TrainingError, check_trace, read_result, settings, train  # noqa: E402

RESULT = {
    "boost": 3,
    "codes": {"ep": 8, "em": -12, "op": 11, "om": -9, "mon": -2},
    "trims": {"ep": -2, "em": -2, "op": 1, "om": 1, "mon": -2},
    "h1": 10,
    "scan_edges": {"ones_after_one": 35, "ones_after_zero": 15, "zeros_after_one": -18, "zeros_after_zero": None},
    "prbs_lock": 1,
    "prbs_errors": 4,
    "prbs_bits": 63936,
}


def garbled(**changes):
    result = json.loads(json.dumps(RESULT))
    for key, value in changes.items():
        if "." in key:
            table, name = key.split(".")
            result[table][name] = value
        else:
            result[key] = value
    return json.dumps(result)


def test_result_read_as_written():
    result = read_result(json.dumps(RESULT), 3)
    assert result["codes"] == {"ep": 8, "em": -12, "op": 11, "om": -9, "mon": -2}
    assert result["trims"]["op"] == 1 and result["h1"] == 10
    assert result["scan_edges"]["zeros_after_one"] == -18 and result["scan_edges"]["zeros_after_zero"] is None
    assert (result["prbs_errors"], result["prbs_bits"], result["prbs_lock"]) == (4, 63936, 1)


@pytest.mark.parametrize("text", [
    "",
    "{\"boost\": 3",
    "[]",
    garbled(boost=5),
    garbled(h1=64),
    garbled(h1=2.5),
    garbled(h1=True),
    garbled(**{"codes.ep": "8"}),
    garbled(**{"codes.mon": -64}),
    garbled(codes={"ep": 8, "em": -12, "op": 11, "om": -9}),
    garbled(trims={"ep": 0, "em": 0, "op": 0, "om": 0, "mon": 0, "ex": 0}),
    garbled(**{"scan_edges.ones_after_one": 70}),
    garbled(scan_edges={"ones_after_one": 35}),
    garbled(prbs_bits=0),
    garbled(prbs_errors=-1),
    garbled(prbs_errors=70000),
    garbled(prbs_lock=2),
    garbled(extra=1),
])
def test_result_missing_or_garbled(text):
    with pytest.raises(TrainingError):
        read_result(text, 3)


def test_result_without_a_field():
    result = dict(RESULT)
    del result["prbs_bits"]
    with pytest.raises(TrainingError):
        read_result(json.dumps(result), 3)


def trace_text(rows):
    header = ",".join(TRACE_COLUMNS)
    return "\n".join([header, *rows]) + "\n"


def test_trace_rows_counted(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(trace_text(["1.0000,start,0,0,0,0,0,0,0,0,0,0,0", "1.0128,calibration,63,0,0,0,0,0,1,0,0,0,0"]))
    assert check_trace(path) == 2


@pytest.mark.parametrize("text", ["", trace_text([]), "time_us,phase\n1.0,start\n",
                                  trace_text(["1.0000,start,0,0"])])
def test_trace_missing_or_garbled(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(TrainingError):
        check_trace(path)
    with pytest.raises(TrainingError):
        check_trace(tmp_path / "absent.csv")


def test_settings_reach_the_case_unchanged():
    environment = settings(3, (37, 0.4))
    assert environment == {"LOGIC_TRAIN_BOOST": "3", "LOGIC_TRAIN_AGGRESSOR": "37,0.4"}
    environment["LOGIC_TRAIN_RESULT"] = "result.json"
    assert training_settings(environment) == (3, (37, 0.4), "result.json")
    assert training_settings(dict(environment, LOGIC_TRAIN_AGGRESSOR="0,0.0"))[1] == (0, 0.0)


@pytest.mark.parametrize("boost, aggressor", [(8, (0, 0.0)), (-1, (0, 0.0)), (True, (0, 0.0)), (3, (127, 0.0)),
                                              (3, (-1, 0.0)), (3, (2.0, 0.0)), (3, (0, 1.0)),
                                              (3, (0, 0.45)), (3, (0, float("nan")))])
def test_settings_out_of_range(boost, aggressor):
    with pytest.raises(TrainingError):
        settings(boost, aggressor)


@pytest.mark.parametrize("changes", [{"LOGIC_TRAIN_BOOST": "8"}, {"LOGIC_TRAIN_BOOST": ""},
                                     {"LOGIC_TRAIN_AGGRESSOR": "37"}, {"LOGIC_TRAIN_AGGRESSOR": "37,-0.4"},
                                     {"LOGIC_TRAIN_AGGRESSOR": "0.4,37"}, {"LOGIC_TRAIN_RESULT": ""}])
def test_case_settings_missing_or_garbled(changes):
    environment = {"LOGIC_TRAIN_BOOST": "3", "LOGIC_TRAIN_AGGRESSOR": "37,0.4", "LOGIC_TRAIN_RESULT": "result.json"}
    with pytest.raises(ValueError):
        training_settings(dict(environment, **changes))


def test_boost_other_than_the_model_fails(tmp_path):
    with pytest.raises(TrainingError):
        train(parameters(), tmp_path, 2)
    with pytest.raises(TrainingError):
        train([], tmp_path, 3)


# the next two run the case on Icarus, about a minute and half a minute
def test_training_finds_known_h1_and_trims(tmp_path):
    lane = parameters(h1=0.25, step_mv=2.5)
    lane["offsets_mv"].update(ep=5.0, op=-7.5)
    result = train(lane, tmp_path, 3, (0, 0.0))
    # 100 mV cursor, 25 mV h1 at 2.5 mV a step, and offsets of two and three steps to trim away
    assert result["trims"] == {"ep": -2, "em": 0, "op": 3, "om": 0, "mon": 0}
    assert abs(result["h1"] - 10) <= 1
    h1 = result["h1"]
    assert result["codes"] == {"ep": h1 - 2, "em": -h1, "op": h1 + 3, "om": -h1, "mon": 0}
    assert result["prbs_errors"] == 0 and result["prbs_bits"] >= 60000
    assert abs(result["scan_edges"]["ones_after_one"] - 50) <= 1
    assert abs(result["scan_edges"]["zeros_after_zero"] + 50) <= 1
    assert check_trace(result["trace"]) > 100


def test_calibration_out_of_range_fails(tmp_path):
    lane = parameters()
    lane["offsets_mv"]["mon"] = 200.0
    with pytest.raises(TrainingError, match="missed"):
        train(lane, tmp_path, 3)
    assert not (tmp_path / "result.json").exists()
