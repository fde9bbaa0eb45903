import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db
import pytest

from axrail.studies import kit_lvs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kit_lvs"
CELL = "axrail_einvn_2"


@pytest.fixture(scope="module")
def cells(built):
    gds, cdl = built.gds(CELL).parent, ROOT / "views" / "cdl"
    built.gds(kit_lvs.TAP)
    for view in (cdl / f"{kit_lvs.TAP}.cdl", cdl / f"{CELL}.cdl"):
        if not view.is_file():
            pytest.fail(f"{view} is missing")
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
def test_row_layout_is_flat_and_keeps_every_label(tmp_path, cells):
    gds, _ = cells
    target = kit_lvs.build_row(gds, CELL, tmp_path / "row.gds")
    layout = klayout.db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    assert top.name == f"{CELL}_row"
    assert layout.cells() == 1
    # A tap of 0.96 um each side of axrail_einvn_2, as wide as its own boundary
    alone = klayout.db.Layout()
    alone.read(str(gds / f"{CELL}.gds"))
    width = alone.top_cell().bbox(alone.find_layer(*kit_lvs.BOUNDARY)).width()
    assert width > 0
    assert top.bbox(layout.find_layer(*kit_lvs.BOUNDARY)) == klayout.db.Box(0, 0, 960 + width + 960, 3780)
    labels = sorted(shape.text_string for shape in top.shapes(layout.find_layer(*kit_lvs.METAL1_TEXT)).each())
    assert labels == ["A", "TE_B", "VDD", "VDD", "VDD", "VSS", "VSS", "VSS", "Z"]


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


# SUPPLY LABELS
def cell_labels(gds, member=CELL):
    """Where a cell's GDS puts each label, in database units."""
    layout = klayout.db.Layout()
    layout.read(str(gds / f"{member}.gds"))
    texts = layout.top_cell().shapes(layout.find_layer(*kit_lvs.METAL1_TEXT))
    return {shape.text_string: (shape.text_trans.disp.x, shape.text_trans.disp.y) for shape in texts.each()}


def relabelled(tmp_path, cells, supplies, member=CELL):
    """A GDS folder of the tap and the cell, where member's supply labels are supplies, in that order."""
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in (kit_lvs.TAP, CELL):
        shutil.copy(cells[0] / f"{name}.gds", gds)
    layout = klayout.db.Layout()
    layout.read(str(gds / f"{member}.gds"))
    texts = layout.top_cell().shapes(layout.find_layer(*kit_lvs.METAL1_TEXT))
    for shape in [shape for shape in texts.each() if shape.text_string in kit_lvs.SUPPLIES]:
        texts.erase(shape)
    for text, x, y in supplies:
        texts.insert(klayout.db.Text(text, klayout.db.Trans(x, y)))
    layout.write(str(gds / f"{member}.gds"))
    return gds


def off_rail(supply, x, y):
    return f"{CELL}'s {supply} label at ({x / 1000:g}, {y / 1000:g}) um on 8/25 is off the {supply} rail"


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_supply_label_on_the_output_fails(tmp_path, cells, supply):
    labels = cell_labels(cells[0])
    moved = {**labels, supply: labels["Z"]}
    gds = relabelled(tmp_path, cells, [(text, *moved[text]) for text in kit_lvs.SUPPLIES])
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, off_rail(supply, *labels["Z"]))


@pytest.mark.parametrize("supply, x, y", [
    ("VDD", 1200, 720),  # Metal1 of an unlabelled net in the NMOS half
    ("VSS", 4080, 3100),  # Metal1 of an unlabelled net in the PMOS half
    ("VDD", 3600, 0),  # the VSS rail
    ("VDD", 3600, 5000),  # beside every metal
    ("VDD", 3600, 3559),  # 1 nm below the VDD rail
])
def test_supply_label_off_its_rail_fails(tmp_path, cells, supply, x, y):
    labels = cell_labels(cells[0])
    moved = {**labels, supply: (x, y)}
    gds = relabelled(tmp_path, cells, [(text, *moved[text]) for text in kit_lvs.SUPPLIES])
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, off_rail(supply, x, y))


def test_supply_label_on_the_rail_edge_passes(tmp_path, cells):
    gds = relabelled(tmp_path, cells, [("VDD", 3600, 3560), ("VSS", *cell_labels(cells[0])["VSS"])])
    assert kit_lvs.build_row(gds, CELL, tmp_path / "row.gds").is_file()


@pytest.mark.parametrize("stray_first", [True, False])
def test_every_supply_label_is_checked(tmp_path, cells, stray_first):
    labels = cell_labels(cells[0])
    supplies = [("VDD", *labels["Z"]), ("VDD", *labels["VDD"])]
    if not stray_first:
        supplies.reverse()
    gds = relabelled(tmp_path, cells, supplies + [("VSS", *labels["VSS"])])
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, off_rail("VDD", *labels["Z"]))


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_cell_without_a_supply_label_fails(tmp_path, cells, supply):
    labels = cell_labels(cells[0])
    gds = relabelled(tmp_path, cells, [(text, *labels[text]) for text in kit_lvs.SUPPLIES if text != supply])
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, f"{CELL} labels no {supply}")


