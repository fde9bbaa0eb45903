import math
from dataclasses import dataclass, field

from axrail import fold, order, route
from axrail.geometry import BOUNDARY_LAYER, Box, CellLayout, Pin, um
from axrail.tap import rails

SUPPLIES = ("VDD", "VSS")
WIRE = {route.M1: 0.21, route.M2: 0.20}     # Metal1 wide enough for Via1's side enclosure
VIA_END = {route.M1: 0.145, route.M2: 0.155}  # Via1 end enclosure; Metal2 a little more for M2.d
LAYER = {route.M1: "Metal1drawing", route.M2: "Metal2drawing"}


class SynthesisError(Exception):
    pass


@dataclass
class Region:
    side: str           # n or p
    column: int
    net: str
    y0: float           # common diffusion of the fingers that meet here
    y1: float
    contacted: bool = False


@dataclass
class Placement:
    width: float
    columns: int
    gates: list = field(default_factory=list)       # (column, Column)
    regions: list = field(default_factory=list)
    activ: list = field(default_factory=list)       # (side, Box)


def band(slice_, side, width):
    if side == "n":
        return slice_.n_bound, um(slice_.n_bound + width)
    top = um(slice_.height - slice_.p_bound)
    return um(top - width), top


def contact_x(slice_, column, columns):
    r = slice_.rules
    edge = r["Act.b"] / 2 + r["Cnt.c"] + r["Cnt.a"] / 2
    return um(min(max(slice_.column_x(column), edge), columns * slice_.site_width - edge))


def place(sequence, slice_, total=None):
    """Grid columns for the sequence; total is the whole cell's column count where it is wider."""
    grid_columns = []
    column = 0
    for item in sequence:
        if item.gap_before:
            column += 2
        grid_columns.append((column + 1, item))
        column += 2
    count = column + 1
    width = um(count * slice_.site_width)
    placement = Placement(width, count, grid_columns)

    # S/D regions and diffusion
    enclosure = slice_.rules["Cnt.a"] / 2 + slice_.rules["Cnt.c"]
    regions = {}
    for gate_column, item in grid_columns:
        for side, placed in (("n", item.nmos), ("p", item.pmos)):
            if placed is None:
                continue
            y0, y1 = band(slice_, side, placed.finger.width)
            for sd_column, net in ((gate_column - 1, placed.left), (gate_column + 1, placed.right)):
                key = (side, sd_column)
                if key in regions:
                    region = regions[key]
                    if region.net != net:
                        raise SynthesisError(f"column {sd_column}: {region.net} and {net} meet on one diffusion")
                    region.y0, region.y1 = max(region.y0, y0), min(region.y1, y1)
                else:
                    regions[key] = Region(side, sd_column, net, y0, y1)
            left = contact_x(slice_, gate_column - 1, total or count) - enclosure
            right = contact_x(slice_, gate_column + 1, total or count) + enclosure
            placement.activ.append((side, Box(um(left), y0, um(right), y1)))
    placement.regions = [regions[key] for key in sorted(regions, key=lambda key: (key[1], key[0]))]
    return placement


def mark_contacts(placement, circuit):
    uses = {}
    for region in placement.regions:
        uses.setdefault(region.net, []).append(region)
    gate_nets = {item.gate for _, item in placement.gates}
    for region in placement.regions:
        shared_only = (len(uses[region.net]) == 1 and region.net not in gate_nets
                       and region.net not in circuit.ports)
        region.contacted = not shared_only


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
    placement: Placement
    gate_track: int
    fixed: list = field(default_factory=list)        # (layer, net, Box) of fixed metal
    terminals: dict = field(default_factory=dict)    # net -> list of node sets
    pin_options: dict = field(default_factory=dict)  # net -> list of (column, node set)
    no_via: set = field(default_factory=set)


def plan(devices, slice_):
    try:
        fingers = fold.fold_all(devices, slice_)
    except fold.FoldError as error:
        raise SynthesisError(str(error)) from None
    return order.order(fingers)


