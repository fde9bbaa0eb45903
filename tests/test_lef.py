import re

import pytest

from axrail.layout import antenna, netlist, views, writers
from axrail.layout.geometry import Box, CellLayout, Pin, rectangles, region

RECT = re.compile(r"^\s+RECT (\S+) (\S+) (\S+) (\S+) ;$")


@pytest.fixture(scope="module")
def cells(built):
    def drawn(name):
        return netlist.read_cell(views.ROOT / "cells", name), built.cell(name)
    return drawn


def units(boxes):
    return region(boxes).merged()


def written_layers(text):
    """RECTs of each PIN port and OBS layer of a LEF macro, keyed by (block, layer)."""
    layers = {}
    block = layer = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            block = words[1]
        elif line == "  OBS":
            block = "OBS"
        elif words[:1] == ["LAYER"] and len(words) == 3:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            match = RECT.match(line)
            assert match, line
            layers.setdefault((block, layer), []).append(Box(*(float(value) for value in match.groups())))
    return layers


def pin_block(text, name):
    return text.split(f"  PIN {name}\n")[1].split(f"  END {name}\n")[0]


# MERGING
def test_overlapping_boxes_become_one_rectangle():
    boxes = [Box(0.1, 0.5, 0.3, 1.0), Box(0.1, 0.8, 0.3, 2.0), Box(0.1, 1.5, 0.3, 3.0)]
    assert rectangles(boxes) == [Box(0.1, 0.5, 0.3, 3.0)]


def test_fewer_rectangles_win_in_both_orientations():
    # A horizontal bar on a vertical one: two bands across, three strips upright
    tee = [Box(0, 0, 0.2, 1.0), Box(-0.5, 1.0, 0.7, 1.2)]
    assert rectangles(tee) == [Box(0, 0, 0.2, 1.0), Box(-0.5, 1.0, 0.7, 1.2)]

    # The same shape turned a quarter: three bands across, two strips upright
    turned = [Box(0, 0, 1.0, 0.2), Box(1.0, -0.5, 1.2, 0.7)]
    assert rectangles(turned) == [Box(1.0, -0.5, 1.2, 0.7), Box(0, 0, 1.0, 0.2)]


def test_ring_is_covered_exactly():
    ring = [Box(0, 0, 1, 0.2), Box(0, 0.8, 1, 1), Box(0, 0, 0.2, 1), Box(0.8, 0, 1, 1)]
    pieces = rectangles(ring)
    assert len(pieces) == 4
    assert (units(pieces) ^ units(ring)).is_empty()
    assert sum(units([piece]).area() for piece in pieces) == units(ring).area()


def test_box_off_the_grid_is_refused():
    assert rectangles([Box(0.001, 0, 0.2, 0.2)]) == [Box(0.001, 0, 0.2, 0.2)]
    with pytest.raises(ValueError, match="grid"):
        rectangles([Box(0.0005, 0, 0.2, 0.2)])


def test_garbled_shape_is_refused():
    with pytest.raises(ValueError, match="not a box"):
        rectangles([(0, 0, 0.2, 0.2)])


@pytest.mark.parametrize("name", sorted(views.DRAWN))
def test_written_rectangles_cover_exactly_the_drawn_union(cells, name):
    _, cell = cells(name)
    text = writers.lef(cell, "axrail_slice", "test")
    written = written_layers(text)

    expected = {}
    covered = set()
    for pin in cell.pins:
        for layer, boxes in writers.pin_ports(cell, pin).items():
            expected[(pin.name, layer)] = boxes
            covered.update((layer, box) for box in boxes)
    for layer, lef_layer in {"Metal1drawing": "Metal1", "Metal2drawing": "Metal2", "Via1drawing": "Via1"}.items():
        boxes = [box for box in cell.shapes.get(layer, []) if (lef_layer, box) not in covered]
        if boxes:
            expected[("OBS", lef_layer)] = boxes

    assert sorted(written) == sorted(expected)
    for key, boxes in expected.items():
        pieces = written[key]
        assert (units(pieces) ^ units(boxes)).is_empty(), key
        assert sum(units([piece]).area() for piece in pieces) == units(boxes).area(), f"{key}: rectangles overlap"


# ANTENNA FIGURES
def test_inverter_figures_match_a_hand_calculation(cells):
    _, cell = cells("axrail_inv_1")

    # Gate of A, from cells/axrail_inv_1.sp with one finger each:
    # 0.60 x 0.13 + 0.90 x 0.13 = 0.078 + 0.117 = 0.195 um2.
    # Drain of Y, from the drawn Activ (x 0.315 to 1.125, n 0.48 to 1.08, p 2.40 to 3.30) and
    # the gate poly at x 0.655 to 0.785, so each drain runs from 0.785 to 1.125:
    # 0.34 x 0.60 + 0.34 x 0.90 = 0.204 + 0.306 = 0.51 um2.
    assert antenna.areas(cell) == {"A": (0.195, 0), "Y": (0, 0.51)}

    text = writers.lef(cell, "axrail_slice", "test")
    assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.195 LAYER Metal1 ;\n" in pin_block(text, "A")
    assert "    ANTENNADIFFAREA 0.51 LAYER Metal1 ;\n" in pin_block(text, "Y")


