import math
import tomllib
from pathlib import Path

import pytest

from axrail.layout import netlist, route, stub, views, wirecap
from axrail.layout.geometry import Box, um

CASES = Path(__file__).parent / "cases" / "stub"
WIRE = {route.M1: 0.21, route.M2: 0.20}
SPACE = {route.M1: 0.18, route.M2: 0.21}
PITCH, TRACK = 0.48, 0.42


def tables():
    return stub.read_tables(CASES / "extract.tech")


# HALF CELLS
def steps(first, second):
    """Grid nodes from first to second along one row or column."""
    (c0, t0), (c1, t1) = first, second
    if c0 != c1 and t0 != t1:
        raise ValueError(f"{first} to {second} is not straight")
    count = max(abs(c1 - c0), abs(t1 - t0))
    return [(c0 + (c1 - c0) * k // count, t0 + (t1 - t0) * k // count) for k in range(count + 1)]


def load(name):
    """A routed half left of an axis column: the grid, its router, the axis and the pair."""
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    x = [um(0.24 + PITCH * column) for column in range(case["columns"])]
    y = [um(TRACK * track) for track in range(case["tracks"])]
    axis_x, top = x[case["axis"]], y[-1]
    pair = case["pair"]

    # The bands mirror.py reserves: the axis on Metal1 for the pair, Metal2 near the axis for none
    # and the cell's left side on both
    reserved = [(route.M1, frozenset(pair), Box(um(axis_x - SPACE[route.M1] / 2), -1.0,
                                                um(axis_x + SPACE[route.M1] / 2), top + 1)),
                (route.M2, frozenset(), Box(um(axis_x - PITCH - 0.31), -1.0, um(axis_x + 0.31), top + 1)),
                (route.M1, frozenset(), Box(-1.0, -1.0, SPACE[route.M1] / 2, top + 1)),
                (route.M2, frozenset(), Box(-1.0, -1.0, SPACE[route.M2] / 2, top + 1))]
    fixed = [(route.M1, item["net"], Box(*item["box"])) for item in case.get("fixed", [])]
    grid = route.Grid(columns=case["columns"], tracks=case["tracks"], x=x, y=y, wire=WIRE,
                      via_end={route.M1: 0.145, route.M2: 0.155}, space=SPACE, via=0.19, via_space=0.22,
                      m1_tracks=set(case["m1_tracks"]), m2_tracks=set(case["m2_tracks"]), fixed=fixed,
                      reserved=reserved)
    router = route.Router(grid)
    edges, vias = {}, {}
    for item in case["route"]:
        nodes = [(column, track, item["layer"]) for first, second in zip(item["nodes"], item["nodes"][1:])
                 for column, track in steps(first, second)]
        edges.setdefault(item["net"], set()).update(
            (min(a, b), max(a, b)) for a, b in zip(nodes, nodes[1:]) if a != b)
        vias.setdefault(item["net"], set()).update(tuple(node) for node in item.get("vias", []))
    for net in sorted(edges):
        router.commit(net, edges[net], vias[net])
    return grid, router, axis_x, pair


def whole(router, axis_x):
    """The half's metal and its reflection, as the estimate takes them."""
    return [(stub.PLANE[layer], net, piece) for layer in (route.M1, route.M2)
            for net, box in router.shapes[layer] for piece in {box, box.mirrored(axis_x)}]


def balanced(name, tolerance=stub.TOLERANCE, rounds=stub.ROUNDS):
    grid, router, axis_x, (first, second) = load(name)
    shapes = whole(router, axis_x)
    before = stub.capacitance(shapes, tables())
    chosen, gap = stub.level(shapes, first, second, tables(), stub.Room(grid, router, axis_x, 0.005), axis_x,
                             tolerance, rounds)
    return before, chosen, gap, grid, router, axis_x


# RULE
@pytest.mark.parametrize("name, lighter", [("s_lighter", "S"), ("sn_lighter", "SN")])
def test_the_lighter_net_takes_stubs_until_the_pair_balances(name, lighter):
    before, chosen, gap, grid, router, axis_x = balanced(name)
    heavier = {"S": "SN", "SN": "S"}[lighter]
    assert before[lighter] < before[heavier]
    assert stub.difference(before, "S", "SN") > stub.TOLERANCE
    assert chosen and chosen[0].net == lighter
    assert gap <= stub.TOLERANCE

    # The estimate of the finished half agrees with what level reports
    after = stub.capacitance(whole(router, axis_x), tables())
    assert stub.difference(after, "S", "SN") == pytest.approx(gap, abs=1e-9)


@pytest.mark.parametrize("name", ["s_lighter", "sn_lighter"])
def test_stubs_keep_the_routers_spacing_and_their_reflection(name):
    _, chosen, _, grid, router, axis_x = balanced(name)
    assert router.clashes() == []
    for piece in chosen:
        layer = piece.start[2]
        assert grid.inside(piece.start) and grid.inside(piece.end)
        bar, square = grid.bar(piece.start, piece.end), grid.node(piece.start)
        assert bar.x0 <= piece.box.x0 <= square.x0 and square.x1 <= piece.box.x1 <= bar.x1
        assert bar.y0 <= piece.box.y0 <= square.y0 and square.y1 <= piece.box.y1 <= bar.y1
        assert all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in vars(piece.box).values())
        assert (piece.net, piece.box.mirrored(axis_x)) in router.shapes[layer]
        for net, box in router.shapes[layer]:
            if net == piece.net:
                assert route.overlaps(piece.box, box) or route.spacing(piece.box, box) == 0 \
                    or route.spacing(piece.box, box) >= SPACE[layer] - 1e-9
            else:
                assert route.spacing(piece.box, box) >= SPACE[layer] - 1e-9


def test_stubs_after_a_cut_one_start_on_metal():
    grid, router, axis_x, _ = load("s_lighter")
    _, chosen, _, _, _, _ = balanced("s_lighter")
    assert chosen[0].box != grid.bar(chosen[0].start, chosen[0].end)
    room = stub.Room(grid, router, axis_x, 0.005)
    room.take(chosen[0])
    for piece in room.stubs("S"):
        square = grid.node(piece.start)
        assert any(stub.inside(square, box) for net, box in router.shapes[piece.start[2]] if net == "S")


def test_a_pair_within_tolerance_takes_no_stub():
    grid, router, axis_x, (first, second) = load("s_lighter")
    shapes = whole(router, axis_x)
    gap = stub.difference(stub.capacitance(shapes, tables()), first, second)
    room = stub.Room(grid, router, axis_x, 0.005)
    assert stub.level(shapes, first, second, tables(), room, axis_x, tolerance=gap + 1e-6) == ([], gap)
    chosen, _ = stub.level(shapes, first, second, tables(), room, axis_x, tolerance=gap - 1e-6)
    assert chosen


def test_room_used_to_the_wall_balances():
    _, chosen, gap, grid, _, _ = balanced("room")
    assert [piece.net for piece in chosen] == ["S"]
    assert chosen[0].box.x0 == pytest.approx(grid.x[1] - WIRE[route.M1] / 2)
    assert gap <= stub.TOLERANCE


def test_room_that_runs_out_just_past_the_tolerance_fails():
    with pytest.raises(stub.StubError, match=r"S and SN: 0\.5\d % apart by estimate after 1 stubs"):
        balanced("room_short")


def test_a_pair_that_needs_more_stubs_than_allowed_fails():
    _, chosen, _, _, _, _ = balanced("s_lighter")
    balanced("s_lighter", rounds=len(chosen))
    with pytest.raises(stub.StubError, match=f"after {len(chosen) - 1} stubs"):
        balanced("s_lighter", rounds=len(chosen) - 1)


def test_stubs_stay_off_other_nets_and_reserved_bands():
    grid, router, axis_x, _ = load("s_lighter")
    room = stub.Room(grid, router, axis_x, 0.005)
    for piece in room.stubs("S"):
        assert router.clear(piece.start[2], piece.box, "S")
        assert not (piece.start[2] == route.M2 and piece.box.x1 > axis_x - PITCH - 0.31)


def test_accept_has_the_last_word():
    grid, router, axis_x, _ = load("s_lighter")
    offered = list(stub.Room(grid, router, axis_x, 0.005).stubs("S"))
    refused = stub.Room(grid, router, axis_x, 0.005, accept=lambda net, layer, box, image: layer != route.M1)
    assert offered and all(piece.start[2] == route.M2 for piece in refused.stubs("S"))


def trimmed(target):
    """The longest stub of S cut back against a lead of 10 a grid step less target; the grid steps
    the cut reaches past its start node."""
    grid, router, axis_x, _ = load("s_lighter")
    room = stub.Room(grid, router, axis_x, 0.005)
    piece = max(room.stubs("S"), key=lambda item: item.area)
    assert piece.end[0] < piece.start[0]
    near = grid.node(piece.start).x0

    def steps(candidate):
        return round((near - candidate.box.x0) / 0.005)

    def weigh(candidate):
        return 10 * steps(candidate) - target, {"steps": steps(candidate)}

    cut, trial = room.trim(piece, weigh, weigh(piece))
    assert trial == {"steps": steps(cut)}
    return steps(cut)


# The lead passes zero between 149 and 150 steps, nearer the one or the other
@pytest.mark.parametrize("target, steps", [(1497, 150), (1493, 149)])
def test_a_cut_ends_where_the_lead_is_nearest_zero(target, steps):
    assert trimmed(target) == steps


def test_a_cut_midway_between_two_steps_takes_the_shorter():
    assert trimmed(1495) == 149


# ESTIMATE
def test_two_lines_by_hand():
    length, width, gap = 10.0, 0.21, 0.5
    shapes = [("metal1", "A", Box(0, 0, length, width)), ("metal1", "B", Box(0, width + gap, length, 2 * width + gap))]
    found = stub.couplings(shapes, tables())

    # The offset -0.057 is taken on Magic's 0.01 um grid, as -0.05
    assert found[("A", "B")] == pytest.approx(30 * length / (gap - 0.05) / 1000)
    shielded = 2 / math.pi * math.atan(35 * 0.02 * gap)
    substrate = 35 * length * width + 40 * (length + 2 * width) + 40 * length * shielded
    assert found[("A", None)] == pytest.approx(substrate / 1000)
    assert found[("B", None)] == pytest.approx(substrate / 1000)


def test_metal2_over_metal1_couples_by_area_and_fringe():
    shapes = [("metal1", "A", Box(0, 0, 1, 4)), ("metal2", "B", Box(-2, 1, 3, 1.2))]
    found = stub.couplings(shapes, tables())

    # B's two long edges see A 1.0 and 2.8 um beyond them, and A's two sides see B 2.0 um beyond
    def share(distance):
        return 2 / math.pi * math.atan(70 * 0.02 * distance)

    fringe = 50 * 1.0 * (share(1.0) + share(2.8)) + 30 * 0.2 * 2 * share(2.0)
    assert found[("A", "B")] == pytest.approx((70 * 1.0 * 0.2 + fringe) / 1000)


def test_poly_and_diffusion_take_the_net_of_their_contacts(built):
    shapes = stub.cell_shapes(built.cell("axrail_sdmlp_1"))
    nets = {net for plane, net, _ in shapes if plane == "poly"}
    assert {"S", "SN", "x", "xbar"} <= nets
    assert not [net for net in nets if net.startswith("poly at")]


# INPUTS
def test_garbled_tech_fails():
    with pytest.raises(stub.StubError, match="'2O' is not a number"):
        stub.read_tables(CASES / "garbled.tech")


def test_missing_tech_fails(tmp_path):
    with pytest.raises(stub.StubError, match="missing"):
        stub.read_tables(tmp_path / "none.tech")


@pytest.mark.parametrize("line, replacement, message", [
    (" defaultsideoverlap allm1 metal1 allm2 metal2 30\n", "", "no nominal sideoverlap metal1 over metal2"),
    (" defaultsidewall    allpoly active 10 -0.02\n", "", "no nominal sidewall poly"),
    (" sidehalo 8\n", "", "no positive sidehalo"),
    (" units microns\n", " units lambda\n", "not in microns"),
    ("extract\n", "extraction\n", "no extract section"),
    (" defaultoverlap     allm2 metal2 allm1 metal1 70\n", " defaultoverlap     allm2 metal2 allm1\n",
     "cannot read"),
])
def test_incomplete_tech_fails(tmp_path, line, replacement, message):
    text = (CASES / "extract.tech").read_text()
    assert line in text
    path = tmp_path / "broken.tech"
    path.write_text(text.replace(line, replacement, 1))
    with pytest.raises(stub.StubError, match=message):
        stub.read_tables(path)


def test_the_corner_is_not_read():
    assert tables().area["metal1"] == 35 and tables().sidewall["metal1"] == (30, -0.05)


def test_metal_without_a_net_fails():
    with pytest.raises(stub.StubError, match="no net"):
        stub.capacitance([("metal1", None, Box(0, 0, 1, 1))], tables())


def test_a_pair_net_without_metal_fails():
    grid, router, axis_x, _ = load("s_lighter")
    shapes = [item for item in whole(router, axis_x) if item[1] != "S"]
    with pytest.raises(stub.StubError, match="S: no capacitance"):
        stub.level(shapes, "S", "SN", tables(), stub.Room(grid, router, axis_x, 0.005), axis_x)


# CELLS
def test_select_of_the_sdmlp_cell_is_balanced_by_estimate(built):
    if not wirecap.kit_tech().is_file():
        pytest.fail(f"{wirecap.kit_tech()}: the kit's Magic tech is missing")
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_sdmlp_1")
    cell = built.cell("axrail_sdmlp_1")
    totals = stub.capacitance(stub.cell_shapes(cell), stub.read_tables(wirecap.kit_tech()))
    assert cell.width == pytest.approx(8.16)
    assert stub.difference(totals, "S", "SN") <= stub.TOLERANCE
    for first, second in circuit.pairs:
        if first not in ("S", "p"):
            assert totals[first] == pytest.approx(totals[second], rel=1e-9)
