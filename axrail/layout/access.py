from axrail.layout import route
from axrail.layout.geometry import Box, um

FULL, DOWN, UP = "full", "down", "up"         # where the block's Metal2 leaves a pin's landing


def pin_band(slice_, x, nets):
    """Where the block's vertical Metal2 on a pin column needs its space: only the pin's net may be there."""
    r = slice_.rules
    half = r["M2.b"] + r["M2.a"] / 2     # the block routes Metal2 at its least width
    return (route.M2, frozenset(nets), Box(um(x - half), -1.0, um(x + half), um(slice_.height + 1)))


def pin_boxes(drawn, grid, router, net, column):
    x = grid.x[column]
    boxes = [box for layer, owner, box in drawn.fixed if owner == net and layer == route.M1 and box.x0 < x < box.x1]
    for start, end in sorted(router.edges.get(net, ())):
        if start[2] != route.M1 or not start[0] <= column <= end[0]:
            continue
        if start[0] == end[0]:
            boxes.append(grid.bar(start, end))
        else:
            boxes.append(grid.bar((column, start[1], route.M1), (column, start[1], route.M1)))
    for box in router.fillers.get(net, ()):
        if box[0] == route.M1 and box[1].x0 < x < box[1].x1:
            boxes.append(box[1])
    return boxes


def landing(router, grid, slice_, net, column, track, side=FULL):
    """The block can drop a Via1 on the net's Metal1 here: the Metal1 holds the cut, and one of
    the kit's Via1 Metal1 shapes, the cut and (unless side is None) the block's Metal2 toward that
    side keep their space from other nets."""
    r = slice_.rules
    cut = grid.cut(column, track)
    own = [box for owner, box in router.shapes[route.M1] if owner == net]
    if not any(box.x0 <= cut.x0 and box.y0 <= cut.y0 and cut.x1 <= box.x1 and cut.y1 <= box.y1 for box in own):
        return False
    if not router.clear("via", cut, net):
        return False
    x, y = grid.x[column], grid.y[track]
    across, along = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    pads = [Box(um(x - along), um(y - across), um(x + along), um(y + across)),
            Box(um(x - across), um(y - along), um(x + across), um(y + along))]
    if not any(router.clear(route.M1, pad, net) for pad in pads):
        return False
    return side is None or router.clear(route.M2, block_wire(slice_, x, side, y), net)


def block_wire(slice_, x, side=FULL, y=None):
    """The block's Metal2 on a pin column: across the row, or from a landing at y to one edge."""
    r = slice_.rules
    half = r["M2.a"] / 2
    reach = r["V1.a"] / 2 + r["V1.c1"]
    y0, y1 = 0.0, slice_.height
    if side == DOWN:
        y1 = um(y + reach)
    elif side == UP:
        y0 = um(y - reach)
    return Box(um(x - half), y0, um(x + half), y1)


def side_tracks(slice_, pin_tracks, side):
    """Pin tracks a port reserved toward one side may land on."""
    if side == FULL:
        return list(pin_tracks)
    middle = (len(pin_tracks) + 1) // 2
    return list(pin_tracks[:middle]) if side == DOWN else list(pin_tracks[len(pin_tracks) - middle:])


def reserved_band(slice_, grid, pin_tracks, column, side, port):
    """The band a reserved pin column keeps for its port: its block wire's room toward the side."""
    r = slice_.rules
    layer, nets, band = pin_band(slice_, grid.x[column], {port})
    tracks = side_tracks(slice_, pin_tracks, side)
    reach = r["V1.a"] / 2 + r["V1.c1"] + r["M2.b"]
    if side == DOWN:
        band = Box(band.x0, band.y0, band.x1, um(grid.y[max(tracks)] + reach))
    elif side == UP:
        band = Box(band.x0, um(grid.y[min(tracks)] - reach), band.x1, band.y1)
    return layer, nets, band


def blockers(router, slice_, net, x, band=None):
    """Other nets whose Metal2 lies where the block's wire on x needs its space."""
    band = band or pin_band(slice_, x, ())[2]
    return {owner for owner, box in router.shapes[route.M2] if owner != net and route.overlaps(box, band)}
