import re
from pathlib import Path

import pytest

from axrail.block import margins
from axrail.tiler import tiler

CASES = Path(__file__).parent / "cases" / "margins"
ROUTED = "block/results/ihp-sg13g2/axrail_block/base"

# The hand-written reports time one edge: u_n0 on a over u_n1 on b, the bottom level
PARENT, CHILD = tiler.Cell("n0", "a", {}), tiler.Cell("n1", "b", {})
PAIRS = [(PARENT, CHILD)]
LEVELS = ["b", "a"]

# A fake sta reads none of its inputs, so any file stands for them
ANY = CASES / "garbled.v"


def judged(case):
    return {row.kind: row for row in margins.judge("tt", CASES / case, PAIRS, LEVELS)}


def damaged(tmp_path, pattern, replacement, case="rise_early_forward.rpt"):
    text = (CASES / case).read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.S | re.M)
    assert changed != text
    path = tmp_path / case
    path.write_text(changed)
    return path


def fake_sta(tmp_path, body):
    path = tmp_path / "sta"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


# RISE AND FALL BY ONE PS
# The pick of each pin pair (the earlier rise of S and SN, the later of Out and Outbar, and so on)
# is the second in the forward order and the first in the reverse one
@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("case, rail, margin, status", [
    ("rise_early", 889.0, 1.0, 0),
    ("rise_late", 891.0, -1.0, 1),
])
def test_rise_margin(capsys, order, case, rail, margin, status):
    rows = judged(f"{case}_{order}.rpt")
    assert (rows["rise"].select, rows["rise"].rail, rows["rise"].margin) == (890.0, rail, margin)
    assert (rows["fall"].select, rows["fall"].rail, rows["fall"].margin) == (230.0, 340.0, 110.0)
    assert margins.printout(list(rows.values())) == status
    output = capsys.readouterr()
    assert f"least rise margin at tt: {margin:.1f} ps, u_n0 over u_n1" in output.out
    assert ("tt rise: u_n0 over u_n1 is -1.0 ps" in output.err) == bool(status)


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("case, rail, margin, status", [
    ("fall_early", 231.0, 1.0, 0),
    ("fall_late", 229.0, -1.0, 1),
])
def test_fall_margin(capsys, order, case, rail, margin, status):
    rows = judged(f"{case}_{order}.rpt")
    assert (rows["fall"].select, rows["fall"].rail, rows["fall"].margin) == (230.0, rail, margin)
    assert (rows["rise"].select, rows["rise"].rail, rows["rise"].margin) == (890.0, 870.0, 20.0)
    assert margins.printout(list(rows.values())) == status
    output = capsys.readouterr()
    assert f"least fall margin at tt: {margin:.1f} ps, u_n0 over u_n1" in output.out
    assert ("tt fall: u_n0 over u_n1 is -1.0 ps" in output.err) == bool(status)


# LEAST MARGIN
@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_in_either_order(reverse):
    other = tiler.Cell("n2", "b", {})
    rows = [margins.Margin("tt", "rise", PARENT, CHILD, 900.0, 880.0),
            margins.Margin("tt", "rise", PARENT, other, 900.0, 870.0),
            margins.Margin("ss", "rise", PARENT, CHILD, 1500.0, 1460.0),
            margins.Margin("ss", "rise", PARENT, other, 1500.0, 1480.0),
            margins.Margin("tt", "fall", PARENT, CHILD, 230.0, 300.0),
            margins.Margin("tt", "fall", PARENT, other, 230.0, 290.0)]
    least = margins.least(rows[::-1] if reverse else rows)
    assert {key: (row.child.name, row.margin) for key, row in least.items()} == {
        ("tt", "rise"): ("n1", 20.0), ("ss", "rise"): ("n2", 20.0), ("tt", "fall"): ("n2", 60.0)}


# DAMAGED REPORTS
def test_missing_report_fails():
    with pytest.raises(margins.MarginError, match="absent.rpt: No such file"):
        margins.judge("tt", CASES / "absent.rpt", PAIRS, LEVELS)