def test_tap_label_off_metal_fails(tmp_path, cells):
    labels = cell_labels(cells[0], kit_lvs.TAP)
    gds = relabelled(tmp_path, cells, [("VDD", 480, 5000), ("VSS", *labels["VSS"])], member=kit_lvs.TAP)
    reason = f"{kit_lvs.TAP}'s VDD label touches no Metal1"
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, reason)


def test_tap_without_a_supply_label_fails(tmp_path, cells):
    labels = cell_labels(cells[0], kit_lvs.TAP)
    gds = relabelled(tmp_path, cells, [("VDD", *labels["VDD"])], member=kit_lvs.TAP)
    assert kit_lvs.check(CELL, gds, cells[1], tmp_path / "out") == (False, f"{kit_lvs.TAP} labels no VSS on 8/25")


# KIT RUN
def test_rows_through_the_kit(tmp_path, cells, capsys):
    # Both rows run at once, and the lines come in the order the cells were named
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), "--workers", "2",
                           CELL, kit_lvs.TAP])
    assert capsys.readouterr().out.splitlines() == [
        f"kit LVS {CELL}: match",
        f"kit LVS {kit_lvs.TAP}: MISMATCH (nothing compared, the row extracts to no devices)",
    ]
    assert status == 1


# LISTED MISSES
def test_a_listed_miss_that_mismatches_passes(tmp_path, cells, capsys):
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), "--listed-miss",
                           kit_lvs.TAP, CELL, kit_lvs.TAP])
    assert capsys.readouterr().out.splitlines()[1].endswith(", a listed miss")
    assert status == 0


def test_a_listed_miss_that_matches_fails(tmp_path, cells, capsys):
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), "--listed-miss", CELL, CELL])
    assert "take it off the list" in capsys.readouterr().out
    assert status == 1


def test_a_listed_miss_not_run_fails(tmp_path, cells, capsys):
    gds, cdl = cells
    status = kit_lvs.main(["--gds", str(gds), "--cdl", str(cdl), "--out", str(tmp_path), "--listed-miss",
                           "axrail_nokit_1", CELL])
    assert "axrail_nokit_1" in capsys.readouterr().err
    assert status == 1


# THE SYMMETRIC CELL'S LISTED MISS
# The kit's run of axrail_sdmlps_1 mismatches. These tests show that its netlist is the schematic's
# and that the kit's comparer decides otherwise only for want of names on the four stack nodes.
SYMMETRIC = "kit_lvs/axrail_sdmlps_1"


def symmetric_netlists(built):
    layout_path = built.path(f"{SYMMETRIC}/axrail_sdmlps_1_row_extracted.cir")
    schematic_path = built.path(f"{SYMMETRIC}/axrail_sdmlps_1_row.cdl")
    netlists = []
    for path in (layout_path, schematic_path):
        netlist = klayout.db.Netlist()
        netlist.read(str(path), klayout.db.NetlistSpiceReader())
        netlists.append(netlist)
    layout, schematic = netlists
    for circuit in list(schematic.each_circuit()):
        if circuit.name.upper() in ("AXRAIL_SDMLPS_1", kit_lvs.TAP.upper()):
            schematic.flatten_circuit(circuit)
    return layout, schematic


def stack_names(circuit):
    """Each stack node by its devices: p or q by the select on its VDD side, bar where it reaches
    the node whose inverter drives Outbar. The SPICE reader gives every name in capitals."""
    pmos = {device.id() for device in circuit.each_device() if device.device_class().name.upper().endswith("PMOS")}
    inverter_input = {}
    for device in circuit.each_device():
        for output in ("OUT", "OUTBAR"):
            if output in (device.net_for_terminal("D").name, device.net_for_terminal("S").name):
                inverter_input[device.net_for_terminal("G").name] = output
    names = {}
    for net in {device.net_for_terminal(terminal).name for device in circuit.each_device()
                if device.id() in pmos for terminal in ("S", "D")}:
        touching = [device for device in circuit.each_device()
                    if net in (device.net_for_terminal(terminal).name for terminal in ("S", "G", "D"))]
        if len(touching) != 2 or any(device.id() not in pmos or device.net_for_terminal("G").name == net
                                     for device in touching):
            continue
        ends = {}
        for device in touching:
            other = ({device.net_for_terminal("S").name, device.net_for_terminal("D").name} - {net}).pop()
            ends[other] = device.net_for_terminal("G").name
        if set(ends) - {"VDD"} and "VDD" in ends and len(ends) == 2:
            node = next(other for other in ends if other != "VDD")
            stem = "P" if ends["VDD"] == "S" else "Q"
            names[net] = stem + ("BAR" if inverter_input.get(node) == "OUTBAR" else "")
    return names


