import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from axrail.block import block_counts
from axrail.models import verilog

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow_synth"
LIBRARY = ROOT / "views" / "lib" / "axrail_tt.lib"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RUN = ROOT / "build" / "flow_synth"
NETLIST = RUN / "results" / "ihp-sg13g2" / "multiplier" / "base" / "1_2_yosys.v"
LEAST_CELLS = 500


def usable_cells(path):
    return {cell.name for library in verilog.parse(path).groups if library.kind == "library"
            for cell in library.groups if cell.kind == "cell" and cell.attributes.get("dont_use") != "true"}


def mapping_faults(counts, usable, least=LEAST_CELLS):
    faults = []
    total = sum(counts.values())
    if total < least:
        faults.append(f"{total} cells, fewer than {least}")
    foreign = sorted(set(counts) - usable)
    if foreign:
        faults.append("cells outside the usable library: " + ", ".join(foreign))
    return faults


def flow_environment():
    # The nested makes must not inherit a parent make's flags or jobserver when pytest runs under make test
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    return environment


@pytest.fixture(scope="module")
def flow_run():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").is_file():
        pytest.fail(f"{FLOW_HOME}/Makefile is missing")

    # PLATFORM COPY
    shutil.rmtree(RUN, ignore_errors=True)
    copied = subprocess.run(["make", "-s", "platform", f"PLATFORM_COPY={RUN / 'platform'}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=flow_environment())
    if copied.returncode != 0:
        pytest.fail("make platform failed:\n" + (copied.stdout + copied.stderr)[-2000:])

    # SYNTHESIS STEP
    command = ["make", "--no-print-directory", "-C", str(RUN), "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={CASE / 'config.mk'}", f"WORK_HOME={RUN}", f"PLATFORM_DIR={RUN / 'platform'}",
               f"NUM_CORES={len(os.sched_getaffinity(0))}", "synth"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=300, env=flow_environment())
    except subprocess.TimeoutExpired:
        pytest.fail("the flow's synthesis step timed out after 300 s")
    (RUN / "flow.log").write_text(run.stdout + run.stderr)
    return run


def test_flow_synthesis_maps_the_multiplier(flow_run):
    if flow_run.returncode != 0:
        said = (flow_run.stdout + flow_run.stderr).splitlines()
        causes = [line for line in said if re.search(r"Assertion|ERROR|Error", line)]
        pytest.fail("the flow's synthesis step failed:\n" + "\n".join(causes or said[-20:]))
    try:
        counts = block_counts.netlist_counts(NETLIST)
    except block_counts.CountError as error:
        pytest.fail(str(error))
    usable = usable_cells(LIBRARY)
    assert usable, f"{LIBRARY} has no usable cell"
    assert mapping_faults(counts, usable) == [], dict(counts)


def test_flow_netlist_multiplies(flow_run, tmp_path):
    assert flow_run.returncode == 0, "the flow's synthesis step failed, see build/flow_synth/flow.log"
    used = sorted(block_counts.netlist_counts(NETLIST))
    models = [str(ROOT / "views" / "verilog" / f"{name}.v") for name in used]
    compiled = subprocess.run(["iverilog", "-o", "multiplier.vvp", str(CASE / "multiplier_tb.v"), str(NETLIST),
                               *models], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    simulated = subprocess.run(["vvp", "-n", "multiplier.vvp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=120)
    assert "vectors=65536 errors=0" in simulated.stdout, simulated.stdout


# JUDGING THE NETLIST
USABLE = {"axrail_inv_1", "axrail_nand2_1"}


@pytest.mark.parametrize("total, faults", [(LEAST_CELLS, 0), (LEAST_CELLS - 1, 1)])
def test_cell_count_at_and_below_the_least(total, faults):
    counts = Counter({"axrail_inv_1": 1, "axrail_nand2_1": total - 1})
    assert len(mapping_faults(counts, USABLE)) == faults


@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "axrail_sdmlp_1"])
def test_cell_outside_the_usable_library_fails(cell):
    counts = Counter({"axrail_nand2_1": LEAST_CELLS, cell: 1})
    assert mapping_faults(counts, USABLE) == [f"cells outside the usable library: {cell}"]


def test_dont_use_cells_are_not_usable(tmp_path):
    library = tmp_path / "case.lib"
    library.write_text("library (case) {\n  cell (case_plain) {\n    area : 1;\n  }\n"
                       "  cell (case_pair) {\n    dont_use : true;\n    area : 1;\n  }\n}\n")
    assert usable_cells(library) == {"case_plain"}
