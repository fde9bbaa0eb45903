import pytest

from axrail.layout import access, route, slice as slice_template, wiring
from axrail.layout.geometry import Box


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


def grid(xs, tracks=(0.84, 1.26, 1.68), fixed=(), reserved=()):
    return route.Grid(columns=len(xs), tracks=len(tracks), x=list(xs), y=list(tracks),
                      wire={route.M1: 0.21, route.M2: 0.20}, via_end={route.M1: 0.145, route.M2: 0.155},
                      space={route.M1: 0.18, route.M2: 0.21}, via=0.19, via_space=0.22,
                      m1_tracks=set(range(len(tracks))), m2_tracks=set(range(len(tracks))),
                      fixed=list(fixed), reserved=list(reserved))


# PIN RESERVED BY GEOMETRY
# A contact column 0.09 um from the pin column at 1.68: another net's Via1 there has its Metal2
# pad at 1.615 to 1.925 um, over the block's wire on the pin column (1.58 to 1.78 um).
def test_via_beside_a_pin_column_is_refused(slice_):
    band = access.pin_band(slice_, 1.68, {"P"})
    layout = grid([1.2, 1.68, 1.77, 2.16], reserved=[band])
    router = route.Router(layout)
    assert not router.via_ok(2, 1, "Q")
    assert router.via_ok(2, 1, "P")
    assert router.via_ok(3, 1, "Q")            # the next pin column: its pad starts at 2.005 um, past 1.99 um
    assert router.via_ok(0, 1, "Q")            # 1.355 um clears the band's 1.37 um


def test_band_is_the_block_wire_and_its_space(slice_):
    # M2.b + M2.a / 2 = 0.21 + 0.10 = 0.31 um each side of the column
    _, nets, band = access.pin_band(slice_, 1.68, {"P"})
    assert (round(band.x0, 4), round(band.x1, 4)) == (1.37, 1.99)
    assert nets == {"P"}


def test_metal2_across_a_reserved_column_is_refused(slice_):
    layout = grid([1.2, 1.68, 2.16], reserved=[access.pin_band(slice_, 1.68, {"P"})])
    router = route.Router(layout)
    assert not router.edge_ok((0, 1, route.M2), (1, 1, route.M2), "Q")
    assert router.edge_ok((0, 1, route.M2), (1, 1, route.M2), "P")


# CONFLICTS BETWEEN NEIGHBOURING COLUMNS
# Columns 0.255 um apart: Metal1 of 0.21 um leaves 0.045 um against M1.b of 0.18 um
def test_metal1_on_columns_0_255_apart_conflicts():
    layout = grid([0.24, 0.495])
    assert layout.conflict((0, 1, route.M1), (1, 1, route.M1))
    router = route.Router(layout)
    router.route("A", [{(0, 0, route.M1)}, {(0, 2, route.M1)}])
    assert not router.edge_ok((1, 0, route.M1), (1, 1, route.M1), "B")


def test_conflict_just_past_the_space():
    # 0.39 um apart leaves exactly M1.b; 0.385 um does not
    assert not grid([0.24, 0.63]).conflict((0, 1, route.M1), (1, 1, route.M1))
    assert grid([0.24, 0.625]).conflict((0, 1, route.M1), (1, 1, route.M1))
    assert not grid([0.24, 0.495]).conflict((0, 1, route.M1), (1, 1, route.M2))


def test_cuts_of_one_net_keep_their_space():
    layout = grid([0.24, 0.495, 0.72])
    router = route.Router(layout)
    router.commit_via("A", 0, 1, router.vias.setdefault("A", set()))
    assert not router.via_ok(1, 1, "A")
    assert router.via_ok(2, 1, "A")


def test_side_bands_keep_half_a_space(slice_):
    layout = grid([0.24, 0.255, 0.72], reserved=wiring.sides(slice_, 0.0, 1.44))
    router = route.Router(layout)
    # A Via1's Metal2 pad at 0.24 um starts at 0.085 um, inside M2.b / 2 = 0.105 um
    assert not router.via_ok(0, 1, "A")
    assert router.via_ok(2, 1, "A")
    assert not router.clear(route.M1, Box(0.08, 0.8, 0.3, 1.0), "A")
    assert router.clear(route.M1, Box(0.09, 0.8, 0.3, 1.0), "A")


