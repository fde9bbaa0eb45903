import math
from dataclasses import dataclass, field

from axrail.layout.geometry import Box, um

LEFT, RIGHT = -1, 1
SIDES = ("n", "p")


class PlaceError(Exception):
    pass


@dataclass
class Region:
    side: str           # n or p
    net: str
    x: float            # contact column, or the middle of uncontacted diffusion
    y0: float           # common diffusion of the fingers that meet here
    y1: float
    contacted: bool = False
    fingers: tuple = ()  # gate indexes on either side


@dataclass
class Gate:
    item: object        # order.Column
    x: float            # centre of the poly line
    pad: int            # LEFT or RIGHT: the side the poly pad reaches past its line
    contact_x: float
    length: float


@dataclass
class Placement:
    width: float        # whole sites
    extent: float       # right edge of everything drawn, with half a space to the next cell
    gates: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    activ: list = field(default_factory=list)       # (side, Box)

    @property
    def contact_columns(self):
        """Every contact's x: contacted diffusion and gate pads."""
        xs = {region.x for region in self.regions if region.contacted}
        return sorted(xs | {gate.contact_x for gate in self.gates})


def band(slice_, side, width):
    if side == "n":
        return slice_.n_bound, um(slice_.n_bound + width)
    top = um(slice_.height - slice_.p_bound)
    return um(top - width), top


def finger(item, side):
    return item.nmos if side == "n" else item.pmos


def join_regions(sequence, ports):
    """Diffusion of each side as regions: shared where adjacent fingers meet on one net, ends elsewhere."""
    regions = []
    for side in SIDES:
        previous = None
        for index, item in enumerate(sequence):
            placed = finger(item, side)
            if placed is None:
                continue
            if previous is not None and previous[0] == index - 1 and previous[1].right == placed.left:
                regions[-1].fingers = (index - 1, index)
            else:
                regions.append(Region(side, placed.left, 0.0, 0.0, 0.0, fingers=(None, index)))
            regions.append(Region(side, placed.right, 0.0, 0.0, 0.0, fingers=(index, None)))
            previous = (index, placed)

    uses = {}
    for region in regions:
        uses[region.net] = uses.get(region.net, 0) + 1
    gate_nets = {item.gate for item in sequence}
    for region in regions:
        region.contacted = not (uses[region.net] == 1 and region.net not in gate_nets and region.net not in ports)
    return regions


class Rules:
    """The pitches the placement needs, from the rule table."""

    def __init__(self, slice_, metal_pad, floor=0.0):
        r = slice_.rules
        self.snap = r.snap_up
        self.gate_space = r["Gat.b"]
        self.pad_width = r["Cnt.a"] + 2 * r["Cnt.d"]
        self.contact = r["Cnt.a"]
        self.contact_gate = r["Cnt.f"]
        self.enclosure = r["Cnt.a"] / 2 + r["Cnt.c"]
        self.break_space = r["Act.b"]
        self.extension = r["Act.c"]
        self.poly_activ = r["Gat.d"]
        self.metal_pad = metal_pad
        self.metal_space = r["M1.b"]
        self.floor = floor

    def reach(self, length):
        """Centre of a gate to its end contact's centre."""
        return length / 2 + self.contact_gate + self.contact / 2

    def edge(self, length):
        """Centre of an end gate to the cell's side: the end contact's diffusion keeps half of Act.b."""
        return self.reach(length) + self.enclosure + self.break_space / 2

    def protrusion(self, length):
        return max(0.0, self.pad_width - length)

    def pad_offset(self, length, side):
        """Gate pad contact's x from its line's centre."""
        return side * (self.pad_width / 2 - length / 2) if self.pad_width > length else 0.0


def junction(rules, left, right, region_kind):
    """Least pitch that one side's diffusion asks between two adjacent gates."""
    kind, widths = region_kind
    lengths = (left.finger.length + right.finger.length) / 2
    if kind == "break":
        return lengths + 2 * rules.reach(0) + 2 * rules.enclosure + rules.break_space
    least = lengths + rules.gate_space
    if kind == "contacted":
        least = max(least, lengths + 2 * rules.contact_gate + rules.contact)
    if widths[0] != widths[1]:
        # A step in the diffusion keeps Act.c from the wider gate and Gat.d from the narrower line
        least = max(least, lengths + rules.extension + rules.poly_activ)
    return least


