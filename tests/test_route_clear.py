import pytest

from axrail.layout import route
from axrail.layout.geometry import Box

SPACE = 0.18


def router_with(shape):
    grid = route.Grid(columns=1, tracks=1, x=[0.0], y=[0.0], wire={route.M1: 0.21, route.M2: 0.20},
                      via_end={route.M1: 0.145, route.M2: 0.155}, space={route.M1: SPACE, route.M2: 0.21},
                      via=0.19, via_space=0.22, m1_tracks={0}, m2_tracks={0},
                      fixed=[(route.M1, "other", shape)])
    return route.Router(grid)


BOX = Box(0.0, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("shape, clear", [
    (Box(1.18, 0.0, 2.0, 1.0), True),              # exactly the space to the right
    (Box(1.179, 0.0, 2.0, 1.0), False),            # just under it
    (Box(-1.0, 0.0, -0.18, 1.0), True),            # exactly the space to the left
    (Box(-1.0, 0.0, -0.179, 1.0), False),
    (Box(0.0, 1.18, 1.0, 2.0), True),              # above
    (Box(0.0, 1.179, 1.0, 2.0), False),
    (Box(0.0, -1.0, 1.0, -0.18), True),            # below
    (Box(0.0, -1.0, 1.0, -0.179), False),
    # Diagonal: each gap alone is under the space, the distance too
    (Box(1.12, 1.12, 2.0, 2.0), False),
    # Diagonal: each gap under the space, the distance past it
    (Box(1.13, 1.13, 2.0, 2.0), True),
    (Box(0.5, 0.5, 2.0, 2.0), False),              # overlapping
])
def test_clear_at_the_space_in_every_direction(shape, clear):
    assert router_with(shape).clear(route.M1, BOX, "net") is clear


def test_own_metal_is_always_clear():
    assert router_with(Box(0.5, 0.5, 2.0, 2.0)).clear(route.M1, BOX, "other")


def test_cached_bars_follow_the_grid():
    grid = router_with(BOX).grid
    assert grid.bar((0, 0, route.M1), (0, 0, route.M1)) is grid.bar((0, 0, route.M1), (0, 0, route.M1))
    assert grid.pad(0, 0, route.M1) != grid.pad(0, 0, route.M2)
    assert grid.steps((0, 0, route.M1)) == [((0, 0, route.M2), route.VIA_COST)]


@pytest.mark.parametrize("terminals", [[], [{(0, 0, route.M1)}, set()], [set(), {(0, 0, route.M1)}]])
def test_a_terminal_with_no_node_stops_with_its_net(terminals):
    with pytest.raises(route.RouteError, match="^A: a terminal with no node"):
        router_with(Box(5.0, 5.0, 6.0, 6.0)).route("A", terminals)
