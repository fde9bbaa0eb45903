import itertools
import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from axrail.layout import netlist, views
from axrail.models import logic, verilog
from axrail.tiler import pla, tiler

CASES = Path(__file__).resolve().parent / "cases" / "tiler"


@pytest.fixture(scope="module")
def proof():
    return pla.read(CASES / "proof.pla")


ORDERS = [list(order) for order in itertools.permutations("abcd")]


@pytest.mark.parametrize("order", ORDERS, ids=["".join(order) for order in ORDERS])
def test_every_order_counts_as_the_brute_force(proof, order):
    assert tiler.cell_count(proof, order) == tiler.brute_count(proof, order)


def test_orders_give_different_counts(proof):
    counts = {"".join(order): tiler.cell_count(proof, order) for order in ORDERS}
    assert min(counts.values()) == 4 and max(counts.values()) == 7
    # a, b, c, d: a and b on top, then c and the two d nodes of c xor d, which CUDD keeps as one
    assert counts["abcd"] == 4
    assert counts["dbca"] == 7


def test_the_proof_case_has_a_complemented_edge_and_a_literal_node(proof):
    _, roots = tiler.build(proof, list("abcd"))
    found = tiler.nodes(roots)
    assert tiler.complemented_edges(found) >= 1
    assert tiler.literal_nodes(found) >= 1


def test_a_node_and_its_complement_are_one_cell(proof):
    # c xor d below c needs d and not d, one node
    _, roots = tiler.build(proof, list("abcd"))
    found = tiler.nodes(roots)
    assert sum(1 for node in found if node.var == "d") == 1


def test_type_fr_gives_the_same_counts(proof):
    whole = pla.read(CASES / "proof_fr.pla")
    for order in (list("abcd"), list("dbca")):
        assert tiler.cell_count(whole, order) == tiler.cell_count(proof, order)


def test_outputs_share_nodes():
    shared = pla.read(CASES / "shared.pla")
    # g alone takes a, b, c and d; h = c.d is g's c node, so the two outputs take 4 cells, not 6
    assert tiler.cell_count(shared, list("abcd")) == 4
    assert tiler.cell_count(shared, list("abcd")) == tiler.brute_count(shared, list("abcd"))


def test_a_wrong_order_stops(proof):
    with pytest.raises(tiler.TilerError, match="is not an order"):
        tiler.build(proof, list("abce"))
    with pytest.raises(tiler.TilerError, match="is not an order"):
        tiler.build(proof, list("abc"))


def test_fr_sets_that_meet_stop(tmp_path):
    text = (CASES / "proof_fr.pla").read_text()
    text = text.replace(".p 16", ".p 17").replace(".e", "1111 0\n.e")
    path = tmp_path / "meet.pla"
    path.write_text(text)
    with pytest.raises(tiler.TilerError, match="meet"):
        tiler.build(pla.read(path), list("abcd"))


def test_fr_sets_that_leave_an_input_out_stop(tmp_path):
    lines = (CASES / "proof_fr.pla").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("0000 ")]
    path = tmp_path / "gap.pla"
    path.write_text("\n".join(lines).replace(".p 16", ".p 15") + "\n")
    with pytest.raises(tiler.TilerError, match="in neither set"):
        tiler.build(pla.read(path), list("abcd"))


# COMMAND LINE
def test_all_orders_prints_each_count_and_the_least(capsys):
    assert tiler.main([str(CASES / "proof.pla"), "--all-orders", "--brute-force"]) == 0
    out = capsys.readouterr().out
    assert sum(1 for line in out.splitlines() if line.startswith("order ")) == 24
    assert "brute force: every one of 24 orders agrees" in out
    assert "least: 4 cells, order a,b,c,d" in out


def test_one_order(capsys):
    assert tiler.main([str(CASES / "proof.pla"), "--order", "d,b,c,a"]) == 0
    assert capsys.readouterr().out == "order d,b,c,a: 7 cells\n"


