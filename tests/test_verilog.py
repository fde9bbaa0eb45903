import re
import shutil
import subprocess
from pathlib import Path

import pytest

from axrail.models import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
LIB = ROOT / "views" / "lib" / "tt"
CELLS = ["axrail_mux2_1", "axrail_einvn_2", "axrail_sdmlp_1"]
PATH = re.compile(r"^\s*(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([^)]*)\);$", re.M)


def write(out, *cells, lib=LIB, netlists=ROOT / "cells"):
    return verilog.main([str(out), *cells, "--lib", str(lib), "--cells", str(netlists)])


def liberty_delays(path):
    """(condition, related, pin) -> (cell_rise, cell_fall) at the fixed point, read apart from axrail.models.verilog."""
    text = path.read_text()
    i, j = verilog.POINT
    delays = {}
    for start in [match.start() for match in re.finditer(r"timing \(\) \{", text)]:
        pin = re.findall(r"pin \((\w+)\)", text[:start])[-1]
        group = re.split(r"timing \(\) \{|internal_power", text[start + 1:])[0]
        related = re.search(r'related_pin : "(\w+)"', group).group(1)
        kind = re.search(r"timing_type : (\w+);", group).group(1)
        when = re.search(r'when : "([^"]*)"', group)
        condition = when.group(1).replace("!", "~").replace("&", " & ") if when else ""
        values = {}
        for name in ("cell_rise", "cell_fall"):
            table = re.search(name + r" \(\w+\) \{.*?values \((.*?)\);", group, re.S).group(1)
            rows = re.findall(r'"([^"]*)"', table)
            values[name] = float(rows[i].split(",")[j])
        delays[(condition, related, pin, kind)] = (values["cell_rise"], values["cell_fall"])
    return delays


def verilog_delays(path):
    return {(condition, related, pin): tuple(float(value) for value in numbers.split(","))
            for condition, related, pin, numbers in PATH.findall(path.read_text())}


def simulate(tmp_path, cell, bench):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    assert write(tmp_path, cell) == 0
    (tmp_path / "bench.v").write_text("`timescale 1ns / 1ps\nmodule bench;\n" + bench + "endmodule\n")
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / f"{cell}.v"), str(tmp_path / "bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


@pytest.mark.parametrize("cell", CELLS)
def test_delays_are_the_table_values(tmp_path, cell):
    assert write(tmp_path, cell) == 0
    expected = liberty_delays(LIB / f"{cell}.lib")
    written = verilog_delays(tmp_path / f"{cell}.v")
    paths = {key[:3] for key in expected if key[3] != "three_state_disable"}
    assert expected and sorted(written) == sorted(paths)
    for (condition, related, pin, kind), (rise, fall) in expected.items():
        key = (condition, related, pin)
        if kind == "three_state_disable":
            # 0z is a low output let go (cell_rise), 1z a high one (cell_fall)
            assert (written[key][2], written[key][4]) == (rise, fall), key
            continue
        assert written[key][:2] == (rise, fall), key
        if len(written[key]) == 6:
            assert (written[key][3], written[key][5]) == (rise, fall), key


def test_when_gives_a_conditional_path(tmp_path):
    assert write(tmp_path, "axrail_mux2_1") == 0
    text = (tmp_path / "axrail_mux2_1.v").read_text()
    assert re.search(r"^    if \(~S\) \(A0 => X\) = ", text, re.M)
    assert re.search(r"^    if \(A0 & ~A1\) \(S => X\) = ", text, re.M)


def test_same_inputs_give_equal_files(tmp_path):
    assert write(tmp_path / "first", *CELLS) == 0
    assert write(tmp_path / "second", *CELLS) == 0
    for cell in CELLS:
        assert (tmp_path / "first" / f"{cell}.v").read_bytes() == (tmp_path / "second" / f"{cell}.v").read_bytes()


@pytest.mark.parametrize("cell, lib, netlists, message", [
    ("axrail_mux2_1", None, ROOT / "cells", "empty/axrail_mux2_1.lib: missing"),
    ("case_nand2", CASES / "short_row", CASES / "cells",
     "short_row/case_nand2.lib: pin Y timing from A when B cell_fall has 3 rows"),
    ("case_nand2", CASES / "no_arc", CASES / "cells",
     "no_arc/case_nand2.lib: pin Y has no combinational timing group from B when A"),
])
def test_unreadable_liberty_leaves_no_file(tmp_path, capsys, cell, lib, netlists, message):
    if lib is None:
        lib = tmp_path / "empty"
        lib.mkdir()
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{cell}.v").write_text("stale\n")
    assert write(out, cell, lib=lib, netlists=netlists) == 1
    assert message in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_every_cell_compiles(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed")
    assert write(tmp_path, *CELLS) == 0
    for cell in CELLS:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / f"{cell}.vvp"),
                                 str(tmp_path / f"{cell}.v")], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


def test_mux_selects_a1_when_s_is_high(tmp_path):
    bench = ("  reg A0 = 0, A1 = 1, S = 1; wire X; axrail_mux2_1 dut (.A0(A0), .A1(A1), .S(S), .X(X));\n"
             "  initial begin #5 $display(\"%b\", X); {A0, A1} = 2'b10; #5 $display(\"%b\", X); end\n")
    assert simulate(tmp_path, "axrail_mux2_1", bench) == ["1", "0"]


