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


def test_hold_refuses_continued_or_set_lines():
    with pytest.raises(ValueError):
        hold_temperatures(CELLS.replace("nx=2\nxq2", "\n+ nx=2\nxq2"), {("pair", "xq1"): (1, 0), ("pair", "xq2"): (1, 0)})
    with pytest.raises(ValueError):
        hold_temperatures(CELLS.replace("xq1 a b e vss npn13G2 nx=2", "xq1 a b e vss npn13G2 nx=2 dtemp=1"),
                          {("pair", "xq1"): (1, 0), ("pair", "xq2"): (1, 0)})


KIT_CARD = """.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+ selft=1
.model npn13G2_NX_vbic npn
+ cth = '1.60E-12*(Nx*0.25)**0.95'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2
.subckt npn13G2l c b e bn
+ rth = 'selft*1.63E+03*(2.5/El)**0.85*(4/Nx)**0.8'
.ends npn13G2l
"""


def test_kit_rth_follows_the_card():
    from measure.self_heating import kit_rth

    rth = kit_rth(KIT_CARD)
    assert rth(4) == pytest.approx(3260)
    assert rth(1) == pytest.approx(3260 * 4 ** 0.9)
    assert rth(1) > 3 * rth(4)


def test_kit_rth_without_a_card_fails():
    from measure.self_heating import kit_rth

    with pytest.raises(ValueError):
        kit_rth(KIT_CARD.replace(".subckt npn13G2 c", ".subckt npn13G3 c"))
    with pytest.raises(ValueError):
        kit_rth(KIT_CARD.replace("rth = '1*selft*3.26E+03*(4/Nx)**0.9'", "rth = 0"))


def test_sizes_of_each_device_line():
    from measure.self_heating import device_sizes

    text = CELLS.replace("xq2 b a e vss npn13G2 nx=2", "xq2 b a e vss npn13G2")
    assert device_sizes(text) == {("pair", "xq1"): 2.0, ("pair", "xq2"): 1.0}
    with pytest.raises(ValueError):
        device_sizes(CELLS.replace("nx=2\nxq2", "nx=2 m=2\nxq2"))
    with pytest.raises(ValueError):
        device_sizes(CELLS.replace("npn13G2 nx=2\nxq2", "npn13G2 nx=0\nxq2"))


def test_powers_are_read_and_garbled_lines_fail():
    from measure.self_heating import read_powers

    text = "@q.xt.x1.xq1.qnpn13g2[p] = 1.5e-04\n\n@q.xt.x2.xq1.qnpn13g2[p] = 3.0e-04\n"
    assert read_powers(text) == {"xt.x1.xq1": 1.5e-4, "xt.x2.xq1": 3.0e-4}
    with pytest.raises(ValueError):
        read_powers(text + "@q.xt.x1.xq2.qnpn13g2[p] = nan\n")
    with pytest.raises(ValueError):
        read_powers(text + "Error: no such vector\n")
    with pytest.raises(ValueError):
        read_powers("")


def test_rise_is_power_times_rth_of_each_size():
    from measure.self_heating import power_probes, power_rises

    powers = {"xt.x1.xq1": 1e-4, "xt.x2.xq1": 3e-4, "xt.x1.xq2": 2e-4, "xt.x2.xq2": 0.0}
    assert set(power_probes([CELLS], "top", "xt")) == set(powers)
    assert power_probes([CELLS], "top", "xt")["xt.x1.xq1"] == "@q.xt.x1.xq1.qnpn13g2[p]"
    rises = power_rises([CELLS], "top", "xt", powers, lambda nx: 1000.0 / nx)
    assert rises["v(xt.x1.xq1.t)"] == pytest.approx(0.05)
    assert rises["v(xt.x2.xq1.t)"] == pytest.approx(0.15)
    assert temperature_rises([CELLS], "top", "xt", rises)[("pair", "xq1")] == pytest.approx((0.1, 0.1))


def test_rise_without_a_power_or_with_a_negative_one_fails():
    from measure.self_heating import power_rises

    powers = {"xt.x1.xq1": 1e-4, "xt.x2.xq1": 3e-4, "xt.x1.xq2": 2e-4}
    with pytest.raises(ValueError, match="x2.xq2"):
        power_rises([CELLS], "top", "xt", powers, lambda nx: 1000.0)
    with pytest.raises(ValueError):
        power_rises([CELLS], "top", "xt", {**powers, "xt.x2.xq2": -1e-3}, lambda nx: 1000.0)


def test_hold_gives_cells_left_out_the_unused_rise():
    held, keys = hold_temperatures(CELLS, {("pair", "xq1"): (3.0, 0.0)}, unused=0.0)
    assert "xq2 b a e vss npn13G2 nx=2 selft=0 dtemp=0.0000" in held
    assert keys == {("pair", "xq1"), ("pair", "xq2")}
