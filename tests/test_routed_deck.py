import re
from pathlib import Path

import pytest

from axrail.block import routed_deck, spef
from axrail.tiler import pla, tiler

CASES = Path(__file__).resolve().parent / "cases" / "routed"
VERILOG = CASES / "one.v"
SPEF = CASES / "one.spef.txt"
PROOF = Path(__file__).resolve().parent / "cases" / "tiler" / "proof.pla"
ROUTED = "block/results/ihp-sg13g2/axrail_block/base"


def deck(verilog=VERILOG, parasitics=SPEF):
    text = routed_deck.routed_deck(pla.read(CASES / "one.pla"), routed_deck.read_verilog(verilog),
                                   spef.read(parasitics))
    return text.splitlines()


def elements(lines, letter):
    return [line.split() for line in lines if line.startswith(letter)]


def farads(text):
    assert text.endswith("f")
    return float(text[:-1])


def path_resistance(lines, start, end):
    links = {}
    for name, first, second, value in elements(lines, "R"):
        links.setdefault(first, []).append((second, float(value)))
        links.setdefault(second, []).append((first, float(value)))
    stack, seen = [(start, 0.0)], {start}
    while stack:
        node, total = stack.pop()
        if node == end:
            return total
        for other, value in links.get(node, []):
            if other not in seen:
                seen.add(other)
                stack.append((other, total + value))
    raise AssertionError(f"no path from {start} to {end}")


def test_the_select_wire_from_driver_to_load():
    lines = deck()
    # s_a in the SPEF: u_sel_a:S to s_a:1 12.5 ohm, s_a:1 to u_n0:S 7.5 ohm; 0.3, 0.4 and 0.2 fF to
    # ground and 0.15 fF from s_a:1 to sn_a:1
    n0 = next(fields for fields in elements(lines, "X") if fields[0] == "Xu_n0")
    assert n0[5] == "s_a__u_n0_s"
    assert path_resistance(lines, "s_a", "s_a__u_n0_s") == pytest.approx(20.0)
    nodes = {"s_a", "s_a__1", "s_a__u_n0_s"}
    ground = [farads(fields[3]) for fields in elements(lines, "C") if fields[1] in nodes and fields[2] == "0"]
    assert sum(ground) == pytest.approx(0.9)
    coupled = [fields for fields in elements(lines, "C") if {fields[1], fields[2]} & nodes and fields[2] != "0"]
    assert len(coupled) == 1
    assert {coupled[0][1], coupled[0][2]} == {"s_a__1", "sn_a__1"}
    assert farads(coupled[0][3]) == pytest.approx(0.15)
    assert sum(ground) + farads(coupled[0][3]) == pytest.approx(1.05)


def test_an_output_wire_reaches_its_port():
    lines = deck()
    # u_n0:Out to f:1 25 ohm, f:1 to the port f 35 ohm; the bench's load sits on the driver's node
    assert path_resistance(lines, "f", "f__port") == pytest.approx(60.0)
    assert "Cload_f_f f 0 5f" in lines


def test_the_bench_lands_on_the_drivers():
    lines = deck()
    sources = {fields[0]: fields[1] for fields in elements(lines, "V")}
    assert sources["Vclk"] == "clk" and sources["Va"] == "a" and sources["Va_n"] == "a_n"
    assert "Xu_sel_a a__u_sel_a_d a_n__u_sel_a_dn clk_a__u_sel_a_clk s_a sn_a vdd vss axrail_pdbuf_2" in lines


def test_the_one_of_each_cell_is_on_its_own_supply():
    lines = deck()
    assert "vdd_each" in lines[0] and "Vdd" in lines[0]
    assert "Vvdd_each vdd_each 0 {vdd}" in lines
    assert "Ve0 e0 0 0" in lines
    on_own = [fields[0] for fields in elements(lines, "X") if "vdd_each" in fields]
    assert on_own == ["Xu_inv"]
    assert "Xu_inv e0__u_inv_a e0_n vdd_each vss axrail_inv_1" in lines
    power = next(line for line in lines if line.startswith("let power"))
    assert "vdd_each" not in power


def test_taps_are_left_out():
    lines = deck()
    assert not [line for line in lines if "TAP" in line.upper()]
    assert len(elements(lines, "X")) == 7


