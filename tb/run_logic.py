#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [
    "rtl/lane_pkg.sv",
    "rtl/reset_sync.sv",
    "rtl/bit_sync.sv",
    "rtl/bus_handshake.sv",
    "rtl/clock_monitor.sv",
    "rtl/prbs_checker.sv",
    "rtl/offset_cal.sv",
    "rtl/h1_adapt.sv",
    "rtl/margin_scan.sv",
    "rtl/lane_engine.sv",
    "rtl/apb_regs.sv",
    "rtl/lane_ctrl.sv",
]
CASES = [
    "registers_before_clock",
    "clock_stopped_in_calibration",
    "calibration_times_out_with_clock_running",
    "clock_fast_clears_alive",
    "offset_beyond_range",
    "one_error_counted",
    "five_errors_counted",
    "eight_errors_drop_lock",
    "constant_zero_never_locks",
    "counter_read_not_torn",
    "scan_edges_match_eye",
    "scan_edge_outside_range",
    "normal_training",
    "calibration_owns_codes",
    "adaptation_owns_codes",
    "scan_owns_settings",
    "scan_settings_out_of_range",
    "codes_out_of_range",
    "writes_kept_after_timeout",
    "calibration_withdrawn_in_crossing",
    "scan_ends_on_clock_loss",
    "adaptation_restarts_clean",
    "calibration_abort_and_start_together",
]
RESET_SECONDS = 120


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """The one value printed as 'name = N'; a missing, repeated or garbled line is an error."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def parse_results(text, cases):
    """Pass or miss for every case from a JUnit results file; a case that did not run is an error."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file unreadable: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in outcome:
            raise BenchError(f"case {name} reported twice")
        if case.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = "miss" if failed else "pass"
    missing = [name for name in cases if name not in outcome]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    extra = [name for name in outcome if name not in cases]
    if extra:
        raise BenchError(f"unlisted cases: {', '.join(extra)}")
    return {name: outcome[name] for name in cases}


def lane_environment():
    """The bit-by-bit model with the typical corner's parameters, unless the caller names another lane."""
    return {"LOGIC_LANE_MODULE": os.environ.get("LOGIC_LANE_MODULE", "model.lane"),
            "LOGIC_LANE_PARAMETERS": os.environ.get("LOGIC_LANE_PARAMETERS",
                                                    str(ROOT / "tests" / "cases" / "model_tt.json"))}


def check_lane():
    os.environ.update(lane_environment())
    sys.path[:0] = [str(ROOT), str(ROOT / "tb")]
    try:
        from lane_cases import make_lane

        make_lane()
    except Exception as error:
        raise BenchError(f"lane model could not be built: {error!r}") from None


def run_reset_test(out):
    image = out / "reset_test.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", *RTL, "tb/reset_test.sv"],
        cwd=ROOT, capture_output=True, text=True,
    )
    (out / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test, see {out / 'reset_build.log'}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                             timeout=RESET_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"reset test ran past {RESET_SECONDS} s") from None
    (out / "reset_test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} on the reset test")
    for line in ran.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return parse_figure(ran.stdout, "logic.unknown_outputs")


def run_cases(out, cases):
    from cocotb_tools.runner import get_runner

    build = out / "cocotb"
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    sources = [ROOT / path for path in RTL]
    path = os.pathsep.join([str(ROOT), str(ROOT / "tb"), os.environ.get("PYTHONPATH", "")])
    lane = {"PYTHONPATH": path, **lane_environment()}
    try:
        runner.build(sources=sources, hdl_toplevel="lane_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=out / "cocotb_build.log")
        runner.test(test_module="lane_cases", hdl_toplevel="lane_ctrl", build_dir=build, test_dir=build,
                    testcase=cases, seed=1, results_xml=str(results), extra_env=lane,
                    timescale=("1ns", "1ps"), log_file=out / "cocotb.log")
    except Exception as error:
        raise BenchError(f"cocotb run failed: {error}") from None
    if not results.exists():
        raise BenchError(f"no results file, see {out / 'cocotb.log'}")
    return parse_results(results.read_text(), cases)


def report(name, value):
    # signoff reads the bare name under the bench's own name, and people look for the full one
    print(f"{name} = {value}")
    print(f"logic.{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test and cocotb cases of lane_ctrl")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic_work/run)")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    arguments = parser.parse_args()
    out = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_work/run").resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = arguments.case or CASES

    try:
        check_lane()
        unknown = run_reset_test(out)
        report("unknown_outputs", unknown)
        outcome = run_cases(out, cases)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for name, result in outcome.items():
        print(f"case {name}: {result}")
    failures = sum(result == "miss" for result in outcome.values())
    report("failures", failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
