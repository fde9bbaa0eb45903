import re
import shutil
import subprocess
from pathlib import Path

import pytest

from axrail.layout import netlist
from axrail.models import liberty

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "synth"
LIBRARY = ROOT / "views" / "lib" / "axrail_tt.lib"


def cells_of(text):
    return re.findall(r"^  cell \((\w+)\) \{", text, re.M)


def dont_use_cells(text):
    names = []
    for name, body in re.findall(r"^  cell \((\w+)\) \{(.*?)^  \}", text, re.M | re.S):
        if re.search(r"^    dont_use : true;", body, re.M):
            names.append(name)
    return names


# WHOLE LIBRARY
def test_library_holds_every_cell_file():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing, run make")
    singles = sorted(path.stem for path in (ROOT / "views" / "lib" / "tt").glob("*.lib"))
    assert singles
    assert sorted(cells_of(LIBRARY.read_text())) == singles


def test_only_dual_rail_cells_are_dont_use():
    assert sorted(dont_use_cells(LIBRARY.read_text())) == ["axrail_pdbuf_2", "axrail_sdmlp_1", "axrail_sdmlps_1"]


def test_cell_groups_equal_the_single_files():
    whole = LIBRARY.read_text()
    for path in sorted((ROOT / "views" / "lib" / "tt").glob("*.lib")):
        single = path.read_text()
        group = re.search(r"^  cell \(" + path.stem + r"\) \{.*?^  \}$", single, re.M | re.S).group(0)
        group = group.replace("\n    cell_leakage_power", "\n    dont_use : true;\n    cell_leakage_power") \
            if path.stem in dont_use_cells(whole) else group
        assert group in whole, path.stem


# WRITER
def member(name, corner="tt"):
    circuit = netlist.Subcircuit(name=name, ports=["A", "Y", "VDD", "VSS"],
                                 directions={"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                                 functions={"Y": "!A"})
    data = {"corner": {"name": corner, "vdd": 1.2, "temp": 25},
            "thresholds": {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8},
            "index_1": [0.01, 0.1], "index_2": [0.001, 0.01], "leakage": [("", 1.0)],
            "capacitance": {"A": {"rise": 0.001, "fall": 0.001}}, "arcs": []}
    return circuit, data, 1.0


def test_writer_sorts_cells_in_either_order():
    first, second = member("case_b"), member("case_a")
    assert liberty.render_library("lib", [first, second], "case") == \
        liberty.render_library("lib", [second, first], "case")


def test_writer_marks_a_paired_cell_dont_use():
    paired = member("case_pair")
    paired[0].pairs = [("A", "A_N")]
    text = liberty.render_library("lib", [member("case_plain"), paired], "case")
    assert dont_use_cells(text) == ["case_pair"]


@pytest.mark.parametrize("key", ["corner", "index_2"])
def test_writer_refuses_cells_of_other_grids(key):
    other = member("case_b")
    other[1][key] = {"name": "ss", "vdd": 1.08, "temp": 125} if key == "corner" else [0.001, 0.02]
    with pytest.raises(liberty.LibertyError, match="case_b"):
        liberty.render_library("lib", [member("case_a"), other], "case")


def test_writer_refuses_no_cells():
    with pytest.raises(liberty.LibertyError):
        liberty.render_library("lib", [], "case")


# MAPPING ORDINARY LOGIC
def synthesise(tmp_path, library):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    shutil.copy(CASE / "vote.v", tmp_path)
    script = (CASE / "synth.ys").read_text().replace("LIBRARY", str(library)).replace("NETLIST", "vote_mapped.v")
    (tmp_path / "synth.ys").write_text(script)
    run = subprocess.run(["yosys", "-q", "-s", "synth.ys"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp", "TERM": "xterm"})
    return run, tmp_path / "vote_mapped.v"


def test_abc_maps_ordinary_logic(tmp_path):
    run, mapped = synthesise(tmp_path, LIBRARY)
    said = (run.stdout + run.stderr).strip().splitlines()
    assert run.returncode == 0, "\n".join(said[-8:])
    used = set(re.findall(r"^\s*(\w+) (?:\\\S+|\w+) \(", mapped.read_text(), re.M))
    assert used and all(name.startswith("axrail_") for name in used), used
    assert not used & set(dont_use_cells(LIBRARY.read_text())), used


def test_mapped_netlist_computes_the_function(tmp_path):
    run, mapped = synthesise(tmp_path, LIBRARY)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    used = sorted(set(re.findall(r"^\s*(axrail_\w+) ", mapped.read_text(), re.M)))
    models = [ROOT / "views" / "verilog" / f"{name}.v" for name in used]
    compiled = subprocess.run(["iverilog", "-o", "vote.vvp", str(CASE / "vote_tb.v"), str(mapped), *map(str, models)],
                              cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    simulated = subprocess.run(["vvp", "-n", "vote.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "vectors=8 errors=0" in simulated.stdout, simulated.stdout

