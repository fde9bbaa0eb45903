import os
import shutil
import subprocess
from pathlib import Path

import pytest

PLATFORM = Path(__file__).resolve().parents[1] / "block" / "platform"
CASES = Path(__file__).resolve().parent / "cases" / "tap_policy"
TIMEOUT = 120  # seconds for one OpenROAD run


def run(case, tmp_path, **environment):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    command = ["openroad", "-no_splash", "-exit", "-no_init", "-threads", "1", str(CASES / f"{case}.tcl")]
    result = subprocess.run(command, cwd=tmp_path, env={**os.environ, **environment}, capture_output=True,
                            text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout + result.stderr


# POLICY HOLDS
@pytest.mark.parametrize("case, rows", [
    ("good_row", 1),  # taps exactly 36.0 um apart
    ("unsorted_good_row", 1),
    ("two_good_rows", 2),
])
def test_tapped_rows_pass(tmp_path, case, rows):
    status, output = run(case, tmp_path)
    assert status == 0, output
    assert f"Tap policy holds in {rows} rows" in output
    assert "ERROR" not in output


# POLICY BROKEN
@pytest.mark.parametrize("case, message", [
    ("no_right_tap", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("no_left_tap", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("right_tap_short", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("left_tap_late", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("no_tap", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("untapped_first_row", "[ERROR FLW-0901] ROW_0 has no tap at one of its ends"),
    ("untapped_second_row", "[ERROR FLW-0901] ROW_1 has no tap at one of its ends"),
    ("taps_36_001", "[ERROR FLW-0902] ROW_0 has taps 36.001 um apart"),
    ("taps_36_5", "[ERROR FLW-0902] ROW_0 has taps 36.5 um apart"),
    ("unsorted_taps_36_5", "[ERROR FLW-0902] ROW_0 has taps 36.5 um apart"),
    ("wide_first_row", "[ERROR FLW-0902] ROW_0 has taps 36.5 um apart"),
    ("wide_second_row", "[ERROR FLW-0902] ROW_1 has taps 36.5 um apart"),
])
def test_broken_policy_stops_the_run(tmp_path, case, message):
    status, output = run(case, tmp_path)
    assert status != 0
    assert message in output
    assert "Tap policy holds" not in output


# MISSING INPUT
def test_missing_block_fails(tmp_path):
    status, output = run("no_block", tmp_path)
    assert status != 0
    assert "Tap policy holds" not in output


def test_block_without_rows_fails(tmp_path):
    status, output = run("no_rows", tmp_path)
    assert status != 0
    assert "FLW-0903" in output


# PLATFORM SCRIPT
def platform_copy(tmp_path, files):
    folder = tmp_path / "platform"
    folder.mkdir()
    for name in files:
        shutil.copy(PLATFORM / name, folder)
    return folder / "tapcell.tcl"


def test_platform_script_taps_and_checks(tmp_path):
    script = platform_copy(tmp_path, ["tapcell.tcl", "tap_policy.tcl", "stripe_keepout.tcl", "tiled_place.tcl"])
    status, output = run("platform_tapcell", tmp_path, TAPCELL_TCL=str(script))
    assert status == 0, output
    assert "Inserted 6 endcaps" in output
    assert "Tap policy holds in 3 rows" in output
    # pdn.tcl's stripes, 2.2 um wide from 13.6 um into the core and 75.6 um apart, 0.21 um either
    # side, out to whole sites: 33.76 -/+ 1.31 um gives 32.16 to 35.52 um, and 109.36 gives 108.00 to 110.88
    assert "stripe keep-out 32.16 to 35.52 um" in output
    assert "stripe keep-out 108.0 to 110.88 um" in output


def test_platform_script_without_its_tiled_placement_fails(tmp_path):
    script = platform_copy(tmp_path, ["tapcell.tcl", "tap_policy.tcl", "stripe_keepout.tcl"])
    status, output = run("platform_tapcell", tmp_path, TAPCELL_TCL=str(script))
    assert status != 0
    assert "tiled_place.tcl" in output


def test_platform_script_without_its_keepout_fails(tmp_path):
    script = platform_copy(tmp_path, ["tapcell.tcl", "tap_policy.tcl"])
    status, output = run("platform_tapcell", tmp_path, TAPCELL_TCL=str(script))
    assert status != 0
    assert "stripe_keepout.tcl" in output


# STRIPE KEEP-OUT
def test_keepout_fills_round_a_tap(tmp_path):
    # 32.16 to 33.12 um takes one fill_2, the tap stays, 34.08 to 35.52 um a fill_2 and a fill_1,
    # and 108.00 to 110.88 um three fill_2
    status, output = run("stripe_round_tap", tmp_path)
    assert status == 0, output
    assert "stripe keep-out: 6 fill cells" in output
    placed = sorted(line.split()[1:] for line in output.splitlines() if line.startswith("placed "))
    assert ["axrail_tap", "33.12", "34.08"] in placed
    assert ["axrail_fill_2", "32.16", "33.12"] in placed
    assert ["axrail_fill_1", "35.04", "35.52"] in placed
    assert sum(1 for item in placed if item[0] == "axrail_fill_2") == 5


def test_keepout_without_a_stripe_in_the_core_stops(tmp_path):
    status, output = run("stripe_outside", tmp_path)
    assert status != 0
    assert "no stripe falls in the core" in output


def test_platform_script_without_its_check_fails(tmp_path):
    script = platform_copy(tmp_path, ["tapcell.tcl"])
    status, output = run("platform_tapcell", tmp_path, TAPCELL_TCL=str(script))
    assert status != 0
    assert "tap_policy.tcl" in output
    assert "Tap policy holds" not in output


# TILED PLACEMENT
def placed(output):
    return {line.split()[1]: tuple(line.split()[2:]) for line in output.splitlines() if line.startswith("placed ")}


def test_tiled_rows_go_round_a_tap(tmp_path):
    # The middle is 70.56 um, where the tap stands in row 1, so the column starts one site left
    status, output = run("tiled_rows", tmp_path, TILED_ROWS="{c0} {c1}", TILED_TOP_ROW="2")
    assert status == 0, output
    assert "tiled placement: 2 cells in 2 rows from x = 70.08 um" in output
    assert placed(output)["c0"] == ("70.08", "30.24", "R0")
    assert placed(output)["c1"] == ("70.08", "26.46", "MX")


def test_a_narrower_row_is_centred_on_the_axis(tmp_path):
    # c0 and c0b are 1.92 um wide and c1 0.48 um, so c1 starts 0.72 um in, cut to a whole site. From
    # the middle or one site left c1 would stand on the tap, so the column starts one site right.
    status, output = run("tiled_rows", tmp_path, TILED_ROWS="{c0 c0b} {c1}", TILED_TOP_ROW="2")
    assert status == 0, output
    found = placed(output)
    assert found["c0"][0] == "71.04" and found["c0b"][0] == "72.0" and found["c1"][0] == "71.52"


@pytest.mark.parametrize("rows, top, environment, message", [
    ("{c0} {nosuch}", "2", {}, "no instance nosuch"),
    ("{c0} {c1} {c0b} {c0}", "2", {}, "are not all in the core"),
    ("{c0}", "3", {}, "are not all in the core"),
    ("{c0} {c1} {c0b}", "2", {"FULL_ROW": "1"}, "no column is clear"),
])
def test_tiled_placement_that_cannot_be_made_stops(tmp_path, rows, top, environment, message):
    status, output = run("tiled_rows", tmp_path, TILED_ROWS=rows, TILED_TOP_ROW=top, **environment)
    assert status != 0
    assert message in output
    assert " cells in " not in output