@pytest.mark.parametrize("name", sorted(views.DRAWN))
def test_gate_area_matches_the_netlist(cells, name):
    circuit, cell = cells(name)
    figures = antenna.areas(cell)
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            assert pin.name not in figures
            continue
        expected = sum(device.width * device.length for device in circuit.devices if device.gate == pin.name)
        assert figures[pin.name][0] == pytest.approx(expected, abs=1e-6), pin.name


@pytest.mark.parametrize("name", sorted(views.DRAWN))
def test_every_output_has_diffusion_and_supplies_have_nothing(cells, name):
    _, cell = cells(name)
    text = writers.lef(cell, "axrail_slice", "test")
    for pin in cell.pins:
        block = pin_block(text, pin.name)
        if pin.use != "SIGNAL":
            assert "ANTENNA" not in block
        elif pin.direction == "OUTPUT":
            assert "ANTENNADIFFAREA" in block


def test_input_on_diffusion_only_has_no_gate_area(cells):
    _, cell = cells("axrail_sdmlp_1")
    figures = antenna.areas(cell)
    text = writers.lef(cell, "axrail_slice", "test")
    for name in ("Ip1", "Ip2", "Ip1N", "Ip2N"):
        gate_area, diffusion_area = figures[name]
        assert gate_area == 0 and diffusion_area > 0
        block = pin_block(text, name)
        assert "ANTENNADIFFAREA" in block
        assert "ANTENNAGATEAREA" not in block and "ANTENNAMODEL" not in block


def gate_under_metal2():
    """One gate whose contact is carried up to a Metal2 bar."""
    cell = CellLayout("sample", 2.0, 3.78)
    cell.add("Activdrawing", Box(0.1, 0.5, 0.9, 1.0))
    cell.add("GatPolydrawing", Box(0.4, 0.3, 0.53, 1.5))
    cell.add("GatPolydrawing", Box(0.3, 1.3, 0.63, 1.6))
    cell.add("Contdrawing", Box(0.385, 1.37, 0.545, 1.53))
    cell.add("Metal1drawing", Box(0.3, 1.3, 0.63, 1.6))
    cell.add("Via1drawing", Box(0.37, 1.35, 0.56, 1.54))
    cell.add("Metal2drawing", Box(0.3, 1.3, 1.7, 1.6))
    return cell


def test_gate_reached_through_metal2_counts():
    cell = gate_under_metal2()
    cell.add("Via1drawing", Box(1.4, 1.35, 1.59, 1.54))
    cell.add("Metal1drawing", Box(1.35, 1.3, 1.65, 2.5))
    cell.add_pin(Pin("A", "INPUT", "SIGNAL", "Metal1drawing", [Box(1.4, 2.0, 1.6, 2.5)]))

    # Channel of 0.13 x 0.5
    assert antenna.areas(cell) == {"A": (0.065, 0)}

    cell.shapes["Via1drawing"].pop()
    with pytest.raises(ValueError, match="reaches no gate"):
        antenna.areas(cell)


def test_pin_on_metal2_reaches_the_gate_below():
    cell = gate_under_metal2()
    cell.add_pin(Pin("A", "INPUT", "SIGNAL", "Metal2drawing", [Box(1.2, 1.3, 1.7, 1.6)]))
    assert antenna.areas(cell) == {"A": (0.065, 0)}

    cell.pins[0].layer = "GatPolydrawing"
    with pytest.raises(ValueError, match="not a routing layer"):
        antenna.areas(cell)


def test_unconnected_output_is_refused(cells):
    _, inverter = cells("axrail_inv_1")
    cell = CellLayout("sample", inverter.width, inverter.height, shapes={
        layer: list(boxes) for layer, boxes in inverter.shapes.items()}, pins=list(inverter.pins))
    cell.add_pin(Pin("Z", "OUTPUT", "SIGNAL", "Metal1drawing", [Box(2.0, 1.0, 2.2, 2.0)]))
    with pytest.raises(ValueError, match="output Z reaches no diffusion"):
        antenna.areas(cell)


@pytest.mark.parametrize("layer", ["Activdrawing", "GatPolydrawing", "Contdrawing", "Metal1drawing"])
def test_missing_layer_is_refused(cells, layer):
    _, inverter = cells("axrail_inv_1")
    shapes = {name: list(boxes) for name, boxes in inverter.shapes.items() if name != layer}
    cell = CellLayout("sample", inverter.width, inverter.height, shapes=shapes, pins=list(inverter.pins))
    with pytest.raises(ValueError, match=f"no {layer}"):
        writers.lef(cell, "axrail_slice", "test")


def test_garbled_layer_is_refused(cells):
    _, inverter = cells("axrail_inv_1")
    shapes = {name: list(boxes) for name, boxes in inverter.shapes.items()}
    shapes["GatPolydrawing"].append("0.655 0.3 0.785 3.48")
    cell = CellLayout("sample", inverter.width, inverter.height, shapes=shapes, pins=list(inverter.pins))
    with pytest.raises(ValueError, match="not a box"):
        writers.lef(cell, "axrail_slice", "test")


def test_cell_without_signal_pins_needs_no_devices(cells):
    _, cell = cells("axrail_fill_1")
    assert antenna.areas(cell) == {}
    assert "ANTENNA" not in writers.lef(cell, "axrail_slice", "test")