def test_garbled_report_fails():
    with pytest.raises(margins.MarginError, match=r"garbled.rpt:80: cannot read"):
        margins.judge("tt", CASES / "garbled.rpt", PAIRS, LEVELS)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(query fall min u_n1/Out\n).*?(?=query fall min u_n1/Outbar\n)", r"\1No paths found.\n\n",
     "query fall min u_n1/Out: expected one path, found 0"),
    (r"^query fall min u_n1/Out\n", "", "query fall max u_n0/SN: expected one path, found 2"),
    (r"^query fall min u_n1/Out$", "query fall min u_n9/Out", "unexpected query fall min u_n9/Out"),
    (r"^query fall min u_n1/Outbar\n.*?(?=^end of report)", "", "no section for query fall min u_n1/Outbar"),
    (r"^end of report\n", "", "the report ends early"),
    (r"^Found 0 unannotated", "Found 3 unannotated", "3 drivers without parasitics"),
    (r"\^ u_gate_b/A1", "^ u_gate_b/S", "takes the gate pins u_gate_b/S ^, u_gate_a/A1 ^"),
    (r"\^ u_n0/S \(", "v u_n0/S (", "query rise min u_n0/S: the path does not take a rise at u_n0/S"),
    (r"\^ CLK \(in\)", "v CLK (in)", "query rise min u_n0/S: the path does not start on the rise of CLK"),
    (r"Path Type: min", "Path Type: max", "query rise min u_n0/S: the path is of type max"),
    (r" time 1ns", " time 1xs", "unknown time unit 'xs'"),
    (r"^corner tt$", "corner ss", "not a report of corner tt"),
])
def test_damaged_report_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(margins.MarginError, match=re.escape(message)):
        margins.judge("tt", damaged(tmp_path, pattern, replacement), PAIRS, LEVELS)


def test_rise_paths_take_every_gate_below():
    pairs, levels = margins.structure()
    found = {query.key: query.through for query in margins.queries(pairs, levels)}
    assert levels == ["d", "c", "b", "a"]
    assert found["rise min u_n0/S"] == ("u_gate_d/A1", "u_gate_c/A1", "u_gate_b/A1", "u_gate_a/A1")
    assert found["rise max u_n2/Outbar"] == ("u_gate_d/A1",)
    assert found["fall max u_n0/SN"] == ("u_gate_a/S",)
    parents, children = {parent.name for parent, _ in pairs}, {child.name for _, child in pairs}
    assert len(found) == 4 * (len(parents) + len(children))


# STA RUNS
def test_missing_sta_fails(tmp_path, capsys):
    assert margins.main(["--corner", "tt", "--sta", str(tmp_path / "sta"), "--runs", str(tmp_path)]) == 1
    assert "sta: not found" in capsys.readouterr().err


def routed(built):
    return ["--netlist", str(built.path(f"{ROUTED}/6_final.v")), "--spef", str(built.path(f"{ROUTED}/6_final.spef")),
            "--sdc", str(built.path(f"{ROUTED}/6_final.sdc"))]


def test_sta_error_fails(tmp_path, capsys, built):
    arguments = routed(built)
    arguments[1] = str(ANY)
    assert margins.main(["--corner", "tt", *arguments, "--runs", str(tmp_path)]) == 1
    assert "tt: sta failed (Error: " in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "tt: sta failed (killed by signal 11)"),
    ("exit 0", "margins.rpt: No such file"),
    ("exec sleep 30", "tt: sta did not finish in 1.0 s"),
])
def test_sta_crash_fails(tmp_path, capsys, body, message):
    arguments = ["--corner", "tt", "--netlist", str(ANY), "--spef", str(ANY), "--sdc", str(ANY),
                 "--sta", fake_sta(tmp_path, body), "--runs", str(tmp_path), "--timeout", "1"]
    assert margins.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_routed_block_at_tt(tmp_path, capsys, built):
    status = margins.main(["--corner", "tt", *routed(built), "--runs", str(tmp_path)])
    output = capsys.readouterr()
    assert (tmp_path / "tt" / "margins.tcl").is_file() and (tmp_path / "tt" / "margins.rpt").is_file()

    rows = [line.split() for line in output.out.splitlines() if line.startswith("tt ")]
    pairs, _ = margins.structure()
    expected = {(kind, f"u_{parent.name}", f"u_{child.name}") for parent, child in pairs for kind in ("rise", "fall")}
    assert sorted((row[1], row[2], row[4]) for row in rows) == sorted(expected)
    assert status == (1 if any(float(row[-1]) < 0 for row in rows) else 0), output.err
