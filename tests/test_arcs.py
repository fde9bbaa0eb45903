from itertools import product

import pytest

from axrail.layout import netlist, views
from axrail.models import characterise

NAMES = ["A0", "A1", "S1"]


def universe(names=NAMES):
    return [dict(zip(names, values)) for values in product((0, 1), repeat=len(names))]


def picks(literals, states):
    return [state for state in states if all(state[name] == value for name, value in literals.items())]


def test_one_product_where_one_does():
    chosen = [state for state in universe() if state["A0"] == 0 and state["A1"] == 1]
    assert characterise.cover(universe(), chosen, NAMES) == [{"A0": 0, "A1": 1}]


@pytest.mark.parametrize("reverse", [False, True])
def test_two_products_for_a_select_of_two_halves(reverse):
    # S0 of a 4:1 mux, reduced: X follows S0 where S1 is low and A0 < A1, or S1 is high and A2 < A3
    names = ["A0", "A1", "A2", "A3", "S1"]
    states = universe(names)
    chosen = [state for state in states if (not state["S1"] and (state["A0"], state["A1"]) == (0, 1))
              or (state["S1"] and (state["A2"], state["A3"]) == (0, 1))]
    if reverse:
        chosen = chosen[::-1]
    found = characterise.cover(states, chosen, names)
    assert sorted(sorted(literals.items()) for literals in found) == [
        [("A0", 0), ("A1", 1), ("S1", 0)], [("A2", 0), ("A3", 1), ("S1", 1)]]
    assert sorted(map(str, sum((picks(literals, states) for literals in found), []))) == sorted(map(str, chosen))


def test_no_state_gives_no_product():
    assert characterise.cover(universe(), [], NAMES) == []


def test_a_state_outside_the_cell_stops():
    states = [state for state in universe() if state["S1"] == 0]
    with pytest.raises(characterise.CharacteriseError, match="is not a state of the cell"):
        characterise.cover(states, [{"A0": 0, "A1": 1, "S1": 1}], NAMES)


def test_mux4_arcs_are_those_of_the_kit():
    # The kit's sg13g2_mux4_1 times S0 and S1 in two groups a sense, with these conditions
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_mux4_1")
    found = {(arc.related, arc.sense, arc.when) for arc in characterise.derive_arcs(circuit)}
    assert {(related, sense, when) for related, sense, when in found if related == "S0"} == {
        ("S0", "positive_unate", "!A2&A3&S1"), ("S0", "positive_unate", "!A0&A1&!S1"),
        ("S0", "negative_unate", "A2&!A3&S1"), ("S0", "negative_unate", "A0&!A1&!S1")}
    assert ("A0", "positive_unate", "!S0&!S1") in found
    assert len(found) == 12


def test_two_arcs_of_one_pin_run_in_folders_of_their_own(tmp_path, stand_in_runs):
    # S0 of axrail_mux4_1 has two positive arcs that differ only in their condition
    decks = []

    def sides(circuit, corner, extracted, arc, runs, slews, loads, folder):
        decks.append((folder.relative_to(tmp_path), arc.when, runs))
        # The screening runs at the middle point pick each arc's last side state
        return {run: {key: float(run[0]) for key in ("first_delay", "first_slew", "second_delay", "second_slew",
                                                     "first_energy", "second_energy")} for run in runs}

    result = stand_in_runs("axrail_mux4_1", sides, characterise.Corner("tt", "tt", 1.2, 25), ([0.1, 0.2], [0.01]))
    assert len(result["arcs"]) == 12
    whens = {}
    for folder, when, _ in decks:
        whens.setdefault(folder, set()).add(when)
    assert all(len(found) == 1 for found in whens.values())

    # One screening deck an arc, 64 runs at the middle point, then the rest of the grid on the chosen state
    screens = [runs for folder, _, runs in decks if folder.name == "screen"]
    assert len(screens) == 12 and sum(len(runs) for runs in screens) == 4 * 8 + 8 * 4
    assert all(point[1:] == (1, 0) for runs in screens for point in runs)
    grids = sorted((str(folder), runs) for folder, _, runs in decks if folder.name != "screen")
    assert len(grids) == 12
    assert grids[0] == ("runs/arc_0/A0_X_combinational_positive_unate_7", [(7, 0, 0)])


def delays(first, second):
    return {"first_delay": first, "second_delay": second, "first_slew": 0.0, "second_slew": 0.0}


@pytest.mark.parametrize("results, index", [
    ([delays(10.0, 20.0), delays(10.0, 20.001)], 1),
    ([delays(10.0, 20.001), delays(10.0, 20.0)], 0),
    ([delays(25.0, 5.0), delays(10.0, 20.0)], 0),       # both edges count, so 30 against 30: the first
    ([delays(10.0, 20.0), delays(25.0, 5.0)], 0),
])
def test_slowest_side_takes_the_largest_sum_of_both_edges(results, index):
    found = {(side, 0, 0): figures for side, figures in enumerate(results)}
    assert characterise.chosen_sides(found, (0, 0), ()) == [index]


def test_no_side_to_choose_from_stops():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        characterise.chosen_sides({}, (0, 0), ())
