import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_tool_imports_with_its_requirements():
    plots = load_plots()
    assert callable(plots.channel_plot) and callable(plots.eye_plot)


def test_eye_plot_refuses_a_missing_run(tmp_path):
    plots = load_plots()
    with pytest.raises((SystemExit, OSError, ValueError)):
        plots.eye_plot(tmp_path / "no_run", tmp_path / "eye.png", "missing")
