from types import SimpleNamespace

import pytest

from axrail.layout import netlist, views
from axrail.models import characterise, verilog
from axrail.models.characterise import SETTLED, CharacteriseError

CORNER = characterise.Corner("tt", "tt", 1.2, 25)
KEYS = ("first_delay", "first_slew", "second_delay", "second_slew", "first_energy", "second_energy")
GRID = ([0.1, 0.2, 0.4], [0.01, 0.05, 0.1])


def cell():
    return SimpleNamespace(name="cell", ports=["A", "B", "Y", "VDD", "VSS"],
                           directions={"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}, three_state={})


def arc(sides=({"B": 1},)):
    return characterise.Arc("Y", "A", "negative_unate", "combinational", "B", list(sides))


def point(run, delay=1e-10, high=1.2, last=0.0):
    """A run's first and second edge lines as the deck echoes them."""
    index, i, j = run
    first = [5e-10, 5e-10 + delay, 5.1e-10, 5.6e-10, 1e-14, 1e-20, 1e-9, 4e-10, high]
    second = [5e-10, 5e-10 + delay, 5.1e-10, 5.7e-10, 2e-15, 2e-20, 1e-9, 4e-10, last]
    return (f"first {index} {i} {j} " + " ".join(f"{value:g}" for value in first) + "\n"
            f"second {index} {i} {j} " + " ".join(f"{value:g}" for value in second))


def screened(values):
    """Screening figures keyed by run from {(side, i, j): {key: value}}, the rest of the keys 0."""
    return {run: {key: figures.get(key, 0.0) for key in KEYS} for run, figures in values.items()}


# DECKS

def test_options_stand_in_the_netlist_and_each_edge_is_a_transient_of_its_own():
    sides = [{"B": 1}, {"B": 0}]
    runs = [(0, 0, 0), (0, 2, 1), (1, 1, 2)]
    deck = characterise.arc_deck(cell(), CORNER, "cell.spice", arc(sides), sides, runs, *GRID)
    netlist_part, control = deck.split(".control\n")
    assert characterise.OPTIONS in netlist_part.splitlines()
    assert not any(line.startswith("option") for line in control.splitlines())
    assert control.count("\ntran ") == 6 and "reset" not in control and "uic" not in control
    # The held input is set again only where the side state changes
    assert [line for line in control.splitlines() if line.startswith("alter Vp_b")] == [
        "alter Vp_b dc = 1.2", "alter Vp_b dc = 0"]
    # Each edge starts from the operating point with the input at the level the edge leaves
    full, window = characterise.windows(0.4, 0.05)
    lines = control.splitlines()
    falling = lines.index(characterise.waveform("vin", [(0, 1.2), (0.5, 1.2), (0.5 + full, 0)]))
    rising = lines.index(characterise.waveform("vin", [(0, 0), (0.5, 0), (0.5 + full, 1.2)]))
    assert lines[falling + 1] == lines[rising + 1] == characterise.tran(window[1])
    assert falling < rising and 'echo "first 0 2 1 ' in control and 'echo "second 1 1 2 ' in control


def test_an_enable_run_has_its_first_edge_alone():
    deck = characterise.arc_deck(cell(), CORNER, "cell.spice", arc(), [{"B": 1}], [(0, 2, 1)], *GRID,
                                 rising_out=True)
    _, window = characterise.windows(0.4, 0.05)
    assert deck.count("\ntran ") == 1 and characterise.tran(window[1]) in deck
    assert ".ic v(out)=0" in deck and 'echo "first 0 2 1 ' in deck and 'echo "second' not in deck


def test_the_window_follows_the_slew_and_the_load():
    full, window = characterise.windows(0.3, 0.1)
    assert full == pytest.approx(0.5)
    assert window == pytest.approx((0.5, 0.5 + 0.5 + 1 + 0.5 + 4))


def test_each_capacitance_case_sets_every_driven_pin():
    cases = [("A", {"B": 1}), ("B", {"A": 0})]
    deck = characterise.capacitance_deck(cell(), CORNER, "cell.spice", cases, 0.3)
    netlist_part, control = deck.split(".control\n")
    assert "Vp_a p_a 0 PWL(0 0 1n 0)" in netlist_part and "Cp_y p_y 0 1f" in netlist_part
    blocks = control.split("\ntran ")
    assert "alter @vp_a[pwl] = [ 0.000000n 0 2.000000n 0 2.500000n 1.2" in blocks[0]
    assert "alter @vp_b[pwl] = [ 0.000000n 1.2 11.000000n 1.2 ]" in blocks[0]
    assert "alter @vp_a[pwl] = [ 0.000000n 0 11.000000n 0 ]" in blocks[1]
    assert 'echo "charge A $&qr $&qf"' in blocks[1] and 'echo "charge B $&qr $&qf"' in blocks[2]
    assert f"0 {characterise.CHARGED}n" in blocks[1]


def test_a_three_state_pin_is_driven_in_its_own_deck():
    circuit = SimpleNamespace(name="cell", ports=["A", "TE_B", "Z", "VDD", "VSS"],
                              directions={"A": "INPUT", "TE_B": "INPUT", "Z": "OUTPUT"})
    deck = characterise.capacitance_deck(circuit, CORNER, "cell.spice", [("Z", {"A": 0, "TE_B": 1})], 0.3)
    assert "Vp_z p_z 0 PWL(0 0 1n 0)" in deck and "Cp_z" not in deck
    assert "alter @vp_te_b[pwl] = [ 0.000000n 1.2 11.000000n 1.2 ]" in deck


def test_leakage_runs_one_operating_point_a_state():
    states = [{"A": 0, "B": 0}, {"A": 1, "B": 0}]
    deck = characterise.leakage_deck(cell(), CORNER, "cell.spice", states)
    control = deck.split(".control\n")[1].splitlines()
    assert control.count("op") == 2
    assert control.index("alter Vp_a dc = 1.2") < control.index('echo "leakage 1 $&p"')
    assert control.index('echo "leakage 0 $&p"') < control.index("alter Vp_a dc = 1.2")


# READING

def test_points_are_read_by_side_and_grid_point():
    runs = [(0, 0, 0), (1, 2, 1)]
    points = characterise.read_points("\n".join(point(run) for run in runs), runs, "here", 1.2)
    assert set(points) == set(runs)
    assert points[(1, 2, 1)]["first"][1] == pytest.approx(6e-10)
    assert points[(1, 2, 1)]["second"][3] == pytest.approx(5.7e-10) and len(points[(1, 2, 1)]["second"]) == 8


@pytest.mark.parametrize("output, message", [
    (point((0, 0, 0)), "no result for runs \\[\\(1, 0, 0\\)\\]"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("1e-20", "$&eq"), "not a number"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace(" 1e-20", ""), "cannot read"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("second 1 0 0", "second 1 0"), "cannot read"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("first 1 0 0", "first 1 x 0"), "cannot read"),
    ("", "no result"),
])
def test_a_missing_or_garbled_point_fails(output, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_points(output, [(0, 0, 0), (1, 0, 0)], "here", 1.2)


@pytest.mark.parametrize("vdd", [1.2, None])
@pytest.mark.parametrize("output, message", [
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).split("\n")[0], "no 2 edges for runs \\[\\(1, 0, 0\\)\\]"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).split("\n")[1], "no 2 edges for runs \\[\\(1, 0, 0\\)\\]"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("second 1 0 0", "second 1 0"), "cannot read"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("second 1 0 0", "second 1 x 0"), "cannot read"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("1e-20", "nan"), "'nan' is not finite"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("1e-20", "inf"), "'inf' is not finite"),
    (point((0, 0, 0)) + "\n" + point((1, 0, 0)).replace("1e-20", "-inf"), "'-inf' is not finite"),
    (point((0, 0, 0), high=float("nan")), "'nan' is not finite"),
])
def test_a_run_without_an_edge_or_with_a_figure_not_finite_fails(output, message, vdd):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_points(output, [(0, 0, 0), (1, 0, 0)], "here", vdd)


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf", "Infinity"])
def test_a_figure_that_is_not_finite_fails(text):
    with pytest.raises(CharacteriseError, match="is not finite"):
        characterise.number(text, "here")
    assert characterise.number("-2.5e-12", "here") == -2.5e-12


