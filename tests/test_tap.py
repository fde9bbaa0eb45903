import pytest

from axrail.layout import slice as slice_template, tap


@pytest.fixture(scope="module")
def cell():
    return tap.draw(slice_template.build())


@pytest.fixture(scope="module")
def rules():
    return slice_template.build().rules


def test_size_is_two_sites(cell):
    # A tie must keep NW.e (0.24 um) from each side and reach Act.d (0.122 um2) at 0.30 um high,
    # so 0.41 + 2 x 0.24 = 0.89 um rounds up to two 0.48 um sites
    assert (cell.width, cell.height) == (0.96, 3.78)


def test_ties_sit_on_the_rail_lines(cell, rules):
    ties = sorted(cell.shapes["Activdrawing"], key=lambda box: box.y0)
    assert [(box.y0, box.y1) for box in ties] == [(-0.15, 0.15), (3.63, 3.93)]
    for box in ties:
        assert box.x0 == pytest.approx(rules["NW.e"])
        assert cell.width - box.x1 == pytest.approx(rules["NW.e"])
        assert (box.x1 - box.x0) * (box.y1 - box.y0) >= rules["Act.d"]
        # Two taps side by side keep Act.b between their ties
        assert box.x0 + (cell.width - box.x1) >= rules["Act.b"]


def test_contacts_are_enclosed(cell, rules):
    contacts = cell.shapes["Contdrawing"]
    assert len(contacts) == 2
    for contact in contacts:
        assert contact.x1 - contact.x0 == pytest.approx(rules["Cnt.a"])
        tie = next(box for box in cell.shapes["Activdrawing"] if box.y0 < contact.y0 and box.y1 > contact.y1)
        assert min(contact.x0 - tie.x0, tie.x1 - contact.x1, contact.y0 - tie.y0, tie.y1 - contact.y1) \
            >= rules["Cnt.c"] - 1e-9


def test_nwell_tie_is_enclosed_and_substrate_tie_is_clear(cell, rules):
    nwell = cell.shapes["NWelldrawing"][0]
    ties = sorted(cell.shapes["Activdrawing"], key=lambda box: box.y0)
    assert nwell.y1 - ties[1].y1 == pytest.approx(rules["NW.e"])
    assert nwell.y0 - ties[0].y1 >= rules["NW.f"]


def test_contact_row_counts():
    rules = slice_template.build().rules
    # Each extra contact takes Cnt.a + Cnt.b = 0.34 um
    assert len(tap.contact_row(rules, 0, 0.63, 0)) == 1
    assert len(tap.contact_row(rules, 0, 0.64, 0)) == 2
    with pytest.raises(ValueError):
        tap.contact_row(rules, 0, 0.29, 0)
