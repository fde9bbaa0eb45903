import pytest

from axrail.layout import devices, planning

# Least width of each floor's plan, by floor
WIDTHS = {0.0: 4, 0.72: 5, 0.96: 8}


def run(monkeypatch, floors, widths=WIDTHS, spare=2, take=None):
    monkeypatch.setattr(planning, "FLOORS", floors)
    planned = []

    def plan_floor(floor):
        planned.append(floor)
        if widths[floor] is None:
            raise devices.SynthesisError(f"floor {floor} does not place")
        return widths[floor]

    def expand(rank, least):
        for extra in range(spare + 1):
            yield (least + extra, rank, extra), floors[rank]

    found = []
    for key, floor in planning.narrowest_first(plan_floor, expand, lambda least: least):
        found.append(key)
        if take is not None and len(found) == take:
            break
    return found, planned


def eager(floors, widths=WIDTHS, spare=2):
    return sorted((widths[floor] + extra, rank, extra) for rank, floor in enumerate(floors)
                  for extra in range(spare + 1))


@pytest.mark.parametrize("floors", [(0.0, 0.72, 0.96), (0.96, 0.72, 0.0)])
def test_every_candidate_in_the_eager_order(monkeypatch, floors):
    found, planned = run(monkeypatch, floors)
    assert found == eager(floors)
    assert planned == [0.0, 0.72, 0.96]


def test_the_first_candidate_plans_one_floor(monkeypatch):
    found, planned = run(monkeypatch, (0.0, 0.72, 0.96), take=1)
    assert found == [(4, 0, 0)] and planned == [0.0]


def test_a_wider_candidate_waits_for_the_next_floor(monkeypatch):
    # (5, 0, 1) of the first floor may come only after the second floor is planned, whose least
    # width could have been 4; it is 5, and its rank puts it after the first floor's
    found, planned = run(monkeypatch, (0.0, 0.72, 0.96), take=2)
    assert found == [(4, 0, 0), (5, 0, 1)] and planned == [0.0, 0.72]
    found, _ = run(monkeypatch, (0.0, 0.72, 0.96), take=3)
    assert found[2] == (5, 1, 0)


def test_equal_widths_follow_the_rank_in_either_floor_order(monkeypatch):
    widths = {0.0: 4, 0.72: 4, 0.96: 4}
    found, _ = run(monkeypatch, (0.0, 0.72, 0.96), widths, spare=0)
    assert found == [(4, 0, 0), (4, 1, 0), (4, 2, 0)]
    found, _ = run(monkeypatch, (0.96, 0.72, 0.0), widths, spare=0)
    assert found == [(4, 0, 0), (4, 1, 0), (4, 2, 0)]


def test_a_floor_that_does_not_place_stops_only_when_reached(monkeypatch):
    widths = {0.0: 4, 0.72: None, 0.96: 8}
    found, planned = run(monkeypatch, (0.0, 0.72, 0.96), widths, take=1)
    assert found == [(4, 0, 0)] and planned == [0.0]
    with pytest.raises(devices.SynthesisError, match="floor 0.72 does not place"):
        run(monkeypatch, (0.0, 0.72, 0.96), widths)