def test_a_count_off_by_one_fails_the_brute_force(capsys, monkeypatch):
    counted = tiler.cell_count
    monkeypatch.setattr(tiler, "cell_count",
                        lambda function, order: counted(function, order) + (order == list("cabd")))
    assert tiler.main([str(CASES / "proof.pla"), "--brute-force"]) == 1
    assert "order c,a,b,d: the tiler counts" in capsys.readouterr().err


@pytest.mark.parametrize("counts, least", [((5, 4), "order b,a,c,d"), ((4, 5), "order a,b,c,d")])
def test_the_least_is_the_first_smallest_in_either_order(capsys, monkeypatch, counts, least):
    given = {"abcd": counts[0], "bacd": counts[1]}
    monkeypatch.setattr(tiler, "cell_count", lambda function, order: given.get("".join(order), 9))
    assert tiler.main([str(CASES / "proof.pla"), "--all-orders"]) == 0
    assert f"least: 4 cells, {least}" in capsys.readouterr().out


def test_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "bad.pla"
    path.write_text(".i 4\n.o 1\n11x- 1\n")
    assert tiler.main([str(path)]) == 1
    assert "bad.pla:3" in capsys.readouterr().err


def test_a_missing_file_fails(tmp_path, capsys):
    assert tiler.main([str(tmp_path / "none.pla")]) == 1
    assert "missing" in capsys.readouterr().err


# CELLS
def evaluate(built, outputs, inputs, values):
    """Each output's true and complement rail, from the cells' own functions in the SDMLp subcircuit."""
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_sdmlp_1")
    functions = {pin: logic.Expression(text) for pin, text in circuit.functions.items()}
    nets = {tiler.TIE_HIGH: 1, tiler.TIE_LOW: 0}
    for name in inputs:
        nets[f"s_{name}"], nets[f"sn_{name}"] = values[name], 1 - values[name]
    left = list(built)
    while left:
        ready = [cell for cell in left if all(cell.pins[pin] in nets for pin in ("Ip1", "Ip1N", "Ip2", "Ip2N"))]
        assert ready, "the cells form a loop"
        for cell in ready:
            pins = {pin: nets[net] for pin, net in cell.pins.items() if net in nets}
            for pin in ("Out", "Outbar"):
                nets[cell.pins[pin]] = int(bool(functions[pin](pins)))
            left.remove(cell)
    return {name: (nets[true], nets[false]) for name, (true, false) in outputs.items()}


def expected(function, values):
    point = "".join(str(values[name]) for name in function.inputs)
    covered = {name: any(all(c in ("-", p) for c, p in zip(cube, point)) for cube in function.on[name])
               for name in function.outputs}
    return {name: int(value) for name, value in covered.items()}


@pytest.mark.parametrize("case", ["proof.pla", "shared.pla"])
def test_cells_give_the_truth_table_in_every_order(case):
    function = pla.read(CASES / case)
    for order in itertools.permutations(function.inputs):
        built, outputs = tiler.cells(function, list(order))
        assert len(built) == tiler.cell_count(function, list(order))
        for bits in itertools.product((0, 1), repeat=len(function.inputs)):
            values = dict(zip(function.inputs, bits))
            rails = evaluate(built, outputs, function.inputs, values)
            want = expected(function, values)
            for name in function.outputs:
                assert rails[name] == (want[name], 1 - want[name]), (order, values, name)


def test_a_literal_node_takes_the_ties():
    # In the order a, b, c, d the node of d reads the ties: d's true rail is Ip1N's tie high
    built, _ = tiler.cells(pla.read(CASES / "proof.pla"), list("abcd"))
    literal = next(cell for cell in built if cell.var == "d")
    assert {literal.pins[pin] for pin in ("Ip1", "Ip1N", "Ip2", "Ip2N")} == {tiler.TIE_HIGH, tiler.TIE_LOW}
    assert literal.pins["Ip1N"] != literal.pins["Ip2N"]


