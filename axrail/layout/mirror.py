import itertools
import math

from axrail.layout import access, devices, place, planning, route, static, stub, wirecap, wiring
from axrail.layout.devices import SUPPLIES, SynthesisError
from axrail.layout.geometry import Box, CellLayout, Pin, um
from axrail.layout.tap import rails


def device_key(device, mapping):
    terminals = tuple(sorted((mapping.get(device.drain, device.drain), mapping.get(device.source, device.source))))
    return (device.kind, mapping.get(device.gate, device.gate), terminals, device.width, device.length,
            device.fingers)


def split(circuit):
    """The mirror map of net names and the two halves it swaps; shared nets map to themselves."""
    best = None
    for chosen in itertools.product((False, True), repeat=len(circuit.pairs)):
        mapping = {}
        for (first, second), swapped in zip(circuit.pairs, chosen):
            if swapped:
                mapping[first], mapping[second] = second, first
        keys = [device_key(device, {}) for device in circuit.devices]
        images = [device_key(device, mapping) for device in circuit.devices]
        if sorted(keys) != sorted(images) or any(key == image for key, image in zip(keys, images)):
            continue
        firsts = {first for (first, second), swapped in zip(circuit.pairs, chosen) if swapped}
        half = [device for device in circuit.devices
                if {device.drain, device.gate, device.source} & firsts]
        other = [device for device in circuit.devices if device not in half]
        if len(half) != len(other):
            continue
        if best is None or sum(chosen) > best[0]:
            best = (sum(chosen), mapping, half, other)
    if best is None:
        raise SynthesisError(f"{circuit.name}: no mirror map from its pair hints")
    return best[1], best[2], best[3]


def mirrored(box, axis_x):
    return Box(um(2 * axis_x - box.x1), box.y0, um(2 * axis_x - box.x0), box.y1)


def synthesise(circuit, slice_, spare=3):
    """Lay out one half, route it, and reflect it about a pin column in the middle of the cell; where
    it does not route, wider cells and placements with the gates further apart are tried, the narrowest first."""
    if not circuit.pairs:
        # A cell that names no pair has no mirror image and is drawn as a static cell
        return static.synthesise(circuit, slice_)
    mapping, half, _ = split(circuit)
    half_nets = {net for device in half for net in (device.drain, device.gate, device.source, device.body)}
    half_ports = [port for port in circuit.ports if port in half_nets]

    def expand(rank, least):
        for extra in range(spare + 1):
            yield (axis_steps(least, slice_) + extra, rank, extra), least

    failure = None
    for (_, _, extra), least in planning.narrowest_first(lambda floor: planning.plan(half, slice_, half_ports, floor),
                                                       expand, lambda least: axis_steps(least, slice_)):
        try:
            return draw_mirrored(circuit, slice_, mapping, half, half_ports, least, extra)
        except SynthesisError as error:
            failure = failure or error
    raise failure


def axis_steps(least, slice_):
    """Pin columns left of the first axis that the half's devices leave half a space to."""
    return math.ceil(round((least.extent - slice_.column_offset) / slice_.site_width, 6))


