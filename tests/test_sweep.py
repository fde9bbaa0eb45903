import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from axrail import ROOT
from axrail.layout import netlist, views
from axrail.models import characterise, dynamic
from axrail.models.characterise import CharacteriseError
from axrail.studies import sweep

PRESENT = sweep.Sizes(0.50, 0.50, (0.84, 0.50))
OTHER = sweep.Sizes(0.30, 0.30, (0.50, 0.30))
THIRD = sweep.Sizes(0.40, 0.30, (0.50, 0.30))


def figures(sizes=OTHER, energy=30.0, rise=200.0, fall=300.0, hold=None):
    return sweep.Figures("axrail_sdmlp_1", sizes, 8.16, energy, 1.0, rise, fall, hold)


REFERENCE = figures(PRESENT, energy=34.0)
HELD = figures(PRESENT, energy=34.0, hold=500.0)


# ADMISSION
@pytest.mark.parametrize("changed, admitted", [
    ({"rise": 201.0}, False), ({"rise": 199.0}, True),
    ({"fall": 301.0}, False), ({"fall": 299.0}, True),
])
def test_each_delay_bound_1ps_either_side(changed, admitted):
    assert sweep.admitted(figures(**changed), REFERENCE) is admitted


@pytest.mark.parametrize("hold, admitted", [(499.999, False), (500.001, True), (None, True)])
def test_hold_bound_1ps_either_side(hold, admitted):
    assert sweep.admitted(figures(hold=hold), HELD) is admitted


def test_a_hold_within_the_span_fails_against_one_past_it():
    assert not sweep.admitted(figures(hold=1e5), REFERENCE)


# THE LEAST
@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_admitted_energy_in_either_order(reverse):
    candidates = [REFERENCE, figures(OTHER, energy=31.0), figures(THIRD, energy=30.0, rise=201.0),
                  figures(sweep.Sizes(0.40, 0.40, (0.50, 0.30)), energy=30.5)]
    if reverse:
        candidates.reverse()
    assert sweep.least(candidates, figures(PRESENT, energy=34.0, rise=200.0)).sizes == \
        sweep.Sizes(0.40, 0.40, (0.50, 0.30))


@pytest.mark.parametrize("reverse", [False, True])
def test_a_tie_in_energy_goes_to_the_first_name(reverse):
    # THIRD's name sorts after OTHER's, and THIRD comes first in the forward order
    candidates = [REFERENCE, figures(THIRD, energy=30.0), figures(OTHER, energy=30.0)]
    if reverse:
        candidates.reverse()
    assert sweep.least(candidates, REFERENCE).sizes == OTHER


def test_nothing_admitted_fails():
    with pytest.raises(sweep.SweepError, match="no candidate"):
        sweep.least([figures(rise=500.0)], REFERENCE)


# SIZES
@pytest.mark.parametrize("cell, sizes", [
    ("axrail_sdmlp_1", sweep.Sizes(0.50, 0.50, (0.84, 0.50))),
    ("axrail_sdmlps_1", sweep.Sizes(0.50, 0.30, (0.84, 0.50))),
])
def test_present_sizes_are_on_the_grid(cell, sizes):
    assert sweep.present(netlist.read_cell(ROOT / "cells", cell)) == sizes
    assert sizes in sweep.grid()


def test_rewrite_sets_each_group(tmp_path):
    cell = "axrail_sdmlps_1"
    circuit = netlist.read_cell(ROOT / "cells", cell)
    (tmp_path / f"{cell}.sp").write_text(sweep.rewrite((ROOT / "cells" / f"{cell}.sp").read_text(), circuit, OTHER))
    assert sweep.present(netlist.read_cell(tmp_path, cell)) == OTHER


def test_a_device_of_no_group_stops():
    device = netlist.Device("Xm9", "nmos", "sg13_lv_nmos", "a", "b", "c", "VSS", 0.5, 0.13)
    with pytest.raises(sweep.SweepError, match="Xm9"):
        sweep.group(device)


def test_uneven_widths_in_a_group_stop(tmp_path):
    cell = "axrail_sdmlp_1"
    text = (ROOT / "cells" / f"{cell}.sp").read_text().replace("Xm1 x S Ip1 VSS sg13_lv_nmos w=0.50u",
                                                                "Xm1 x S Ip1 VSS sg13_lv_nmos w=0.45u")
    (tmp_path / f"{cell}.sp").write_text(text)
    with pytest.raises(sweep.SweepError, match="pass"):
        sweep.present(netlist.read_cell(tmp_path, cell))


# THE RUN
def test_a_failing_candidate_fails_the_sweep(tmp_path, monkeypatch, capsys):
    def measured(cell, sizes, folder):
        if sizes == OTHER:
            raise CharacteriseError(f"{folder}: ngspice exited with 1")
        return figures(sizes, energy=30.0 if sizes != PRESENT else 34.0)

    monkeypatch.setattr(sweep, "candidate", measured)
    status = sweep.main(["--count", "27", "--cells", "axrail_sdmlp_1", "--out", str(tmp_path), "--workers", "1"])
    assert status == 1
    assert OTHER.name in capsys.readouterr().err


