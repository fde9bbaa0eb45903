from pathlib import Path

import pytest

from axrail.studies import neighbours


def test_interpolation_between_and_at_points():
    rows = [[1.0, 2.0], [3.0, 4.0]]
    assert neighbours.interpolate([0, 1], [0, 10], rows, 0, 0) == 1.0
    assert neighbours.interpolate([0, 1], [0, 10], rows, 1, 10) == 4.0
    assert neighbours.interpolate([0, 1], [0, 10], rows, 0.5, 5) == pytest.approx(2.5)
    # Along index_1 the value moves by 2, along index_2 by 1, so swapped axes are caught
    assert neighbours.interpolate([0, 1], [0, 10], rows, 1, 0) == 3.0


def test_point_outside_the_table_fails():
    with pytest.raises(neighbours.NeighbourError, match="outside"):
        neighbours.interpolate([0, 1], [0, 10], [[1, 2], [3, 4]], 1.01, 5)


def test_summary_takes_the_slowest_combinational_arc():
    result = {"cell": "c", "capacitance": {"A": {"rise": 0.002, "fall": 0.003}},
              "leakage": [["!A", 10.0], ["A", 30.0]],
              "arcs": [{"kind": "combinational", "tables": {"cell_rise": [[0.2]], "cell_fall": [[0.3]]},
                        "energy": {"rise": 0.01, "fall": 0.02}},
                       {"kind": "three_state_disable", "tables": {"cell_rise": [[0.9]]}, "energy": {}}]}
    figures = neighbours.summary(result)
    assert figures["delay_ps"] == pytest.approx(300)
    assert figures["input_ff"] == pytest.approx(3)
    assert figures["leakage_pw"] == pytest.approx(20)
    assert figures["energy_fj"] == pytest.approx(15)


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_takes_the_slowest_point_and_the_larger_capacitance_in_either_order(reverse):
    # The slowest point is neither the first of its table nor of its arc's first table
    arcs = [{"kind": "combinational", "tables": {"cell_rise": [[0.2, 0.5]], "cell_fall": [[0.3, 0.1]]},
             "energy": {"rise": 0.01}},
            {"kind": "combinational", "tables": {"cell_rise": [[0.4, 0.1]], "cell_fall": [[0.2, 0.2]]},
             "energy": {"fall": 0.03}}]
    capacitance = {"rise": 0.004, "fall": 0.001}
    if reverse:
        arcs.reverse()
        capacitance = {"fall": 0.001, "rise": 0.004}
    figures = neighbours.summary({"cell": "c", "capacitance": {"A": capacitance}, "leakage": [["", 10.0]],
                                  "arcs": arcs})
    assert figures["delay_ps"] == pytest.approx(500)
    assert figures["input_ff"] == pytest.approx(4)


def test_summary_without_an_arc_fails():
    with pytest.raises(neighbours.NeighbourError, match="missing"):
        neighbours.summary({"cell": "c", "capacitance": {"A": {"rise": 1, "fall": 1}}, "leakage": [["", 1]],
                            "arcs": []})


# KIT LIBERTY DELAY

LIBERTY = Path(__file__).parent / "cases" / "neighbours" / "small.lib"


def test_a_plain_output_is_read_at_our_load():
    # With its pin capacitance added the rise would read 800 ps
    assert neighbours.liberty_delay(LIBERTY, "plain", 0.3, 0.051) == pytest.approx(600)


@pytest.mark.parametrize("cell", ["rise_slower", "fall_slower"])
def test_a_three_state_output_is_read_at_our_load_plus_its_pin(cell):
    # Without the pin's capacitance rise_slower would read 500 ps and fall_slower 300 ps
    assert neighbours.liberty_delay(LIBERTY, cell, 0.3, 0.051) == pytest.approx(600)


@pytest.mark.parametrize("cell, message", [
    ("no_fall_capacitance", "without a fall_capacitance"),
    ("bad_value", "cannot be read"),
    ("absent", "no cell absent"),
])
def test_a_broken_kit_cell_fails(cell, message):
    with pytest.raises(neighbours.NeighbourError, match=message):
        neighbours.liberty_delay(LIBERTY, cell, 0.3, 0.051)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(neighbours.NeighbourError, match="No such file"):
        neighbours.liberty_delay(tmp_path / "none.lib", "plain", 0.3, 0.051)