def test_true_rails_on_ip1_and_ip2_give_wrong_outputs():
    # The plan's first wiring, which the second review found wrong: each cell reads its children's
    # true rails on Ip1 and Ip2
    function = pla.read(CASES / "proof.pla")
    built, outputs = tiler.cells(function, list("abcd"))
    for cell in built:
        pins = cell.pins
        pins["Ip1"], pins["Ip1N"], pins["Ip2"], pins["Ip2N"] = pins["Ip1N"], pins["Ip1"], pins["Ip2N"], pins["Ip2"]
    wrong = 0
    for bits in itertools.product((0, 1), repeat=4):
        values = dict(zip(function.inputs, bits))
        wrong += evaluate(built, outputs, function.inputs, values)["f"][0] != expected(function, values)["f"]
    assert wrong > 0


# VERILOG
CELL_MODELS = ["axrail_tie", "axrail_buf_1", "axrail_mux2_1", "axrail_pdbuf_2", "axrail_sdmlp_1"]


def bench(function, delay):
    """Every input in a pre-discharge and an evaluation cycle; prints each wrong rail."""
    lines = ["`timescale 1ns / 1ps", "module bench;", "  reg CLK = 0;"]
    for var in function.inputs:
        lines.append(f"  reg {var} = 0, {var}_n = 1;")
    for output in function.outputs:
        lines.append(f"  wire {output}, {output}_n;")
    ports = ", ".join([".CLK(CLK)"] + [f".{var}({var}), .{var}_n({var}_n)" for var in function.inputs]
                      + [f".{name}({name}), .{name}_n({name}_n)" for name in function.outputs])
    lines += [f"  axrail_tiled dut ({ports});", "  integer point, wrong = 0;", "  initial begin"]
    lines.append(f"    for (point = 0; point < {2 ** len(function.inputs)}; point = point + 1) begin")
    for index, var in enumerate(function.inputs):
        shift = len(function.inputs) - 1 - index
        lines.append(f"      {var} = (point >> {shift}) & 1; {var}_n = ~((point >> {shift}) & 1);")
    lines.append(f"      #{delay} CLK = 1; #{delay};")
    for output in function.outputs:
        lines.append(f'      $display("point %0d {output} %b %b", point, {output}, {output}_n);')
    lines.append(f"      CLK = 0; #{delay};")
    for output in function.outputs:
        lines.append(f'      if ({output} !== 0 || {output}_n !== 0) wrong = wrong + 1;')
    lines += ["    end", '    $display("discharged wrong %0d", wrong);', "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case, order", [("proof.pla", None), ("proof.pla", "d,b,c,a"), ("shared.pla", None)])
def test_generated_verilog_gives_the_truth_table(tmp_path, case, order):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    function = pla.read(CASES / case)
    block = tmp_path / "block.v"
    arguments = [str(CASES / case), "--verilog", str(block)] + (["--order", order] if order else ["--all-orders"])
    assert tiler.main(arguments) == 0
    assert (tmp_path / "block.place").is_file()
    (tmp_path / "bench.v").write_text(bench(function, 10))
    models = [str(views.ROOT / "views" / "verilog" / f"{name}.v") for name in CELL_MODELS]
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(block)] + models,
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout
    seen = 0
    for line in output.splitlines():
        if line.startswith("point "):
            _, point, name, true, false = line.split()
            values = dict(zip(function.inputs, (int(bit) for bit in format(int(point), f"0{len(function.inputs)}b"))))
            want = expected(function, values)[name]
            assert (int(true), int(false)) == (want, 1 - want), line
            seen += 1
    assert seen == 2 ** len(function.inputs) * len(function.outputs)
    assert "discharged wrong 0" in output


def test_level_delay_is_read_from_the_ss_liberty():
    chain, evaluation, step = tiler.chain_length()
    assert chain == math.ceil(tiler.MARGIN * evaluation / step - 1e-9)
    assert 0.1 < evaluation < 2.0 and 0.1 < step < 2.0


def test_a_missing_liberty_stops(tmp_path):
    with pytest.raises(verilog.LibertyError, match="axrail_sdmlp_1"):
        tiler.chain_length(tmp_path)


