from pathlib import Path
from types import SimpleNamespace

import pytest

from axrail.models import characterise
from axrail.models.characterise import CharacteriseError
from axrail.studies import disable_arcs
from axrail.studies.disable_arcs import EDGES, HIGH, LOW, DisableError
from axrail.studies.neighbours import PAIRS

CASES = Path(__file__).parent / "cases" / "disable_arcs"
LIBERTY = CASES / "small.lib"

# Figures of one run of make disable-arcs, sg13g2_ebufn_2 at tt, in ps; our release from high is made up to agree
KIT = {"rise": 109.7, "fall": 31.9}
AGREEING = {"rise": 143.6, "fall": 0.8 * 31.9}


# KIT LIBERTY READER

def test_reader_takes_the_disable_tables_and_the_pin_capacitance():
    capacitance, tables = disable_arcs.kit_disable(LIBERTY, "two_edges")
    assert capacitance == {"rise": 0.01, "fall": 0.02}
    assert tables["rise"] == ([0.1, 0.5], [0.01, 0.11], [[0.1, 0.2], [0.3, 0.4]])
    assert tables["fall"] == ([0.1, 0.5], [0.02, 0.12], [[0.05, 0.06], [0.07, 0.08]])


def test_kit_delay_is_read_at_our_load_plus_the_pin():
    capacitance, tables = disable_arcs.kit_disable(LIBERTY, "two_edges")
    delays = disable_arcs.kit_delays(capacitance, tables, 0.3, 0.05)
    # Without the pin's capacitance the rise would read 240 ps
    assert delays["rise"] == pytest.approx(250)
    assert delays["fall"] == pytest.approx(65)


def test_a_group_with_one_edge_gives_that_edge_alone():
    _, tables = disable_arcs.kit_disable(LIBERTY, "rise_only")
    assert set(tables) == {"rise"}


@pytest.mark.parametrize("cell, message", [
    ("no_disable", "0 three_state_disable groups"),
    ("short_row", "not 2 by 2"),
    ("bad_value", "cannot be read"),
    ("no_capacitance", "no fall_capacitance"),
    ("cut_off", "never closed"),
    ("absent", "no cell absent"),
])
def test_a_broken_cell_fails(cell, message):
    with pytest.raises(DisableError, match=message):
        disable_arcs.kit_disable(LIBERTY, cell)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(DisableError, match="No such file"):
        disable_arcs.kit_disable(tmp_path / "none.lib", "two_edges")


def test_a_kit_without_its_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = characterise.Corner("tt", "tt", 1.2, 25)
    with pytest.raises(DisableError, match="No such file"):
        disable_arcs.compare_cell(corner, SimpleNamespace(name="sg13g2_einvn_2"), tmp_path, tmp_path, 0.3,
                                  [0.06, 0.3])


def test_a_point_outside_the_kit_table_fails():
    capacitance, tables = disable_arcs.kit_disable(LIBERTY, "two_edges")
    with pytest.raises(DisableError, match="outside"):
        disable_arcs.kit_delays(capacitance, tables, 0.6, 0.05)


# RELEASE MEASUREMENT

def released(drive=1e-4, tin=1e-9, tout=1.1e-9, point="0 0"):
    return f"released {point} {drive} {tin} {tout}"


def test_release_is_the_time_from_the_enable_to_the_falling_current():
    output = "\n".join([released(), released(-1e-4, 1e-9, 1.25e-9, "0 1")])
    assert characterise.released_points(output, [0.3], [0.06, 0.3], 1.2, "here") == [
        [pytest.approx(0.1), pytest.approx(0.25)]]


@pytest.mark.parametrize("drive, good", [(0.999 * 0.5 * 1.2 / 10e3, False), (1.001 * 0.5 * 1.2 / 10e3, True),
                                         (-0.999 * 0.5 * 1.2 / 10e3, False), (-1.001 * 0.5 * 1.2 / 10e3, True)])
def test_a_held_current_just_either_side_of_the_least(drive, good):
    if good:
        characterise.released_points(released(drive), [0.3], [0.06], 1.2, "here")
    else:
        with pytest.raises(CharacteriseError, match="into the pull before the edge"):
            characterise.released_points(released(drive), [0.3], [0.06], 1.2, "here")


def test_a_release_just_before_the_enable_midpoint_fails():
    with pytest.raises(CharacteriseError, match="before the enable's midpoint"):
        characterise.released_points(released(tout=0.999e-9), [0.3], [0.06], 1.2, "here")


