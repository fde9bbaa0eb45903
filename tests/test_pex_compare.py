import pytest

from axrail import pex_compare

CELL = "axrail_sdmlp_1"


def netlist(tmp_path, name, out, outbar):
    path = tmp_path / name
    path.write_text(f".subckt {CELL} Out Outbar\nC0 Out 0 {out}f\nC1 Outbar 0 {outbar}f\n.ends\n")
    return path


def rows(tmp_path, magic, other):
    return pex_compare.compare(CELL, ["Out", "Outbar"], netlist(tmp_path, "magic.spice", *magic),
                               netlist(tmp_path, "other.spice", *other))


@pytest.mark.parametrize("value, good", [(0.599, False), (0.601, True), (0.679, True), (0.681, False)])
def test_ratio_just_inside_and_past_each_bound(tmp_path, value, good):
    assert (pex_compare.judge(rows(tmp_path, (1.0, 1.0), (value, value))) == []) == good


def test_the_traced_figures_pass(tmp_path):
    assert pex_compare.judge(rows(tmp_path, (0.8664, 0.8664), (0.5515, 0.5515))) == []


@pytest.mark.parametrize("ratio", [0.99, 1.03])
def test_a_tool_that_changes_its_sidewall_rule_is_caught(tmp_path, ratio):
    assert pex_compare.judge(rows(tmp_path, (1.0, 1.0), (ratio, ratio)))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_either_way_is_caught(tmp_path, factor):
    assert pex_compare.judge(rows(tmp_path, (1.0, 1.0), (0.64 * factor, 0.64 * factor)))


@pytest.mark.parametrize("other", [(0.61, 0.66), (0.66, 0.61)])
def test_ratios_that_disagree_between_nets_are_caught_in_either_order(tmp_path, other):
    # both inside the band, so only the spread between them can fail
    (problem,) = pex_compare.judge(rows(tmp_path, (1.0, 1.0), other))
    assert "differ by more than 5 %" in problem


def test_missing_net_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(f".subckt {CELL} Out\nC0 Out 0 1f\n.ends\n")
    assert pex_compare.main([CELL, "--magic", str(netlist(tmp_path, "m.spice", 1, 1)), "--other", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert pex_compare.main([CELL, "--magic", str(tmp_path / "none"), "--other", str(tmp_path / "none")]) == 1


def test_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(f".subckt {CELL} Out Outbar\nC0 Out 0 0.55ff1\nC1 Outbar 0 0.55f\n.ends\n")
    assert pex_compare.main([CELL, "--magic", str(netlist(tmp_path, "m.spice", 1, 1)), "--other", str(path)]) == 1
