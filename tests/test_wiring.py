from types import SimpleNamespace

import pytest

from axrail.layout import route, wiring
from axrail.layout.access import FULL

# Three pin columns on a 0.42 um pitch, where a terminal midway between two of them can come out
# nearer to either in float
X = [0.42, 0.84, 1.26]


def pick(monkeypatch, ports, rounds, near=None, blocked=(0, 0, 0)):
    """route_nets with the router and pin access stood in. rounds holds, for each routing round, the
    columns each (port, side) lands on, side None being a landing without the block's wire; blocked
    counts the nets in each column's band. Returns the pins and the columns reserved at the end."""
    count = iter(range(len(rounds)))
    monkeypatch.setattr(wiring, "route_all", lambda grid, nets, terminals, rules: (SimpleNamespace(round=next(count)), None))
    monkeypatch.setattr(wiring, "landing", lambda router, grid, slice_, port, column, track, side:
                        column in rounds[router.round].get((port, side), ()))
    monkeypatch.setattr(wiring, "side_tracks", lambda slice_, pin_tracks, side: list(pin_tracks))
    monkeypatch.setattr(wiring, "reserved_band", lambda slice_, grid, pin_tracks, column, side, port:
                        (route.M2, frozenset({port}), (column, side)))
    monkeypatch.setattr(wiring, "blockers", lambda router, slice_, port, x, band: {f"N{k}" for k in range(blocked[band[0]])})

    grid = SimpleNamespace(x=X, reserved=[], m1_tracks={2, 3})
    slice_ = SimpleNamespace(pin_tracks=(2, 3), rules={})
    drawn = SimpleNamespace(pins=[0, 1, 2], terminals={port: [{(0, 0, route.M1)}] for port in ports},
                            pin_options={port: near or [X[0]] for port in ports})
    _, pins = wiring.route_nets(grid, slice_, ports, drawn, toll=0)
    return pins, [band for _, _, band in grid.reserved]


# FREE COLUMNS
@pytest.mark.parametrize("ports", [["P", "Q"], ["Q", "P"]])
def test_the_port_with_fewer_columns_chooses_first(monkeypatch, ports):
    pins, reserved = pick(monkeypatch, ports, [{("P", FULL): {0, 1}, ("Q", FULL): {0}}])
    assert pins == {"P": 1, "Q": 0} and reserved == []


@pytest.mark.parametrize("ports", [["P", "Q"], ["Q", "P"]])
def test_ports_with_as_many_columns_choose_in_port_order(monkeypatch, ports):
    pins, _ = pick(monkeypatch, ports, [{("P", FULL): {0, 1}, ("Q", FULL): {0, 1}}])
    assert pins == {ports[0]: 0, ports[1]: 1}


# RESERVED COLUMN
# A port that lands nowhere in the first round gets a column reserved, and in the second it lands
# on every column, so it must keep the one reserved for it
def reserve(monkeypatch, first, near=None, blocked=(0, 0, 0)):
    rounds = [{("P", None): first}, {("P", FULL): {0, 1, 2}}]
    return pick(monkeypatch, ["P"], rounds, near, blocked)


@pytest.mark.parametrize("first, blocked, column", [
    ({2}, (0, 0, 3), 2),
    ({0}, (3, 0, 0), 0),
])
def test_a_column_with_a_landing_is_reserved_before_a_clear_one(monkeypatch, first, blocked, column):
    assert reserve(monkeypatch, first, blocked=blocked) == ({"P": column}, [(column, FULL)])


@pytest.mark.parametrize("blocked, column", [((2, 1, 0), 2), ((0, 1, 2), 0), ((1, 0, 1), 1)])
def test_the_column_with_fewest_blocking_nets_is_reserved(monkeypatch, blocked, column):
    assert reserve(monkeypatch, set(), near=[X[0]], blocked=blocked) == ({"P": column}, [(column, FULL)])


@pytest.mark.parametrize("near, column", [([1.26], 2), ([0.42], 0), ([2.0, 0.9], 1)])
def test_the_column_nearest_a_terminal_is_reserved(monkeypatch, near, column):
    assert reserve(monkeypatch, set(), near=near) == ({"P": column}, [(column, FULL)])


@pytest.mark.parametrize("near, column", [([0.63], 0), ([1.05], 1)])
def test_a_terminal_midway_between_two_columns_reserves_the_lower(monkeypatch, near, column):
    assert reserve(monkeypatch, set(), near=near) == ({"P": column}, [(column, FULL)])