def stand_in_liberty(monkeypatch, evaluations, edges):
    """read_liberty replaced: the SDMLp cell with an arc of each (related, pin, cell_rise) given, and
    axrail_buf_1 with the cell_rise and cell_fall given, each table that value throughout."""
    def timing(pin, related, tables):
        tables = {name: verilog.Table([0] * 7, [0] * 7, [[value] * 7] * 7) for name, value in tables.items()}
        return verilog.Timing(pin, related, "combinational", "", tables, f"pin {pin} timing from {related}")

    def read_liberty(path, name):
        if name == "axrail_buf_1":
            timings = [timing("X", "A", dict(zip(("cell_rise", "cell_fall"), edges)))]
        else:
            timings = [timing(pin, related, {"cell_rise": value}) for related, pin, value in evaluations]
        return SimpleNamespace(path=Path(path), timings=timings)

    monkeypatch.setattr(verilog, "read_liberty", read_liberty)


@pytest.mark.parametrize("reverse", [False, True])
def test_level_delay_takes_the_slowest_evaluation_over_the_faster_buffer_edge(monkeypatch, reverse):
    # An Ip1 arc slower than either select's is not an evaluation and is left out
    evaluations = [("S", "Out", 0.30), ("SN", "Outbar", 0.40), ("Ip1", "Out", 0.90)]
    edges = (0.10, 0.08)
    stand_in_liberty(monkeypatch, evaluations[1::-1] + evaluations[2:] if reverse else evaluations,
                     edges[::-1] if reverse else edges)
    # 1.5 times 0.40 ns over 0.08 ns is 7.5, so 8 buffers
    assert tiler.chain_length() == (8, 0.40, 0.08)


# RAIL RISES
def count_rises(tmp_path, waves, pairs, windows):
    lines = ["* rail rises", "Vdd vdd 0 1.2"]
    lines += [f"V{name} {name} 0 PWL({wave})" for name, wave in waves.items()]
    lines += [f"R{name} {name} 0 1k" for name in waves]
    lines += [".control", "set noaskquit", "tran 10p 20n", "let vdd_value = 1.2"]
    lines += tiler.rise_lines(pairs, windows)
    lines += ['echo "not_once = $&not_once"', 'echo "both_rose = $&both_rose"', ".endc", ".end"]
    (tmp_path / "rises.sp").write_text("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    output = subprocess.run(["ngspice", "-b", "rises.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60).stdout
    found = {}
    for line in output.splitlines():
        if line.startswith(("not_once =", "both_rose =")):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    assert set(found) == {"not_once", "both_rose"}, output
    return found["not_once"], found["both_rose"]


ONCE = "0 0 2n 0 2.1n 1.2 8n 1.2 8.1n 0"
TWICE = "0 0 2n 0 2.1n 1.2 4n 1.2 4.1n 0 6n 0 6.1n 1.2 8n 1.2 8.1n 0"
NEVER = "0 0"
LATE = "0 0 12n 0 12.1n 1.2 18n 1.2 18.1n 0"


@pytest.mark.parametrize("a, b, expected", [
    (ONCE, NEVER, (0, 0)), (NEVER, ONCE, (0, 0)), (ONCE, ONCE, (1, 1)), (NEVER, NEVER, (1, 0)),
    (TWICE, NEVER, (1, 0)), (NEVER, TWICE, (1, 0)), (TWICE, ONCE, (1, 1)),
])
def test_a_pair_that_does_not_rise_once_counts(tmp_path, a, b, expected):
    assert count_rises(tmp_path, {"a": a, "b": b}, [("a", "b")], [(0, 10)]) == expected


def test_rises_are_counted_in_their_own_window(tmp_path):
    # a rises in the first 10 ns and b in the second
    waves = {"a": ONCE, "b": LATE}
    assert count_rises(tmp_path, waves, [("a", "b")], [(0, 10), (10, 20)]) == (0, 0)
    assert count_rises(tmp_path, waves, [("a", "b")], [(0, 20)]) == (1, 1)


def test_committed_bench_is_the_tilers(tmp_path):
    assert tiler.main([str(CASES / "proof.pla"), "--all-orders", "--bench", str(tmp_path / "bench.sp")]) == 0
    committed = views.ROOT / "benches" / "tiler_proof.sp"
    assert (tmp_path / "bench.sp").read_text() == committed.read_text()
    assert committed.read_text().splitlines()[1] == "* Generated by axrail.tiler.tiler; do not edit."


