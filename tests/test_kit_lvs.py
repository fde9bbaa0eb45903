import os
import shutil
from pathlib import Path

import klayout.db
import pytest

from axrail import KIT, kit_lvs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kit_lvs"
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.ref" / "sg13g2_stdcell"
INVERTER = "sg13g2_inv_1"


def lay_out_cells(folder, inverter_cdl=None):
    """GDS and CDL folders with our tap and the kit's inverter, which stands in for a drawn logic cell."""
    tap_gds = ROOT / "build" / "gds" / f"{kit_lvs.TAP}.gds"
    if not tap_gds.is_file():
        pytest.fail(f"{tap_gds} is missing, run make build")
    if not (STDCELL / "gds" / "sg13g2_stdcell.gds").is_file():
        pytest.fail(f"{STDCELL}: the kit's standard cells are missing")
    gds, cdl = folder / "gds", folder / "cdl"
    gds.mkdir(parents=True)
    cdl.mkdir()
    shutil.copy(tap_gds, gds)
    shutil.copy(ROOT / "views" / "cdl" / f"{kit_lvs.TAP}.cdl", cdl)

    library = klayout.db.Layout()
    library.read(str(STDCELL / "gds" / "sg13g2_stdcell.gds"))
    options = klayout.db.SaveLayoutOptions()
    options.select_cell(library.cell(INVERTER).cell_index())
    library.write(str(gds / f"{INVERTER}.gds"), options)

    if inverter_cdl is None:
        text = (STDCELL / "cdl" / "sg13g2_stdcell.cdl").read_text()
        start = text.index(f".SUBCKT {INVERTER} ")
        inverter_cdl = text[start:text.index(".ENDS", start) + len(".ENDS")] + "\n"
    (cdl / f"{INVERTER}.cdl").write_text(inverter_cdl)
    return gds, cdl


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return lay_out_cells(tmp_path_factory.mktemp("cells"))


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
    # MN1 sits beside MN0, so the schematic's combined NMOS is twice as wide as the drawn one
    assert reason.startswith(f"circuit {INVERTER}_row NoMatch; device $1 MatchWithWarning")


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
    report = (CASES / "match" / f"{INVERTER}_row.lvsdb").read_text()
    log = (CASES / "match" / f"{INVERTER}_row.log").read_text()
    replaced = {
        "cut report": {"lvsdb": report[:len(report) // 2]},
        "foreign report": {"lvsdb": "#%lvsdb-klayout\nnot a report\n"},
        "no verdict": {"log": log.replace(kit_lvs.MATCH_LINE, "")},
        "both verdicts": {"log": log + kit_lvs.MISMATCH_LINE + "\n"},
        "report disagrees": {"lvsdb": (CASES / "mismatch" / f"{INVERTER}_row.lvsdb").read_text()},
    }[garble]
    matched, reason = kit_lvs.read_result(stored(tmp_path, "match", **replaced))
    assert not matched
    assert reason


# ROW
def test_row_layout_is_flat_with_one_label_per_supply(tmp_path, cells):
    gds, _ = cells
    target = kit_lvs.build_row(gds, INVERTER, tmp_path / "row.gds")
    layout = klayout.db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    assert top.name == f"{INVERTER}_row"
    assert layout.cells() == 1
    assert top.bbox(layout.find_layer(*kit_lvs.BOUNDARY)) == klayout.db.Box(0, 0, 960 + 1440 + 960, 3780)
    labels = sorted(shape.text_string for shape in top.shapes(layout.find_layer(*kit_lvs.METAL1_TEXT)).each())
    assert labels == ["A", "VDD", "VSS", "Y"]


def test_row_netlist_puts_supplies_last(tmp_path, cells):
    _, cdl = cells
    text = kit_lvs.write_row_netlist(cdl, INVERTER, tmp_path / "row.cdl").read_text()
    assert f".SUBCKT {INVERTER}_row Y A VDD VSS\n" in text
    assert f"Xcell Y A VDD VSS {INVERTER}\n" in text
    assert text.count(f".SUBCKT {kit_lvs.TAP} ") == 1


def test_missing_view_fails(tmp_path, cells):
    gds, cdl = cells
    for views, reason in (((tmp_path / "none", cdl), "no GDS"), ((gds, tmp_path / "none"), "no CDL")):
        matched, why = kit_lvs.check(INVERTER, *views, tmp_path / "out")
        assert not matched and why.startswith(reason)


def test_time_out_fails(tmp_path, cells):
    assert kit_lvs.check(INVERTER, *cells, tmp_path / "out", timeout=1) == (False, "timed out after 1 s")


# KIT RUN
def test_rows_through_the_kit(tmp_path, cells, capsys):
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), INVERTER, kit_lvs.TAP])
    assert capsys.readouterr().out.splitlines() == [
        f"kit LVS {INVERTER}: match",
        f"kit LVS {kit_lvs.TAP}: MISMATCH (nothing compared, the row extracts to no devices)",
    ]
    assert status == 1
