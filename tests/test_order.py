import pytest

from axrail.layout import fold, order


def finger(name, kind, gate, source, drain, width=0.5):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    body = "VSS" if kind == "nmos" else "VDD"
    return fold.Finger(name, 0, kind, model, gate, source, drain, body, width, 0.13)


def chains(sequence):
    return ["".join(f"{placed.left}|{placed.finger.gate}|{placed.right} " if placed else "- "
                    for placed in [getattr(column, side) for column in sequence]).strip()
            for side in ("nmos", "pmos")]


def test_nand2_shares_every_diffusion():
    fingers = [finger("Xna", "nmos", "A", "n1", "Y"), finger("Xnb", "nmos", "B", "VSS", "n1"),
               finger("Xpa", "pmos", "A", "VDD", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y")]
    sequence = order.order(fingers)
    assert [column.gate for column in sequence] == ["A", "B"]
    assert not any(column.gap_before for column in sequence)
    assert chains(sequence) == ["Y|A|n1 n1|B|VSS", "VDD|A|Y Y|B|VDD"]


def test_three_high_stack_in_series_order():
    fingers = [finger("Xna", "nmos", "A", "n1", "Y"), finger("Xnb", "nmos", "B", "n2", "n1"),
               finger("Xnc", "nmos", "C", "VSS", "n2"),
               finger("Xpa", "pmos", "A", "VDD", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y"),
               finger("Xpc", "pmos", "C", "VDD", "Y")]
    sequence = order.order(fingers)
    assert [column.gate for column in sequence] == ["A", "B", "C"]
    assert not any(column.gap_before for column in sequence)
    assert chains(sequence)[0] == "Y|A|n1 n1|B|n2 n2|C|VSS"


def test_unshareable_neighbours_get_a_gap():
    # Two inverters on different outputs: their VSS sides can meet, but one junction must break
    fingers = [finger("Xn1", "nmos", "A", "VSS", "Y1"), finger("Xp1", "pmos", "A", "VDD", "Y1"),
               finger("Xn2", "nmos", "B", "VSS", "Y2"), finger("Xp2", "pmos", "B", "VDD", "Y2"),
               finger("Xn3", "nmos", "C", "VSS", "Y3"), finger("Xp3", "pmos", "C", "VDD", "Y3")]
    sequence = order.order(fingers)
    assert sum(column.gap_before for column in sequence) == 1


def test_single_sided_columns_pair_what_they_can():
    fingers = [finger("Xn1", "nmos", "A", "VSS", "Y"), finger("Xp1", "pmos", "A", "VDD", "Y"),
               finger("Xp2", "pmos", "A", "VDD", "Y")]
    sequence = order.order(fingers)
    assert len(sequence) == 2
    assert sum(column.nmos is not None for column in sequence) == 1


def test_least_measure_wins_either_way():
    fingers = [finger("Xna", "nmos", "A", "n1", "Y"), finger("Xnb", "nmos", "B", "VSS", "n1"),
               finger("Xpa", "pmos", "A", "VDD", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y")]
    for favoured in ("A", "B"):
        sequence = order.order(fingers, measure=lambda option: 0 if option[0].gate == favoured else 1)
        assert sequence[0].gate == favoured


def test_a_given_order_keeps_its_columns_and_turns_them_to_share():
    # Two inverters on one output, named B before A: the order stays, and the shared Y meets
    fingers = [finger("Xna", "nmos", "A", "VSS", "Y"), finger("Xpa", "pmos", "A", "VDD", "Y"),
               finger("Xnb", "nmos", "B", "VSS", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y")]
    sequence = order.hinted(fingers, [("Xnb", "Xpb"), ("Xna", "Xpa")])
    assert [column.gate for column in sequence] == ["B", "A"]
    assert not any(column.gap_before for column in sequence)
    assert chains(sequence) == ["VSS|B|Y Y|A|VSS", "VDD|B|Y Y|A|VDD"]


def test_a_given_order_takes_the_narrower_of_equal_sharings():
    fingers = [finger("Xna", "nmos", "A", "VSS", "Y"), finger("Xpa", "pmos", "A", "VDD", "Y")]

    def measure(sequence):
        # Either turn shares nothing; here the one with VSS on the left measures wider
        return 2.0 if sequence[0].nmos.left == "VSS" else 1.0

    assert order.hinted(fingers, [("Xna", "Xpa")], measure)[0].nmos.left == "Y"
    assert order.hinted(fingers, [("Xna", "Xpa")], lambda sequence: 3.0 - measure(sequence))[0].nmos.left == "VSS"


def test_a_given_order_of_a_folded_device_stops():
    fingers = [finger("Xna", "nmos", "A", "VSS", "Y"), finger("Xna", "nmos", "A", "VSS", "Y")]
    try:
        order.hinted(fingers, [("Xna",)])
    except order.OrderError as error:
        assert "one finger, not 2" in str(error)
    else:
        raise AssertionError("a folded device in a given order was accepted")


def test_a_given_column_of_two_gates_stops():
    fingers = [finger("Xna", "nmos", "A", "VSS", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y")]
    try:
        order.hinted(fingers, [("Xna", "Xpb")])
    except order.OrderError as error:
        assert "share a gate" in str(error)
    else:
        raise AssertionError("a column of two gates was accepted")


# PAIRINGS
def two_outputs(pmos_first):
    """Two A columns on outputs Y and Z, and a B column that continues Z. Only the pairing that puts
    the two Z fingers in one column lets B share on both sides."""
    pmos = [finger("Xp1", "pmos", "A", "VDD", "Y"), finger("Xp2", "pmos", "A", "k", "Z")]
    if not pmos_first:
        pmos.reverse()
    return [finger("Xn1", "nmos", "A", "VSS", "Y"), finger("Xn2", "nmos", "A", "m", "Z"), *pmos,
            finger("Xnb", "nmos", "B", "Z", "q"), finger("Xpb", "pmos", "B", "Z", "q")]


def pairs(sequence):
    return {(column.nmos.finger.device, column.pmos.finger.device) for column in sequence}


@pytest.mark.parametrize("pmos_first", [True, False])
def test_the_pairing_with_fewest_breaks_wins_in_either_order(pmos_first):
    fingers = two_outputs(pmos_first)
    costs = [order.best_order(columns)[0] for columns in order.pairings(fingers)]
    assert costs == ([1, 2] if pmos_first else [2, 1])

    sequence = order.order(fingers)
    assert sum(column.gap_before for column in sequence) == 1
    assert pairs(sequence) == {("Xn1", "Xp1"), ("Xn2", "Xp2"), ("Xnb", "Xpb")}


@pytest.mark.parametrize("pmos_first", [True, False])
def test_pairings_tied_on_breaks_go_to_the_least_measure(pmos_first):
    pmos = [finger("Xp1", "pmos", "A", "VDD", "Y"), finger("Xp2", "pmos", "A", "VDD", "Y")]
    if not pmos_first:
        pmos.reverse()
    fingers = [finger("Xn1", "nmos", "A", "VSS", "Y"), finger("Xn2", "nmos", "A", "VSS", "Y"), *pmos]

    sequence = order.order(fingers, measure=lambda option: 0 if ("Xn1", "Xp2") in pairs(option) else 1)
    assert pairs(sequence) == {("Xn1", "Xp2"), ("Xn2", "Xp1")}


# GIVEN ORDER
@pytest.mark.parametrize("ends", [("Y", "x"), ("x", "Y")])
def test_a_given_order_takes_the_fewest_breaks_whichever_turn_comes_first(ends):
    # Written x to Y, the second column's first turn breaks the diffusion and is found first
    fingers = [finger("Xna", "nmos", "A", "VSS", "Y"), finger("Xnb", "nmos", "B", *ends)]
    sequence = order.hinted(fingers, [("Xna",), ("Xnb",)])
    assert not any(column.gap_before for column in sequence)
    assert chains(sequence)[0] == "VSS|A|Y Y|B|x"
