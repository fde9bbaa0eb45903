import math

from axrail.layout import route
from axrail.layout.access import DOWN, FULL, UP, blockers, landing, pin_band, reserved_band, side_tracks
from axrail.layout.devices import LAYER, SUPPLIES, VIA_END, WIRE, SynthesisError, access_tracks
from axrail.layout.geometry import DBU, Box, region, um

PIN_TOLL = 2.0                                # cost of Metal2 over a pin column, in steps along a track


def sides(slice_, left, right):
    """Bands at the cell's sides that routed metal keeps half a space from."""
    r = slice_.rules
    bands = []
    for layer, space in ((route.M1, r["M1.b"]), (route.M2, r["M2.b"])):
        if left is not None:
            bands.append((layer, frozenset(), Box(um(left - 1), -1.0, um(left + space / 2), um(slice_.height + 1))))
        if right is not None:
            bands.append((layer, frozenset(), Box(um(right - space / 2), -1.0, um(right + 1), um(slice_.height + 1))))
    return bands


def routing_grid(drawn, slice_, reserved):
    r = slice_.rules
    n_access, p_access = access_tracks(slice_)
    rails_fixed = [(route.M1, pin.name, pin.boxes[0]) for pin in drawn.cell.pins if pin.use != "SIGNAL"]
    return route.Grid(
        columns=len(drawn.x), tracks=slice_.track_count + 1,
        x=list(drawn.x),
        y=[slice_.track_y(track) for track in range(slice_.track_count + 1)],
        wire=WIRE, via_end=VIA_END, space={route.M1: r["M1.b"], route.M2: r["M2.b"]},
        via=r["V1.a"], via_space=r["V1.b"],
        m1_tracks=set(range(n_access, p_access + 1)), m2_tracks=set(range(1, slice_.track_count)),
        fixed=drawn.fixed + rails_fixed, no_via=set(drawn.no_via), reserved=list(reserved),
        pitch=slice_.site_width)


def route_nets(grid, slice_, ports, drawn, toll=PIN_TOLL, one_side=True):
    """Route every net, and give each port a pin column where the block can reach it with a vertical
    Metal2: across the row where it can, else (with one_side) from the landing to one edge."""
    terminals = drawn.terminals
    pin_tracks = [track for track in slice_.pin_tracks if track in grid.m1_tracks]
    for port in ports:
        if port not in terminals:
            raise SynthesisError(f"{port}: the port reaches no gate or diffusion")
    nets = sorted((net for net in terminals if net not in SUPPLIES), key=lambda net: (-len(terminals[net]), net))
    base = list(grid.reserved)
    # Metal2 over any pin column costs more, so that ports keep columns the block can reach
    grid.tolls = [(route.M2, pin_band(slice_, grid.x[column], ())[2], toll) for column in drawn.pins if toll]

    # Route freely, then give each port a pin column it can be reached on; a port left
    # without one gets a column reserved for it, and everything is routed again.
    reserved = {}       # port -> (column, side)
    last = None
    failure = None
    for _ in range(3 * len(ports) + 1):
        grid.reserved = base + [reserved_band(slice_, grid, pin_tracks, column, side, port)
                                for port, (column, side) in reserved.items()]
        joined = dict(terminals)
        for port in ports:
            others = {column for owner, (column, _) in reserved.items() if owner != port}
            if port in reserved:
                column, side = reserved[port]
                nodes = {(column, track, route.M1) for track in side_tracks(slice_, pin_tracks, side)}
            else:
                nodes = {(column, track, route.M1) for column in drawn.pins if column not in others
                         for track in pin_tracks}
            joined[port] = terminals[port] + [nodes]
        router, failure = route_all(grid, nets, joined, slice_.rules)
        if router is None and last is not None and one_side:
            # Where the band across the row is too much, the port's column keeps room toward one side
            column, side = reserved[last]
            following = {FULL: DOWN, DOWN: UP}.get(side)
            if following is not None:
                reserved[last] = (column, following)
                continue
        if router is None:
            if reserved:
                held = ", ".join(f"{port} ({column}, {side})" for port, (column, side) in sorted(reserved.items()))
                failure = f"{failure}, with pin columns reserved for {held}"
            break

        def reachable(port, column, sides):
            return any(landing(router, grid, slice_, port, column, track, side)
                       for side in sides for track in side_tracks(slice_, pin_tracks, side if side else FULL))

        pins = {}
        for sides in ((FULL,), (DOWN, UP)) if one_side else ((FULL,),):
            candidates = {port: [column for column in drawn.pins if reachable(port, column, sides)]
                          for port in ports if port not in pins}
            ranked = sorted(candidates, key=lambda port: (port not in reserved, len(candidates[port]),
                                                          ports.index(port)))
            for port in ranked:
                free = [column for column in candidates[port] if column not in pins.values()]
                if free:
                    held = reserved.get(port, (None, None))[0]
                    pins[port] = held if held in free else free[0]
        unplaced = [port for port in ports if port not in pins]
        if not unplaced:
            return router, pins
        port = unplaced[0]
        if port in reserved and (reserved[port][1] != FULL or not one_side):
            failure = f"{port}: no pin column that the block can reach"
            break
        options = [column for column in drawn.pins
                   if column not in {held for owner, (held, _) in reserved.items() if owner != port}]
        if not options:
            failure = f"{port}: no pin column left"
            break
        near = drawn.pin_options[port]
        sides = (FULL,) if port not in reserved else (DOWN, UP)

        # Rounded so that a terminal midway between two columns ties and reserves the lower one
        def cost(choice):
            column, side = choice
            band = reserved_band(slice_, grid, pin_tracks, column, side, port)[2]
            return (not reachable(port, column, (None,)), len(blockers(router, slice_, port, grid.x[column], band)),
                    round(min(abs(grid.x[column] - x) for x in near), 6), column, side)

        reserved[port] = min(((column, side) for column in options for side in sides), key=cost)
        last = port
    raise SynthesisError(f"routing failed: {failure}")


