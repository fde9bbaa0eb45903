from pathlib import Path

import pytest

from axrail.block import pairs, spef
from axrail.tiler import pla

CASES = Path(__file__).resolve().parent / "cases"
TWO_BUFFERS = CASES / "spef" / "two_buffers.spef.txt"
ONE = CASES / "routed" / "one.spef.txt"
ONE_FUNCTION = CASES / "routed" / "one.pla"


def test_the_heavier_rail_first_and_second():
    parasitics = spef.read(TWO_BUFFERS)
    # mid 1.2 fF, out 0.8 fF: 0.4 fF apart, 40 % of their 1.0 fF mean
    first, = pairs.measure(parasitics, [("u1", "mid", "out")])
    second, = pairs.measure(parasitics, [("u1", "out", "mid")])
    assert first.difference == pytest.approx(0.4) and first.share == pytest.approx(40)
    assert second.difference == pytest.approx(-0.4) and second.share == pytest.approx(-40)
    assert pairs.worst([first]) == pytest.approx(40) == pytest.approx(pairs.worst([second]))
    assert pairs.worst([first, second]) == pytest.approx(40)


def test_the_block_pairs_of_a_one_level_function():
    found = pairs.rail_pairs(pla.read(ONE_FUNCTION))
    assert found == [("u_n0", "f", "f_n"), ("u_sel_a", "s_a", "sn_a")]


def test_the_table_and_the_worst_line(capsys):
    assert pairs.main([str(ONE), "--function", str(ONE_FUNCTION)]) == 0
    out = capsys.readouterr().out.splitlines()
    # f 1.7 fF against f_n 1.3 fF, s_a 1.05 fF against sn_a 0.95 fF
    assert "| u_n0 | f | 1.700 | f_n | 1.300 | +0.400 | +26.7 |" in out
    assert "| u_sel_a | s_a | 1.050 | sn_a | 0.950 | +0.100 | +10.0 |" in out
    assert out[-1] == "pairs_worst_pct = 26.67"


def test_a_pair_net_missing_from_the_spef_fails(capsys):
    with pytest.raises(spef.SpefError, match="no net nokit"):
        pairs.measure(spef.read(TWO_BUFFERS), [("u1", "mid", "nokit")])
    assert pairs.main([str(TWO_BUFFERS), "--function", str(ONE_FUNCTION)]) == 1
    output = capsys.readouterr()
    assert "no net f" in output.err
    assert "pairs_worst_pct" not in output.out


def test_a_garbled_spef_fails(tmp_path, capsys):
    path = tmp_path / "garbled.spef"
    path.write_text(ONE.read_text().replace("1 *20:S *12:1 12.5", "1 *20:S *12:1 twelve"))
    assert pairs.main([str(path), "--function", str(ONE_FUNCTION)]) == 1
    output = capsys.readouterr()
    assert "'twelve' is not a number" in output.err
    assert "pairs_worst_pct" not in output.out


def test_a_missing_spef_fails(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "nokit.spef"), "--function", str(ONE_FUNCTION)]) == 1
    output = capsys.readouterr()
    assert "nokit.spef: no such file" in output.err
    assert "pairs_worst_pct" not in output.out


def test_a_truncated_spef_fails(tmp_path, capsys):
    text = ONE.read_text()
    path = tmp_path / "truncated.spef"
    path.write_text(text[:text.index("*D_NET")])
    assert pairs.main([str(path), "--function", str(ONE_FUNCTION)]) == 1
    assert "pairs_worst_pct" not in capsys.readouterr().out


def test_a_pair_without_wire_fails(tmp_path):
    text = TWO_BUFFERS.read_text().replace("*D_NET *1 0.0003", "*D_NET *1 0")
    path = tmp_path / "bare.spef"
    path.write_text(text.replace("1 in 0.0001", "1 in 0").replace("2 *4:A 0.0002", "2 *4:A 0"))
    with pytest.raises(pairs.PairsError, match="in and in have no wire capacitance"):
        pairs.measure(spef.read(path), [("u0", "in", "in")])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_pair_in_either_order(reverse):
    # +10 % and -40 %, so the worst is the larger share by size whichever comes first
    measured = [pairs.Pair("u_a", "a", "a_n", 1.05, 0.95), pairs.Pair("u_b", "b", "b_n", 0.8, 1.2)]
    assert pairs.worst(measured[::-1] if reverse else measured) == pytest.approx(40)
