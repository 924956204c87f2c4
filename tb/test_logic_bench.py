import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fake_lane import LaneModel  # noqa: E402
from lane_cases import BOOST_RESET, from_code, scan_setting, split_edges, status_fields, to_code  # noqa: E402
from run_logic import BenchError, parse_figure, parse_results  # noqa: E402

TYPICAL_MODEL = Path(__file__).resolve().parents[1] / "tests" / "cases" / "model_tt.json"
RESULTS = """<testsuites><testsuite name="all">
<testcase name="{first}" classname="lane_cases"/>
<testcase name="{second}" classname="lane_cases"><failure message="AssertionError"/></testcase>
</testsuite></testsuites>"""


def test_figure_read():
    assert parse_figure("x\nlogic.failures = 3\n", "logic.failures") == 3


@pytest.mark.parametrize("text", ["", "logic.failures = 1\nlogic.failures = 0\n", "logic.failures = nan\n",
                                  "logic.failures = -1\n", "logic.failures = 1.5\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(BenchError):
        parse_figure(text, "logic.failures")


@pytest.mark.parametrize("first, second", [("alpha", "beta"), ("beta", "alpha")])
def test_results_in_either_order(first, second):
    outcome = parse_results(RESULTS.format(first=first, second=second), ["alpha", "beta"])
    assert outcome[first] == "pass" and outcome[second] == "miss"
    assert list(outcome) == ["alpha", "beta"]


def test_results_error_counts_as_miss():
    text = RESULTS.format(first="alpha", second="beta").replace("failure", "error")
    assert parse_results(text, ["alpha", "beta"]) == {"alpha": "pass", "beta": "miss"}


@pytest.mark.parametrize("text", [
    RESULTS.format(first="alpha", second="gamma"),
    RESULTS.format(first="alpha", second="alpha"),
    RESULTS.format(first="alpha", second="beta").replace("<failure", "<skipped"),
    "<testsuites><testcase name='alpha'>",
    "",
])
def test_results_incomplete_or_garbled(text):
    with pytest.raises(BenchError):
        parse_results(text, ["alpha", "beta"])


def test_codes_are_sign_magnitude():
    assert to_code(5) == 0x05 and to_code(-5) == 0x45
    assert to_code(63) == 0x3F and to_code(-63) == 0x7F
    assert from_code(0x45) == -5 and from_code(0x05) == 5 and from_code(0x40) == 0
    with pytest.raises(ValueError):
        to_code(64)


def test_status_and_edges_unpacked():
    fields = status_fields((1 << 15) | (0b1010 << 11) | (0b10001 << 4) | 0b1001)
    assert fields["prbs_lock"] == 1 and fields["scan_edge_missing"] == 0b1010
    assert fields["cal_fail"] == 0b10001 and fields["cal_timeout"] == 1 and fields["alive"] == 1
    assert fields["cal_busy"] == 0 and fields["cal_done"] == 0
    assert split_edges(0x2B_C5_1C_2A) == [0x2A, 0x1C, 0x45, 0x2B]


@pytest.mark.parametrize("value, refused, busy", [(1 << 16, 1, 0), (1 << 17, 0, 1), (1 << 15, 0, 0)])
def test_status_refused_and_scan_busy(value, refused, busy):
    fields = status_fields(value)
    assert fields["write_refused"] == refused and fields["scan_busy"] == busy


def test_scan_setting_packs_codes_and_samples():
    assert scan_setting(-20, 20, 128) == 0x0080_1454
    assert scan_setting(20, -20, 1) == 0x0001_5414
    with pytest.raises(ValueError):
        scan_setting(0, 64, 256)


def test_double_follows_its_levels():
    lane = LaneModel(seed=3)
    zeros = dict.fromkeys(("ep", "em", "op", "om", "mon"), 0)
    lines, _ = lane.group(zeros)
    assert sum(lines) in range(8, 25)

    # a monitor threshold one step under the lowest (1,1) level still sees every such one
    levels = lane.conditioned_levels()
    assert levels[(1, 1)] == 85.0 and levels[(1, 0)] == 55.0 and levels[(0, 1)] == -55.0
    below = round(levels[(1, 1)] / 2) - 1
    above = round(levels[(1, 1)] / 2) + 1
    before = lines[-1]
    seen = {below: [], above: []}
    for code in (below, above):
        for _ in range(127):
            codes = dict(zeros, mon=code)
            group, mon = lane.group(codes)
            if group[0] == 1 and before == 1:
                seen[code].append(mon)
            before = group[-1]
    assert seen[below] and all(seen[below])
    assert seen[above] and not any(seen[above])


def test_double_refuses_bad_codes():
    lane = LaneModel()
    with pytest.raises(ValueError):
        lane.group(dict.fromkeys(("ep", "em", "op", "om"), 0))
    with pytest.raises(ValueError):
        lane.group(dict.fromkeys(("ep", "em", "op", "om", "mon"), 64))
    with pytest.raises(ValueError):
        LaneModel({"cursor": 70})


def test_boost_reset_is_the_typical_models():
    parameters = json.loads(TYPICAL_MODEL.read_text())
    assert BOOST_RESET == parameters["ctle"]["boost"] == parameters["training"]["boost"]
