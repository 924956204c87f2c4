import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("bench_times", ROOT / "tools" / "bench_times.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_run(folder, began, ended, analysis=()):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    log = folder / "run.log"
    log.write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in analysis))
    os.utime(command, (began, began))
    os.utime(log, (ended, ended))


def test_wall_and_cpu_of_each_run(tmp_path):
    times = load()
    bench_run(tmp_path / "spec" / "lane" / "fast", 1000.0, 1000.0 + 1800.0, [600.0, 1200.0])
    bench_run(tmp_path / "spec" / "lane" / "tt", 1000.0, 1000.0 + 900.0, [300.0])
    bench_run(tmp_path / "faults" / "logic_lock_on_zero" / "run" / "spec" / "logic" / "none", 0.0, 180.0)
    rows = {(stage, bench, run): (wall, cpu) for stage, bench, run, wall, cpu in times.table(tmp_path)}
    assert rows[("spec", "lane", "fast")] == pytest.approx((30.0, 30.0))
    assert rows[("spec", "lane", "tt")] == pytest.approx((15.0, 5.0))
    assert rows[("fault logic_lock_on_zero", "logic", "none")] == pytest.approx((3.0, 0.0))


def test_a_log_older_than_its_command_fails(tmp_path):
    times = load()
    bench_run(tmp_path / "spec" / "lane" / "tt", 2000.0, 1000.0)
    with pytest.raises(times.TimesError, match="older"):
        times.table(tmp_path)


@pytest.mark.parametrize("layout", ["nothing", "empty spec"])
def test_a_folder_without_runs_fails(tmp_path, layout):
    times = load()
    if layout == "empty spec":
        (tmp_path / "spec").mkdir()
    with pytest.raises(times.TimesError):
        times.table(tmp_path)