def draw_mirrored(circuit, slice_, mapping, half, half_ports, least, extra):
    shared = sorted({net for device in half for net in (device.drain, device.gate, device.source)}
                    - set(mapping) - set(SUPPLIES), key=circuit.ports.index)
    if len(shared) > 2:
        raise SynthesisError(f"{circuit.name}: {len(shared)} shared nets, but only two columns beside the axis")

    # The axis is the first pin column that the half's devices leave half a space to, plus extra sites
    site = slice_.site_width
    steps = axis_steps(least, slice_) + extra
    axis_x = slice_.column_x(steps)
    width = um(2 * axis_x)
    placement = place.widened(least, axis_x, slice_.rules.grid)

    cell = CellLayout(circuit.name, width, slice_.height)
    rails(cell, slice_)
    left = CellLayout(circuit.name, width, slice_.height)
    drawn = devices.draw_devices(left, placement, slice_, devices.pin_xs(slice_, axis_x))
    axis = drawn.x.index(axis_x)
    beside = drawn.x.index(slice_.column_x(steps - 1))

    # ROUTING
    # Shared nets cross the axis on Metal1, so their mirror images meet there. The columns
    # beside the axis carry their pins, so no Metal2 comes near either.
    r = slice_.rules
    drawn.cell.pins = cell.pins
    band = access.pin_band(slice_, axis_x, ())[2]
    reserved = wiring.sides(slice_, 0.0, None) + [
        (route.M1, frozenset(shared), Box(um(axis_x - r["M1.b"] / 2), -1.0, um(axis_x + r["M1.b"] / 2),
                                          um(slice_.height + 1))),
        (route.M2, frozenset(), Box(um(band.x0 - site), band.y0, band.x1, band.y1))]
    grid = wiring.routing_grid(drawn, slice_, reserved)
    terminals = dict(drawn.terminals)
    for net in shared:
        terminals[net] = terminals.get(net, []) + [{(axis, track, route.M1) for track in grid.m1_tracks}]
    drawn.terminals = terminals
    drawn.pins = [column for column in drawn.pins if column not in (axis, beside)]
    ports = [port for port in half_ports if port not in SUPPLIES and port not in shared]
    # No toll on the pin columns and no pin reached from one side only: the toll moved SN's trunk in
    # axrail_sdmlp_1 and took S against SN from 9.0 % to 14.0 % apart
    router, pins = wiring.route_nets(grid, slice_, ports, drawn, toll=0.0, one_side=False)

    # DRAW
    wiring.draw_routes(left, grid, router)
    devices.add_fixed(left, [item for item in drawn.fixed if item[1] not in SUPPLIES])
    for layer, boxes in left.shapes.items():
        for box in boxes:
            net = left.nets.get((layer, box))
            cell.add(layer, box, net)
            cell.add(layer, mirrored(box, axis_x), mapping.get(net, net))
    for layer, net, box in drawn.fixed:
        if net in SUPPLIES:
            for piece in (box, mirrored(box, axis_x)):
                cell.add(devices.LAYER[layer], piece, net)
                next(pin for pin in cell.pins if pin.name == net).boxes.append(piece)

    # PINS
    for net, column in pins.items():
        boxes = access.pin_boxes(drawn, grid, router, net, column)
        cell.add_pin(Pin(net, circuit.directions[net], "SIGNAL", "Metal1drawing", boxes))
        image = mapping[net]
        cell.add_pin(Pin(image, circuit.directions[image], "SIGNAL", "Metal1drawing",
                         [mirrored(box, axis_x) for box in boxes]))
    for index, net in enumerate(shared):
        boxes = access.pin_boxes(drawn, grid, router, net, beside)
        if not boxes:
            raise SynthesisError(f"{net}: no Metal1 beside the axis for its pin")
        if index == 1:
            boxes = [mirrored(box, axis_x) for box in boxes]
        cell.add_pin(Pin(net, circuit.directions[net], "SIGNAL", "Metal1drawing", boxes))

    # BALANCE
    pairs = [pair for pair in circuit.pairs if set(pair) <= set(shared)]
    if pairs:
        columns = dict(pins) | {net: beside for net in shared}
        room = stub.Room(grid, router, axis_x, slice_.rules.grid, keeps_landings(router, grid, slice_, columns))
        try:
            tables = stub.read_tables(wirecap.kit_tech())
            for first, second in pairs:
                chosen, _ = stub.level(stub.cell_shapes(cell), first, second, tables, room, axis_x)
                for piece in chosen:
                    for _, net, box in piece.drawn(axis_x):
                        cell.add(devices.LAYER[piece.start[2]], box, net)
        except stub.StubError as error:
            raise SynthesisError(f"{circuit.name}: {error}") from None
    devices.finish(cell, slice_)
    cell.pins.sort(key=lambda pin: circuit.ports.index(pin.name))
    return cell


def keeps_landings(router, grid, slice_, columns):
    """Accepts a stub and its reflection only where each net keeps the landing its pin column had."""
    tracks = [track for track in slice_.pin_tracks if track in grid.m1_tracks]

    def reachable(net, column):
        return any(access.landing(router, grid, slice_, net, column, track) for track in tracks)

    held = {net: column for net, column in columns.items() if reachable(net, column)}

    def accept(net, layer, box, image):
        shapes = router.shapes[layer]
        shapes += [(net, box), (net, image)]
        try:
            return all(reachable(owner, column) for owner, column in held.items())
        finally:
            del shapes[-2:]
    return accept