# A SMALL CASE BY HAND
# f = a.b in the order a, b:
#
#     a ---1---> b ---1---> 1
#     |          |
#     0          0
#     v          v
#     0          0
#
# Two nodes, so two cells, and the same in the order b, a. CUDD keeps 0 as the complement of 1, so
# each node's low edge is complemented: node a reads n1's rails on Ip1 and Ip1N and the ties on Ip2
# and Ip2N, and node b, a literal, reads the ties on all four.
def test_and2_counts_two_cells_by_hand():
    function = pla.read(CASES / "and2.pla")
    assert tiler.cell_count(function, ["a", "b"]) == 2
    assert tiler.cell_count(function, ["b", "a"]) == 2


def test_and2_verilog_is_the_expected_file(tmp_path):
    chain, _, _ = tiler.chain_length()
    # The expected file holds two buffers a level, as the ss Liberty gives now
    assert chain == 2
    assert tiler.main([str(CASES / "and2.pla"), "--order", "a,b", "--verilog", str(tmp_path / "and2.v")]) == 0
    assert (tmp_path / "and2.v").read_text() == (CASES / "and2.v").read_text()


# ROUTED BLOCK NETLIST
def test_committed_block_is_the_tilers(tmp_path):
    assert tiler.main([str(CASES / "proof.pla"), "--all-orders", "--block", str(tmp_path / "block.v")]) == 0
    committed = views.ROOT / "block" / "axrail_block.v"
    assert (tmp_path / "block.v").read_text() == committed.read_text()
    assert committed.read_text().startswith("// Generated by axrail.tiler.tiler")


def test_committed_tiled_rows_are_the_tilers(tmp_path):
    assert tiler.main([str(CASES / "proof.pla"), "--all-orders", "--block", str(tmp_path / "block.v")]) == 0
    assert (tmp_path / "tiled_rows.tcl").read_text() == (views.ROOT / "block" / "tiled_rows.tcl").read_text()


def test_tiled_rows_put_each_levels_select_buffer_below_its_cells(proof):
    built, _ = tiler.cells(proof, list("abcd"))
    text = tiler.tiled_rows(list("abcd"), built, "proof.pla")
    assert text.splitlines()[1] == "set tiled_rows {{u_n0} {u_sel_a} {u_n3} {u_sel_b} {u_n1} {u_sel_c} {u_n2} {u_sel_d}}"


def test_levels_with_several_cells_share_a_row():
    # In the order c, d, a, b the shared case has two cells on level c and two on level d
    function = pla.read(CASES / "shared.pla")
    built, _ = tiler.cells(function, list("cdab"))
    assert tiler.tiled_rows(list("cdab"), built, "shared.pla").splitlines()[1] == \
        "set tiled_rows {{u_n0 u_n4} {u_sel_c} {u_n3 u_n5} {u_sel_d} {u_n1} {u_sel_a} {u_n2} {u_sel_b}}"


def test_the_block_holds_every_row_cell():
    from axrail.block import block_counts
    counts = block_counts.netlist_counts(views.ROOT / "block" / "axrail_block.v")
    placed = set(counts) | {"axrail_tap", "axrail_fill_1", "axrail_fill_2"}
    assert placed == set(tiler.row_cells())


def test_a_row_cell_with_no_instance_stops():
    with pytest.raises(tiler.TilerError, match="axrail_nokit_1"):
        tiler.one_of_each({"axrail_sdmlp_1"}, tiler.row_cells() + ["axrail_nokit_1"])


def test_one_of_each_leaves_out_the_cells_the_tiled_part_uses():
    used = {"axrail_buf_1", "axrail_mux2_1", "axrail_pdbuf_2", "axrail_sdmlp_1", "axrail_inv_1", "axrail_mux2_2"}
    _, found = tiler.one_of_each(used, tiler.row_cells())
    cells = [cell for _, cell, _ in found]
    assert "axrail_inv_1" not in cells and "axrail_mux2_2" not in cells
    # axrail_sdmlp_1 is used, so its entry goes too and axrail_sdmlps_1 stays
    assert "axrail_sdmlp_1" not in cells and "axrail_sdmlps_1" in cells
    assert len(cells) == len(set(cells)) == len(tiler.ONE_OF_EACH) - 3


