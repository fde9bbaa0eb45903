import dataclasses

import klayout.db as db
import pytest

from axrail.layout import devices, fold, order, place, slice as slice_template
from axrail.layout.geometry import CellLayout

DBU = 1000


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


def nmos(name, gate, left, right, width=0.74):
    finger = fold.Finger(name, 0, "nmos", "sg13_lv_nmos", gate, left, right, "VSS", width, 0.13)
    return order.Column(nmos=order.Placed(finger, left, right))


def placed(slice_, columns, ports):
    return place.place(columns, slice_, ports, devices.METAL_PAD)


def pitches(placement):
    xs = [gate.x for gate in placement.gates]
    return [round(second - first, 4) for first, second in zip(xs, xs[1:])]


def region(boxes):
    merged = db.Region()
    for box in boxes:
        merged.insert(db.Box(*(round(value * DBU) for value in (box.x0, box.y0, box.x1, box.y1))))
    return merged.merged()


def violations(slice_, placement):
    """Poly to poly under Gat.b, and diffusion contacts to poly under Cnt.f, in the drawn devices."""
    r = slice_.rules
    cell = CellLayout("case", placement.width, slice_.height)
    devices.draw_devices(cell, placement, slice_, devices.pin_xs(slice_, placement.width))
    poly = region(cell.shapes["GatPolydrawing"])
    contacts = region(cell.shapes["Contdrawing"]) & region(cell.shapes["Activdrawing"])
    return (poly.space_check(round(r["Gat.b"] * DBU)).count()
            + contacts.separation_check(poly, round(r["Cnt.f"] * DBU)).count())


def squeezed(placement, index, by=0.005):
    """The placement with every gate from index on moved left by 5 nm, contacts left where they were."""
    gates = [dataclasses.replace(gate, x=round(gate.x - by, 4), contact_x=round(gate.contact_x - by, 4))
             if number >= index else gate for number, gate in enumerate(placement.gates)]
    return dataclasses.replace(placement, gates=gates)


# SERIES: Gat.a + Gat.b = 0.13 + 0.18 = 0.31 um, each pad flush with its line on the side of n1
def test_series_pair(slice_):
    placement = placed(slice_, [nmos("Xa", "A", "Y", "n1"), nmos("Xb", "B", "n1", "VSS")], ["A", "B", "Y", "VSS"])
    assert pitches(placement) == [0.31]
    assert [gate.pad for gate in placement.gates] == [place.LEFT, place.RIGHT]
    assert violations(slice_, placement) == 0
    assert violations(slice_, squeezed(placement, 1)) > 0


# SHARED CONTACT: Gat.a + 2 Cnt.f + Cnt.a = 0.13 + 0.22 + 0.16 = 0.51 um
def test_shared_contact(slice_):
    placement = placed(slice_, [nmos("Xa", "A", "VSS", "Y"), nmos("Xb", "B", "Y", "VSS")], ["A", "B", "Y", "VSS"])
    assert pitches(placement) == [0.51]
    assert violations(slice_, placement) == 0
    assert violations(slice_, squeezed(placement, 1)) > 0


# PAD BESIDE A LINE: the middle gate of three in series must reach one neighbour with its pad,
# Gat.a / 2 + (Cnt.a + 2 Cnt.d - Gat.a) + Gat.b + Gat.a / 2 = 0.065 + 0.17 + 0.18 + 0.065 = 0.48 um
def test_pad_beside_a_line(slice_):
    columns = [nmos("Xa", "A", "Y", "n1"), nmos("Xb", "B", "n1", "n2"), nmos("Xc", "C", "n2", "VSS")]
    placement = placed(slice_, columns, ["A", "B", "C", "Y", "VSS"])
    assert sorted(pitches(placement)) == [0.31, 0.48]
    assert violations(slice_, placement) == 0
    wide = pitches(placement).index(0.48) + 1
    assert violations(slice_, squeezed(placement, wide)) > 0


# TWO PADS FACING: two series pairs back to back at their shared contact Y,
# 0.065 + 0.17 + Gat.b + 0.17 + 0.065 = 0.65 um, more than the contacted 0.51 um
def test_two_pads_facing(slice_):
    columns = [nmos("Xa", "A", "VSS", "n1"), nmos("Xb", "B", "n1", "Y"),
               nmos("Xc", "C", "Y", "n2"), nmos("Xd", "D", "n2", "VSS")]
    placement = placed(slice_, columns, ["A", "B", "C", "D", "Y", "VSS"])
    assert pitches(placement) == [0.31, 0.65, 0.31]
    assert [gate.pad for gate in placement.gates[1:3]] == [place.RIGHT, place.LEFT]
    assert violations(slice_, placement) == 0
    assert violations(slice_, squeezed(placement, 2)) > 0


# BREAK: Gat.a + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b = 0.13 + 0.68 + 0.21 = 1.02 um
def test_diffusion_break(slice_):
    placement = placed(slice_, [nmos("Xa", "A", "VSS", "Y"), nmos("Xb", "B", "Z", "VSS")],
                       ["A", "B", "Y", "Z", "VSS"])
    assert pitches(placement) == [1.02]
    activ = region(box for _, box in placement.activ)
    assert activ.count() == 2
    assert activ.space_check(round(slice_.rules["Act.b"] * DBU)).count() == 0


def test_positions_lie_on_the_grid_and_the_width_on_sites(slice_):
    columns = [nmos("Xa", "A", "Y", "n1"), nmos("Xb", "B", "n1", "n2"), nmos("Xc", "C", "n2", "VSS")]
    placement = placed(slice_, columns, ["A", "B", "C", "Y", "VSS"])
    values = [gate.x for gate in placement.gates] + [gate.contact_x for gate in placement.gates]
    values += [region.x for region in placement.regions]
    assert all(abs(value * 200 - round(value * 200)) < 1e-6 for value in values)
    sites = placement.width / slice_.site_width
    assert abs(sites - round(sites)) < 1e-6 and placement.extent <= placement.width


def test_unequal_widths_step_clear_of_the_narrower_line(slice_):
    # Act.c from the wider gate and Gat.d to the narrower line: 0.065 + 0.23 + 0.07 + 0.065 = 0.43 um
    columns = [nmos("Xa", "A", "Y", "n1", width=0.74), nmos("Xb", "B", "n1", "VSS", width=0.5)]
    placement = placed(slice_, columns, ["A", "B", "Y", "VSS"])
    assert pitches(placement) == [0.43]
    wider = next(box for _, box in placement.activ if round(box.y1 - box.y0, 4) == 0.74)
    assert round(placement.gates[1].x - 0.065 - wider.x1, 4) == slice_.rules["Gat.d"]


def test_nothing_to_place_stops(slice_):
    with pytest.raises(place.PlaceError):
        placed(slice_, [], [])


def test_garbled_sequence_stops(slice_):
    with pytest.raises(place.PlaceError, match="column 1"):
        placed(slice_, [nmos("Xa", "A", "VSS", "Y"), "not a column"], ["A", "Y", "VSS"])
    with pytest.raises(place.PlaceError, match="column 0"):
        placed(slice_, [order.Column()], [])
