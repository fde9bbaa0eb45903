from axrail.layout import fold, order


def finger(name, kind, gate, source, drain):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return fold.Finger(name, 0, kind, model, gate, source, drain, "VSS" if kind == "nmos" else "VDD", 0.5, 0.13)


def test_wide_chain_is_ordered_without_a_break():
    # Eleven inverters in a chain share nothing, but a series stack of eleven shares every junction
    fingers = []
    for index in range(11):
        fingers += [finger(f"Xn{index}", "nmos", f"g{index}", f"n{index}", f"n{index + 1}"),
                    finger(f"Xp{index}", "pmos", f"g{index}", "VDD", "Y")]
    sequence = order.order(fingers)
    assert len(sequence) == 11
    assert sum(column.gap_before for column in sequence) == 0


def test_greedy_and_exact_agree_on_a_small_cell():
    fingers = [finger("Xna", "nmos", "A", "n1", "Y"), finger("Xnb", "nmos", "B", "VSS", "n1"),
               finger("Xpa", "pmos", "A", "VDD", "Y"), finger("Xpb", "pmos", "B", "VDD", "Y")]
    columns = next(order.pairings(fingers))
    assert order.greedy_order(columns)[0] == order.best_order(columns)[0] == 0