@pytest.mark.parametrize("output, message", [
    (released(tout="tout1"), "not a number"),
    (released() + " 5", "cannot read"),
    ("", "no result for grid points"),
])
def test_a_garbled_or_missing_release_fails(output, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.released_points(output, [0.3], [0.06], 1.2, "here")


def test_the_deck_senses_the_current_between_the_pin_and_the_bus():
    circuit = SimpleNamespace(name="cell", ports=["A", "TE_B", "Z", "VDD", "VSS"],
                              directions={"A": "INPUT", "TE_B": "INPUT", "Z": "OUTPUT"})
    arc = characterise.Arc("Z", "TE_B", "positive_unate", "three_state_disable", "", [{"A": 1}])
    corner = characterise.Corner("tt", "tt", 1.2, 25)
    deck = characterise.disable_deck(circuit, corner, "cell.spice", arc, {"A": 1}, [0.3], [0.06], True)
    lines = deck.splitlines()
    assert "Vdrive pin out 0" in lines
    assert "Rpull out vss 10000.0" in lines
    assert "Cload out 0 1f" in lines
    assert "Xdut p_a in pin vdd vss cell" in lines


# BOUND

@pytest.mark.parametrize("value, good", [(LOW * 0.999, False), (LOW * 1.001, True),
                                         (HIGH * 0.999, True), (HIGH * 1.001, False)])
def test_ratio_just_inside_and_past_each_bound(value, good):
    ours = {edge: value * KIT[edge] for edge in KIT}
    assert all(not disable_arcs.judge(row) for row in disable_arcs.pairings(ours, KIT)) == good


def test_figures_that_agree_pass():
    assert not any(disable_arcs.judge(row) for row in disable_arcs.pairings(AGREEING, KIT))


@pytest.mark.parametrize("ours_scale, kit_scale", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_a_factor_of_two_in_either_figure_is_caught(ours_scale, kit_scale):
    ours = {edge: value * ours_scale for edge, value in AGREEING.items()}
    kit = {edge: value * kit_scale for edge, value in KIT.items()}
    assert all(disable_arcs.judge(row) for row in disable_arcs.pairings(ours, kit))


# EDGE PAIRING

def test_each_edge_lies_inside_and_its_swapped_pairing_outside():
    rows = {row["edge"]: row for row in disable_arcs.pairings(AGREEING, KIT)}
    assert rows["rise"]["ratio"] == pytest.approx(1.309, abs=0.001)
    assert rows["rise"]["swapped"] == pytest.approx(4.502, abs=0.001)
    assert rows["fall"]["ratio"] == pytest.approx(0.8)
    assert rows["fall"]["swapped"] == pytest.approx(0.233, abs=0.001)


def test_our_edges_swapped_fail():
    swapped = {"rise": AGREEING["fall"], "fall": AGREEING["rise"]}
    assert all(disable_arcs.judge(row) for row in disable_arcs.pairings(swapped, KIT))


def test_the_kit_edges_swapped_fail():
    kit = {"rise": KIT["fall"], "fall": KIT["rise"]}
    assert all(disable_arcs.judge(row) for row in disable_arcs.pairings(AGREEING, kit))


def test_a_bound_that_would_pass_a_swapped_edge_fails():
    # Both kit edges alike, so our edge also fits the other one
    rows = disable_arcs.pairings({"rise": 109.7, "fall": 100.0}, {"rise": 109.7, "fall": 100.0})
    assert all(any("swapped edge would pass" in problem for problem in disable_arcs.judge(row)) for row in rows)


def test_a_missing_kit_edge_fails():
    rows = {row["edge"]: row for row in disable_arcs.pairings(AGREEING, {"rise": KIT["rise"]})}
    assert disable_arcs.judge(rows["fall"]) == ["no cell_fall in the kit's three_state_disable group"]


def test_a_kit_delay_that_is_not_positive_fails():
    with pytest.raises(DisableError, match="cannot anchor"):
        disable_arcs.pairings(AGREEING, {"rise": 0.0, "fall": KIT["fall"]})


# RESULTS FILE

def rows_of(ours, kit):
    rows = disable_arcs.pairings(ours, kit)
    for row in rows:
        row["loads"] = [row["ours"], row["ours"] * 0.8]
    return rows


def test_results_are_written_and_read_back(tmp_path):
    path = tmp_path / "results.json"
    disable_arcs.write_results(path, [("tt", "sg13g2_ebufn_2", rows_of(AGREEING, KIT))], 0.3294, [0.0648, 0.3])
    assert "axrail.studies.disable_arcs" in path.read_text().splitlines()[0]
    data = disable_arcs.read_results(path)
    row = disable_arcs.result_row(data, "tt", "sg13g2_ebufn_2", "fall")
    assert row["ratio"] == pytest.approx(0.8)


@pytest.mark.parametrize("case, message", [
    ("garbled.json", "not JSON"),
    ("no_arcs.json", "no list of arcs"),
    ("short_arc.json", "lacks one of"),
    ("other_definition.json", "run make disable-arcs again"),
])
def test_a_garbled_results_file_fails(case, message):
    with pytest.raises(DisableError, match=message):
        disable_arcs.read_results(CASES / case)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(DisableError, match="run make disable-arcs"):
        disable_arcs.read_results(tmp_path / "results.json")


def test_an_arc_missing_from_the_results_fails(tmp_path):
    path = tmp_path / "results.json"
    disable_arcs.write_results(path, [("tt", "sg13g2_ebufn_2", rows_of(AGREEING, KIT))], 0.3294, [0.0648, 0.3])
    with pytest.raises(DisableError, match="0 results"):
        disable_arcs.result_row(disable_arcs.read_results(path), "ss", "sg13g2_ebufn_2", "fall")


def test_note_names_its_generator_and_lists_each_failure():
    rows = rows_of({"rise": 143.6, "fall": 89.6}, KIT)
    lines = disable_arcs.note([("tt", "sg13g2_ebufn_2", rows)], 0.3294, [0.0648, 0.3])
    assert "axrail.studies.disable_arcs" in lines[0] and "make disable-arcs" in lines[0]
    assert "- tt sg13g2_ebufn_2, released from high: ratio 2.81 outside 0.707 to 1.414" in lines


# OUR RUNS BESIDE THE KIT

# Figures that make disable-arcs leaves in build/disable_arcs, which must be there
CELLS = [theirs for _, theirs, _, three_state in PAIRS if three_state]
ARCS = [(corner.name, cell, edge) for corner in characterise.corners() for cell in CELLS for edge in EDGES]
NO_KIT_FALL = "the kit's sg13g2_einvn_2 has no cell_fall (release from high) in its three_state_disable group"
OUTSIDE = {
    ("tt", "sg13g2_einvn_2", "fall"): NO_KIT_FALL,
    ("ss", "sg13g2_einvn_2", "fall"): NO_KIT_FALL,
    ("tt", "sg13g2_ebufn_2", "fall"): "our release from high is 2.81 times the kit's (89.5 ps against 31.9 ps)",
    ("ss", "sg13g2_ebufn_2", "fall"): "our release from high is 2.21 times the kit's (88.9 ps against 40.1 ps)",
}
SWAPPED_INSIDE = {
    ("tt", "sg13g2_einvn_2", "rise"): NO_KIT_FALL + ", so our release from low has no other edge to pair with",
    ("ss", "sg13g2_einvn_2", "rise"): NO_KIT_FALL + ", so our release from low has no other edge to pair with",
    ("tt", "sg13g2_ebufn_2", "fall"): "our release from high is 0.82 times the kit's release from low, inside "
                                      "the bound",
}


def cases(misses):
    expected = {arc: pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)
                for arc, reason in misses.items()}
    return [pytest.param(*arc, marks=expected.get(arc, ())) for arc in ARCS]


@pytest.fixture(scope="module")
def results(built):
    return disable_arcs.read_results(built.path("disable_arcs/results.json"))


@pytest.mark.parametrize("corner, cell, edge", cases(OUTSIDE))
def test_our_release_lies_within_the_bound_of_the_kit(results, corner, cell, edge):
    row = disable_arcs.result_row(results, corner, cell, edge)
    assert row["ratio"] is not None, f"no cell_{edge} in the kit's disable group"
    assert LOW <= row["ratio"] <= HIGH


@pytest.mark.parametrize("corner, cell, edge", cases(SWAPPED_INSIDE))
def test_our_release_against_the_kit_other_edge_lies_outside(results, corner, cell, edge):
    row = disable_arcs.result_row(results, corner, cell, edge)
    assert row["swapped"] is not None, "the kit has no other edge to pair with"
    assert not LOW <= row["swapped"] <= HIGH
