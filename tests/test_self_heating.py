import pytest

from measure.self_heating import hold_temperatures, temperature_rises

CELLS = """.subckt pair a b vss
xq1 a b e vss npn13G2 nx=2
xq2 b a e vss npn13G2 nx=2
.ends
.subckt top a b c d vss
x1 a b vss pair
x2 c d vss pair
.ends
"""


def voltages(**rises):
    return {f"v(xt.{name.replace('_', '.')}.t)": value for name, value in rises.items()}


def test_rises_average_over_instances():
    rises = temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=2.0, x2_xq1=4.0, x1_xq2=1.0, x2_xq2=1.0))
    assert rises[("pair", "xq1")] == pytest.approx((3.0, 2.0))
    assert rises[("pair", "xq2")] == pytest.approx((1.0, 0.0))


def test_rises_spread_either_order():
    first = temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=6.0, x2_xq1=1.0, x1_xq2=0, x2_xq2=0))
    second = temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=1.0, x2_xq1=6.0, x1_xq2=0, x2_xq2=0))
    assert first[("pair", "xq1")] == second[("pair", "xq1")] == pytest.approx((3.5, 5.0))


def test_missing_thermal_node_fails():
    with pytest.raises(ValueError, match="x2.xq2.t"):
        temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=1, x2_xq1=1, x1_xq2=1))


def test_nan_or_negative_rise_fails():
    with pytest.raises(ValueError):
        temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=float("nan"), x2_xq1=1, x1_xq2=1, x2_xq2=1))
    with pytest.raises(ValueError):
        temperature_rises([CELLS], "top", "xt", voltages(x1_xq1=-1, x2_xq1=1, x1_xq2=1, x2_xq2=1))


def test_hold_sets_each_device():
    held, keys = hold_temperatures(CELLS, {("pair", "xq1"): (3.0, 2.0), ("pair", "xq2"): (1.25, 0.0)})
    assert "xq1 a b e vss npn13G2 nx=2 selft=0 dtemp=3.0000" in held
    assert "xq2 b a e vss npn13G2 nx=2 selft=0 dtemp=1.2500" in held
    assert keys == {("pair", "xq1"), ("pair", "xq2")}
    assert "x1 a b vss pair\n" in held


def test_hold_without_a_rise_fails():
    with pytest.raises(ValueError, match="xq2"):
        hold_temperatures(CELLS, {("pair", "xq1"): (3.0, 0.0)})


def test_hold_leaves_a_cell_outside_the_top():
    unused = CELLS + ".subckt spare a vss\nxq9 a a e vss npn13G2 nx=1\n.ends\n"
    held, keys = hold_temperatures(unused, {("pair", "xq1"): (3.0, 0.0), ("pair", "xq2"): (1.0, 0.0)})
    assert "xq9 a a e vss npn13G2 nx=1\n" in held
    assert keys == {("pair", "xq1"), ("pair", "xq2")}
    with pytest.raises(ValueError, match="xq2"):
        hold_temperatures(unused, {("pair", "xq1"): (3.0, 0.0)})


def test_hold_refuses_continued_or_set_lines():
    with pytest.raises(ValueError):
        hold_temperatures(CELLS.replace("nx=2\nxq2", "\n+ nx=2\nxq2"), {("pair", "xq1"): (1, 0), ("pair", "xq2"): (1, 0)})
    with pytest.raises(ValueError):
        hold_temperatures(CELLS.replace("xq1 a b e vss npn13G2 nx=2", "xq1 a b e vss npn13G2 nx=2 dtemp=1"),
                          {("pair", "xq1"): (1, 0), ("pair", "xq2"): (1, 0)})


def test_without_self_heating_marks_every_device():
    from measure.self_heating import without_self_heating

    text = without_self_heating(CELLS)
    assert text.count("selft=0") == 2
    assert "dtemp" not in text
    with pytest.raises(ValueError):
        without_self_heating(".subckt r a b\nr1 a b 1k\n.ends\n")
