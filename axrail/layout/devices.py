import math
from dataclasses import dataclass, field

from axrail.layout import place, route
from axrail.layout.geometry import BOUNDARY_LAYER, Box, CellLayout, um

SUPPLIES = ("VDD", "VSS")
WIRE = {route.M1: 0.21, route.M2: 0.20}     # Metal1 wide enough for Via1's side enclosure
VIA_END = {route.M1: 0.145, route.M2: 0.155}  # Via1 end enclosure; Metal2 a little more for M2.d
LAYER = {route.M1: "Metal1drawing", route.M2: "Metal2drawing"}
METAL_PAD = 2 * VIA_END[route.M1]             # a gate pad's Metal1 along x


class SynthesisError(Exception):
    pass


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

    # The distance is rounded so that two tracks either side of the edge tie and the lower is taken.
    # Unrounded, the float difference can favour the upper one
    return min(fitting, key=lambda track: (round(abs(slice_.track_y(track) - slice_.nwell_edge), 6), track))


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


def add_fixed(cell, fixed):
    for layer, net, box in fixed:
        cell.add(LAYER[layer], box, net)
        if net in SUPPLIES:
            next(pin for pin in cell.pins if pin.name == net).boxes.append(box)


def finish(cell, slice_):
    cell.add("NWelldrawing", Box(0, slice_.nwell_edge, cell.width, slice_.nwell_top))
    cell.add("pSDdrawing", Box(0, slice_.nwell_edge, cell.width, slice_.psd_top))
    cell.add(BOUNDARY_LAYER, Box(0, 0, cell.width, slice_.height))