def junction_kinds(sequence, regions):
    """For each pair of adjacent gates and each side, how their diffusion meets."""
    shared = {}
    for region in regions:
        left, right = region.fingers
        if left is not None and right is not None:
            shared[(region.side, left)] = region
    kinds = {}
    for index in range(len(sequence) - 1):
        for side in SIDES:
            first, second = finger(sequence[index], side), finger(sequence[index + 1], side)
            if first is None or second is None:
                continue
            region = shared.get((side, index))
            widths = (first.finger.width, second.finger.width)
            if region is None:
                kinds[(index, side)] = ("break", widths)
            else:
                kinds[(index, side)] = ("contacted" if region.contacted else "shared", widths)
    return kinds


def far_pitches(rules, sequence):
    """Least distance between fingers of one side with gates of the other side only between them."""
    least = {}
    for side in SIDES:
        indexes = [index for index, item in enumerate(sequence) if finger(item, side) is not None]
        for first, second in zip(indexes, indexes[1:]):
            if second > first + 1:
                lengths = (finger(sequence[first], side).finger.length
                           + finger(sequence[second], side).finger.length) / 2
                distance = lengths + 2 * rules.reach(0) + 2 * rules.enclosure + rules.break_space
                least[(first, second)] = max(least.get((first, second), 0.0), distance)
    return least


def pitch(rules, sequence, kinds, index, left_pad, right_pad):
    left, right = sequence[index], sequence[index + 1]
    left_length = (left.nmos or left.pmos).finger.length
    right_length = (right.nmos or right.pmos).finger.length

    # Poly lines with their pads, and the gate pads' Metal1
    reach_left = left_length / 2 + (rules.protrusion(left_length) if left_pad == RIGHT else 0.0)
    reach_right = right_length / 2 + (rules.protrusion(right_length) if right_pad == LEFT else 0.0)
    least = reach_left + rules.gate_space + reach_right
    offsets = rules.pad_offset(left_length, left_pad) - rules.pad_offset(right_length, right_pad)
    least = max(least, rules.metal_pad + rules.metal_space + offsets, rules.floor)

    for side in SIDES:
        kind = kinds.get((index, side))
        if kind is not None:
            least = max(least, junction(rules, finger(left, side), finger(right, side), kind))
    return rules.snap(least)


def left_margin(rules, item, pad):
    length = (item.nmos or item.pmos).finger.length
    least = max(rules.edge(length), rules.floor * 3 / 4)
    least = max(least, length / 2 + (rules.protrusion(length) if pad == LEFT else 0.0) + rules.gate_space / 2)
    least = max(least, rules.metal_pad / 2 + rules.metal_space / 2 - rules.pad_offset(length, pad))
    return least


def right_margin(rules, item, pad):
    length = (item.nmos or item.pmos).finger.length
    least = max(rules.edge(length), rules.floor * 3 / 4)
    least = max(least, length / 2 + (rules.protrusion(length) if pad == RIGHT else 0.0) + rules.gate_space / 2)
    least = max(least, rules.metal_pad / 2 + rules.metal_space / 2 + rules.pad_offset(length, pad))
    return least


def side_margins(rules, sequence, index, right):
    """Margin of a finger that is the first (or last) of its side while the other side goes on."""
    item = sequence[index]
    least = 0.0
    for side in SIDES:
        placed = finger(item, side)
        if placed is None:
            continue
        others = range(index + 1, len(sequence)) if right else range(index)
        if not any(finger(sequence[other], side) is not None for other in others):
            least = max(least, rules.edge(placed.finger.length))
    return least


def positions(rules, sequence, kinds, far):
    """Gate x and pad side for each gate, the least extent over the pad sides (a pass over the gates)."""
    count = len(sequence)
    best = {}
    for pad in (LEFT, RIGHT):
        x = rules.snap(max(left_margin(rules, sequence[0], pad), side_margins(rules, sequence, 0, False)))
        best[pad] = ([x], [pad])
    for index in range(1, count):
        following = {}
        for pad in (LEFT, RIGHT):
            choice = None
            for previous in (LEFT, RIGHT):
                xs, pads = best[previous]
                x = xs[-1] + pitch(rules, sequence, kinds, index - 1, previous, pad)
                for (first, second), distance in far.items():
                    if second == index:
                        x = max(x, xs[first] + rules.snap(distance))
                x = max(x, rules.snap(side_margins(rules, sequence, index, False)))
                x = um(x)
                if choice is None or x < choice[0][-1] - 1e-9:
                    choice = (xs + [x], pads + [pad])
            following[pad] = choice
        best = following

    finished = []
    for pad in (LEFT, RIGHT):
        xs, pads = best[pad]
        last = sequence[-1]
        extent = xs[-1] + max(right_margin(rules, last, pad), side_margins(rules, sequence, count - 1, True))
        for index in range(count - 1):
            extent = max(extent, xs[index] + side_margins(rules, sequence, index, True))
        finished.append((um(rules.snap(extent)), xs, pads))
    return min(finished, key=lambda option: option[0])


