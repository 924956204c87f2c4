import pytest

from benches.thermal import as_cell, header_rth, power_deck, rth_of, settle_temperatures

CELLS = """.subckt pair a b vss
xq1 a b e vss npn13G2 Nx=2
xq2 b a e vss npn13G2 Nx=1
re e vss 1k
.ends
"""
CARD = ".subckt npn13G2 c b e bn\n+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'\n.ends\n"


def circuit(netlist):
    return "\n".join(["title", f".include {netlist}", "vcc a 0 2.5", "x1 a b 0 pair", "x2 b a 0 pair", ""])


def test_deck_instances_become_a_cell(tmp_path):
    cell = as_cell(circuit(tmp_path / "cells.spice"))
    assert cell.splitlines()[0] == ".subckt deck" and cell.splitlines()[-1] == ".ends"
    assert "x1 a b 0 pair" in cell and ".include" not in cell and "title" not in cell


def test_power_deck_swaps_the_cells_and_prints_each_power(tmp_path):
    text = power_deck(circuit(tmp_path / "cells.spice"), tmp_path / "cells.spice", tmp_path / "held.spice",
                      {"x1.xq1": "@q.x1.xq1.qnpn13g2[p]", "x2.xq1": "@q.x2.xq1.qnpn13g2[p]"}, "p.txt")
    assert f".include {tmp_path / 'held.spice'}" in text and f".include {tmp_path / 'cells.spice'}" not in text
    assert "print @q.x1.xq1.qnpn13g2[p] > p.txt" in text
    assert "print @q.x2.xq1.qnpn13g2[p] >> p.txt" in text
    with pytest.raises(ValueError):
        power_deck(circuit(tmp_path / "other.spice"), tmp_path / "cells.spice", tmp_path / "held.spice", {}, "p.txt")


def test_header_finds_the_hbt_card(tmp_path):
    (tmp_path / "sg13g2_hbt_mod.lib").write_text(CARD)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerHBT.lib hbt_typ\n")
    assert header_rth(header)(4) == pytest.approx(3260)
    bare = tmp_path / "bare.spice"
    bare.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        header_rth(bare)
    with pytest.raises(ValueError):
        rth_of(bare)(4)


def test_settling_holds_the_second_pass_rises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    seen = []

    def run(deck, text, table):
        seen.append(text)
        (tmp_path / f"voltages_{table.name}").write_text("a = 2.5\nb = 1.7\nx1.e = 0.8\nvcc#branch = -1e-3\n"
                                                        "q.x1.xq1.qnpn13g2#b = 1\n")
        # the second pass runs 10 % hotter devices at 10 % more power
        scale = 1.0 if len(seen) == 1 else 1.1
        return "".join(f"@q.{path}.qnpn13g2[p] = {scale * power}\n" for path, power in
                       [("x1.xq1", 1e-4), ("x2.xq1", 3e-4), ("x1.xq2", 2e-4), ("x2.xq2", 2e-4)])

    cells, rises, voltages, change, start = settle_temperatures(circuit(netlist), netlist, [CELLS], lambda nx: 1e4 / nx,
                                                         tmp_path, "try", run)
    assert len(seen) == 2
    assert "xq1 a b e vss npn13G2 Nx=2 selft=0 dtemp=0.0000" in (tmp_path / "try_cells_0.spice").read_text()
    assert "xq1 a b e vss npn13G2 Nx=2 selft=0 dtemp=1.0000" in (tmp_path / "try_cells_1.spice").read_text()
    assert "xq1 a b e vss npn13G2 Nx=2 selft=0 dtemp=1.1000" in cells.read_text()
    assert "xq2 b a e vss npn13G2 Nx=1 selft=0 dtemp=2.2000" in cells.read_text()
    assert rises["v(x2.xq1.t)"] == pytest.approx(1.65)
    assert change == pytest.approx(0.2)
    assert voltages.name == "voltages_try_power_1.txt"
    assert ".nodeset" not in seen[0] and ".nodeset v(b)=1.700000" in seen[1]
    assert start == ".nodeset v(b)=1.700000"


def test_settling_fails_on_a_missing_power(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)

    def run(deck, text, table):
        return "@q.x1.xq1.qnpn13g2[p] = 1e-4\n"

    with pytest.raises(ValueError):
        settle_temperatures(circuit(netlist), netlist, [CELLS], lambda nx: 1e4, tmp_path, "try", run)


def test_guess_keeps_node_levels_only():
    from benches.thermal import guess, levels

    found = levels("vbn = 0.515\nvvcc#branch = -0.04\nn.xbias.xrb.nr1#i1 = 0.3\nxbias.mid = 0.79\n")
    assert found == {"vbn": 0.515, "xbias.mid": 0.79}
    assert guess({**found, "bad": float("nan")}, "title\n") == ".nodeset v(vbn)=0.515000"


def test_guess_replaces_the_deck_guesses_and_leaves_out_source_nodes():
    from benches.thermal import guess, guessed_nodes, source_nodes, without_guesses

    deck = "\n".join(["vb0 title", "vb0 boost0 0 {b0*vdd}", "vvcc vcc 0 2.5", "rvsp vsp v_in 50",
                       ".nodeset v(v_vbn)=0.57 v(xvbias.pg)={vdd-0.57} v(vcc)=2.5", "+ v(xs3.mp)={vcc}",
                       "xs3 v_in v_out slicer", ""])
    assert source_nodes(deck) == {"boost0", "0", "vcc"}
    assert guessed_nodes(deck) == {"v_vbn", "xvbias.pg", "vcc"}
    assert without_guesses(deck) == "vb0 title\nvb0 boost0 0 {b0*vdd}\nvvcc vcc 0 2.5\nrvsp vsp v_in 50\n" \
                                    "xs3 v_in v_out slicer\n"
    levels = {"boost0": 0.0, "vcc": 2.5, "v_vbn": 0.515, "xvbias.pg": 0.63, "v_in": 1.1, "xvctle.s1a": 1.0}
    assert guess(levels, deck) == ".nodeset v(v_vbn)=0.515000 v(xvbias.pg)=0.630000 v(v_in)=1.100000"
    many = {f"n{index}": index / 10 for index in range(9)}
    assert guess(many, deck).splitlines()[1] == ".nodeset v(n8)=0.800000"


def test_levels_fail_on_a_garbled_value():
    from benches.thermal import levels

    with pytest.raises(ValueError):
        levels("vbn = 0.5x15\n")


def test_second_pass_starts_from_the_first_pass_in_place_of_the_deck_guesses(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    seen = []

    def run(deck, text, table):
        seen.append(text)
        (tmp_path / f"voltages_{table.name}").write_text("a = 2.5\nb = 1.7\n")
        return "".join(f"@q.{path}.qnpn13g2[p] = 1e-4\n" for path in ["x1.xq1", "x2.xq1", "x1.xq2", "x2.xq2"])

    deck = circuit(netlist) + ".nodeset v(b)=2.2\n"
    *_, start = settle_temperatures(deck, netlist, [CELLS], lambda nx: 1e4, tmp_path, "try", run)
    assert ".nodeset v(b)=2.2" in seen[0]
    assert ".nodeset v(b)=2.2" not in seen[1] and ".nodeset v(b)=1.700000" in seen[1]
    assert start == ".nodeset v(b)=1.700000"
