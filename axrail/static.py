import math
from dataclasses import dataclass, field

from axrail import fold, order, place, route
from axrail.geometry import BOUNDARY_LAYER, DBU, Box, CellLayout, Pin, region, um
from axrail.tap import rails

SUPPLIES = ("VDD", "VSS")
WIRE = {route.M1: 0.21, route.M2: 0.20}     # Metal1 wide enough for Via1's side enclosure
VIA_END = {route.M1: 0.145, route.M2: 0.155}  # Via1 end enclosure; Metal2 a little more for M2.d
LAYER = {route.M1: "Metal1drawing", route.M2: "Metal2drawing"}
METAL_PAD = 2 * VIA_END[route.M1]             # a gate pad's Metal1 along x
FLOORS = (0.0, 0.72, 0.96)                    # least gate pitches tried in turn, the last that of a pin column pair
SHARES = (0.5, 0.0, 1.0)                      # where a wider cell's spare room goes, as a share on the left
FULL, DOWN, UP = "full", "down", "up"         # where the block's Metal2 leaves a pin's landing
PIN_TOLL = 2.0                                # cost of Metal2 over a pin column, in steps along a track


class SynthesisError(Exception):
    pass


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


def pin_xs(slice_, right):
    """Pin columns up to x = right."""
    count = int(math.floor(round((right - slice_.column_offset) / slice_.site_width, 6))) + 1
    return [slice_.column_x(column) for column in range(count)]


def contact_stack(slice_, region, x, limit):
    """Contacts from the rail side of the diffusion, as many as stay within the strap's limit."""
    r = slice_.rules
    size, space, margin, cap = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"], r["M1.c1"]
    if region.side == "n":
        start, room = region.y0 + margin, min(region.y1 - margin, limit - cap) - (region.y0 + margin)
    else:
        start, room = None, region.y1 - margin - max(region.y0 + margin, limit + cap)
    count = math.floor((room + space) / (size + space) + 1e-9)
    if count < 1:
        raise SynthesisError(f"column {region.column}: no room for a contact on the {region.side} diffusion")
    pitch = size + space
    if region.side == "n":
        bottoms = [start + k * pitch for k in range(count)]
    else:
        bottoms = [region.y1 - margin - size - k * pitch for k in reversed(range(count))]
    half = size / 2
    return [Box(um(x - half), um(bottom), um(x + half), um(bottom + size)) for bottom in bottoms]


def gate_track(slice_, placement):
    r = slice_.rules
    clearance = r["Cnt.a"] / 2 + r["Cnt.e"]
    n_top = max((box.y1 for side, box in placement.activ if side == "n"), default=slice_.n_bound)
    p_bottom = min((box.y0 for side, box in placement.activ if side == "p"), default=slice_.height - slice_.p_bound)
    fitting = [track for track in range(slice_.track_count)
               if slice_.track_y(track) - clearance >= n_top - 1e-9
               and slice_.track_y(track) + clearance <= p_bottom + 1e-9]
    if not fitting:
        raise SynthesisError("no track between the diffusions can hold a gate contact (Cnt.e)")
    return min(fitting, key=lambda track: (abs(slice_.track_y(track) - slice_.nwell_edge), track))


def access_tracks(slice_):
    """Lowest and highest tracks whose Metal1 clears the rails."""
    r = slice_.rules
    half = WIRE[route.M1] / 2
    clear = slice_.rail_width / 2 + r["M1.b"] + half
    tracks = [track for track in range(slice_.track_count + 1)
              if slice_.track_y(track) >= clear - 1e-9 and slice_.track_y(track) <= slice_.height - clear + 1e-9]
    return tracks[0], tracks[-1]


@dataclass
class Drawn:
    """Devices drawn into a cell, with what the router needs."""
    cell: CellLayout
    placement: place.Placement
    gate_track: int
    x: list                                          # the router's columns: pin columns and every contact
    pins: list                                       # indexes of the pin columns
    fixed: list = field(default_factory=list)        # (layer, net, Box) of fixed metal
    terminals: dict = field(default_factory=dict)    # net -> list of node sets
    pin_options: dict = field(default_factory=dict)  # net -> x of its terminals
    no_via: set = field(default_factory=set)


