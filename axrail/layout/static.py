from axrail.layout import place
from axrail.layout.access import pin_boxes
from axrail.layout.devices import SUPPLIES, SynthesisError, add_fixed, draw_devices, finish, pin_xs
from axrail.layout.geometry import CellLayout, Pin, um
from axrail.layout.planning import SHARES, narrowest_first, plan
from axrail.layout.tap import rails
from axrail.layout.wiring import draw_routes, route_nets, routing_grid, sides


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