# MARGIN PROBES
def test_a_reader_pin_takes_its_own_node():
    cell = tiler.Cell("n0", "a", {"S": "s_a", "SN": "sn_a"})
    parasitics = spef.read(SPEF)
    assert routed_deck.reader_node(parasitics, cell, "S") == "s_a__u_n0_s"
    assert routed_deck.reader_node(parasitics, cell, "SN") == "sn_a__u_n0_sn"


def test_a_reader_pin_on_another_net_fails():
    cell = tiler.Cell("n0", "a", {"S": "sn_a"})
    with pytest.raises(routed_deck.RoutedError, match="u_n0:S is not on net sn_a"):
        routed_deck.reader_node(spef.read(SPEF), cell, "S")


def test_the_routed_margins_probe_every_reader(built):
    text = routed_deck.routed_deck(pla.read(PROOF), routed_deck.read_verilog(built.path(f"{ROUTED}/6_final.v")),
                                   spef.read(built.path(f"{ROUTED}/6_final.spef")))
    probed = [tuple(re.findall(r"v\((\w+)\)", line)) for line in text.splitlines()
              if line.startswith("let above = (v(")]
    # Each parent's select at its own pins, then its readings: u_n0 of u_n3 and u_n1, u_n1 of u_n2 on
    # Ip1 and on Ip2, and u_n3 of u_n1
    assert probed == [
        ("s_a__u_n0_s", "sn_a__u_n0_sn"), ("n3_out__u_n0_ip1n", "n3_outbar__u_n0_ip1"),
        ("n1_out__u_n0_ip2", "n1_outbar__u_n0_ip2n"), ("s_c__u_n1_s", "sn_c__u_n1_sn"),
        ("n2_out__u_n1_ip1n", "n2_outbar__u_n1_ip1"), ("n2_out__u_n1_ip2", "n2_outbar__u_n1_ip2n"),
        ("s_b__u_n3_s", "sn_b__u_n3_sn"), ("n1_out__u_n3_ip2", "n1_outbar__u_n3_ip2n")]


def test_a_verilog_net_missing_from_the_spef_fails(tmp_path):
    text = SPEF.read_text()
    start, end = text.index("*D_NET *11 "), text.index("*D_NET *12 ")
    path = tmp_path / "short.spef"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(routed_deck.RoutedError, match="no net clk_a of"):
        deck(parasitics=path)


def test_a_pin_on_another_net_fails(tmp_path):
    path = tmp_path / "swapped.v"
    path.write_text(VERILOG.read_text().replace(".DN(a_n)", ".DN(a)").replace(".D(a),", ".D(a_n),"))
    with pytest.raises(routed_deck.RoutedError, match="u_sel_a is not the tiler's axrail_pdbuf_2"):
        deck(verilog=path)


def test_an_instance_neither_tiled_nor_one_of_each_fails(tmp_path):
    path = tmp_path / "extra.v"
    path.write_text(VERILOG.read_text().replace(" axrail_inv_1 u_inv", " axrail_inv_1 u_nokit"))
    with pytest.raises(routed_deck.RoutedError, match="u_nokit neither tiled nor one of each"):
        deck(verilog=path)


def test_an_assign_fails(tmp_path):
    path = tmp_path / "assign.v"
    path.write_text(VERILOG.read_text().replace("endmodule", " assign f = f_n;\nendmodule"))
    with pytest.raises(routed_deck.RoutedError, match="an assign joins two nets"):
        routed_deck.read_verilog(path)


def test_a_load_cut_from_its_driver_fails(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(SPEF.read_text().replace("2 *12:1 *19:S 7.5\n", ""))
    with pytest.raises(routed_deck.RoutedError, match="net s_a has no resistive path from u_sel_a:S to u_n0:S"):
        deck(parasitics=path)


def test_the_command_writes_the_deck(tmp_path):
    out = tmp_path / "routed.sp"
    assert routed_deck.main(["--verilog", str(VERILOG), "--spef", str(SPEF), "--out", str(out),
                             "--function", str(CASES / "one.pla")]) == 0
    assert out.read_text().splitlines() == deck()


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert routed_deck.main(["--verilog", str(VERILOG), "--spef", str(tmp_path / "nokit.spef"),
                             "--out", str(tmp_path / "routed.sp"), "--function", str(CASES / "one.pla")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "routed.sp").exists()
