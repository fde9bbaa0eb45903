from pathlib import Path

import klayout.db as kdb
import pytest

from axrail.layout import wirecap

CASES = Path(__file__).parent / "cases" / "pex_compare"
CELL = "lines"
LAYERS = {"metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25)}


def gds(tmp_path, boxes, labels, name="lines.gds"):
    """boxes are (layer, (x0, y0, x1, y1)) and labels (layer, text, (x, y)), in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, box in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
    for layer, text, (x, y) in labels:
        cell.shapes(layout.layer(*TEXTS[layer])).insert(kdb.DText(text, x, y))
    path = tmp_path / name
    layout.write(str(path))
    return path


def case_coefficients():
    return wirecap.read_coefficients(CASES / "extract.tech")


def two_lines(tmp_path, gap, length=10.0, width=0.21):
    return gds(tmp_path, [("metal1", (0, 0, length, width)), ("metal1", (0, width + gap, length, 2 * width + gap))],
               [("metal1", "Out", (1, width / 2)), ("metal1", "A", (1, 1.5 * width + gap))])


# TECH FILE
def test_nominal_coefficients_are_read_and_the_corner_is_not():
    coefficients, halo = case_coefficients()
    assert coefficients["metal1"] == wirecap.Coefficients(area=10, perimeter=20, sidewall=30, offset=-0.05)
    assert coefficients["metal2"] == wirecap.Coefficients(area=5, perimeter=15, sidewall=40, offset=0.0)
    assert halo == 8


def test_kit_coefficients():
    if not wirecap.kit_tech().is_file():
        pytest.fail(f"{wirecap.kit_tech()}: the kit's Magic tech is missing")
    coefficients, halo = wirecap.read_coefficients(wirecap.kit_tech())
    assert coefficients["metal1"] == wirecap.Coefficients(area=35.015, perimeter=39.585, sidewall=28.735, offset=-0.057)
    assert coefficients["metal2"] == wirecap.Coefficients(area=18.18, perimeter=34.798, sidewall=40.981, offset=-0.033)
    assert halo == 8


def test_garbled_number_fails():
    with pytest.raises(wirecap.WirecapError, match="'1O' is not a number"):
        wirecap.read_coefficients(CASES / "garbled.tech")


def test_missing_tech_fails(tmp_path):
    with pytest.raises(wirecap.WirecapError, match="missing"):
        wirecap.read_coefficients(tmp_path / "none.tech")


@pytest.mark.parametrize("line, replacement, message", [
    (" defaultsidewall    allm2 metal2 40\n", "", "no nominal sidewall capacitance for metal2"),
    (" sidehalo 8\n", "", "no positive sidehalo"),
    (" units microns\n", " units lambda\n", "not in microns"),
    ("extract\n", "extraction\n", "no extract section"),
    (" sidehalo 8\n", " sidehalo 8\n style other\n", "more than one extract style"),
])
def test_incomplete_tech_fails(tmp_path, line, replacement, message):
    text = (CASES / "extract.tech").read_text()
    assert line in text
    path = tmp_path / "broken.tech"
    path.write_text(text.replace(line, replacement, 1))
    with pytest.raises(wirecap.WirecapError, match=message):
        wirecap.read_coefficients(path)


# SUBSTRATE
def test_area_and_perimeter_of_each_layer(tmp_path):
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2)), ("via1", (9.8, 0.0, 10.0, 0.2)), ("metal2", (9.8, 0, 10, 5))],
               [("metal1", "Out", (1, 0.1))])
    ground, coupling = wirecap.wiring(path, CELL, "Out", *case_coefficients())
    assert [row[0] for row in ground] == ["metal1", "metal2"]
    # 2 um2 at 10 aF/um2 and 20.4 um at 20 aF/um, then 1 um2 at 5 aF/um2 and 10.4 um at 15 aF/um
    assert ground[0][1:] == pytest.approx((2.0, 20.4, 0.428))
    assert ground[1][1:] == pytest.approx((1.0, 10.4, 0.161))
    assert coupling == []


# SIDEWALL
def test_kit_sidewall_of_two_lines(tmp_path):
    if not wirecap.kit_tech().is_file():
        pytest.fail(f"{wirecap.kit_tech()}: the kit's Magic tech is missing")
    coefficients = wirecap.read_coefficients(wirecap.kit_tech())
    ground, coupling = wirecap.wiring(two_lines(tmp_path, 0.21), CELL, "Out", *coefficients)
    ((plane, owner, length, capacitance),) = coupling
    assert (plane, owner, length) == ("metal1", "A", pytest.approx(10.0))
    assert capacitance == pytest.approx(28.735 * 10 / (0.21 - 0.057) / 1000)


@pytest.mark.parametrize("gap, counted", [(7.999, True), (8.001, False)])
def test_neighbour_just_inside_and_just_past_the_halo(tmp_path, gap, counted):
    ground, coupling = wirecap.wiring(two_lines(tmp_path, gap), CELL, "Out", *case_coefficients())
    if counted:
        assert coupling == [("metal1", "A", pytest.approx(10.0), pytest.approx(30 * 10 / (gap - 0.05) / 1000))]
    else:
        assert coupling == []


@pytest.mark.parametrize("near, far", [("A", "B"), ("B", "A")])
def test_only_the_nearer_of_two_neighbours_couples_in_either_order(tmp_path, near, far):
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2)), ("metal1", (0, 0.7, 10, 0.9)), ("metal1", (0, 1.9, 10, 2.1))],
               [("metal1", "Out", (1, 0.1)), ("metal1", near, (1, 0.8)), ("metal1", far, (1, 2.0))])
    ground, coupling = wirecap.wiring(path, CELL, "Out", *case_coefficients())
    assert coupling == [("metal1", near, pytest.approx(10.0), pytest.approx(30 * 10 / (0.5 - 0.05) / 1000))]


def test_a_neighbour_over_part_of_the_edge_couples_over_that_part(tmp_path):
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2)), ("metal1", (2, 0.7, 5, 0.9))],
               [("metal1", "Out", (1, 0.1)), ("metal1", "A", (3, 0.8))])
    ground, coupling = wirecap.wiring(path, CELL, "Out", *case_coefficients())
    assert coupling == [("metal1", "A", pytest.approx(3.0), pytest.approx(30 * 3 / (0.5 - 0.05) / 1000))]


# LAYOUT
def test_missing_gds_fails(tmp_path):
    with pytest.raises(wirecap.WirecapError, match="missing"):
        wirecap.wiring(tmp_path / "none.gds", CELL, "Out", *case_coefficients())


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(wirecap.WirecapError):
        wirecap.wiring(path, CELL, "Out", *case_coefficients())


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(wirecap.WirecapError, match="no net labelled Outbar"):
        wirecap.wiring(two_lines(tmp_path, 0.5), CELL, "Outbar", *case_coefficients())


def test_one_label_on_two_nets_fails(tmp_path):
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2)), ("metal1", (0, 0.7, 10, 0.9))],
               [("metal1", "Out", (1, 0.1)), ("metal1", "Out", (1, 0.8))])
    with pytest.raises(wirecap.WirecapError, match="2 separate nets are labelled Out"):
        wirecap.wiring(path, CELL, "Out", *case_coefficients())


def test_slanted_edge_fails(tmp_path):
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2))], [("metal1", "Out", (1, 0.1))])
    layout = kdb.Layout()
    layout.read(str(path))
    triangle = kdb.DPolygon([kdb.DPoint(0, 1), kdb.DPoint(1, 2), kdb.DPoint(2, 1)])
    layout.cell(CELL).shapes(layout.layer(8, 0)).insert(triangle)
    layout.write(str(path))
    with pytest.raises(wirecap.WirecapError, match="not horizontal or vertical"):
        wirecap.wiring(path, CELL, "Out", *case_coefficients())


def test_main_fails_on_a_garbled_tech(tmp_path):
    path = two_lines(tmp_path, 0.5)
    assert wirecap.main([CELL, "--gds", str(path), "--net", "Out", "--tech", str(CASES / "garbled.tech")]) == 1
    assert wirecap.main([CELL, "--gds", str(path), "--net", "Out", "--tech", str(CASES / "extract.tech")]) == 0


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("far_first", [False, True])
def test_the_nearer_of_two_neighbours_above_or_below(tmp_path, side, far_first):
    # Mirrored about the net's middle, and the far neighbour drawn first, to vary the order of the layer's edges
    def line(low, high):
        low, high = (low, high) if side == "above" else (0.2 - high, 0.2 - low)
        return ("metal1", (0, low, 10, high)), (low + high) / 2

    (near, near_y), (far, far_y) = line(0.7, 0.9), line(1.9, 2.1)
    labels = [("metal1", "Out", (1, 0.1)), ("metal1", "A", (1, near_y)), ("metal1", "B", (1, far_y))]
    path = gds(tmp_path, [("metal1", (0, 0, 10, 0.2))] + ([far, near] if far_first else [near, far]), labels)
    ground, coupling = wirecap.wiring(path, CELL, "Out", *case_coefficients())
    assert coupling == [("metal1", "A", pytest.approx(10.0), pytest.approx(30 * 10 / (0.5 - 0.05) / 1000))]
