import pytest

from axrail.studies import balance

CELL = "axrail_sdmlp_1"


def netlist(tmp_path, name, out, outbar, extra=""):
    path = tmp_path / name
    path.write_text(f"* test\n.subckt {CELL} Out Outbar VDD VSS\n"
                    f"X0 Out x VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                    f"C0 Out VSS {out}f\nC1 Outbar 0 {outbar / 2}f\nC2 Outbar VDD {outbar / 2}f\n{extra}.ends\n")
    return path


def test_units_and_coupling(tmp_path):
    path = tmp_path / "units.spice"
    path.write_text(f".subckt {CELL} A B\nC0 A B 1e-15\nC1 A 0 500a\nC2 B 0 0.002p\n.ends\n")
    totals = balance.read_capacitance(path, CELL)
    assert totals["A"] == pytest.approx(1.5)
    assert totals["B"] == pytest.approx(3.0)


def test_just_past_and_just_under_two_percent(tmp_path):
    # |1 - 0.9801| / 0.99005 = 2.0100 %, and |1 - 0.9803| / 0.99015 = 1.9896 %
    past = balance.read_capacitance(netlist(tmp_path, "past.spice", 1.0, 0.9801), CELL)
    under = balance.read_capacitance(netlist(tmp_path, "under.spice", 1.0, 0.9803), CELL)
    assert balance.pair_balance(past, "Out", "Outbar", "past")[2] == pytest.approx(2.0100, abs=1e-4)
    assert balance.pair_balance(under, "Out", "Outbar", "under")[2] == pytest.approx(1.9896, abs=1e-4)


@pytest.mark.parametrize("drawn, mirrored, worse", [((1.0, 0.97), (1.0, 0.99), "drawn"),
                                                   ((0.99, 1.0), (0.97, 1.0), "mirrored")])
def test_the_worse_orientation_counts_in_either_order(tmp_path, drawn, mirrored, worse):
    paths = [("drawn", netlist(tmp_path, "drawn.spice", *drawn)),
             ("mirrored", netlist(tmp_path, "mirrored.spice", *mirrored))]
    (row,) = balance.measure(CELL, [("Out", "Outbar")], paths)
    assert row[5] == worse
    assert row[4] == pytest.approx(3.0457, abs=1e-4)      # 0.03 / 0.985


def test_larger_on_either_side_gives_the_same_share(tmp_path):
    first = balance.read_capacitance(netlist(tmp_path, "a.spice", 1.0, 0.9), CELL)
    second = balance.read_capacitance(netlist(tmp_path, "b.spice", 0.9, 1.0), CELL)
    assert balance.pair_balance(first, "Out", "Outbar", "a")[2] == pytest.approx(
        balance.pair_balance(second, "Out", "Outbar", "b")[2])


def test_missing_net_fails(tmp_path):
    totals = balance.read_capacitance(netlist(tmp_path, "n.spice", 1.0, 1.0), CELL)
    with pytest.raises(balance.BalanceError, match="no net x"):
        balance.pair_balance(totals, "x", "xbar", "n")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(balance.BalanceError, match="no subcircuit"):
        balance.read_capacitance(path, CELL)


def test_no_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(f".subckt {CELL} Out Outbar\n.ends\n")
    with pytest.raises(balance.BalanceError, match="no capacitance"):
        balance.read_capacitance(path, CELL)


def test_garbled_line_fails(tmp_path):
    path = netlist(tmp_path, "garbled.spice", 1.0, 1.0, extra="C9 Out VSS 0..1f\n")
    with pytest.raises(balance.BalanceError, match=r"garbled\.spice:7"):
        balance.read_capacitance(path, CELL)


def test_missing_file_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="missing"):
        balance.read_capacitance(tmp_path / "none.spice", CELL)


def test_command_prints_figures(tmp_path, capsys):
    drawn = netlist(tmp_path, "drawn.spice", 1.0, 0.99)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{CELL}.sp").write_text(f".subckt {CELL} Out Outbar VDD VSS\n*.PININFO Out:O Outbar:O VDD:B VSS:B\n"
                                      "* pair Out Outbar\n.ends\n")
    assert balance.main([CELL, "--netlist", str(drawn), "--cells", str(cells)]) == 0
    assert capsys.readouterr().out == "out_pct = 1.0050\n"
    assert balance.main([CELL, "--netlist", str(tmp_path / "none.spice"), "--cells", str(cells)]) == 1


def test_a_pair_can_print_under_the_name_its_row_uses(tmp_path, capsys):
    drawn = netlist(tmp_path, "drawn.spice", 1.0, 0.99)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{CELL}.sp").write_text(f".subckt {CELL} Out Outbar VDD VSS\n*.PININFO Out:O Outbar:O VDD:B VSS:B\n"
                                      "* pair Out Outbar\n.ends\n")
    assert balance.main([CELL, "--netlist", str(drawn), "--cells", str(cells), "--name", "Out=select"]) == 0
    assert capsys.readouterr().out == "select_pct = 1.0050\n"
    assert balance.main([CELL, "--netlist", str(drawn), "--cells", str(cells), "--name", "S=out"]) == 1
