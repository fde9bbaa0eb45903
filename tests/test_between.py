import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from axrail import KIT
from axrail.layout import netlist
from axrail.models import between, characterise
from axrail.models.between import BetweenError
from axrail.models.characterise import CharacteriseError
from axrail.models.verilog import Table


def regroup(group, **changes):
    """A copy of a timing group with some fields changed."""
    return between.Group(**{**vars(group), **changes})

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "between"
CORNER = characterise.Corner("tt", "tt", 1.2, 25)
KIT_INDEX = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def table():
    return Table([0.1, 0.3], [0.001, 0.011, 0.031], [[0.010, 0.020, 0.060], [0.030, 0.050, 0.090]])


def inverter():
    return SimpleNamespace(name="cell", ports=["A", "B", "Y", "VDD", "VSS"],
                           directions={"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}, three_state={},
                           functions={"Y": "!(A&B)"})


def arc(sides=({"B": 1},)):
    return characterise.Arc("Y", "A", "negative_unate", "combinational", "B", list(sides))


def edge_line(order, delay=50e-12, before=0.0, after=1.2, slew=30e-12):
    return f"edge {order} 6e-10 {6e-10 + delay:g} 6.1e-10 {6.1e-10 + slew:g} {before:g} {after:g}"


# LOADS

def test_loads_lie_between_the_kit_index_points():
    loads = between.bench_loads(KIT_INDEX)
    middles = [(low * high) ** 0.5 for low, high in zip(KIT_INDEX[1:], KIT_INDEX[2:])]
    assert loads == pytest.approx([0.003, 0.005, 0.010] + middles)
    assert loads[3] == pytest.approx(0.030209, rel=1e-4)


def test_a_fixed_load_on_an_index_point_gives_way_to_the_middle():
    loads = between.bench_loads([0.001, 0.005, 0.02])
    assert loads == pytest.approx([0.003, 0.010])
    assert between.bench_loads([0.001, 0.002, 0.005, 0.02]) == pytest.approx([0.002 ** 0.5 * 0.001 ** 0.5, 0.003, 0.010])


def test_an_index_above_the_fixed_loads_takes_its_middles():
    assert between.bench_loads([0.02, 0.08, 0.32]) == pytest.approx([0.04, 0.16])


# TABLES

def test_read_at_matches_a_hand_calculation():
    # A quarter of the way up index_1 and half of the way across the first load interval
    expected = 0.75 * (0.010 + 0.020) / 2 + 0.25 * (0.030 + 0.050) / 2
    assert between.read_at(table(), 0.15, 0.006) == pytest.approx(expected)
    assert between.read_at(table(), 0.3, 0.011) == pytest.approx(0.050)


def test_read_at_extrapolates_past_both_ends_of_the_index():
    assert between.read_at(table(), 0.1, 0.041) == pytest.approx(0.060 + 0.5 * 0.040)
    assert between.read_at(table(), 0.1, 0.0) == pytest.approx(0.010 - 0.1 * 0.010)
    assert between.read_at(table(), 0.5, 0.001) == pytest.approx(0.050)


def test_an_index_that_does_not_rise_fails():
    with pytest.raises(BetweenError, match="does not rise"):
        between.read_at(Table([0.1, 0.3], [0.011, 0.011, 0.031], table().values), 0.1, 0.02)
    with pytest.raises(BetweenError, match="cannot be interpolated"):
        between.bracket([0.1], 0.1)


def test_groups_carry_the_output_pin_capacitance_by_edge():
    groups = between.read_groups(CASES / "small.lib", "small_einv")
    assert len(groups) == 1
    assert (groups[0].related, groups[0].pin, groups[0].when) == ("A", "Z", "!TE_B")
    assert groups[0].offset == {"rise": pytest.approx(0.004), "fall": pytest.approx(0.0035)}
    assert groups[0].tables["fall_transition"].values[1][2] == pytest.approx(0.093)


def test_a_group_without_a_table_fails():
    with pytest.raises(BetweenError, match="has no fall_transition"):
        between.read_groups(CASES / "small.lib", "small_inv")


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(BetweenError, match="0 cell groups named small_nand"):
        between.read_groups(CASES / "small.lib", "small_nand")
    with pytest.raises(between.LibertyError, match="missing"):
        between.read_groups(tmp_path / "none.lib", "small_inv")


def test_read_at_is_what_opensta_reports(tmp_path):
    """OpenSTA's own delay calculation of axrail_einvn_2 at 329.4 ps and 5 fF, the Z pin's capacitance
    added to the load, against our reading of the same tables."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    library = ROOT / "views" / "lib" / "tt" / "axrail_einvn_2.lib"
    (tmp_path / "top.v").write_text("module top (a, te_b, z);\n  input a, te_b;\n  output z;\n"
                                    "  axrail_einvn_2 u (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
                                      "set_input_transition 0.3294 [all_inputs]\nset_load 0.005 [get_ports z]\n"
                                      "report_dcalc -from u/A -to u/Z -digits 6\n")
    result = subprocess.run([sta, "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    reported = {}
    for edge, block in re.findall(r"A [v^] -> Z ([v^])(.*?)(?=A [v^] -> Z|$)", result.stdout, re.S):
        values = [float(value) for value in re.findall(r"Table value = ([\d.]+)", block)]
        name = "rise" if edge == "^" else "fall"
        reported.update({f"cell_{name}": values[0], f"{name}_transition": values[1]})
    assert len(reported) == 4, result.stdout
    group = between.read_groups(library, "axrail_einvn_2")[0]
    for kind, (edge, _) in between.EDGES.items():
        assert between.read_at(group.tables[kind], 0.3294, 0.005 + group.offset[edge]) == pytest.approx(
            reported[kind], abs=2e-6), kind


# ARCS AND GROUPS

def test_each_arc_finds_its_group():
    groups = between.read_groups(CASES / "small.lib", "small_einv")
    own = characterise.Arc("Z", "A", "negative_unate", "combinational", "!TE_B", [{"TE_B": 0}])
    assert between.match([own], groups, "small.lib") == [(own, groups[0])]


def test_an_arc_without_its_group_or_a_group_without_its_arc_fails():
    groups = between.read_groups(CASES / "small.lib", "small_einv")
    other = characterise.Arc("Z", "A", "negative_unate", "combinational", "TE_B", [{"TE_B": 1}])
    with pytest.raises(BetweenError, match="0 timing groups from A to Z when TE_B"):
        between.match([other], groups, "small.lib")
    with pytest.raises(BetweenError, match="1 combinational timing groups for the cell's 0 arcs"):
        between.match([], groups, "small.lib")


# LIMIT

@pytest.mark.parametrize("simulated, table, missed", [
    (100.0, 104.99, False), (100.0, 105.01, True), (100.0, 95.01, False), (100.0, 94.99, True),
    (0.020, 0.02199, False), (0.020, 0.02201, True), (0.020, 0.01801, False), (0.020, 0.01799, True)])
def test_a_case_misses_past_five_percent_and_two_ps(simulated, table, missed):
    assert between.miss(table, simulated) is missed


# RUNS

def test_each_edge_is_a_transient_of_its_own_from_its_operating_point():
    sides = [{"B": 1}, {"B": 0}]
    runs = [(0, 0, 0, True), (0, 0, 0, False), (1, 1, 1, True)]
    deck = between.edge_deck(inverter(), CORNER, "header.spice", "cell.spice", arc(sides), runs, [0.1, 0.3],
                             [0.003, 0.005])
    netlist_part, control = deck.split(".control\n")
    assert ".include header.spice" in netlist_part and "Vp_b p_b 0 1.2" in netlist_part
    assert control.count("\ntran ") == 3 and "uic" not in control
    assert [line for line in control.splitlines() if line.startswith("alter Vp_b")] == [
        "alter Vp_b dc = 1.2", "alter Vp_b dc = 0"]
    full = 0.1 / 0.6
    assert characterise.waveform("vin", [(0, 0), (0.5, 0), (0.5 + full, 1.2)]) in control
    assert characterise.waveform("vin", [(0, 1.2), (0.5, 1.2), (0.5 + full, 0)]) in control
    assert "alter cload = 0.005p" in control and 'echo "edge 2 ' in control


def test_edges_are_read_by_run():
    runs = [(0, 0, 0, True), (0, 0, 0, False)]
    rising_out = {runs[0]: False, runs[1]: True}
    output = "\n".join([edge_line(0, before=1.2, after=0.0), edge_line(1, delay=70e-12, slew=40e-12)])
    found = between.read_edges(output, runs, rising_out, 1.2, "here")
    assert found[runs[0]] == {"delay": pytest.approx(0.050), "slew": pytest.approx(0.030)}
    assert found[runs[1]] == {"delay": pytest.approx(0.070), "slew": pytest.approx(0.040)}


@pytest.mark.parametrize("output, message", [
    (edge_line(0), "no result for runs"),
    (edge_line(0) + "\nedge 1 6e-10 failed 1 2 0 1.2", "is not a number"),
    (edge_line(0) + "\nedge 1 6e-10 7e-10 1 2 0", "cannot read"),
    (edge_line(0) + "\nedge 2 6e-10 7e-10 1 2 0 1.2", "cannot read"),
    (edge_line(0) + "\n" + edge_line(1, before=0.1), "did not swing rail to rail"),
    (edge_line(0) + "\n" + edge_line(1, after=1.1), "did not swing rail to rail"),
    (edge_line(0) + "\n" + edge_line(1, after=float("nan")), "not finite"),
    ("", "no result for runs")])
def test_a_missing_garbled_or_unsettled_run_fails(output, message):
    runs = [(0, 0, 0, True), (0, 0, 0, False)]
    rising_out = {runs[0]: True, runs[1]: True}
    with pytest.raises((BetweenError, CharacteriseError), match=message):
        between.read_edges(output, runs, rising_out, 1.2, "here")


# CASES

def found_runs(first, second):
    """Runs of two side states at one transition and load; the delays and slews of state 0, then 1."""
    return {(0, 0, 0, True): {"delay": first[0], "slew": first[1]},
            (0, 0, 0, False): {"delay": first[0], "slew": first[1]},
            (1, 0, 0, True): {"delay": second[0], "slew": second[1]},
            (1, 0, 0, False): {"delay": second[0], "slew": second[1]}}


@pytest.mark.parametrize("first, second", [((0.030, 0.020), (0.025, 0.022)), ((0.025, 0.022), (0.030, 0.020))])
def test_a_case_takes_the_slowest_side_state_in_either_order(first, second):
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    found = found_runs(first, second)
    rising_out = {run: not run[3] for run in found}
    rows = between.cases(group, arc([{"B": 1}, {"B": 0}]), found, rising_out, [0.1, 0.3], [0.003], [(0, 0)])
    by_table = {row["table"]: row for row in rows}
    assert by_table["cell_rise"]["transistors_ps"] == pytest.approx(30.0)
    assert by_table["fall_transition"]["transistors_ps"] == pytest.approx(22.0)
    # The rise table is read at the load plus the pin's rise_capacitance, the fall at its fall_capacitance
    assert by_table["cell_rise"]["liberty_ps"] == pytest.approx(between.read_at(group.tables["cell_rise"], 0.1, 0.007) * 1e3)
    assert by_table["cell_fall"]["liberty_ps"] == pytest.approx(between.read_at(group.tables["cell_fall"], 0.1, 0.0065) * 1e3)


def test_a_case_without_its_edge_fails():
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    found = found_runs((0.030, 0.020), (0.025, 0.022))
    rising_out = {run: True for run in found}
    with pytest.raises(BetweenError, match="no run gives cell_fall"):
        between.cases(group, arc(), found, rising_out, [0.1, 0.3], [0.003], [(0, 0)])



@pytest.mark.parametrize("first, second", [((0.030, 0.020), (0.025, 0.022)), ((0.025, 0.022), (0.030, 0.020))])
def test_the_first_point_takes_each_table_s_first_value_and_the_slowest_state(first, second):
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    found = found_runs(first, second)
    rising_out = {run: not run[3] for run in found}
    rows = between.first_point_cases(group, found, rising_out, [0.1, 0.3], [0.001], (0, 0))
    by_table = {row["table"]: row for row in rows}
    assert [row["case"] for row in rows] == ["first_point"] * 4
    # The table's own first value, not a reading at the load plus the pin's capacitance
    assert by_table["cell_rise"]["liberty_ps"] == pytest.approx(10.0)
    assert by_table["fall_transition"]["liberty_ps"] == pytest.approx(13.0)
    assert by_table["cell_rise"]["transistors_ps"] == pytest.approx(30.0)
    assert by_table["rise_transition"]["transistors_ps"] == pytest.approx(22.0)
    assert all(row["miss"] for row in rows)


def test_a_first_point_at_another_transition_fails():
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    found = found_runs((0.030, 0.020), (0.025, 0.022))
    rising_out = {run: not run[3] for run in found}
    with pytest.raises(BetweenError, match="starts at transition 0.1 ns, not 0.3 ns"):
        between.first_point_cases(group, found, rising_out, [0.3, 0.1], [0.001], (0, 0))


def test_index_loads_are_the_index_less_the_pin_s_own_capacitance():
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    # Rise tables less 4 fF and fall tables less 3.5 fF: 3.75 fF less on the mean; 1 fF gives no load
    assert between.index_loads(group) == pytest.approx([0.00725, 0.02725])
    assert between.index_loads(regroup(group, offset={"rise": 0.0, "fall": 0.0})) == []


def test_an_index_point_just_above_the_pin_s_capacitance_is_run_and_one_at_it_is_not():
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    offset = {"rise": 0.00375, "fall": 0.00375}
    for load, kept in ((0.0037501, [0.0000001]), (0.00375, [])):
        index = [load, 0.011, 0.031]
        tables = {kind: Table(table.index_1, index, table.values) for kind, table in group.tables.items()}
        assert between.index_loads(regroup(group, tables=tables, offset=offset))[:len(kept)] == pytest.approx(kept)
        assert len(between.index_loads(regroup(group, tables=tables, offset=offset))) == 2 + len(kept)


def test_index_loads_of_tables_of_unequal_length_fail():
    group = between.read_groups(CASES / "small.lib", "small_einv")[0]
    tables = dict(group.tables)
    tables["cell_fall"] = Table(tables["cell_fall"].index_1, [0.011, 0.031], [[0.1, 0.2], [0.3, 0.4]])
    with pytest.raises(BetweenError, match="differ in length"):
        between.index_loads(regroup(group, tables=tables))


def figure_row(case, error, missed=False):
    return {"case": case, "error_pct": error, "miss": missed}


@pytest.mark.parametrize("errors", [(-7.0, 3.0), (3.0, -7.0)])
def test_figures_count_each_kind_of_case_and_the_worst_in_either_order(errors):
    rows = [figure_row("between", errors[0], errors[0] == -7.0), figure_row("between", errors[1], errors[1] == -7.0),
            figure_row("first_point", 6.0, True), figure_row("index", 1.0), figure_row("index", 9.0, True)]
    assert between.figures(rows) == ["misses = 1", "cases = 2", "worst_pct = -7.000", "first_point_misses = 1",
                                     "index_misses = 1", "index_cases = 2"]
    # A cell without a three-state output prints no index figures
    assert between.figures(rows[:3])[-1] == "first_point_misses = 1"


@pytest.mark.parametrize("kept", [("first_point", "index"), ("between", "index"), ()])
def test_figures_without_between_or_first_point_cases_fail(kept):
    rows = [figure_row(case, 1.0) for case in kept]
    with pytest.raises(BetweenError, match="gave no case"):
        between.figures(rows)

@pytest.mark.parametrize("delays, chosen", [((0.05, 0.04, 0.03), 0), ((0.03, 0.04, 0.05), 2),
                                            ((0.04, 0.05, 0.05), 1)])
def test_the_screen_picks_the_slowest_side_state_the_first_on_a_tie(delays, chosen):
    found = {(index, 3, 3, rising): {"delay": delay, "slew": 0.0}
             for index, delay in enumerate(delays) for rising in (True, False)}
    assert between.slowest_side(found, 3, (3, 3)) == chosen


def test_a_side_state_without_its_screening_run_fails():
    found = {(0, 3, 3, True): {"delay": 0.05, "slew": 0.0}}
    with pytest.raises(BetweenError, match="side state 0 has no screening run"):
        between.slowest_side(found, 1, (3, 3))


def test_points_run_between_loads_and_between_transitions():
    index_1, index_2 = [0.02, 0.08, 0.32], [0.001, 0.004, 0.0648, 0.2]
    transitions, loads, points = between.bench_points(index_1, index_2, [0, 2])
    assert transitions == pytest.approx([0.02, 0.08, 0.32, 0.04, 0.16])
    assert loads == pytest.approx([0.003, 0.005, 0.010, 0.0648 ** 0.5 * 0.2 ** 0.5, 0.001, 0.0648])
    # Four loads at each of two grid transitions, then each middle transition at the first and middle load
    assert points == [(0, 0), (0, 1), (0, 2), (0, 3), (2, 0), (2, 1), (2, 2), (2, 3),
                      (3, 4), (3, 5), (4, 4), (4, 5)]


def test_positions_are_the_ends_and_the_middle_unless_given():
    assert between.positions_of([1, 2, 3, 4, 5, 6, 7]) == [0, 3, 6]
    assert between.positions_of([1, 2, 3, 4, 5, 6, 7], "1,2") == [1, 2]
    with pytest.raises(BetweenError, match="no position 7"):
        between.positions_of([1, 2, 3, 4, 5, 6, 7], "6,7")


# THE BENCH ON A REAL CELL

def test_the_bench_agrees_with_the_characteriser_at_a_grid_point(built, tmp_path):
    """A second simulation of the tables where they were characterised: axrail_inv_1 at tt, at the
    kit grid's middle transition and its load of 64.8 fF, both edges."""
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    circuit = netlist.read_cell(ROOT / "cells", "axrail_inv_1")
    own = characterise.derive_arcs(circuit)[0]
    library = built.path("generated/views/lib/tt/axrail_inv_1.lib")
    group = between.read_groups(library, "axrail_inv_1")[0]
    index_1 = group.tables["cell_rise"].index_1
    position = index_1.index(0.3294)
    runs = [(0, position, 0, True), (0, position, 0, False)]
    found, rising_out = between.run_arc(circuit, CORNER, header, built.extracted("axrail_inv_1").resolve(), own,
                                        runs, index_1, [0.0648], tmp_path / "run")
    rows = between.cases(group, own, found, rising_out, index_1, [0.0648], [(position, 0)])
    for row in rows:
        assert abs(row["error_pct"]) < 1.0, row


def test_the_command_fails_on_a_missing_input(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* none\n")
    common = ["axrail_inv_1", "--header", str(header), "--out", str(tmp_path)]
    assert between.main(common + ["--corner", "tt", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice: missing" in capsys.readouterr().err
    assert between.main(common + ["--corner", "nokit", "--netlist", str(header)]) == 1
    assert "no corner nokit" in capsys.readouterr().err
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "axrail.models.between",
                             "axrail_inv_1"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 1 and "no --corner" in result.stderr


def test_a_liberty_with_its_edges_swapped_fails_the_bench(built, tmp_path):
    """The tt Liberty of axrail_inv_1 with cell_rise and cell_fall swapped, a deliberate fault in a copy,
    run through the whole bench."""
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    text = built.path("generated/views/lib/tt/axrail_inv_1.lib").read_text()
    swapped = tmp_path / "axrail_inv_1.lib"
    swapped.write_text(text.replace("cell_rise (", "held_rise (").replace("cell_fall (", "cell_rise (")
                       .replace("held_rise (", "cell_fall ("))
    rows = between.bench("axrail_inv_1", CORNER, header, built.extracted("axrail_inv_1").resolve(), swapped,
                         tmp_path / "runs")
    delays = [row for row in rows if row["table"].startswith("cell_")]
    assert sum(row["miss"] for row in delays) > len(delays) / 2