@pytest.mark.parametrize("high, last, edges, good", [
    ((1 - SETTLED) * 1.2 * 1.001, 0.0, 2, True),
    ((1 - SETTLED) * 1.2 * 0.999, 0.0, 2, False),
    (1.2, SETTLED * 1.2 * 0.999, 2, True),
    (1.2, SETTLED * 1.2 * 1.001, 2, False),
    (1.2, SETTLED * 1.2 * 1.001, 1, True),      # one edge: the second's end level is not read
])
def test_an_output_just_either_side_of_settled(high, last, edges, good):
    """The first edge must end within SETTLED of the high rail and the second within it of the low."""
    output = point((0, 0, 0), high=high, last=last)
    if good:
        characterise.read_points(output, [(0, 0, 0)], "here", 1.2, edges)
    else:
        with pytest.raises(CharacteriseError, match="had not settled"):
            characterise.read_points(output, [(0, 0, 0)], "here", 1.2, edges)


def test_charges_are_read_by_pin():
    found = characterise.charges("charge A 2.4e-15 -1.2e-15\ncharge B 1.2e-15 -2.4e-15", ["A", "B"], 1.2, "here")
    assert found["A"] == {"rise": pytest.approx(0.002), "fall": pytest.approx(0.001)}
    assert found["B"]["fall"] == pytest.approx(0.002)