def test_a_tiled_part_of_the_symmetric_cell_takes_the_reference_as_one_of_each():
    used = {"axrail_buf_1", "axrail_mux2_1", "axrail_pdbuf_2", "axrail_sdmlps_1"}
    _, found = tiler.one_of_each(used, tiler.row_cells())
    cells = [cell for _, cell, _ in found]
    assert "axrail_sdmlp_1" in cells and "axrail_sdmlps_1" not in cells


def test_output_rails_take_the_port_names(proof):
    built, outputs = tiler.port_rails(*tiler.cells(proof, list("abcd")))
    assert outputs == {"f": ("f", "f_n")}
    top = [cell for cell in built if {cell.pins["Out"], cell.pins["Outbar"]} == {"f", "f_n"}]
    assert len(top) == 1


def test_outputs_sharing_rails_keep_the_first_names():
    # h is a node inside g's diagram, so g's top cell reads h's rails under h's port names
    function = pla.read(CASES / "shared.pla")
    built, outputs = tiler.cells(function, list("abcd"))
    renamed, ported = tiler.port_rails(built, outputs)
    nets = {net for cell in renamed for net in cell.pins.values()}
    for name, rails in ported.items():
        assert set(rails) <= nets | {tiler.TIE_HIGH, tiler.TIE_LOW}
    assert ported["g"] == ("g", "g_n") and ported["h"] == ("h", "h_n")
    top = next(cell for cell in renamed if cell.pins["Out"] == "g")
    assert {"h", "h_n"} & set(top.pins.values())


def test_a_tied_output_keeps_the_ties():
    built, outputs = tiler.port_rails([], {"f": (tiler.TIE_HIGH, tiler.TIE_LOW)})
    assert outputs == {"f": (tiler.TIE_HIGH, tiler.TIE_LOW)}


def test_proof_edges_by_hand(proof):
    # In the order a, b, c, d: n0 (a) reads n3 (b) and n1 (c), n3 reads n1, n1 reads n2 (d) on both inputs
    built, _ = tiler.cells(proof, list("abcd"))
    found = {(parent.name, child.name) for parent, child in tiler.edges(built)}
    assert found == {("n0", "n3"), ("n0", "n1"), ("n3", "n1"), ("n1", "n2")}
    assert len(tiler.edges(built)) == 4


def test_least_order_is_the_first_smallest(proof):
    assert tiler.least_order(proof) == list("abcd")


@pytest.mark.parametrize("counts, least", [((4, 5), "bacd"), ((5, 4), "cdab"), ((4, 4), "bacd")])
def test_least_order_takes_the_smaller_count_in_either_order_and_the_first_on_a_tie(proof, monkeypatch,
                                                                                     counts, least):
    # bacd comes before cdab among the permutations, and every other order counts more
    given = {"bacd": counts[0], "cdab": counts[1]}
    monkeypatch.setattr(tiler, "cell_count", lambda function, order: given.get("".join(order), 9))
    assert tiler.least_order(proof) == list(least)


# MARGINS IN THE BENCH
# One parent on level a reading one child on level b: the child's Out rises at 1 ns and falls at
# FALL, the parent's S rises at 2 ns and falls at 4 ns, each with a 100 ps ramp
PARENT = tiler.Cell("p", "a", {"Ip1": "c_outbar", "Ip1N": "c_out", "Ip2": "tie_hi", "Ip2N": "tie_lo",
                              "S": "s_a", "SN": "sn_a", "Out": "p_out", "Outbar": "p_outbar"})
CHILD = tiler.Cell("c", "b", {"Ip1": "tie_lo", "Ip1N": "tie_hi", "Ip2": "tie_hi", "Ip2N": "tie_lo",
                             "S": "s_b", "SN": "sn_b", "Out": "c_out", "Outbar": "c_outbar"})