def draw_devices(cell, placement, slice_, pins):
    """Diffusion, poly, contacts, straps and gate pads; pins are the x of the pin columns."""
    r = slice_.rules
    track_g = gate_track(slice_, placement)
    y_gate = slice_.track_y(track_g)
    xs = sorted(set(pins) | set(placement.contact_columns))
    column = {x: index for index, x in enumerate(xs)}
    drawn = Drawn(cell, placement, track_g, xs, [column[x] for x in pins])
    half_wire = WIRE[route.M1] / 2
    n_access, p_access = access_tracks(slice_)

    # Straps stay clear of the tracks next to their access track, which run across the cell
    n_limit = um(slice_.track_y(n_access + 1) - half_wire - r["M1.b"])
    p_limit = um(slice_.track_y(p_access - 1) + half_wire + r["M1.b"])
    shortest = r["M1.d"] / WIRE[route.M1]

    # DIFFUSION AND CONTACTS
    for side, box in placement.activ:
        cell.add("Activdrawing", box)
    for region in placement.regions:
        if not region.contacted:
            continue
        x = region.x
        limit = n_limit if region.side == "n" else p_limit
        contacts = contact_stack(slice_, region, x, limit)
        for contact in contacts:
            cell.add("Contdrawing", contact)
        y0 = um(contacts[0].y0 - r["M1.c1"])
        y1 = um(contacts[-1].y1 + r["M1.c1"])
        if region.net in SUPPLIES:
            expected = "VSS" if region.side == "n" else "VDD"
            if region.net != expected:
                raise SynthesisError(f"x = {x}: {region.net} on the {region.side} side")
            y0, y1 = (0.0, y1) if region.net == "VSS" else (y0, slice_.height)
            drawn.fixed.append((route.M1, region.net, Box(um(x - half_wire), y0, um(x + half_wire), y1)))
            continue
        track = n_access if region.side == "n" else p_access
        y_track = slice_.track_y(track)
        y0, y1 = min(y0, um(y_track - half_wire)), max(y1, um(y_track + half_wire))
        if y1 - y0 < shortest:
            y0, y1 = (y0, um(y0 + shortest)) if region.side == "n" else (um(y1 - shortest), y1)
        if (region.side == "n" and y1 > n_limit + 1e-9) or (region.side == "p" and y0 < p_limit - 1e-9):
            raise SynthesisError(f"x = {x}: the strap reaches the routing tracks")
        drawn.fixed.append((route.M1, region.net, Box(um(x - half_wire), y0, um(x + half_wire), y1)))
        drawn.terminals.setdefault(region.net, []).append({(column[x], track, route.M1)})
        drawn.pin_options.setdefault(region.net, []).append(x)

    # GATES
    half_pad = r["Cnt.a"] / 2 + r["Cnt.d"]
    half_contact = r["Cnt.a"] / 2
    # A Via1 this close to a gate pad would leave the pad's Metal1 under M1.d
    crowded = r["M1.d"] / WIRE[route.M1] - 2 * VIA_END[route.M1]
    for gate in placement.gates:
        item, x, length = gate.item, gate.x, gate.length
        if item.nmos and item.pmos and item.nmos.finger.gate != item.pmos.finger.gate:
            raise SynthesisError(f"x = {x}: split gates are not drawn")
        low = slice_.n_bound - r["Gat.c"] if item.nmos else um(y_gate - half_pad)
        high = (slice_.height - slice_.p_bound + r["Gat.c"]) if item.pmos else um(y_gate + half_pad)
        cell.add("GatPolydrawing", Box(um(x - length / 2), um(low), um(x + length / 2), um(high)))
        centre = gate.contact_x
        cell.add("GatPolydrawing", Box(um(min(centre - half_pad, x - length / 2)), um(y_gate - half_pad),
                                       um(max(centre + half_pad, x + length / 2)), um(y_gate + half_pad)))
        cell.add("Contdrawing", Box(um(centre - half_contact), um(y_gate - half_contact),
                                    um(centre + half_contact), um(y_gate + half_contact)))
        pad = Box(um(centre - VIA_END[route.M1]), um(y_gate - half_wire),
                  um(centre + VIA_END[route.M1]), um(y_gate + half_wire))
        drawn.fixed.append((route.M1, item.gate, pad))

        # A gate pad alone is under M1.d, so its net always leaves it on Metal1
        for index, other in enumerate(xs):
            if abs(other - centre) < crowded - 1e-9:
                drawn.no_via.add((index, track_g))
        node = (column[centre], track_g, route.M1)
        drawn.terminals.setdefault(item.gate, []).append({node})
        drawn.pin_options.setdefault(item.gate, []).append(centre)
    pads = {(column[gate.contact_x], track_g, route.M1) for gate in placement.gates}
    for net, found in drawn.terminals.items():
        if len(found) == 1 and found[0] <= pads:
            index = next(iter(found[0]))[0]
            found.append({(index, track_g + 1, route.M1), (index, track_g - 1, route.M1)})
    return drawn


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


