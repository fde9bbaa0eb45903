from axrail.layout import fold, order, place
from axrail.layout.devices import METAL_PAD, SUPPLIES, SynthesisError

FLOORS = (0.0, 0.72, 0.96)                    # least gate pitches tried in turn, the last that of a pin column pair
SHARES = (0.5, 0.0, 1.0)                      # where a wider cell's spare room goes, as a share on the left


def plan(devices, slice_, ports, floor=0.0, hint=()):
    """Fold, order and place; the order search takes the narrowest placement, and a subcircuit's
    ORDER, where it gives one, fixes the columns' order."""
    try:
        fingers = fold.fold_all(devices, slice_)
    except fold.FoldError as error:
        raise SynthesisError(str(error)) from None

    def arrange(sequence):
        return place.place(sequence, slice_, ports, METAL_PAD, floor)

    def measure(sequence):
        return arrange(sequence).extent

    def measure_wires(sequence):
        placement = arrange(sequence)
        return placement.extent, place.wirelength(placement, SUPPLIES)

    if hint:
        try:
            return arrange(order.hinted(fingers, hint, measure_wires))
        except order.OrderError as error:
            raise SynthesisError(str(error)) from None
    return arrange(order.order(fingers, measure=measure))


def narrowest_first(plan_floor, expand, least_key):
    """Candidates of every floor in order of their keys, each floor planned only once the next key
    could be one of its own.

    A key starts with a width and the floor's rank in FLOORS. Floors are planned from the smallest
    up, and a larger floor never narrows a placement, so no candidate of a floor not yet planned
    comes before (least_key of the last planned floor, the least rank not yet planned)."""
    floors = sorted(enumerate(FLOORS), key=lambda item: (item[1], item[0]))
    waiting = []
    for position, (rank, floor) in enumerate(floors):
        least = plan_floor(floor)
        waiting = sorted(waiting + list(expand(rank, least)), key=lambda candidate: candidate[0])
        later = [other for other, _ in floors[position + 1:]]
        bound = (least_key(least), min(later)) if later else None
        while waiting and (bound is None or waiting[0][0] < bound):
            yield waiting.pop(0)
