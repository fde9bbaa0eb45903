import shutil
from pathlib import Path

import klayout.db
import pytest

from axrail import kit_lvs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kit_lvs"
CELL = "axrail_einvn_2"


@pytest.fixture(scope="module")
def cells():
    gds, cdl = ROOT / "build" / "gds", ROOT / "views" / "cdl"
    for view in (gds / f"{kit_lvs.TAP}.gds", gds / f"{CELL}.gds", cdl / f"{kit_lvs.TAP}.cdl", cdl / f"{CELL}.cdl"):
        if not view.is_file():
            pytest.fail(f"{view} is missing, run make build")
    return gds, cdl


def stored(tmp_path, case, **replaced):
    """A copy of a stored run folder, with some of its files' text replaced."""
    run_dir = tmp_path / case
    shutil.copytree(CASES / case, run_dir)
    for suffix, text in replaced.items():
        next(run_dir.glob(f"*.{suffix}")).write_text(text)
    return run_dir


# RESULT READER
def test_reads_a_match():
    assert kit_lvs.read_result(CASES / "match") == (True, "netlists match")


def test_reads_a_mismatch():
    matched, reason = kit_lvs.read_result(CASES / "mismatch")
    assert not matched
    # Mn3 sits beside Mn0, so the schematic's combined enable NMOS is twice as wide as the drawn one
    assert reason.startswith(f"circuit {CELL}_row NoMatch; device $2 MatchWithWarning")


def test_reads_a_port_mismatch():
    # The devices and nets pair up, so only the kit's port check tells the names apart
    assert kit_lvs.read_result(CASES / "port_mismatch") == (False, "Port mismatch 'A' vs. 'B'")


def test_row_without_devices_fails():
    assert kit_lvs.read_result(CASES / "empty_row") == (False, "nothing compared, the row extracts to no devices")


def test_missing_report_fails(tmp_path):
    matched, reason = kit_lvs.read_result(tmp_path)
    assert not matched and "no .lvsdb report" in reason

    run_dir = stored(tmp_path, "match")
    next(run_dir.glob("*.log")).unlink()
    matched, reason = kit_lvs.read_result(run_dir)
    assert not matched and "no log" in reason


@pytest.mark.parametrize("garble", ["cut report", "foreign report", "no verdict", "both verdicts", "report disagrees"])
def test_garbled_report_fails(tmp_path, garble):
    report = (CASES / "match" / f"{CELL}_row.lvsdb").read_text()
    log = (CASES / "match" / f"{CELL}_row.log").read_text()
    replaced = {
        "cut report": {"lvsdb": report[:len(report) // 2]},
        "foreign report": {"lvsdb": "#%lvsdb-klayout\nnot a report\n"},
        "no verdict": {"log": log.replace(kit_lvs.MATCH_LINE, "")},
        "both verdicts": {"log": log + kit_lvs.MISMATCH_LINE + "\n"},
        "report disagrees": {"lvsdb": (CASES / "mismatch" / f"{CELL}_row.lvsdb").read_text()},
    }[garble]
    matched, reason = kit_lvs.read_result(stored(tmp_path, "match", **replaced))
    assert not matched
    assert reason


# ROW
def test_row_layout_is_flat_with_one_label_per_supply(tmp_path, cells):
    gds, _ = cells
    target = kit_lvs.build_row(gds, CELL, tmp_path / "row.gds")
    layout = klayout.db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    assert top.name == f"{CELL}_row"
    assert layout.cells() == 1
    assert top.bbox(layout.find_layer(*kit_lvs.BOUNDARY)) == klayout.db.Box(0, 0, 960 + 7200 + 960, 3780)
    labels = sorted(shape.text_string for shape in top.shapes(layout.find_layer(*kit_lvs.METAL1_TEXT)).each())
    assert labels == ["A", "TE_B", "VDD", "VSS", "Z"]


def test_row_netlist_puts_supplies_last(tmp_path, cells):
    _, cdl = cells
    text = kit_lvs.write_row_netlist(cdl, CELL, tmp_path / "row.cdl").read_text()
    assert f".SUBCKT {CELL}_row A TE_B Z VDD VSS\n" in text
    assert f"Xcell A TE_B Z VDD VSS {CELL}\n" in text
    assert text.count(f".SUBCKT {kit_lvs.TAP} ") == 1


def test_missing_view_fails(tmp_path, cells):
    gds, cdl = cells
    for views, reason in (((tmp_path / "none", cdl), "no GDS"), ((gds, tmp_path / "none"), "no CDL")):
        matched, why = kit_lvs.check(CELL, *views, tmp_path / "out")
        assert not matched and why.startswith(reason)


def test_time_out_fails(tmp_path, cells):
    assert kit_lvs.check(CELL, *cells, tmp_path / "out", timeout=1) == (False, "timed out after 1 s")


# KIT RUN
def test_rows_through_the_kit(tmp_path, cells, capsys):
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), CELL, kit_lvs.TAP])
    assert capsys.readouterr().out.splitlines() == [
        f"kit LVS {CELL}: match",
        f"kit LVS {kit_lvs.TAP}: MISMATCH (nothing compared, the row extracts to no devices)",
    ]
    assert status == 1