def ramp(times):
    """A PWL that starts low and toggles at each time (ns), crossing half the supply there."""
    items, level = ["0", "0"], 0
    for at in times:
        items += [f"{at - 0.05:.4f}n", f"{1.2 * level}", f"{at + 0.05:.4f}n", f"{1.2 * (1 - level)}"]
        level = 1 - level
    return " ".join(items)


def margins(tmp_path, waves, rise_windows, fall_windows, built=(PARENT, CHILD), probe=tiler.net_node):
    lines = ["* margins", "Vdd vdd 0 1.2"]
    lines += [f"V{name} {name} 0 PWL({wave})" for name, wave in waves.items()]
    lines += [f"R{name} {name} 0 1k" for name in waves]
    lines += [".control", "set noaskquit", "tran 0.1p 6n", "let vdd_value = 1.2", "let steps = length(time)",
              "let later = time[1,steps-1]"]
    lines += tiler.margin_lines(list(built), rise_windows, fall_windows, probe)
    lines += [".endc", ".end"]
    (tmp_path / "margins.sp").write_text("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    output = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120).stdout
    found = {}
    for line in output.splitlines():
        if "margin" in line and "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    assert set(found) == {"rise_margin_p_c_ps", "fall_margin_p_c_ps", "margin_unclear"}, output
    return found


def waves(child_fall, parent_fall=4.0, second=None):
    found = {"s_a": ramp([2.0, parent_fall]), "sn_a": "0 0", "c_out": ramp([1.0, child_fall]), "c_outbar": "0 0"}
    if second:
        found["s_a"] = ramp([2.0, parent_fall, 5.0, 5.6])
        found["c_out"] = ramp([1.0, child_fall, 4.8, second])
    return found


@pytest.mark.parametrize("child_fall, expected", [(4.001, 1.0), (3.999, -1.0)])
def test_a_child_rail_falling_1ps_either_side_of_the_select(tmp_path, child_fall, expected):
    found = margins(tmp_path, waves(child_fall), [(0.5, 3.0)], [(3.5, 4.5)])
    assert found["fall_margin_p_c_ps"] == pytest.approx(expected, abs=0.2)
    assert found["rise_margin_p_c_ps"] == pytest.approx(1000, abs=0.2)
    assert found["margin_unclear"] == 0


@pytest.mark.parametrize("first, second, expected", [(4.030, 5.610, 10), (4.010, 5.630, 10)])
def test_the_least_margin_over_cycles_in_either_order(tmp_path, first, second, expected):
    # Two cycles, the first margin 30 ps and the second 10 ps, then the other way round
    found = margins(tmp_path, waves(first, second=second), [(0.5, 3.0), (4.5, 5.3)], [(3.5, 4.5), (5.3, 5.9)])
    assert found["fall_margin_p_c_ps"] == pytest.approx(expected, abs=0.2)
    assert found["rise_margin_p_c_ps"] == pytest.approx(200, abs=0.2)


def test_a_window_with_no_crossing_is_unclear(tmp_path):
    found = margins(tmp_path, waves(4.05), [(0.5, 3.0)], [(3.5, 4.5), (4.6, 5.0)])
    assert found["margin_unclear"] == 2


# A parent that reads the child on Ip1 and Ip2, each pin probed on a node of its own as in the routed
# deck. Out reaches Ip1N and Ip2 at different times, and the worse reader sets each margin.
BOTH = tiler.Cell("p", "a", dict(PARENT.pins, Ip2="c_out", Ip2N="c_outbar"))


def reader_node(cell, pin):
    return f"{cell.pins[pin]}__{cell.name}_{pin}".lower()


@pytest.mark.parametrize("first, second", [((1.0, 4.03), (1.1, 4.01)), ((1.1, 4.01), (1.0, 4.03)),
                                           ((1.0, 4.01), (1.1, 4.03))])
def test_the_worse_of_two_readers_sets_the_margin(tmp_path, first, second):
    found = {"s_a__p_s": ramp([2.0, 4.0]), "sn_a__p_sn": "0 0", "c_out__p_ip1n": ramp(first),
             "c_outbar__p_ip1": "0 0", "c_out__p_ip2": ramp(second), "c_outbar__p_ip2n": "0 0"}
    found = margins(tmp_path, found, [(0.5, 3.0)], [(3.5, 4.5)], (BOTH, CHILD), reader_node)
    assert found["rise_margin_p_c_ps"] == pytest.approx(900, abs=0.2)
    assert found["fall_margin_p_c_ps"] == pytest.approx(10, abs=0.2)
    assert found["margin_unclear"] == 0


def test_the_select_is_probed_at_the_parent():
    lines = tiler.margin_lines([BOTH, CHILD], [(0.5, 3.0)], [(3.5, 4.5)], reader_node)
    probed = [line for line in lines if line.startswith("let above")]
    assert probed == [f"let above = (v({first}) + v({second})) gt 0.5 * vdd_value" for first, second in
                      (("s_a__p_s", "sn_a__p_sn"), ("c_out__p_ip1n", "c_outbar__p_ip1"),
                       ("c_out__p_ip2", "c_outbar__p_ip2n"))]


def test_a_child_rail_without_a_reader_stops():
    unread = tiler.Cell("p", "a", dict(PARENT.pins, Ip1N="tie_hi"))
    with pytest.raises(tiler.TilerError, match="p reads one rail of u_c on Ip1N and Ip1"):
        tiler.margin_lines([unread, CHILD], [(0.5, 3.0)], [(3.5, 4.5)])
    with pytest.raises(tiler.TilerError, match="u_p has no pin on c_out or c_outbar of u_c"):
        tiler.readers(tiler.Cell("p", "a", dict(PARENT.pins, Ip1="tie_lo", Ip1N="tie_hi")), CHILD)


ONE_OF_EACH_BENCH = """`timescale 1ns / 1ps
module bench;
  reg CLK = 0, a = 0, a_n = 1, b = 0, b_n = 1, c = 0, c_n = 1, d = 0, d_n = 1;
  reg e0 = 0, e1 = 0, e2 = 0;
  wire f, f_n, g_nand, g_nor, g_einv, y0, y1, h, h_n;
  axrail_block dut (.CLK(CLK), .a(a), .a_n(a_n), .b(b), .b_n(b_n), .c(c), .c_n(c_n), .d(d), .d_n(d_n),
                    .f(f), .f_n(f_n), .e0(e0), .e1(e1), .e2(e2), .g_nand(g_nand), .g_nor(g_nor),
                    .g_einv(g_einv), .y0(y0), .y1(y1), .h(h), .h_n(h_n));
  integer point;
  initial begin
    for (point = 0; point < 8; point = point + 1) begin
      {e0, e1, e2} = point;
      #10 $display("each %0d %b %b %b %b %b %b %b %b", point, e0, e1, e2, g_nand, g_nor, g_einv, {y0, y1}, {h, h_n});
    end
    a = 1; a_n = 0; b = 1; b_n = 0;
    #10 CLK = 1; #10 $display("tiled %b %b", f, f_n);
    $finish;
  end
endmodule
"""


def test_the_block_ports_do_what_doc_block_says(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "bench.v").write_text(ONE_OF_EACH_BENCH)
    models = [str(path) for path in (views.ROOT / "views" / "verilog").glob("axrail_*.v")]
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                    str(views.ROOT / "block" / "axrail_block.v")] + models, check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout
    seen = 0
    for line in output.splitlines():
        if line.startswith("each "):
            _, _, e0, e1, e2, nand, nor, einv, ys, hs = line.split()
            e0, e1, e2 = int(e0), int(e1), int(e2)
            assert (int(nand), int(nor), int(einv)) == (1 - (e0 & e1), 1 - (e0 | e1), 1 - e1), line
            y0 = str(e0) if not e2 else "z"
            y1 = str((1 - e0) if e1 else (e0 & (1 - e2))) if e0 else "z"
            assert ys == y0 + y1, line
            assert hs == f"{e2 & (1 - e0)}{e2 & e0}", line
            seen += 1
    assert seen == 8
    assert "tiled 1 0" in output
