import csv
import importlib.util
import io
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from lane_cases import TRACE_COLUMNS, TraceWriter  # noqa: E402

FLAGS = {"cal_busy": 0, "adapt_en": 1, "adapt_locked": 0, "scan_busy": 0, "prbs_lock": 1}
CODES = {"ep": 5, "em": -3, "op": 3, "om": -5, "mon": 37}


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written_trace(rows):
    handle = io.StringIO()
    writer = TraceWriter(handle)
    for time_us, phase, h1 in rows:
        writer.row(time_us, phase, CODES, h1, FLAGS)
    return handle.getvalue()


def test_plot_tool_imports_with_its_requirements():
    plots = load_plots()
    assert callable(plots.channel_plot) and callable(plots.eye_plot) and callable(plots.training_plot)


def test_eye_plot_refuses_a_missing_run(tmp_path):
    plots = load_plots()
    with pytest.raises(plots.PlotError, match="lane.raw"):
        plots.eye_plot(tmp_path / "no_run", tmp_path / "eye.png", "missing")
    assert not (tmp_path / "eye.png").exists()


LANE_LOG = "note: codes\neye_height_mv = 103.9\npreamp_delay_ps = 4.157\neye_left_ui = -0.3714\neye_right_ui = 0.514\n"


def test_lane_figures_read_back(tmp_path):
    plots = load_plots()
    (tmp_path / "command.log").write_text(LANE_LOG)
    figures = plots.lane_figures(tmp_path, ("eye_right_ui", "preamp_delay_ps", "eye_left_ui"))
    assert figures == {"preamp_delay_ps": 4.157, "eye_left_ui": -0.3714, "eye_right_ui": 0.514}


@pytest.mark.parametrize("log, problem", [(None, "missing"),
                                          (LANE_LOG.replace("preamp_delay_ps = 4.157\n", ""), "preamp_delay_ps"),
                                          (LANE_LOG.replace("4.157", "four"), "not a number")])
def test_lane_figures_fail_on_a_missing_or_garbled_log(tmp_path, log, problem):
    plots = load_plots()
    if log is not None:
        (tmp_path / "command.log").write_text(log)
    with pytest.raises(plots.PlotError, match=problem):
        plots.lane_figures(tmp_path, ("preamp_delay_ps", "eye_left_ui", "eye_right_ui"))


def test_eye_plot_finds_every_run_in_order(tmp_path):
    plots = load_plots()
    for number in (1, 0):
        (tmp_path / f"run{number}").mkdir()
        (tmp_path / f"run{number}" / "lane.raw").write_text("")
    (tmp_path / "lane.raw").write_text("")
    assert [raw.parent.name for raw in plots.lane_raws(tmp_path)] == ["run0", "run1"]


def test_eye_plot_refuses_a_garbled_run(tmp_path):
    plots = load_plots()
    (tmp_path / "run0").mkdir()
    (tmp_path / "run0" / "lane.raw").write_text("Title: not a raw file\n")
    (tmp_path / "command.log").write_text(LANE_LOG)
    with pytest.raises(plots.PlotError, match="lane.raw"):
        plots.eye_plot(tmp_path, tmp_path / "eye.png", "garbled")
    assert not (tmp_path / "eye.png").exists()


@pytest.mark.parametrize("arguments", [["eye", "{run}", "{out}", "missing"],
                                       ["eye", "--run", "{run}", "--output", "{out}"]])
def test_eye_command_fails_on_a_missing_run(tmp_path, monkeypatch, capsys, arguments):
    plots = load_plots()
    values = {"run": str(tmp_path / "no_run"), "out": str(tmp_path / "eye.png")}
    monkeypatch.setattr(sys, "argv", ["plots.py", *(argument.format(**values) for argument in arguments)])
    assert plots.main() == 1
    assert "lane.raw" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()


def test_trace_writer_columns_and_rising_times():
    text = written_trace([(0.0128, "start", 0), (10.6704, "calibration", 0), (120.5, "adaptation", -7)])
    rows = list(csv.reader(io.StringIO(text)))
    assert tuple(rows[0]) == TRACE_COLUMNS
    assert len(rows) == 4 and all(len(row) == len(TRACE_COLUMNS) for row in rows)
    times = [float(row[0]) for row in rows[1:]]
    assert times == [0.0128, 10.6704, 120.5]
    last = dict(zip(rows[0], rows[3]))
    assert (last["phase"], last["code_ep"], last["code_em"], last["code_mon"], last["h1"]) == \
        ("adaptation", "5", "-3", "37", "-7")
    assert (last["adapt_en"], last["cal_busy"], last["prbs_lock"]) == ("1", "0", "1")


@pytest.mark.parametrize("second", [0.0128, 0.0064])
def test_trace_writer_refuses_times_that_do_not_rise(second):
    with pytest.raises(ValueError):
        written_trace([(0.0128, "start", 0), (second, "start", 0)])


def test_trace_read_back(tmp_path):
    plots = load_plots()
    path = tmp_path / "trace.csv"
    path.write_text(written_trace([(1.0, "start", 0), (2.0, "calibration", 0), (3.0, "calibration", 0),
                                   (4.0, "adaptation", 7)]))
    trace = plots.read_trace(path)
    assert list(trace["time_us"]) == [1.0, 2.0, 3.0, 4.0]
    assert list(trace["h1"]) == [0, 0, 0, 7] and list(trace["code_em"]) == [-3] * 4
    assert plots.phase_spans(trace) == [("start", 1.0, 1.0), ("calibration", 2.0, 3.0), ("adaptation", 4.0, 4.0)]


GOOD = "0.1,start,0,0,0,0,0,0,0,0,0,0,0\n0.2,start,0,0,0,0,0,0,0,0,0,0,0\n"
HEADER = ",".join(TRACE_COLUMNS) + "\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD,
    HEADER,
    HEADER + "0.1,start,0,0,0,0,0,0,0,0,0,0,0\n",
    HEADER + GOOD.replace("0.2,start,0,0,0,0,0,0", "0.2,start,0,0,0,x,0,0"),
    HEADER + GOOD.replace("0.2,start,0,0,0,0,0,0,0,0,0,0,0", "0.2,start,0,0,0,0,0,0,0,0,0,0"),
    HEADER + GOOD.replace("0.2,start", "0.2,warmup"),
    HEADER + GOOD.replace("0.2,", "0.1,"),
    HEADER + GOOD.replace("0.2,", "0.05,"),
    HEADER + GOOD.replace("0.2,", "nan,"),
    HEADER.replace("h1", "h2") + GOOD,
])
def test_garbled_trace_fails(tmp_path, text):
    plots = load_plots()
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_trace(path)


def test_missing_trace_fails(tmp_path):
    plots = load_plots()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.training_plot(tmp_path / "no_trace.csv", tmp_path / "training.png")
    assert not (tmp_path / "training.png").exists()


def test_no_trace_without_the_variable(monkeypatch):
    import lane_cases

    monkeypatch.delenv("LOGIC_TRACE", raising=False)
    assert lane_cases.start_trace(object()) is None
