import re
from pathlib import Path

import pytest

from axrail.block import margins
from axrail.tiler import tiler

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
ROUTED = "block/results/ihp-sg13g2/axrail_block/base"
TABLE_TOLERANCE = 0.2       # ps, two steps of the table's last digit

# The hand-written reports time one edge: u_n0 on a over u_n1 on b, the bottom level, read on Ip2
# and Ip2N. Each rail reaches its reader 1 ps after its driver.
PARENT = tiler.Cell("n0", "a", {"Ip1": "tie_lo", "Ip1N": "tie_hi", "Ip2": "n1_outbar", "Ip2N": "n1_out",
                                "S": "s_a", "SN": "sn_a", "Out": "f", "Outbar": "f_n"})
CHILD = tiler.Cell("n1", "b", {"Ip1": "tie_lo", "Ip1N": "tie_hi", "Ip2": "tie_hi", "Ip2N": "tie_lo",
                               "S": "s_b", "SN": "sn_b", "Out": "n1_out", "Outbar": "n1_outbar"})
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
# The pick of each pin pair (the earlier rise of S and SN, the later of Ip2N and Ip2, and so on)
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


# TWO READERS OF ONE CHILD
# u_n0 reads u_n1 on both Ip1 and Ip2, as a node over c xor d does, so each rail has two readers
BOTH = tiler.Cell("n0", "a", {"Ip1": "n1_outbar", "Ip1N": "n1_out", "Ip2": "n1_out", "Ip2N": "n1_outbar",
                              "S": "s_a", "SN": "sn_a", "Out": "f", "Outbar": "f_n"})


def two_readers(rises, falls):
    arrivals = {"rise min u_n0/S": 900.0, "rise min u_n0/SN": 901.0, "fall max u_n0/S": 230.0,
                "fall max u_n0/SN": 229.0}
    arrivals |= {f"rise max u_n0/{pin}": value for pin, value in zip(("Ip1N", "Ip1", "Ip2", "Ip2N"), rises)}
    arrivals |= {f"fall min u_n0/{pin}": value for pin, value in zip(("Ip1N", "Ip1", "Ip2", "Ip2N"), falls)}
    return {row.kind: row for row in margins.margins("tt", [(BOTH, CHILD)], arrivals)}


def test_every_reader_pin_is_queried():
    found = {query.key: query.driver for query in margins.queries([(BOTH, CHILD)], LEVELS)}
    assert found == {f"{kind} u_n0/{pin}": driver for kind in ("rise max", "fall min")
                     for pin, driver in (("Ip1N", "u_n1/Out"), ("Ip1", "u_n1/Outbar"), ("Ip2", "u_n1/Out"),
                                         ("Ip2N", "u_n1/Outbar"))} | {
        f"{kind} u_n0/{pin}": f"u_sel_a/{pin}" for kind in ("rise min", "fall max") for pin in ("S", "SN")}


@pytest.mark.parametrize("rises, reader", [
    ((880.0, 870.0, 890.0, 860.0), "u_n0/Ip2"),
    ((890.0, 870.0, 880.0, 860.0), "u_n0/Ip1N"),
    ((860.0, 870.0, 880.0, 890.0), "u_n0/Ip2N"),
])
def test_the_latest_rise_over_the_readers(rises, reader):
    row = two_readers(rises, (300.0, 310.0, 320.0, 330.0))["rise"]
    assert (row.select, row.rail, row.margin, row.reader) == (900.0, 890.0, 10.0, reader)


@pytest.mark.parametrize("falls, reader", [
    ((320.0, 300.0, 310.0, 330.0), "u_n0/Ip1"),
    ((310.0, 320.0, 330.0, 300.0), "u_n0/Ip2N"),
])
def test_the_earliest_fall_over_the_readers(falls, reader):
    row = two_readers((880.0, 870.0, 860.0, 850.0), falls)["fall"]
    assert (row.select, row.rail, row.margin, row.reader) == (230.0, 300.0, 70.0, reader)


