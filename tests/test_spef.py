from pathlib import Path

import pytest

from axrail.block import spef

CASES = Path(__file__).resolve().parent / "cases" / "spef"
TWO_BUFFERS = CASES / "two_buffers.spef.txt"


def edited(tmp_path, old, new, count=1):
    text = TWO_BUFFERS.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.spef"
    path.write_text(text.replace(old, new, count))
    return path


def line_of(text, path=TWO_BUFFERS):
    return path.read_text().splitlines().index(text) + 1


def test_nets_ports_and_names():
    parasitics = spef.read(TWO_BUFFERS)
    assert parasitics.design == "two_buffers"
    assert parasitics.ports == {"in": "I", "out": "O"}
    assert list(parasitics.nets) == ["in", "mid", "out"]
    source = parasitics.net("in").connections
    assert [(conn.kind, conn.node, conn.direction) for conn in source] == [("P", "in", "I"), ("I", "u1:A", "I")]
    assert source[1].attributes == {"C": [2.0, 1.0], "L": [0.0012], "D": "axrail_buf_1"}
    assert (source[1].instance, source[1].pin) == ("u1", "A")
    assert [conn.node for conn in parasitics.net("mid").drivers] == ["u1:X"]
    assert [conn.node for conn in parasitics.net("out").drivers] == ["u2:X"]


def test_wire_capacitance_in_femtofarads():
    parasitics = spef.read(TWO_BUFFERS)
    mid = parasitics.net("mid")
    # 0.3 + 0.4 + 0.2 fF to ground and 0.3 fF to out
    assert mid.ground == pytest.approx(0.9)
    assert mid.coupling == pytest.approx(0.3)
    assert mid.wire == pytest.approx(1.2) == pytest.approx(mid.total)
    assert parasitics.net("out").wire == pytest.approx(0.8)
    assert [res.value for res in mid.resistors] == [15.5, 4.5]
    assert mid.capacitors[3].node == "mid:1" and mid.capacitors[3].other == "out:1"


def test_a_coupling_listed_by_both_nets_counts_once():
    found = spef.read(TWO_BUFFERS).couplings()
    assert [(net.name, cap.node, cap.other, cap.value) for net, cap in found] == [("mid", "mid:1", "out:1",
                                                                                   pytest.approx(0.3))]


def test_femtofarads_and_kilohms_read_the_same():
    plain = spef.read(TWO_BUFFERS)
    scaled = spef.read(CASES / "two_buffers_ff_kohm.spef.txt")
    assert scaled.units["C_UNIT"] == 1.0 and scaled.units["R_UNIT"] == 1000.0
    for name in plain.nets:
        assert scaled.net(name).wire == pytest.approx(plain.net(name).wire)
        assert scaled.net(name).total == pytest.approx(plain.net(name).total)
        assert [res.value for res in scaled.net(name).resistors] == pytest.approx(
            [res.value for res in plain.net(name).resistors])


def test_an_unknown_unit_stops(tmp_path):
    path = edited(tmp_path, "*C_UNIT 1 PF", "*C_UNIT 1 NOKIT")
    with pytest.raises(spef.SpefError, match=rf"edited.spef:{line_of('*C_UNIT 1 PF')}: .* is not a unit"):
        spef.read(path)


def test_a_garbled_value_names_its_line(tmp_path):
    path = edited(tmp_path, "2 *2:1 0.0004", "2 *2:1 0.0O04")
    with pytest.raises(spef.SpefError, match=rf"edited.spef:{line_of('2 *2:1 0.0004')}: '0.0O04' is not a number"):
        spef.read(path)


def test_an_unknown_line_names_its_line(tmp_path):
    path = edited(tmp_path, "*I *5:A I *D axrail_buf_1", "*I *5:A I *D axrail_buf_1\n*NOKIT 1")
    number = line_of("*I *5:A I *D axrail_buf_1") + 1
    with pytest.raises(spef.SpefError, match=rf"edited.spef:{number}: cannot read '\*NOKIT 1' in net mid"):
        spef.read(path)


def test_a_name_outside_the_map_stops(tmp_path):
    path = edited(tmp_path, "1 *4:X *2:1 15.5", "1 *9:X *2:1 15.5")
    with pytest.raises(spef.SpefError, match=r"\*9 is not in the name map"):
        spef.read(path)


def test_a_missing_header_line_stops(tmp_path):
    path = edited(tmp_path, "*R_UNIT 1 OHM\n", "")
    with pytest.raises(spef.SpefError, match=r"the header has no \*R_UNIT"):
        spef.read(path)


def test_a_missing_ports_section_stops(tmp_path):
    path = edited(tmp_path, "*PORTS\nin I\nout O\n", "")
    with pytest.raises(spef.SpefError, match=r"a net before \*PORTS"):
        spef.read(path)


def test_a_net_without_its_resistors_stops(tmp_path):
    path = edited(tmp_path, "*RES\n1 in *4:A 20\n", "")
    with pytest.raises(spef.SpefError, match=r"net in ends with no \*RES"):
        spef.read(path)


def test_a_missing_net_stops(tmp_path):
    text = TWO_BUFFERS.read_text()
    start = text.index("*D_NET *3")
    path = tmp_path / "edited.spef"
    path.write_text(text[:start])
    with pytest.raises(spef.SpefError, match="no net for port out"):
        spef.read(path)
    with pytest.raises(spef.SpefError, match="no net nokit"):
        spef.read(TWO_BUFFERS).net("nokit")


def test_a_file_ending_inside_a_net_stops(tmp_path):
    text = TWO_BUFFERS.read_text()
    path = tmp_path / "edited.spef"
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(spef.SpefError, match=r"the file ends inside net out, opened at line \d+"):
        spef.read(path)


def test_a_total_that_misses_its_entries_stops(tmp_path):
    path = edited(tmp_path, "*D_NET *2 0.0012", "*D_NET *2 0.0013")
    with pytest.raises(spef.SpefError, match=rf"edited.spef:{line_of('*D_NET *2 0.0012')}: net mid gives 1.3 fF"):
        spef.read(path)


def test_couplings_that_disagree_stop(tmp_path):
    path = edited(tmp_path, "4 *2:1 *3:1 0.0003\n*RES\n1 *5:X", "4 *2:1 *3:1 0.0004\n*RES\n1 *5:X")
    path.write_text(path.read_text().replace("*D_NET *3 0.0008", "*D_NET *3 0.0009"))
    with pytest.raises(spef.SpefError, match="mid:1 to out:1 is 0.4 fF here and 0.3 fF"):
        spef.read(path).couplings()


def test_a_resistor_onto_another_net_stops(tmp_path):
    path = edited(tmp_path, "2 *2:1 *5:A 4.5", "2 *2:1 *3:1 4.5")
    with pytest.raises(spef.SpefError, match="out:1 is not on net mid"):
        spef.read(path)


def test_a_missing_file_stops(tmp_path):
    with pytest.raises(spef.SpefError, match="no such file"):
        spef.read(tmp_path / "nokit.spef")


def test_a_coupling_to_a_node_on_no_net_stops(tmp_path):
    path = edited(tmp_path, "4 *2:1 *3:1 0.0003", "4 *2:1 *4:Q 0.0003")
    with pytest.raises(spef.SpefError, match=r"u1:Q is on no net"):
        spef.read(path)