def test_clashes_name_a_net_whose_own_cuts_are_too_close():
    # Cuts 0.19 um wide need V1.b = 0.22 um between them, so columns 0.41 um apart
    for gap, found in ((0.41, []), (0.405, [("A", "A")])):
        layout = grid([0.24, round(0.24 + gap, 4)])
        router = route.Router(layout)
        vias = router.vias.setdefault("A", set())
        router.commit_via("A", 0, 1, vias)
        router.commit_via("A", 1, 1, vias)
        assert router.clashes() == found, gap


def test_negotiation_keeps_a_nets_own_cuts_apart():
    layout = grid([0.24, 0.495, 0.72])
    negotiator = route.Negotiator(layout)
    negotiator.cuts = [layout.cut(0, 1)]
    assert negotiator.price("A", (1, 1, route.M1), (1, 1, route.M2), 2.0) is None
    assert negotiator.price("A", (2, 1, route.M1), (2, 1, route.M2), 2.0) == 2.0


# TOLLS AND BANDS TOWARD ONE SIDE
def test_a_toll_charges_metal2_over_a_pin_column_only(slice_):
    band = access.pin_band(slice_, 1.68, ())[2]
    layout = grid([1.2, 1.68, 2.16, 2.64])
    layout.tolls = [(route.M2, band, 2.0)]
    router = route.Router(layout)
    assert router.price("A", (0, 1, route.M2), (1, 1, route.M2), 1.0) == 3.0
    assert router.price("A", (2, 1, route.M2), (3, 1, route.M2), 1.0) == 1.0   # 2.005 um, past the band's 1.99 um
    assert router.price("A", (0, 1, route.M1), (1, 1, route.M1), 1.0) == 1.0   # Metal1 pays nothing
    negotiator = route.Negotiator(layout)
    assert negotiator.price("A", (0, 1, route.M2), (1, 1, route.M2), 1.0) == 3.0


def test_side_tracks_split_the_pin_tracks(slice_):
    tracks = [2, 3, 4, 5, 6, 7]
    assert access.side_tracks(slice_, tracks, access.FULL) == tracks
    assert access.side_tracks(slice_, tracks, access.DOWN) == [2, 3, 4]
    assert access.side_tracks(slice_, tracks, access.UP) == [5, 6, 7]
    # An odd count gives the middle track to both sides
    assert access.side_tracks(slice_, [2, 3, 4], access.DOWN) == [2, 3]
    assert access.side_tracks(slice_, [2, 3, 4], access.UP) == [3, 4]


def test_block_wire_toward_one_side_runs_from_the_landing(slice_):
    # V1.a / 2 + V1.c1 = 0.095 + 0.05 = 0.145 um past the landing's centre
    full = access.block_wire(slice_, 1.68)
    down = access.block_wire(slice_, 1.68, access.DOWN, 1.26)
    up = access.block_wire(slice_, 1.68, access.UP, 1.26)
    assert (full.y0, full.y1) == (0.0, slice_.height)
    assert (down.y0, round(down.y1, 4)) == (0.0, 1.405)
    assert (round(up.y0, 4), up.y1) == (1.115, slice_.height)
    assert (down.x0, down.x1) == (full.x0, full.x1)


def test_reserved_band_toward_one_side_leaves_the_other_open(slice_):
    layout = grid([1.2, 1.68, 2.16], tracks=[slice_.track_y(track) for track in range(10)])
    tracks = [2, 3, 4, 5, 6, 7]
    _, nets, down = access.reserved_band(slice_, layout, tracks, 1, access.DOWN, "P")
    _, _, up = access.reserved_band(slice_, layout, tracks, 1, access.UP, "P")
    _, _, full = access.reserved_band(slice_, layout, tracks, 1, access.FULL, "P")
    assert nets == {"P"}
    # Down: to track 4 at 1.68 um plus 0.145 um of Via1 Metal2 and M2.b = 0.21 um
    assert round(down.y1, 4) == 2.035 and down.y0 == full.y0
    # Up: from track 5 at 2.10 um less the same 0.355 um
    assert round(up.y0, 4) == 1.745 and up.y1 == full.y1
    router = route.Router(grid([1.2, 1.68, 2.16], tracks=[slice_.track_y(track) for track in range(10)],
                               reserved=[(route.M2, nets, down)]))
    assert not router.edge_ok((0, 4, route.M2), (1, 4, route.M2), "Q")
    assert router.edge_ok((0, 6, route.M2), (1, 6, route.M2), "Q")