def route_all(grid, nets, terminals, rules):
    """Route in a fixed order, moving a net that finds no path to the front; where every order
    tried blocks a net, negotiate."""
    attempt = list(nets)
    for _ in range(len(nets) + 1):
        try:
            router = route.Router(grid)
            for net in attempt:
                router.route(net, terminals[net])
            return complete(router, rules), None
        except route.RouteError as error:
            stuck = str(error).split(":")[0]
            attempt.remove(stuck)
            attempt.insert(0, stuck)

    try:
        return complete(route.negotiate(grid, nets, terminals), rules), None
    except route.RouteError as error:
        return None, f"{error} (negotiated)"


def complete(router, rules):
    """Grow short Metal1 and fill notches on a routed result."""
    router.fillers = {}
    grow_pads(router, rules["M1.d"], rules.grid)
    fill_notches(router)
    return router


def grow_pads(router, area, step):
    """Lengthen along x each piece of a net's Metal1 that is under M1.d, such as a lone Via1 pad."""
    for net in sorted({owner for owner, _ in router.shapes[route.M1]}):
        pieces = region([box for owner, box in router.shapes[route.M1] if owner == net])
        for polygon in pieces.merged().each():
            if polygon.area() * DBU * DBU >= area - 1e-9:
                continue
            frame = polygon.bbox()
            x0, y0, x1, y1 = (value * DBU for value in (frame.left, frame.bottom, frame.right, frame.top))
            least = math.ceil(round(area / (y1 - y0) / step, 6)) * step
            grown = None
            for start in (x0 - (least - (x1 - x0)) / 2, x0, x1 - least):
                start = math.floor(round(start / step, 6)) * step
                box = Box(um(start), um(y0), um(start + least), um(y1))
                if router.clear(route.M1, box, net):
                    grown = box
                    break
            if grown is None:
                raise route.RouteError(f"{net}: Metal1 at x = {um(x0)} is under M1.d and cannot grow")
            router.shapes[route.M1].append((net, grown))
            router.fillers.setdefault(net, []).append((route.M1, grown))


def fill_notches(router):
    """Bridge each gap under the space rule between two pieces of one net's metal."""
    for layer in (route.M1, route.M2):
        shapes = router.shapes[layer]
        limit = router.grid.space[layer]
        bridges = []
        for index, (net, first) in enumerate(shapes):
            for other, second in shapes[index + 1:]:
                if other != net or route.overlaps(first, second):
                    continue
                gap = route.spacing(first, second)
                if not 1e-9 < gap < limit - 1e-9:
                    continue
                bridge = gap_box(first, second)
                if bridge is None:
                    raise route.RouteError(f"{net}: two pieces of its metal meet at a corner, {gap:.3f} um apart")
                bridges.append((net, bridge))
        for net, bridge in dict.fromkeys(bridges):
            if not router.clear(layer, bridge, net):
                raise route.RouteError(f"{net}: the gap between two pieces of its metal cannot be filled")
            router.shapes[layer].append((net, bridge))
            router.fillers.setdefault(net, []).append((layer, bridge))


def gap_box(first, second):
    """The rectangle between two boxes that face each other along x or y, or None at a corner."""
    low, high = max(first.y0, second.y0), min(first.y1, second.y1)
    if low < high:
        return Box(min(first.x1, second.x1), low, max(first.x0, second.x0), high)
    low, high = max(first.x0, second.x0), min(first.x1, second.x1)
    if low < high:
        return Box(low, min(first.y1, second.y1), high, max(first.y0, second.y0))
    return None


def draw_routes(cell, grid, router):
    for net in sorted(router.edges):
        for start, end in sorted(router.edges[net]):
            cell.add(LAYER[start[2]], grid.bar(start, end), net)
        for column, track in sorted(router.vias.get(net, ())):
            cell.add("Via1drawing", grid.cut(column, track), net)
            for layer in (route.M1, route.M2):
                cell.add(LAYER[layer], grid.pad(column, track, layer), net)
    for net in sorted(router.fillers):
        for layer, box in router.fillers[net]:
            cell.add(LAYER[layer], box, net)