def test_a_rail_without_a_reader_fails():
    unread = tiler.Cell("n0", "a", dict(PARENT.pins, Ip2="tie_hi", Ip2N="tie_lo"))
    with pytest.raises(tiler.TilerError, match="u_n0 has no pin on n1_out or n1_outbar of u_n1"):
        margins.queries([(unread, CHILD)], LEVELS)
    half = tiler.Cell("n0", "a", dict(PARENT.pins, Ip2="tie_hi"))
    with pytest.raises(tiler.TilerError, match="u_n0 reads one rail of u_n1 on Ip2N and Ip2"):
        margins.judge("tt", CASES / "rise_early_forward.rpt", [(half, CHILD)], LEVELS)


# DAMAGED REPORTS
def test_missing_report_fails():
    with pytest.raises(margins.MarginError, match="absent.rpt: No such file"):
        margins.judge("tt", CASES / "absent.rpt", PAIRS, LEVELS)


def test_garbled_report_fails():
    with pytest.raises(margins.MarginError, match=r"garbled.rpt:80: cannot read"):
        margins.judge("tt", CASES / "garbled.rpt", PAIRS, LEVELS)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(query fall min u_n0/Ip2N\n).*?(?=query fall min u_n0/Ip2\n)", r"\1No paths found.\n\n",
     "query fall min u_n0/Ip2N: expected one path, found 0"),
    (r"^query fall min u_n0/Ip2N\n", "", "query fall max u_n0/SN: expected one path, found 2"),
    (r"^query fall min u_n0/Ip2N$", "query fall min u_n9/Ip2N", "unexpected query fall min u_n9/Ip2N"),
    (r"^query fall min u_n0/Ip2\n.*?(?=^end of report)", "", "no section for query fall min u_n0/Ip2"),
    (r"\^ u_n1/Out \(", "^ u_n2/Out (", "query rise max u_n0/Ip2N: the path reaches u_n0/Ip2N from u_n2/Out, "
     "not u_n1/Out"),
    (r"v u_sel_a/S \(", "v u_sel_b/S (", "query fall max u_n0/S: the path reaches u_n0/S from u_sel_b/S"),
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
    assert found["rise max u_n1/Ip1"] == ("u_gate_d/A1",)
    assert found["fall max u_n0/SN"] == ("u_gate_a/S",)
    # Every parent's S and SN, and Ip1, Ip1N, Ip2 and Ip2N of u_n0 and u_n1 and Ip2 and Ip2N of u_n3
    parents = {parent.name for parent, _ in pairs}
    assert len(found) == 2 * (2 * len(parents) + 10)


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


def committed_margins():
    """STA tt of each edge and bound in the margins table of doc/block.md."""
    lines = (ROOT / "doc" / "block.md").read_text().splitlines()
    start = lines.index("## Timing margins")
    header = next(line for line in lines[start:] if line.startswith("| edge |"))
    column = [cell.strip() for cell in header.strip("|").split("|")].index("STA tt")
    found = {}
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        parent, _, child = cells[0].split()
        found[(cells[1], parent, child)] = float(cells[column])
    return found


def test_routed_block_at_tt(tmp_path, capsys, built):
    status = margins.main(["--corner", "tt", *routed(built), "--runs", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert (tmp_path / "tt" / "margins.tcl").is_file() and (tmp_path / "tt" / "margins.rpt").is_file()

    rows = [line.split() for line in output.out.splitlines() if line.startswith("tt ")]
    found = {(row[1], row[2], row[4]): float(row[-1]) for row in rows}
    assert len(found) == len(rows)
    assert min(found.values()) >= 0
    committed = committed_margins()
    assert sorted(found) == sorted(committed)
    for key, margin in found.items():
        assert margin == pytest.approx(committed[key], abs=TABLE_TOLERANCE), key