def test_disabled_output_floats(tmp_path):
    bench = ("  reg A = 1, TE_B = 1; wire Z; axrail_einvn_2 dut (.A(A), .TE_B(TE_B), .Z(Z));\n"
             "  initial begin #5 $display(\"%b\", Z); TE_B = 0; #5 $display(\"%b\", Z); end\n")
    assert simulate(tmp_path, "axrail_einvn_2", bench) == ["z", "0"]


# LOAD INDEX
# A 5 by 6 grid, so that POINT lies on it; Z's rise_capacitance is 3 fF and its fall_capacitance 4 fF
SLEWS = [0.1, 0.2, 0.3, 0.4, 0.5]
LOADS = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032]


def shifted(offset, last=0.0):
    """The template's load index plus offset, its last point moved by last more, as Liberty text."""
    values = [load + offset for load in LOADS]
    values[-1] += last
    return ", ".join(f"{value:.9g}" for value in values)


def three_state_liberty(path, rise_index, fall_index, three_state=True):
    """A one-cell Liberty whose Z has the given load indexes on its rise and fall tables."""
    slews = ", ".join(f"{value:g}" for value in SLEWS)
    tables = ""
    for name, index in (("cell_rise", rise_index), ("cell_fall", fall_index)):
        count = len(index.split(","))
        values = ", ".join(['"' + ", ".join("1" for _ in range(count)) + '"'] * len(SLEWS))
        tables += (f'        {name} (t) {{\n          index_1 ("{slews}");\n          index_2 ("{index}");\n'
                   f'          values ({values});\n        }}\n')
    path.write_text(
        f'library (l) {{\n  lu_table_template (t) {{\n    index_1 ("{slews}");\n    index_2 ("{shifted(0)}");\n  }}\n'
        '  cell (c) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n    }\n'
        '    pin (Z) {\n      direction : output;\n      function : "!A";\n'
        + ('      three_state : "E";\n' if three_state else "") +
        '      capacitance : 0.004;\n      rise_capacitance : 0.003;\n      fall_capacitance : 0.004;\n'
        '      timing () {\n        related_pin : "A";\n        timing_type : combinational;\n'
        + tables + '      }\n    }\n  }\n}\n')
    return path


def test_a_three_state_output_s_index_counts_its_own_capacitance_by_edge(tmp_path):
    cell = verilog.read_liberty(three_state_liberty(tmp_path / "c.lib", shifted(0.003), shifted(0.004)), "c")
    assert (cell.index_1, cell.index_2) == (SLEWS, LOADS)
    assert cell.timings[0].tables["cell_fall"].index_2 == pytest.approx([load + 0.004 for load in LOADS])


@pytest.mark.parametrize("rise, fall, three_state, message", [
    # The fall table given the rise table's capacitance, and the other way round
    (shifted(0.003), shifted(0.003), True, "cell_fall has another index_2 than the template's plus the pin's own "
                                           "capacitance, 4 fF"),
    (shifted(0.004), shifted(0.004), True, "cell_rise has another index_2 than the template's plus the pin's own "
                                           "capacitance, 3 fF"),
    # Just past the rounding of a printed number, either way
    (shifted(0.003, 1.1e-6), shifted(0.004), True, "cell_rise has another index_2"),
    (shifted(0.003, -1.1e-6), shifted(0.004), True, "cell_rise has another index_2"),
    # An output that does not float takes the template's index as it is
    (shifted(0.003), shifted(0.004), False, "cell_rise has another index_2 than the template's"),
    (shifted(0.003) + ", 0.1", shifted(0.004), True, "cell_rise has another index_2"),
])
def test_a_table_off_the_template_s_index_fails(tmp_path, rise, fall, three_state, message):
    path = three_state_liberty(tmp_path / "c.lib", rise, fall, three_state)
    with pytest.raises(verilog.LibertyError, match=re.escape(message)):
        verilog.read_liberty(path, "c")


@pytest.mark.parametrize("last", [0.9e-6, -0.9e-6])
def test_a_table_just_inside_the_rounding_reads(tmp_path, last):
    path = three_state_liberty(tmp_path / "c.lib", shifted(0.003, last), shifted(0.004))
    assert verilog.read_liberty(path, "c").timings[0].tables["cell_rise"].index_2[-1] == pytest.approx(0.035 + last)


def test_an_ordinary_output_reads_on_the_template_s_index(tmp_path):
    path = three_state_liberty(tmp_path / "c.lib", shifted(0), shifted(0), three_state=False)
    assert verilog.read_liberty(path, "c").index_2 == LOADS


def test_a_liberty_without_one_template_fails(tmp_path):
    path = three_state_liberty(tmp_path / "c.lib", shifted(0.003), shifted(0.004))
    path.write_text(path.read_text().replace("lu_table_template (t)", "other_group (t)"))
    with pytest.raises(verilog.LibertyError, match="0 table templates, expected one"):
        verilog.read_liberty(path, "c")