def finish(cell, slice_):
    cell.add("NWelldrawing", Box(0, slice_.nwell_edge, cell.width, slice_.nwell_top))
    cell.add("pSDdrawing", Box(0, slice_.nwell_edge, cell.width, slice_.psd_top))
    cell.add(BOUNDARY_LAYER, Box(0, 0, cell.width, slice_.height))


def add_fixed(cell, fixed):
    for layer, net, box in fixed:
        cell.add(LAYER[layer], box, net)
        if net in SUPPLIES:
            next(pin for pin in cell.pins if pin.name == net).boxes.append(box)


def synthesise(circuit, slice_, spare=1):
    """Draw a static cell at the rule pitches; where it does not route, wider cells and placements
    with the gates further apart are tried, the narrowest first."""
    for port in circuit.ports:
        if port not in circuit.directions:
            raise SynthesisError(f"{port}: no direction")
    def plan_floor(floor):
        try:
            return plan(circuit.devices, slice_, circuit.ports, floor, circuit.order)
        except place.PlaceError as error:
            raise SynthesisError(f"{circuit.name}: {error}") from None

    def expand(rank, least):
        for extra in range(spare + 1):
            width = um(least.width + extra * slice_.site_width)
            for offset, share in enumerate(SHARES):
                yield (width, rank, extra, offset), (least, width, share)

    failure = None
    for _, (least, width, share) in narrowest_first(plan_floor, expand, lambda least: least.width):
        try:
            return draw_cell(circuit, slice_, place.widened(least, width, slice_.rules.grid, share))
        except SynthesisError as error:
            failure = failure or error
    raise failure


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


def draw_cell(circuit, slice_, placement):
    cell = CellLayout(circuit.name, placement.width, slice_.height)
    rails(cell, slice_)
    drawn = draw_devices(cell, placement, slice_, pin_xs(slice_, placement.width))

    # ROUTING
    grid = routing_grid(drawn, slice_, sides(slice_, 0.0, placement.width))
    ports = [port for port in circuit.ports if port not in SUPPLIES]
    router, pins = route_nets(grid, slice_, ports, drawn)

    # DRAW
    draw_routes(cell, grid, router)
    add_fixed(cell, drawn.fixed)
    for net, column in pins.items():
        cell.add_pin(Pin(net, circuit.directions[net], "SIGNAL", "Metal1drawing",
                         pin_boxes(drawn, grid, router, net, column)))
    finish(cell, slice_)
    cell.pins.sort(key=lambda pin: circuit.ports.index(pin.name))
    return cell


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

        def cost(choice):
            column, side = choice
            band = reserved_band(slice_, grid, pin_tracks, column, side, port)[2]
            return (not reachable(port, column, (None,)), len(blockers(router, slice_, port, grid.x[column], band)),
                    min(abs(grid.x[column] - x) for x in near), column, side)

        reserved[port] = min(((column, side) for column in options for side in sides), key=cost)
        last = port
    raise SynthesisError(f"routing failed: {failure}")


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
