import shutil
from types import SimpleNamespace

import pytest

from axrail.models import characterise, liberty

CELL = "axrail_inv_1"


def test_every_corner_gives_a_file_and_the_library(tmp_path, built):
    for corner in characterise.corners():
        (tmp_path / "char" / corner.name).mkdir(parents=True)
        shutil.copy(built.path(f"char/{corner.name}/{CELL}.json"), tmp_path / "char" / corner.name)
    assert liberty.main([str(tmp_path / "out"), CELL, "--char", str(tmp_path / "char")]) == 0
    for corner in characterise.corners():
        assert (tmp_path / "out" / corner.name / f"{CELL}.lib").is_file()
        assert (tmp_path / "out" / f"axrail_{corner.name}.lib").is_file()


def test_a_corner_missing_fails_and_writes_no_library(tmp_path, built, capsys):
    # Only the first corner characterised: the second must not pass unseen
    first, second = characterise.corners()[:2]
    (tmp_path / "char" / first.name).mkdir(parents=True)
    shutil.copy(built.path(f"char/{first.name}/{CELL}.json"), tmp_path / "char" / first.name)
    assert liberty.main([str(tmp_path / "out"), CELL, "--char", str(tmp_path / "char")]) == 1
    assert f"no characterisation at {second.name}" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("axrail_*.lib"))


@pytest.mark.parametrize("rise, fall", [(0.004, 0.002), (0.002, 0.004)])
def test_a_pin_capacitance_is_its_larger_edge(rise, fall):
    circuit = SimpleNamespace(name="cell", ports=["A", "Y", "VDD", "VSS"], functions={"Y": "!A"}, three_state={},
                              directions={"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    data = {"leakage": [("", 1.0)], "capacitance": {"A": {"rise": rise, "fall": fall}},
            "index_1": [0.1, 0.5], "index_2": [0.01, 0.05], "arcs": []}
    lines = liberty.cell_group(circuit, data, 1.0)
    assert "      capacitance : 0.004;" in lines
    assert "      max_capacitance : 0.05;" in lines


def test_a_three_state_output_s_tables_carry_their_own_load_index():
    circuit = SimpleNamespace(name="cell", ports=["A", "E", "Z", "VDD", "VSS"], functions={"Z": "!A"},
                              three_state={"Z": "!E"},
                              directions={"A": "INPUT", "E": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    index = characterise.own_index({"cell_rise": [[0.1, 0.2]], "fall_transition": [[0.1, 0.2]]}, [0.01, 0.05],
                                   {"rise": 0.003, "fall": 0.004})
    # Rise tables add the rise_capacitance, fall tables the fall_capacitance
    assert index == {"cell_rise": [pytest.approx(0.013), pytest.approx(0.053)],
                     "fall_transition": [pytest.approx(0.014), pytest.approx(0.054)]}
    arc = {"pin": "Z", "related": "A", "sense": "negative_unate", "kind": "combinational", "when": "!E",
           "tables": {"cell_rise": [[0.1, 0.2]], "cell_fall": [[0.3, 0.4]]}, "energy": {},
           "index_2": {"cell_rise": index["cell_rise"]}}
    data = {"leakage": [("", 1.0)], "capacitance": {"Z": {"rise": 0.003, "fall": 0.004}},
            "index_1": [0.1], "index_2": [0.01, 0.05], "arcs": [arc]}
    text = "\n".join(liberty.cell_group(circuit, data, 1.0))
    rise, fall = text.split("cell_rise (")[1], text.split("cell_fall (")[1]
    assert 'index_2 ("0.013, 0.053")' in rise.split("}")[0]
    # A table without an index of its own takes the grid's
    assert 'index_2 ("0.01, 0.05")' in fall.split("}")[0]