def place(sequence, slice_, ports, metal_pad, floor=0.0):
    """Gates at the rule pitches, or at least floor apart; metal_pad is the width of a gate pad's Metal1 along x."""
    if not sequence:
        raise PlaceError("nothing to place")
    for index, item in enumerate(sequence):
        if getattr(item, "nmos", None) is None and getattr(item, "pmos", None) is None:
            raise PlaceError(f"column {index}: no finger to place")
    rules = Rules(slice_, metal_pad, floor)
    regions = join_regions(sequence, ports)
    kinds = junction_kinds(sequence, regions)
    extent, xs, pads = positions(rules, sequence, kinds, far_pitches(rules, sequence))
    width = um(math.ceil(round(extent / slice_.site_width, 6)) * slice_.site_width)
    placement = Placement(width, extent)

    for item, x, pad in zip(sequence, xs, pads):
        length = (item.nmos or item.pmos).finger.length
        contact_x = um(x + rules.pad_offset(length, pad))
        placement.gates.append(Gate(item, x, pad, contact_x, length))

    # Contact columns and diffusion
    grid = slice_.rules.snap_down
    for region in regions:
        left, right = region.fingers
        placed = [finger(sequence[index], region.side) for index in region.fingers if index is not None]
        spans = [band(slice_, region.side, each.finger.width) for each in placed]
        region.y0 = max(span[0] for span in spans)
        region.y1 = min(span[1] for span in spans)
        if left is None:
            region.x = um(xs[right] - rules.reach(placed[0].finger.length))
        elif right is None:
            region.x = um(xs[left] + rules.reach(placed[0].finger.length))
        else:
            low = xs[left] + rules.reach(placed[0].finger.length)
            high = xs[right] - rules.reach(placed[1].finger.length)
            region.x = um(grid((low + high) / 2)) if region.contacted else um(grid((xs[left] + xs[right]) / 2))
    placement.regions = sorted(regions, key=lambda region: (region.x, region.side))

    ends = {}
    for region in regions:
        left, right = region.fingers
        for index, toward in ((left, RIGHT), (right, LEFT)):
            if index is not None:
                ends[(region.side, index, toward)] = region
    for index, item in enumerate(sequence):
        for side in SIDES:
            placed = finger(item, side)
            if placed is None:
                continue
            y0, y1 = band(slice_, side, placed.finger.width)
            edges = []
            for toward in (LEFT, RIGHT):
                region = ends[(side, index, toward)]
                edges.append(activ_edge(rules, sequence, xs, region, index, toward))
            placement.activ.append((side, Box(um(edges[0]), y0, um(edges[1]), y1)))
    return placement


def activ_edge(rules, sequence, xs, region, index, toward):
    left, right = region.fingers
    if left is None or right is None:
        return region.x + toward * rules.enclosure
    other = right if toward == RIGHT else left
    mine = finger(sequence[index], region.side)
    theirs = finger(sequence[other], region.side)
    if mine.finger.width > theirs.finger.width:
        # The wider finger stops short of the narrower line; the narrower reaches under the wider
        return xs[index] + toward * (mine.finger.length / 2 + rules.extension)
    return xs[other]


def wirelength(placement, supplies=()):
    """Sum over nets of the distance along x between their outermost contacts, gate pads included."""
    reach = {}
    points = [(region.net, region.x) for region in placement.regions if region.contacted]
    points += [(gate.item.gate, gate.contact_x) for gate in placement.gates]
    for net, x in points:
        if net in supplies:
            continue
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    return um(sum(high - low for low, high in reach.values()))


def widened(placement, width, grid, share=0.5):
    """The placement moved right by a share of the room a wider cell leaves, each x kept on the grid."""
    move = um(math.floor(round((width - placement.extent) * share / grid, 6)) * grid)
    moved = Placement(um(width), um(placement.extent + move))
    moved.gates = [Gate(gate.item, um(gate.x + move), gate.pad, um(gate.contact_x + move), gate.length)
                   for gate in placement.gates]
    moved.regions = [Region(region.side, region.net, um(region.x + move), region.y0, region.y1, region.contacted,
                            region.fingers) for region in placement.regions]
    moved.activ = [(side, Box(um(box.x0 + move), box.y0, um(box.x1 + move), box.y1))
                   for side, box in placement.activ]
    return moved
