from pathlib import Path

import klayout.db as db
import pytest

from axrail.layout import devices, mirror, netlist, planning, slice as slice_template, views, writers
from axrail.layout.geometry import Box

SITE = 0.48

# Two synthetic dual-rail halves: inverters alone, and NANDs sharing an enable across the axis
SYNTHETIC = Path(__file__).resolve().parent / "cases" / "synthetic"


@pytest.fixture(scope="module", params=["axrail_sdmlp_1", "axrail_pdbuf_2"])
def cell(request, built):
    return built.cell(request.param), netlist.read_cell(views.ROOT / "cells", request.param)


def region(boxes):
    merged = db.Region()
    for box in boxes:
        merged.insert(db.Box(*(round(value * 1000) for value in (box.x0, box.y0, box.x1, box.y1))))
    return merged.merged()


def test_every_layer_is_its_own_reflection(cell):
    layout, _ = cell
    axis = layout.width / 2
    for layer, boxes in layout.shapes.items():
        if layer == "Metal1pin":
            continue
        drawn = region(boxes)
        reflected = region(mirror.mirrored(box, axis) for box in boxes)
        assert (drawn ^ reflected).is_empty(), layer
        assert not drawn.is_empty()


def test_pair_pins_are_mirrored(cell, request):
    layout, circuit = cell
    if circuit.name == "axrail_sdmlp_1":
        request.applymarker(pytest.mark.xfail(
            strict=True, reason="S's pin beside the axis lies on the track at y 2.52 um and SN's on the one at "
                                "y 2.10 um, so the two are not mirror images"))
    axis = layout.width / 2
    pins = {pin.name: pin.boxes for pin in layout.pins}
    for first, second in circuit.pairs:
        if first in pins and second in pins:
            assert sorted(pins[second], key=str) == sorted((mirror.mirrored(box, axis) for box in pins[first]),
                                                           key=str)


def test_shared_pins_sit_beside_the_axis(cell):
    layout, circuit = cell
    axis = layout.width / 2
    paired = {net for pair in circuit.pairs for net in pair}
    shared = [port for port in circuit.ports if port not in paired and port not in devices.SUPPLIES]
    pins = {pin.name: pin.boxes for pin in layout.pins}
    for net, x in zip(shared, (axis - SITE, axis + SITE)):
        assert any(box.x0 < x < box.x1 for box in pins[net]), net


def test_width_is_an_odd_number_of_sites(cell):
    layout, _ = cell
    sites = round(layout.width / SITE)
    assert sites % 2 == 1


# Synthetic cells in place of axrail_sdmlp_1 and axrail_pdbuf_2; the views stage's output against the
# committed views holds every real cell to the bytes of an earlier run
@pytest.mark.parametrize("name", ["pair_inv", "pair_nand"])
def test_same_inputs_give_equal_layout_sources(name):
    circuit = netlist.read_cell(SYNTHETIC, name)
    first = mirror.synthesise(circuit, slice_template.build())
    assert [pin.name for pin in first.pins] == circuit.ports
    again = mirror.synthesise(circuit, slice_template.build())
    assert writers.layout_source(again, "header") == writers.layout_source(first, "header")


def test_pair_hints_that_do_not_mirror_stop(tmp_path):
    text = (views.ROOT / "cells" / "axrail_sdmlp_1.sp").read_text().replace("* pair p pbar\n", "")
    (tmp_path / "axrail_sdmlp_1.sp").write_text(text)
    circuit = netlist.read_cell(tmp_path, "axrail_sdmlp_1")
    with pytest.raises(mirror.SynthesisError, match="no mirror map"):
        mirror.split(circuit)


@pytest.mark.parametrize("floors", [(0.0, 0.72, 0.96), (0.96, 0.72, 0.0)])
def test_mirrored_placements_are_tried_narrowest_first(monkeypatch, floors):
    slice_ = slice_template.build()
    tried = []

    def refuse(circuit, slice_, mapping, half, half_ports, least, extra):
        tried.append(mirror.axis_steps(least, slice_) + extra)
        raise devices.SynthesisError(f"refused at {tried[-1]} columns")

    monkeypatch.setattr(planning, "FLOORS", floors)
    monkeypatch.setattr(mirror, "draw_mirrored", refuse)
    with pytest.raises(devices.SynthesisError, match="refused at 5 columns$"):
        mirror.synthesise(netlist.read_cell(views.ROOT / "cells", "axrail_pdbuf_2"), slice_)
    assert len(tried) == 12 and tried == sorted(tried) and tried[0] == 5


def test_reflection_of_a_box():
    assert mirror.mirrored(Box(0.1, 0.2, 0.5, 0.6), 1.0) == Box(1.5, 0.2, 1.9, 0.6)


def committed_shapes(name):
    import ast

    tree = ast.parse((views.ROOT / "views" / "layout" / f"{name}.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and node.targets[0].id == "SHAPES":
            return ast.literal_eval(node.value)
    raise AssertionError(f"{name}: no SHAPES")


def test_committed_layout_is_its_own_reflection():
    shapes = committed_shapes("axrail_sdmlp_1")
    boundary = [box for layer, box in shapes if layer == "prBoundaryboundary"]
    axis = boundary[0][2] / 2
    by_layer = {}
    for layer, box in shapes:
        by_layer.setdefault(layer, []).append(Box(*box))
    for layer, boxes in by_layer.items():
        if layer != "Metal1pin":
            assert (region(boxes) ^ region(mirror.mirrored(box, axis) for box in boxes)).is_empty(), layer
