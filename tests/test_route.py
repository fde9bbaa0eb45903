import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from axrail.layout import route
from axrail.layout.geometry import Box, um

CASES = Path(__file__).parent / "cases" / "route"
WIRE = {route.M1: 0.21, route.M2: 0.20}
SPACE = {route.M1: 0.18, route.M2: 0.21, "via": 0.22}


def load(name, pitch=0.48):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    x = [um(0.24 + pitch * column) for column in range(case["columns"])]
    y = [um(0.42 * track) for track in range(case["tracks"])]
    fixed = []
    for net, nodes in case["fixed"].items():
        for column, track in nodes:
            half = WIRE[route.M1] / 2
            fixed.append((route.M1, net, Box(um(x[column] - half), um(y[track] - half),
                                             um(x[column] + half), um(y[track] + half))))
    grid = route.Grid(columns=case["columns"], tracks=case["tracks"], x=x, y=y, wire=WIRE,
                      via_end={route.M1: 0.145, route.M2: 0.155}, space={route.M1: 0.18, route.M2: 0.21},
                      via=0.19, via_space=0.22, m1_tracks=set(case["m1_tracks"]),
                      m2_tracks=set(case["m2_tracks"]), fixed=fixed)
    terminals = {net: [{(column, track, route.M1) for column, track in terminal} for terminal in found]
                 for net, found in case["terminals"].items()}
    return grid, case["nets"], terminals


def layout(router):
    return {net: [sorted(router.edges[net]), sorted(router.vias[net])] for net in sorted(router.edges)}


def gap(first, second):
    if first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1:
        return -1.0
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0.0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def assert_spaced(grid, router):
    shapes = [(layer, net, box) for layer, net, box in grid.fixed]
    for net in router.edges:
        for start, end in router.edges[net]:
            shapes.append((start[2], net, grid.bar(start, end)))
        for column, track in router.vias[net]:
            shapes += [(route.M1, net, grid.pad(column, track, route.M1)),
                       (route.M2, net, grid.pad(column, track, route.M2)),
                       ("via", net, grid.cut(column, track))]
    for index, (layer, net, box) in enumerate(shapes):
        for other_layer, other, shape in shapes[:index]:
            if layer == other_layer and net != other:
                assert gap(box, shape) >= SPACE[layer] - 1e-9, (net, other, box, shape)


# NEGOTIATION

def test_first_order_blocks_a_net_that_negotiation_frees():
    grid, nets, terminals = load("detour")
    router = route.Router(grid)
    router.route("A", terminals["A"])
    with pytest.raises(route.RouteError, match="^B: no path"):
        router.route("B", terminals["B"])

    negotiated = route.negotiate(grid, nets, terminals)
    assert {track for edge in negotiated.edges["A"] for _, track, _ in edge} == {1, 2}
    assert_spaced(grid, negotiated)


def test_pass_limit():
    grid, nets, terminals = load("detour")
    route.negotiate(grid, nets, terminals, passes=2)
    with pytest.raises(route.RouteError, match="after pass 1 between A and B$"):
        route.negotiate(grid, nets, terminals, passes=1)


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_no_solution_stops_with_the_nets(order):
    grid, _, terminals = load("wall")
    with pytest.raises(route.RouteError, match=f"after pass {route.PASSES} between A and B$"):
        route.negotiate(grid, order, terminals)


def test_crossing_nets_keep_their_spacing():
    grid, nets, terminals = load("crossing")
    router = route.negotiate(grid, nets, terminals)
    assert router.clashes() == []
    assert_spaced(grid, router)


def test_neighbouring_via_pads_conflict_without_a_shared_node():
    via = ((0, 1, route.M1), (0, 1, route.M2))
    beside = ((1, 1, route.M1), (1, 1, route.M2))

    # Metal2 pads 0.31 um long need 0.21 um between them, so a pitch of 0.52 um
    for pitch, conflict in ((0.48, True), (0.5195, True), (0.52, False)):
        grid, _, _ = load("crossing", pitch=pitch)
        assert (beside in route.Negotiator(grid).neighbours(via)) == conflict, pitch


def test_rip_up_leaves_no_claims():
    grid, nets, terminals = load("crossing")
    negotiator = route.Negotiator(grid)
    for net in nets:
        negotiator.reroute(net, terminals[net])
    assert negotiator.sharing(negotiator.drawn("A")[0], "B") >= 1
    for net in nets:
        negotiator.claim(net, -1)
    assert not any(negotiator.claims.values())


def test_walled_terminal_stops_with_its_net():
    grid, nets, terminals = load("walled")
    with pytest.raises(route.RouteError, match="^B: no path even through other nets' metal"):
        route.negotiate(grid, nets, terminals)


def test_net_without_terminals_stops():
    grid, nets, terminals = load("no_terminals")
    with pytest.raises(route.RouteError, match="^B: no terminals"):
        route.negotiate(grid, nets, terminals)


def test_no_pass_is_refused():
    grid, nets, terminals = load("detour")
    with pytest.raises(ValueError, match="0 passes"):
        route.negotiate(grid, nets, terminals, passes=0)


# REPEATABILITY

def test_two_runs_agree():
    grid, nets, terminals = load("crossing")
    assert layout(route.negotiate(grid, nets, terminals)) == layout(route.negotiate(grid, nets, terminals))


def test_hash_seed_does_not_change_the_result():
    script = ("import json, sys; sys.path.insert(0, sys.argv[1]); import test_route as t; "
              "grid, nets, terminals = t.load('crossing'); "
              "print(json.dumps(t.layout(t.route.negotiate(grid, nets, terminals))))")
    results = []
    for seed in ("0", "1"):
        run = subprocess.run([sys.executable, "-c", script, str(Path(__file__).parent)], capture_output=True,
                             text=True, cwd=Path(__file__).parent.parent,
                             env={**os.environ, "PYTHONHASHSEED": seed}, check=True)
        results.append(json.loads(run.stdout))
    assert results[0] == results[1]