@pytest.mark.parametrize("output, message", [
    ("charge A 2.4e-15 -1.2e-15", "no charge measured for B"),
    ("charge A 2.4e-15 -1.2e-15\ncharge B $&qr -1.2e-15", "not a number"),
    ("charge A 2.4e-15 -1.2e-15\ncharge B -1.2e-15", "cannot read"),
    ("charge A 2.4e-15 -1.2e-15\ncharge C 1e-15 1e-15", "cannot read"),
])
def test_a_missing_or_garbled_charge_fails(output, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.charges(output, ["A", "B"], 1.2, "here")


def test_leakage_is_read_by_state():
    assert characterise.leakages("leakage 1 2e-11\nleakage 0 3e-11", 2, "here") == [
        pytest.approx(30), pytest.approx(20)]


@pytest.mark.parametrize("output, message", [
    ("leakage 0 3e-11", "no leakage measured for states \\[1\\]"),
    ("leakage 0 3e-11\nleakage 1 $&p", "not a number"),
    ("leakage 0 3e-11\nleakage 1", "cannot read"),
    ("leakage 0 3e-11\nleakage one 2e-11", "cannot read"),
])
def test_a_missing_or_garbled_leakage_fails(output, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.leakages(output, 2, "here")


# FIGURES

def test_figures_of_a_run():
    values = {"first": [5e-10, 6e-10, 5.5e-10, 6.5e-10, 1e-13, 4e-21, 1e-9, 4e-10],
              "second": [5e-10, 6e-10, 5.5e-10, 7e-10, 2e-14, 8e-21, 2e-9, 4e-10]}
    found = characterise.figures(values, CORNER, 0.3, 0.05, True)
    assert found["first_delay"] == pytest.approx(0.1) and found["second_delay"] == pytest.approx(0.1)
    assert found["first_slew"] == pytest.approx(0.1) and found["second_slew"] == pytest.approx(0.15)
    # Each edge's own leakage (1e-11 W over 1 ns, then 2e-11 W over 2 ns) and the load's CV2 on the rising
    # edge come off
    assert found["first_energy"] == pytest.approx((1e-13 - 1e-20 - 0.05e-12 * 1.44) * 1e12)
    assert found["second_energy"] == pytest.approx((2e-14 - 4e-20) * 1e12)
    falling = characterise.figures(values, CORNER, 0.3, 0.05, False)
    assert falling["first_energy"] == pytest.approx((1e-13 - 1e-20) * 1e12)
    assert falling["second_energy"] == pytest.approx((2e-14 - 4e-20 - 0.05e-12 * 1.44) * 1e12)
    one = characterise.figures({"first": values["first"]}, CORNER, 0.3, 0.05, True, edges=1)
    assert (one["second_delay"], one["second_slew"], one["second_energy"]) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_each_point_takes_the_largest_over_the_states_that_ran_it(first, second):
    found = {(0, 0, 0): {"first_delay": first}, (1, 0, 0): {"first_delay": second}, (1, 0, 1): {"first_delay": 0.5}}
    tables = characterise.grid_tables(found, [0.1], [0.01, 0.02], "here")
    assert tables["first_delay"] == [[2.0, 0.5]]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_slowest_table_point_by_point(reverse):
    tables = [[[1.0, 4.0], [2.0, 0.5]], [[3.0, 2.0], [1.0, 0.7]]]
    assert characterise.slowest(tables[::-1] if reverse else tables) == [[3.0, 4.0], [2.0, 0.7]]


def test_a_point_that_no_state_ran_fails():
    with pytest.raises(CharacteriseError, match="no side state ran grid point 0 1"):
        characterise.grid_tables({(0, 0, 0): {"first_delay": 1.0}}, [0.1], [0.01, 0.02], "here")


# SCREENING

def test_two_states_screen_at_the_corners_and_the_middle_and_more_at_the_middle_alone():
    slews, loads = [0.1] * 7, [0.01] * 7
    assert characterise.screen_points(slews, loads, 2) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    assert characterise.screen_points(slews, loads, 3) == [(3, 3)]
    assert characterise.screen_points([0.1], [0.01], 2) == [(0, 0)]


def test_the_library_grid_screens_at_the_kit_grids_middle_point():
    slews, loads = characterise.library_grid()
    assert (slews[4], loads[5]) == (0.3294, 0.0648)
    assert characterise.reading_point(slews, loads) == (4, 5) == verilog.POINT
    assert characterise.screen_points(slews, loads, 2) == [(0, 0), (0, 7), (7, 0), (7, 7), (4, 5)]
    assert characterise.screen_points(slews, loads, 3) == [(4, 5)]


def test_a_grid_without_the_middle_point_reads_at_its_middle():
    assert characterise.reading_point([0.1, 0.2, 0.4], [0.01, 0.05, 0.1]) == (1, 1)
    assert characterise.reading_point([0.1, 0.2, 0.3294], [0.01, 0.05, 0.1, 0.2, 0.4]) == (2, 2)
    assert characterise.reading_point([0.1, 0.3294], [0.0648]) == (1, 0)


def test_the_index_holds_the_kits_and_rises_by_at_most_two_and_a_half():
    slews, loads = characterise.library_grid()
    kit_slews, kit_loads = characterise.kit_grid()
    assert set(kit_slews) <= set(slews) and (loads[0], loads[-1]) == (kit_loads[0], kit_loads[-1])
    for index in (slews, loads):
        assert all(1.5 < high / low <= 2.5 for low, high in zip(index, index[1:]))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_first_state_has_the_largest_sum_of_delays_at_the_middle(reverse):
    slow, fast = {"first_delay": 0.3, "second_delay": 0.3}, {"first_delay": 0.4, "second_delay": 0.1}
    values = {(0, 0, 0): slow, (1, 0, 0): fast}
    if reverse:
        values = {(0, 0, 0): fast, (1, 0, 0): slow}
    # The second state is slower in the first edge, by far more than the margin
    chosen = characterise.chosen_sides(screened(values), (0, 0))
    assert chosen == [0, 1]
    assert characterise.chosen_sides(screened(values), (0, 0), ()) == [1 if reverse else 0]


@pytest.mark.parametrize("share, slower", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_just_either_side_of_the_margin_at_a_corner(share, slower, order):
    base = 0.5      # ns, where the share of the margin counts: 0.5 ps
    corner = {(order[0], 0, 0): {"second_slew": base}, (order[1], 0, 0): {"second_slew": base * (1 + 1e-3 * share)}}
    middle = {(order[0], 1, 1): {"first_delay": 0.2}, (order[1], 1, 1): {"first_delay": 0.1}}
    chosen = characterise.chosen_sides(screened({**corner, **middle}), (1, 1))
    assert chosen == (sorted(order) if slower else [order[0]])


@pytest.mark.parametrize("share, slower", [(1.001, True), (0.999, False)])
def test_a_small_figure_just_either_side_of_the_absolute_margin(share, slower):
    # At 10 ps the share is 0.01 ps, so the 0.1 ps margin counts
    values = {(0, 0, 0): {"first_delay": 0.010, "second_delay": 0.1},
              (1, 0, 0): {"first_delay": 0.010 + 1e-4 * share, "second_delay": 0.05}}
    assert characterise.chosen_sides(screened(values), (0, 0)) == ([0, 1] if slower else [0])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_state_furthest_past_comes_next_and_a_third_only_if_past_both(order):
    far, near = order
    values = {(0, 0, 0): {"first_delay": 1.0, "second_slew": 1.0, "first_slew": 1.0},
              (far, 0, 0): {"first_delay": 0.5, "second_slew": 1.5, "first_slew": 1.2},
              (near, 0, 0): {"first_delay": 0.5, "second_slew": 1.2, "first_slew": 1.1}}
    # near is past state 0 but not past far, which is slower in both tables
    assert characterise.chosen_sides(screened(values), (0, 0)) == sorted([0, far])
    values[(near, 0, 0)]["first_slew"] = 1.3
    assert characterise.chosen_sides(screened(values), (0, 0)) == [0, 1, 2]


def test_states_equally_far_past_go_to_the_lower_index():
    # States 1 and 2 are alike and past state 0 in first_slew; once 1 is chosen, 2 is past nothing
    values = {(0, 0, 0): {"first_delay": 1.0, "first_slew": 1.0}}
    values.update({(index, 0, 0): {"first_delay": 0.5, "first_slew": 1.5} for index in (1, 2)})
    assert characterise.chosen_sides(screened(values), (0, 0)) == [0, 1]


def test_a_state_without_its_screening_run_fails():
    values = screened({(0, 0, 0): {}, (0, 1, 1): {}, (1, 0, 0): {}})
    with pytest.raises(CharacteriseError, match="side state 1 has no screening run at grid point 1 1"):
        characterise.chosen_sides(values, (1, 1))


def test_a_middle_point_that_was_not_screened_fails():
    with pytest.raises(CharacteriseError, match="no screening run at grid point 1 1"):
        characterise.chosen_sides(screened({(0, 0, 0): {}, (1, 0, 0): {}}), (1, 1))


def run_mux2(tmp_path, stand_in_runs, slower):
    """axrail_mux2_1 over a 3 by 3 grid, with side state 1 of each two-state arc slower by 1 ps in every
    figure except those that slower gives to state 0."""
    decks = []

    def sides(circuit, corner, extracted, arc, runs, slews, loads, folder):
        decks.append((folder.relative_to(tmp_path), runs))

        def value(run, key):
            slow = (run[0] == 1) != (((run[1], run[2]), key) in slower)
            return 0.1 + (1e-3 if slow else 0)
        return {run: {key: value(run, key) for key in KEYS} for run in runs}

    return stand_in_runs("axrail_mux2_1", sides, CORNER, GRID), decks


def test_a_state_slowest_everywhere_runs_the_grid_alone(tmp_path, stand_in_runs):
    result, decks = run_mux2(tmp_path, stand_in_runs, set())
    grids = sorted(str(folder) for folder, runs in decks if folder.name != "screen")
    # A0 and A1 have two side states each, S one; the screened corners and middle do not run again
    assert grids == ["runs/arc_0/A0_X_combinational_positive_unate_1", "runs/arc_1/A1_X_combinational_positive_unate_1",
                     "runs/arc_2/S_X_combinational_negative_unate_0", "runs/arc_3/S_X_combinational_positive_unate_0"]
    assert [len(runs) for folder, runs in sorted(decks) if folder.name != "screen"] == [4, 4, 9, 9]
    assert result["arcs"][0]["tables"]["fall_transition"] == [[pytest.approx(0.101)] * 3] * 3


def test_a_state_slower_in_one_table_at_one_corner_runs_the_whole_grid(tmp_path, stand_in_runs):
    result, decks = run_mux2(tmp_path, stand_in_runs, {((2, 0), "second_slew")})
    grids = sorted(str(folder) for folder, runs in decks if folder.name != "screen")
    assert "runs/arc_0/A0_X_combinational_positive_unate_0" in grids
    assert "runs/arc_0/A0_X_combinational_positive_unate_1" in grids


# THREE-STATE ARCS
# Y = !(A & B), floating while E is low; side states 0 and 1 drive Y high, state 2 drives it low
THREE_STATE = SimpleNamespace(name="cell", ports=["A", "B", "E", "Y", "VDD", "VSS"],
                              directions={"A": "INPUT", "B": "INPUT", "E": "INPUT", "Y": "OUTPUT"},
                              functions={"Y": "!(A&B)"}, three_state={"Y": "!E"})
HIGH_SIDES = ({"A": 0, "B": 0}, {"A": 1, "B": 0})
LOW_SIDE = {"A": 1, "B": 1}


def stand_in_decks(monkeypatch, arc, lines):
    """run_deck replaced: each side state's run prints the lines that lines gives for it."""
    def run_deck(folder, text):
        return "\n".join(lines(arc.sides[int(folder.name.rsplit("_", 1)[1])])) + "\n"
    monkeypatch.setattr(characterise, "run_deck", run_deck)


@pytest.mark.parametrize("reverse", [False, True])
def test_an_enable_arc_takes_the_slowest_state_and_the_most_energy(tmp_path, monkeypatch, reverse):
    # The first high state is the slower and the second spends more, so each figure has its own state
    sides = list(HIGH_SIDES[::-1] if reverse else HIGH_SIDES) + [LOW_SIDE]
    arc = characterise.Arc("Y", "E", "positive_unate", "three_state_enable", "", sides)
    # delay (s), slew (s), energy of the edge (J) by state
    figures = {(0, 0): (3e-10, 4e-11, 2e-14), (1, 0): (2e-10, 5e-11, 3e-14), (1, 1): (1e-10, 2e-11, 1e-14)}

    def lines(side):
        delay, slew, energy = figures[(side["A"], side["B"])]
        index = arc.sides.index(side)
        values = [1e-9, 1e-9 + delay, 1e-9, 1e-9 + slew, energy, 0, 1e-9, 4e-10, 1.2]
        return [f"first {index} 0 0 " + " ".join(f"{value:g}" for value in values)]

    stand_in_decks(monkeypatch, arc, lines)
    found = characterise.characterise_arc(THREE_STATE, CORNER, "cell.spice", arc, [0.1], [0.01], tmp_path)
    assert found.tables["cell_rise"] == [[pytest.approx(0.3)]]
    assert found.tables["rise_transition"] == [[pytest.approx(0.05)]]
    assert found.tables["cell_fall"] == [[pytest.approx(0.1)]]
    # The load's charge comes off a rising edge's energy: 0.01 pF at 1.2 V is 0.0144 pJ
    assert found.energy == {"rise": pytest.approx(0.03 - 0.0144), "fall": pytest.approx(0.01)}


@pytest.mark.parametrize("reverse", [False, True])
def test_a_disable_arc_takes_the_slowest_release_at_each_point(tmp_path, monkeypatch, reverse):
    sides = list(HIGH_SIDES[::-1] if reverse else HIGH_SIDES) + [LOW_SIDE]
    arc = characterise.Arc("Y", "E", "negative_unate", "three_state_disable", "", sides)
    # Release (s) at the two loads by state: each high state is the slower at one load
    releases = {(0, 0): (3e-10, 4e-10), (1, 0): (2e-10, 6e-10), (1, 1): (1e-10, 1e-10)}

    def lines(side):
        return [f"released 0 {load} 1e-4 1e-9 {1e-9 + release:g}"
                for load, release in enumerate(releases[(side["A"], side["B"])])]

    stand_in_decks(monkeypatch, arc, lines)
    found = characterise.characterise_arc(THREE_STATE, CORNER, "cell.spice", arc, [0.1], [0.01, 0.1], tmp_path)
    # A state driven high is released toward the low rail, so its release is a fall
    assert found.tables["cell_fall"] == [[pytest.approx(0.3), pytest.approx(0.6)]]
    assert found.tables["fall_transition"] == found.tables["cell_fall"]
    assert found.tables["cell_rise"] == [[pytest.approx(0.1), pytest.approx(0.1)]]


# NGSPICE

def test_a_deck_of_two_runs_goes_through_ngspice(tmp_path, built):
    extracted = built.extracted("axrail_inv_1")
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_inv_1")
    inverter = characterise.derive_arcs(circuit)[0]
    slews, loads = [0.1, 0.3], [0.005, 0.1]
    runs = [(0, 0, 0), (0, 1, 1)]
    folder = tmp_path / "runs"
    output = characterise.run_deck(folder, characterise.arc_deck(circuit, CORNER, extracted, inverter, inverter.sides,
                                                                 runs, slews, loads))
    points = characterise.read_points(output, runs, folder, CORNER.vdd)
    light, heavy = (characterise.figures(points[run], CORNER, slews[run[1]], loads[run[2]], True) for run in runs)
    # The load set by alter shows: the heavier run is the slower one on both edges
    assert 0 < light["first_delay"] < heavy["first_delay"] and 0 < light["second_slew"] < heavy["second_slew"]
