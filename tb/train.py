#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from lane_cases import EDGE_NAMES, SLICERS, TRACE_COLUMNS  # noqa: E402
from run_logic import RTL, BenchError, parse_results  # noqa: E402

CASE = "corner_training"
CODE_LIMIT = 63


class TrainingError(Exception):
    """A training run that could not be built, run or read."""


def _count(value, name, low=0, high=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < low or (high is not None and value > high):
        raise TrainingError(f"training result: {name} = {value!r} is not an integer from {low} to {high}")
    return value


def _code(value, name):
    return _count(value, name, -CODE_LIMIT, CODE_LIMIT)


def _slicer_table(table, name):
    if not isinstance(table, dict) or set(table) != set(SLICERS):
        raise TrainingError(f"training result: {name} must name exactly {', '.join(SLICERS)}")
    return {slicer: _code(table[slicer], f"{name}.{slicer}") for slicer in SLICERS}


def read_result(text, boost):
    """The case's result file as plain values; anything missing, extra or out of range is an error."""
    try:
        result = json.loads(text)
    except ValueError as error:
        raise TrainingError(f"training result unreadable: {error}") from None
    keys = {"boost", "codes", "trims", "h1", "scan_edges", "prbs_lock", "prbs_errors", "prbs_bits"}
    if not isinstance(result, dict) or set(result) != keys:
        raise TrainingError(f"training result must hold exactly {', '.join(sorted(keys))}")
    if _count(result["boost"], "boost", 0, 7) != boost:
        raise TrainingError(f"training ran at boost {result['boost']}, not {boost}")
    edges = result["scan_edges"]
    if not isinstance(edges, dict) or set(edges) != set(EDGE_NAMES):
        raise TrainingError(f"training result: scan_edges must name exactly {', '.join(EDGE_NAMES)}")
    bits = _count(result["prbs_bits"], "prbs_bits")
    if bits == 0:
        raise TrainingError("training result: the PRBS check compared no bits")
    return {
        "boost": boost,
        "codes": _slicer_table(result["codes"], "codes"),
        "trims": _slicer_table(result["trims"], "trims"),
        "h1": _code(result["h1"], "h1"),
        "scan_edges": {name: None if edges[name] is None else _code(edges[name], f"scan_edges.{name}")
                       for name in EDGE_NAMES},
        "prbs_lock": _count(result["prbs_lock"], "prbs_lock", 0, 1),
        "prbs_errors": _count(result["prbs_errors"], "prbs_errors", 0, bits),
        "prbs_bits": bits,
    }


def check_trace(path):
    """Rows of the training trace; a file without its header or without a row is an error."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrainingError(f"training trace unreadable: {error}") from None
    if not rows or tuple(rows[0]) != TRACE_COLUMNS:
        raise TrainingError(f"training trace {path} lacks its header")
    if len(rows) < 2 or any(len(row) != len(TRACE_COLUMNS) for row in rows[1:]):
        raise TrainingError(f"training trace {path} has no rows or a short row")
    return len(rows) - 1


def settings(boost, aggressor):
    """Environment of the case: boost and aggressor alignment, checked before the simulator starts."""
    if isinstance(boost, bool) or not isinstance(boost, int) or not 0 <= boost <= 7:
        raise TrainingError(f"boost {boost!r} is not a code 0 to 7")
    offset, phase = aggressor
    if isinstance(offset, bool) or not isinstance(offset, int) or not 0 <= offset <= 126:
        raise TrainingError(f"aggressor offset {offset!r} is not 0 to 126 bits")
    if (isinstance(phase, bool) or not isinstance(phase, (int, float)) or not math.isfinite(phase)
            or not 0 <= phase < 1 or abs(10 * phase - round(10 * phase)) > 1e-6):
        raise TrainingError(f"aggressor phase {phase!r} is not 0 to 0.9 UI in 0.1 UI steps")
    return {"LOGIC_TRAIN_BOOST": str(boost), "LOGIC_TRAIN_AGGRESSOR": f"{offset},{phase:.1f}"}


def train(parameters, run_dir, boost, aggressor=(0, 0.0)):
    """The logic's calibration, adaptation, margin scan and PRBS check around the model built from parameters.

    Returns the codes it drives at the end, trims, h1 and scan edges in DAC steps, the PRBS count and the
    trace's path. Raises TrainingError on any failure.
    """
    built = parameters.get("ctle", {}).get("boost") if isinstance(parameters, dict) else None
    if built != boost:
        raise TrainingError(f"the model was built at boost {built!r}, not {boost}")
    environment = settings(boost, aggressor)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    build = run_dir / "cocotb"
    results = build / "results.xml"
    result = run_dir / "result.json"
    trace = run_dir / "trace.csv"
    for path in (results, result, trace):
        path.unlink(missing_ok=True)
    lane = run_dir / "parameters.json"
    lane.write_text(json.dumps(parameters, indent=1) + "\n")

    environment.update(LOGIC_LANE_MODULE="model.lane", LOGIC_LANE_PARAMETERS=str(lane),
                       LOGIC_TRAIN_RESULT=str(result), LOGIC_TRACE=str(trace))
    log = run_dir / "cocotb.log"
    # the runner hands this process's sys.path to the simulator as its PYTHONPATH, so the root goes first for
    # model to be the package and not benches/model.py; it calls sys.exit on a missed case under pytest
    failure = None
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT), str(ROOT / "tb")]
    try:
        from cocotb_tools.runner import get_runner

        runner = get_runner("icarus")
        runner.build(sources=[ROOT / name for name in RTL], hdl_toplevel="lane_ctrl", build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=run_dir / "cocotb_build.log")
        runner.test(test_module="lane_cases", hdl_toplevel="lane_ctrl", build_dir=build, test_dir=build,
                    testcase=[CASE], seed=1, results_xml=str(results), extra_env=environment,
                    timescale=("1ns", "1ps"), log_file=log)
    except (Exception, SystemExit) as error:
        failure = error
    finally:
        sys.path[:] = saved
    if not results.exists():
        raise TrainingError(f"no results file ({failure!r}), see {log}")
    try:
        outcome = parse_results(results.read_text(), [CASE])
    except BenchError as error:
        raise TrainingError(str(error)) from None
    if outcome[CASE] != "pass":
        raise TrainingError(f"{CASE} missed, see {log}")
    if failure is not None:
        raise TrainingError(f"cocotb run failed ({failure!r}), see {log}")
    if not result.exists():
        raise TrainingError(f"{CASE} passed without writing {result}")
    trained = read_result(result.read_text(), boost)
    check_trace(trace)
    trained["trace"] = str(trace)
    return trained


def main():
    parser = argparse.ArgumentParser(description="the logic's training around the model at one corner")
    parser.add_argument("parameters", type=Path, help="parameter set as benches/model.py writes it")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "train")
    parser.add_argument("--boost", type=int, help="default: the boost the parameters were built at")
    parser.add_argument("--aggressor", type=float, nargs=2, default=(0, 0.0), metavar=("OFFSET", "PHASE"))
    arguments = parser.parse_args()
    try:
        parameters = json.loads(arguments.parameters.read_text())
        boost = parameters["ctle"]["boost"] if arguments.boost is None else arguments.boost
        offset, phase = arguments.aggressor
        if offset != int(offset):
            raise TrainingError(f"aggressor offset {offset} is not a whole bit")
        trained = train(parameters, arguments.out, boost, (int(offset), phase))
    except (OSError, ValueError, KeyError, TypeError, TrainingError) as error:
        print(f"training could not run: {error}", file=sys.stderr)
        return 1
    for name in SLICERS:
        print(f"code_{name} = {trained['codes'][name]}")
    for name in SLICERS:
        print(f"trim_{name} = {trained['trims'][name]}")
    print(f"h1 = {trained['h1']}")
    for name, edge in trained["scan_edges"].items():
        print(f"edge_{name} = {'missing' if edge is None else edge}")
    print(f"train_errors = {trained['prbs_errors']}")
    print(f"train_bits = {trained['prbs_bits']}")
    print(f"trace: {trained['trace']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
