import itertools
from pathlib import Path

import pytest

from axrail import pla, tiler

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
