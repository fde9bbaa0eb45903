import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "review" / "select_symmetry.sp"
FIGURES = ("sdmlp_s_less_sn_data_low_fj", "sdmlp_s_less_sn_data_high_fj", "sdmlps_s_less_sn_data_low_fj",
           "sdmlps_s_less_sn_data_high_fj", "sdmlp_cycle_fj", "sdmlps_cycle_fj")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    init = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        pytest.fail(f"{init}: the kit's .spiceinit is missing")
    # The deck includes the cells from ../../cells, as make review runs it from build/review/NAME
    run = ROOT / "build" / "review" / "select_symmetry_test"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(init, run)
    output = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"}).stdout
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert set(FIGURES) <= set(found), output[-2000:]
    return found


def test_s_and_sn_evaluations_of_the_symmetric_cell_cost_the_same(figures):
    for data in ("low", "high"):
        assert abs(figures[f"sdmlps_s_less_sn_data_{data}_fj"]) < 0.2


def test_the_reference_cell_pays_for_its_select(figures):
    # p sits between the S and SN devices of the series stack, so it follows x down only in an S
    # evaluation and must be charged again in the next pre-discharge, about 1 fJ
    for data in ("low", "high"):
        assert figures[f"sdmlp_s_less_sn_data_{data}_fj"] > 0.5


def test_the_symmetric_cell_costs_no_more_than_a_few_percent_more(figures):
    assert figures["sdmlp_cycle_fj"] < figures["sdmlps_cycle_fj"] < 1.05 * figures["sdmlp_cycle_fj"]