def draw_devices(cell, placement, circuit, slice_, columns=None):
    """Diffusion, poly, contacts, straps and gate pads; columns is the whole cell's count for the edges."""
    r = slice_.rules
    columns = columns or placement.columns
    mark_contacts(placement, circuit)
    track_g = gate_track(slice_, placement)
    y_gate = slice_.track_y(track_g)
    drawn = Drawn(cell, placement, track_g)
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
        x = slice_.column_x(region.column)
        limit = n_limit if region.side == "n" else p_limit
        contacts = contact_stack(slice_, region, contact_x(slice_, region.column, columns), limit)
        for contact in contacts:
            cell.add("Contdrawing", contact)
        y0 = um(contacts[0].y0 - r["M1.c1"])
        y1 = um(contacts[-1].y1 + r["M1.c1"])
        if region.net in SUPPLIES:
            expected = "VSS" if region.side == "n" else "VDD"
            if region.net != expected:
                raise SynthesisError(f"column {region.column}: {region.net} on the {region.side} side")
            y0, y1 = (0.0, y1) if region.net == "VSS" else (y0, slice_.height)
            drawn.fixed.append((route.M1, region.net, Box(um(x - half_wire), y0, um(x + half_wire), y1)))
            continue
        track = n_access if region.side == "n" else p_access
        y_track = slice_.track_y(track)
        y0, y1 = min(y0, um(y_track - half_wire)), max(y1, um(y_track + half_wire))
        if y1 - y0 < shortest:
            y0, y1 = (y0, um(y0 + shortest)) if region.side == "n" else (um(y1 - shortest), y1)
        if (region.side == "n" and y1 > n_limit + 1e-9) or (region.side == "p" and y0 < p_limit - 1e-9):
            raise SynthesisError(f"column {region.column}: the strap reaches the routing tracks")
        drawn.fixed.append((route.M1, region.net, Box(um(x - half_wire), y0, um(x + half_wire), y1)))
        nodes = {(region.column, track, route.M1)}
        drawn.terminals.setdefault(region.net, []).append(nodes)
        drawn.pin_options.setdefault(region.net, []).append((region.column, nodes))

    # GATES
    poly_pad = r["Cnt.a"] / 2 + r["Cnt.d"]
    for column, item in placement.gates:
        x = slice_.column_x(column)
        if item.nmos and item.pmos and item.nmos.finger.gate != item.pmos.finger.gate:
            raise SynthesisError(f"column {column}: split gates are not drawn")
        length = (item.nmos or item.pmos).finger.length
        low = slice_.n_bound - r["Gat.c"] if item.nmos else um(y_gate - poly_pad)
        high = (slice_.height - slice_.p_bound + r["Gat.c"]) if item.pmos else um(y_gate + poly_pad)
        cell.add("GatPolydrawing", Box(um(x - length / 2), um(low), um(x + length / 2), um(high)))
        cell.add("GatPolydrawing", Box(um(x - poly_pad), um(y_gate - poly_pad), um(x + poly_pad), um(y_gate + poly_pad)))
        cell.add("Contdrawing", Box(um(x - r["Cnt.a"] / 2), um(y_gate - r["Cnt.a"] / 2),
                                    um(x + r["Cnt.a"] / 2), um(y_gate + r["Cnt.a"] / 2)))
        pad = Box(um(x - VIA_END[route.M1]), um(y_gate - half_wire), um(x + VIA_END[route.M1]), um(y_gate + half_wire))
        drawn.fixed.append((route.M1, item.gate, pad))

        # A gate pad alone is under M1.d, so its net always leaves it on Metal1
        drawn.no_via.add((column, track_g))
        node = (column, track_g, route.M1)
        drawn.terminals.setdefault(item.gate, []).append({node})
        drawn.pin_options.setdefault(item.gate, []).append((column, {node}))
    pads = {(column, track_g, route.M1) for column, _ in placement.gates}
    for net, found in drawn.terminals.items():
        if len(found) == 1 and found[0] <= pads:
            column = next(iter(found[0]))[0]
            found.append({(column, track_g + 1, route.M1), (column, track_g - 1, route.M1)})
    return drawn


def routing_grid(drawn, slice_, columns, edges=None):
    """The router's grid; edges are the columns on the cell's sides, where no Via1 may land."""
    r = slice_.rules
    n_access, p_access = access_tracks(slice_)
    rails_fixed = [(route.M1, pin.name, pin.boxes[0]) for pin in drawn.cell.pins if pin.use != "SIGNAL"]
    return route.Grid(
        columns=columns, tracks=slice_.track_count + 1,
        x=[slice_.column_x(column) for column in range(columns)],
        y=[slice_.track_y(track) for track in range(slice_.track_count + 1)],
        wire=WIRE, via_end=VIA_END, space={route.M1: r["M1.b"], route.M2: r["M2.b"]},
        via=r["V1.a"], via_space=r["V1.b"],
        m1_tracks=set(range(n_access, p_access + 1)), m2_tracks=set(range(1, slice_.track_count)),
        fixed=drawn.fixed + rails_fixed, no_via=drawn.no_via | edge_vias(slice_, edges))


def edge_vias(slice_, edges):
    # A Via1's Metal2 pad reaches 0.155 um along x, which would leave M2.b to a neighbour's pad
    return {(column, track) for column in edges for track in range(slice_.track_count + 1)}


def pin_boxes(drawn, grid, router, net, column):
    boxes = [box for layer, owner, box in drawn.fixed if owner == net and layer == route.M1
             and box.x0 < grid.x[column] < box.x1]
    for start, end in sorted(router.edges.get(net, ())):
        if start[2] != route.M1 or not start[0] <= column <= end[0]:
            continue
        if start[0] == end[0]:
            boxes.append(grid.bar(start, end))
        else:
            boxes.append(grid.bar((column, start[1], route.M1), (column, start[1], route.M1)))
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


