import pytest

from axrail.studies import pex_compare

CELL = "axrail_sdmlp_1"
NO_SIDEWALL = {"Out": 0.0, "Outbar": 0.0}


def netlist(tmp_path, name, out, outbar):
    path = tmp_path / name
    path.write_text(f".subckt {CELL} Out Outbar\nC0 Out 0 {out}f\nC1 Outbar 0 {outbar}f\n.ends\n")
    return path


def rows(tmp_path, magic, other, sidewall=NO_SIDEWALL):
    return pex_compare.compare(CELL, ["Out", "Outbar"], netlist(tmp_path, "magic.spice", *magic),
                               netlist(tmp_path, "other.spice", *other), sidewall)


@pytest.mark.parametrize("value, good", [(0.949, False), (0.951, True), (1.099, True), (1.101, False)])
def test_ratio_just_inside_and_past_each_bound(tmp_path, value, good):
    assert (pex_compare.judge(rows(tmp_path, (1.0, 1.0), (value, value))) == []) == good


def test_half_the_sidewall_is_added_back(tmp_path):
    # 0.4 + 0.6 / 2 over 1.0
    (row, _) = rows(tmp_path, (1.0, 1.0), (0.4, 0.4), {"Out": 0.6, "Outbar": 0.6})
    assert row[3] == pytest.approx(0.7)


@pytest.mark.parametrize("magic, other, sidewall", [((0.8664, 0.8664), (0.5515, 0.5515), 0.6814),
                                                    ((0.6198, 0.6198), (0.4250, 0.4250), 0.4291)])
def test_the_traced_figures_of_both_layouts_pass(tmp_path, magic, other, sidewall):
    assert pex_compare.judge(rows(tmp_path, magic, other, {"Out": sidewall, "Outbar": sidewall})) == []


def test_a_tool_that_applies_the_whole_sidewall_is_caught(tmp_path):
    # klayout-pex at 0.4250 + 0.4291 / 2, with the other half added back again
    assert pex_compare.judge(rows(tmp_path, (0.6198, 0.6198), (0.6396, 0.6396), {"Out": 0.4291, "Outbar": 0.4291}))


@pytest.mark.parametrize("magic, other", [((1.0, 1.0), (2.06, 2.06)), ((1.0, 1.0), (0.515, 0.515)),
                                          ((2.0, 2.0), (1.03, 1.03)), ((0.5, 0.5), (1.03, 1.03))])
def test_a_factor_of_two_in_either_tool_is_caught(tmp_path, magic, other):
    assert pex_compare.judge(rows(tmp_path, magic, other))


@pytest.mark.parametrize("other", [(0.98, 1.05), (1.05, 0.98)])
def test_ratios_that_disagree_between_nets_are_caught_in_either_order(tmp_path, other):
    # both inside the band, so only the spread between them can fail
    (problem,) = pex_compare.judge(rows(tmp_path, (1.0, 1.0), other))
    assert "differ by more than 5 %" in problem


def test_a_net_without_a_sidewall_figure_fails(tmp_path):
    with pytest.raises(pex_compare.CompareError, match="Outbar"):
        rows(tmp_path, (1.0, 1.0), (1.0, 1.0), {"Out": 0.1})


def test_missing_net_fails(tmp_path, built):
    path = tmp_path / "other.spice"
    path.write_text(f".subckt {CELL} Out\nC0 Out 0 1f\n.ends\n")
    assert pex_compare.main([CELL, "--magic", str(netlist(tmp_path, "m.spice", 1, 1)), "--other", str(path),
                             "--gds", str(built.gds(CELL))]) == 1


def test_missing_file_fails(tmp_path, built):
    assert pex_compare.main([CELL, "--magic", str(tmp_path / "none"), "--other", str(tmp_path / "none"),
                             "--gds", str(built.gds(CELL))]) == 1


def test_missing_layout_fails(tmp_path):
    magic = netlist(tmp_path, "m.spice", 1, 1)
    assert pex_compare.main([CELL, "--magic", str(magic), "--other", str(magic), "--gds", str(tmp_path / "none")]) == 1


def test_garbled_capacitance_fails(tmp_path, built):
    path = tmp_path / "other.spice"
    path.write_text(f".subckt {CELL} Out Outbar\nC0 Out 0 0.55ff1\nC1 Outbar 0 0.55f\n.ends\n")
    assert pex_compare.main([CELL, "--magic", str(netlist(tmp_path, "m.spice", 1, 1)), "--other", str(path),
                             "--gds", str(built.gds(CELL))]) == 1