def test_the_symmetric_cell_mismatches_as_extracted(built):
    layout, schematic = symmetric_netlists(built)
    assert not klayout.db.NetlistComparer().compare(layout, schematic)


@pytest.mark.parametrize("swapped, matches", [(False, True), (True, False)])
def test_the_symmetric_cell_matches_once_its_stack_nodes_are_named(built, swapped, matches):
    layout, schematic = symmetric_netlists(built)
    circuit = next(layout.each_circuit())
    names = stack_names(circuit)
    assert sorted(names.values()) == ["P", "PBAR", "Q", "QBAR"]
    for net in circuit.each_net():
        if net.name in names:
            name = names[net.name]
            net.name = name.replace("P", "Q") if swapped and name.startswith("P") else \
                name.replace("Q", "P") if swapped else name
    assert klayout.db.NetlistComparer().compare(layout, schematic) is matches


# LABELS ON THE STACK NODES
# The stack nodes are PMOS diffusion between two gates with no contact, and the kit's deck attaches
# text to metal and NWell only. These rows give each node a contact and a Metal1 square for its label.
# The squares stand 25 nm from x's strap at the q nodes, so these rows are for the comparer only and
# would fail DRC.
ACTIV, GATE_POLY, CONTACT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
STACK_ORDER = ("P", "Q", "QBAR", "PBAR")  # the nodes from left to right
LABEL_ROWS = {
    "labels only": (False, STACK_ORDER),
    "contacts and labels": (True, STACK_ORDER),
    "contacts and swapped labels": (True, ("Q", "P", "PBAR", "QBAR")),
}


def stack_nodes(layout, top):
    """Centres of the PMOS diffusion that lies between two gates and holds no contact."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            pytest.fail(f"the cell draws nothing on {layer[0]}/{layer[1]}")
        return klayout.db.Region(top.begin_shapes_rec(index))

    islands = (region(ACTIV) & region(NWELL)) - region(GATE_POLY)
    free = islands.not_interacting(region(CONTACT))
    return sorted((polygon.bbox().center() for polygon in free.each()), key=lambda point: point.x)


def labelled_row(built, folder, contacted, names):
    """Run the kit's LVS on the symmetric cell's row with a label on each stack node."""
    name = "axrail_sdmlps_1"
    gds = folder / "gds"
    gds.mkdir(parents=True)
    for member in (kit_lvs.TAP, name):
        shutil.copy(built.gds(member), gds)
    layout = klayout.db.Layout()
    layout.read(str(gds / f"{name}.gds"))
    top = layout.top_cell()
    nodes = stack_nodes(layout, top)
    assert len(nodes) == len(names)

    half = round(0.08 / layout.dbu)  # Cnt.a / 2
    for point, text in zip(nodes, names):
        square = klayout.db.Box(point.x - half, point.y - half, point.x + half, point.y + half)
        if contacted:
            top.shapes(layout.layer(*CONTACT)).insert(square)
            top.shapes(layout.layer(*kit_lvs.STACK[0])).insert(square)
        top.shapes(layout.layer(*kit_lvs.METAL1_TEXT)).insert(klayout.db.Text(text, klayout.db.Trans(point)))
    layout.write(str(gds / f"{name}.gds"))

    topcell = f"{name}_row"
    row = kit_lvs.build_row(gds, name, folder / f"{topcell}.gds")
    netlist = kit_lvs.write_row_netlist(ROOT / "views" / "cdl", name, folder / f"{topcell}.cdl")
    kit_lvs.run_kit(kit_lvs.kit_command(row, netlist, folder, topcell), folder, kit_lvs.TIMEOUT)
    extracted = klayout.db.Netlist()
    extracted.read(str(folder / f"{topcell}_extracted.cir"), klayout.db.NetlistSpiceReader())
    return kit_lvs.read_result(folder), stack_names(next(extracted.each_circuit()))


@pytest.fixture(scope="module")
def labelled_rows(built, tmp_path_factory):
    # The three rows run at once, two at a time
    root = tmp_path_factory.mktemp("labelled")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case: pool.submit(labelled_row, built, root / case.replace(" ", "_"), *setting)
                for case, setting in LABEL_ROWS.items()}
        return {case: run.result() for case, run in runs.items()}


def test_labels_without_metal_change_nothing(built, labelled_rows):
    result, names = labelled_rows["labels only"]
    assert result == kit_lvs.read_result(built.path(SYMMETRIC))
    assert not result[0]
    assert not set(names) & set(STACK_ORDER)


def test_labelled_stack_nodes_match(labelled_rows):
    result, names = labelled_rows["contacts and labels"]
    assert result == (True, "netlists match")
    assert names == {name: name for name in STACK_ORDER}


def test_swapped_stack_labels_mismatch(labelled_rows):
    result, names = labelled_rows["contacts and swapped labels"]
    assert not result[0]
    assert names == dict(zip(LABEL_ROWS["contacts and swapped labels"][1], STACK_ORDER))