def synthesise(circuit, slice_):
    for port in circuit.ports:
        if port not in circuit.directions:
            raise SynthesisError(f"{port}: no direction")
    placement = place(plan(circuit.devices, slice_), slice_)
    cell = CellLayout(circuit.name, placement.width, slice_.height)
    rails(cell, slice_)
    drawn = draw_devices(cell, placement, circuit, slice_)

    # ROUTING
    grid = routing_grid(drawn, slice_, placement.columns, edges=(0, placement.columns - 1))
    ports = [port for port in circuit.ports if port not in SUPPLIES]
    router, pins = route_nets(grid, ports, drawn.terminals, drawn.pin_options, set(slice_.pin_tracks))

    # DRAW
    draw_routes(cell, grid, router)
    add_fixed(cell, drawn.fixed)
    for net, column in pins.items():
        cell.add_pin(Pin(net, circuit.directions[net], "SIGNAL", "Metal1drawing",
                         pin_boxes(drawn, grid, router, net, column)))
    finish(cell, slice_)
    cell.pins.sort(key=lambda pin: circuit.ports.index(pin.name))
    return cell


def route_all(grid, nets, terminals):
    attempt = list(nets)
    for _ in range(len(nets) + 1):
        router = route.Router(grid)
        try:
            for net in attempt:
                router.route(net, terminals[net])
        except route.RouteError as error:
            stuck = str(error).split(":")[0]
            attempt.remove(stuck)
            attempt.insert(0, stuck)
            continue
        return router, None

    # Each order tried blocks a net
    try:
        return route.negotiate(grid, nets, terminals), None
    except route.RouteError as error:
        return None, str(error)


def metal2_columns(router):
    crossed = {}
    for net, edges in router.edges.items():
        for start, end in edges:
            if start[2] == route.M2:
                for column in range(start[0], end[0] + 1):
                    crossed.setdefault(column, set()).add(net)
    for net, vias in router.vias.items():
        for column, _ in vias:
            crossed.setdefault(column, set()).add(net)
    return crossed


def pin_columns(router, grid, port, pin_tracks, fixed_columns):
    columns = set(fixed_columns)
    for start, end in router.edges.get(port, ()):
        if start[2] == route.M1:
            for column in range(start[0], end[0] + 1):
                for track in range(start[1], end[1] + 1):
                    if track in pin_tracks:
                        columns.add(column)
    return columns


def route_nets(grid, ports, terminals, pin_options, pin_tracks):
    nets = sorted((net for net in terminals if net not in SUPPLIES), key=lambda net: (-len(terminals[net]), net))
    for port in ports:
        if port not in pin_options:
            raise SynthesisError(f"{port}: the port reaches no gate or diffusion")

    # Route freely, then give each port a column that no other net's Metal2 crosses;
    # a port left without one gets a reserved column and everything is routed again.
    reserved = {}
    failure = None
    for _ in range(len(ports) + 1):
        grid.pin_columns = {**grid.pin_columns, **reserved}
        router, failure = route_all(grid, nets, terminals)
        if router is None:
            if reserved:
                held = ", ".join(f"{port} ({column})" for column, port in sorted(reserved.items()))
                failure = f"{failure}, with pin columns reserved for {held}"
            break
        crossed = metal2_columns(router)
        candidates = {}
        for port in ports:
            own = pin_columns(router, grid, port, pin_tracks, [column for column, _ in pin_options[port]])
            candidates[port] = sorted(column for column in own if crossed.get(column, {port}) <= {port})
        pins = {}
        for port in sorted(ports, key=lambda port: (len(candidates[port]), ports.index(port))):
            free = [column for column in candidates[port] if column not in pins.values()]
            if free:
                pins[port] = free[0]
        unplaced = [port for port in ports if port not in pins]
        if not unplaced:
            return router, pins
        port = unplaced[0]
        options = [column for column, _ in pin_options[port] if column not in reserved]
        if not options:
            failure = f"{port}: no column left for its pin"
            break
        reserved[min(options, key=lambda column: (len(crossed.get(column, ())), column))] = port
    raise SynthesisError(f"routing failed: {failure}")


def draw_routes(cell, grid, router):
    for net in sorted(router.edges):
        for start, end in sorted(router.edges[net]):
            cell.add(LAYER[start[2]], grid.bar(start, end), net)
        for column, track in sorted(router.vias.get(net, ())):
            cell.add("Via1drawing", grid.cut(column, track), net)
            for layer in (route.M1, route.M2):
                cell.add(LAYER[layer], grid.pad(column, track, layer), net)