def test_a_count_other_than_the_grid_fails(tmp_path, capsys):
    status = sweep.main(["--count", "26", "--cells", "axrail_sdmlp_1", "--out", str(tmp_path)])
    assert status == 1
    assert "27 candidates, not 26" in capsys.readouterr().err


def test_the_energy_deck_is_the_benchs(tmp_path):
    # The sweep's deck drives the cell with the energy bench's own events for every case
    corner = next(corner for corner in sweep.characterise.corners() if corner.name == "tt")
    deck = sweep.energy_deck(corner, Path("x.spice"), "axrail_sdmlp_1")
    bench = (ROOT / "benches" / "energy.sp").read_text()
    for node in ("ip1", "ip2", "ip1n", "ip2n", "s", "sn"):
        line = next(line for line in deck.splitlines() if line.startswith(f"V{node} "))
        assert line in bench.splitlines()


def test_slopes_take_the_chosen_cells_neighbours():
    # The other cell holds the same sizes at other energies, and must not be read
    results = []
    for cell, offset in (("axrail_sdmlps_1", 100.0), ("axrail_sdmlp_1", 0.0)):
        for sizes in sweep.grid():
            energy = offset + 10 * sizes.pass_width + 20 * sizes.stack_width + 30 * sizes.inverter[1]
            results.append(sweep.Figures(cell, sizes, 8.16, energy, 1.0, 200.0, 300.0, None))
    chosen = next(item for item in results if item.cell == "axrail_sdmlp_1" and item.sizes == PRESENT)
    found = sweep.slopes(results, chosen)
    assert found == pytest.approx({"pass": 1.0, "stack": 2.0, "inverter": 3.0})


# STAND-IN CANDIDATE
def stand_in_candidate(tmp_path, monkeypatch, delays):
    """candidate with the drawing, extraction and ngspice stood in; each delay run prints the line given."""
    def run(command, where):
        extracted = Path(where) / "extracted"
        extracted.mkdir(parents=True, exist_ok=True)
        (extracted / "axrail_sdmlp_1.spice").write_text("* stand-in\n")

    def run_deck(folder, text):
        return "energy 30.0 1.0\n" if folder.name == "energy" else delays[folder.name] + "\n"

    monkeypatch.setattr(sweep, "run", run)
    monkeypatch.setattr(sweep.slice_template, "build", lambda: SimpleNamespace())
    monkeypatch.setattr(views, "cell_views", lambda cell, slice_, cells: {f"views/lef/{cell}.lef": "SIZE 8.16 BY 3.78 ;"})
    monkeypatch.setattr(views, "write", lambda folder, files: None)
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "kit_grid", lambda: ([0.1] * 7, [0.01] * 7))
    monkeypatch.setattr(dynamic, "hold_time", lambda corner, extracted, load, folder, cell: (500.0, None, None))


# SLOWER SELECT
@pytest.mark.parametrize("reverse", [False, True])
def test_the_slower_select_in_each_edge(tmp_path, monkeypatch, reverse):
    # One select is slower to rise and the other slower to fall, so each edge takes its own
    runs = ["delay 1e-10 3e-10", "delay 2e-10 2.5e-10"]
    if reverse:
        runs.reverse()
    stand_in_candidate(tmp_path, monkeypatch, dict(zip(("delay_S", "delay_SN"), runs)))
    found = sweep.candidate("axrail_sdmlp_1", PRESENT, tmp_path / "run")
    assert (found.rise_ps, found.fall_ps) == pytest.approx((200.0, 300.0))
    assert (found.energy_fj, found.hold_ns, found.width_um) == (30.0, 500.0, 8.16)


# NGSPICE OUTPUT
def test_a_pair_of_figures():
    assert sweep.read_pair("energy 31.5 2.25\ndelay 1e-10 2e-10\n", "delay", "here") == (1e-10, 2e-10)


@pytest.mark.parametrize("output, message", [
    ("", "0 delay lines, expected one"),
    ("Error: no such vector v(out)\n", "0 delay lines, expected one"),
    ("delay  2E-10\n", "cannot read 'delay  2E-10' (a measurement failed)"),
    ("delay 1E-10\n", "cannot read 'delay 1E-10'"),
    ("delay 1E-10 2E-10 3E-10\n", "cannot read"),
    ("delay 1E-10 rise\n", "'rise' is not a number"),
    ("delay 1E-10 nan\n", "is not finite"),
    ("delay 1E-10 2E-10\ndelay 1E-10 2E-10\n", "2 delay lines, expected one"),
])
def test_a_missing_or_garbled_output_fails(output, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        sweep.read_pair(output, "delay", "here")


def test_a_run_that_printed_no_figure_fails_its_candidate(tmp_path, monkeypatch):
    stand_in_candidate(tmp_path, monkeypatch, {"delay_S": "", "delay_SN": "delay 1e-10 2e-10"})
    found, error = sweep.guarded("axrail_sdmlp_1", PRESENT, tmp_path / "run")
    assert found is None and "delay_S: 0 delay lines" in error
