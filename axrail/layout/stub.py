import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from axrail.layout import route
from axrail.layout.geometry import DBU, Box, region, um
from axrail.layout.wirecap import NOMINAL, TURNS

# Magic's planes as this model sees them, bottom up; diffusion and poly share Magic's active plane
LEVEL = {"diff": 0, "poly": 0, "metal1": 1, "metal2": 2}
TYPES = {("alldifflvnonfet", "active"): "diff", ("allpoly", "active"): "poly",
         ("allm1", "metal1"): "metal1", ("allm2", "metal2"): "metal2"}
FRINGE_DECAY = 0.02     # Magic's FRINGE_MULT: per um of reach, per aF/um2 of the area term
OFFSET_GRID = 0.01      # um; Magic keeps a sidewall offset on this grid, cut towards zero
CONDUCTORS = ("poly", "metal1", "metal2")
OVERLAPS = (("metal1", "poly"), ("metal1", "diff"), ("metal2", "metal1"), ("metal2", "poly"), ("metal2", "diff"))
FRINGES = OVERLAPS + (("poly", "metal1"), ("poly", "metal2"), ("metal1", "metal2"))


class StubError(Exception):
    pass


@dataclass(frozen=True)
class Tables:
    area: dict          # plane -> aF/um2 to substrate
    perimeter: dict     # plane -> aF/um to substrate
    sidewall: dict      # plane -> (aF, offset in um)
    overlap: dict       # (upper, lower) -> aF/um2
    fringe: dict        # (edge plane, other plane) -> aF/um
    halo: float         # um


# TECH FILE
def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise StubError(f"{where}: {text!r} is not a number") from None


def read_tables(path):
    """The nominal capacitance rules of a Magic extraction tech for the planes above."""
    path = Path(path)
    if not path.is_file():
        raise StubError(f"{path}: missing")
    area, perimeter, sidewall, overlap, fringe = {}, {}, {}, {}, {}
    halo = None
    units = None
    inside = False
    applies = True
    for line_number, raw in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "extract" and len(fields) == 1:
            inside = True
            continue
        if not inside:
            continue
        if keyword == "end":
            break
        if keyword == "variants":
            listed = "".join(fields[1:]).split(",")
            applies = listed == ["*"] or NOMINAL in listed
            continue
        if keyword == "sidehalo":
            halo = number(fields[1] if len(fields) > 1 else "", where)
            continue
        if keyword == "units":
            units = fields[1] if len(fields) > 1 else ""
            continue
        if not applies or not keyword.startswith("default"):
            continue
        if keyword in ("defaultsidewall", "defaultareacap", "defaultperimeter"):
            if len(fields) < 4:
                raise StubError(f"{where}: cannot read {raw.strip()!r}")
            plane = TYPES.get((fields[1], fields[2]))
            if plane is None:
                continue
            value = number(fields[3], where)
            if keyword == "defaultsidewall":
                offset = number(fields[4], where) if len(fields) > 4 else 0.0
                sidewall[plane] = (value, math.trunc(round(offset / OFFSET_GRID, 6)) * OFFSET_GRID)
            else:
                (area if keyword == "defaultareacap" else perimeter)[plane] = value
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            if len(fields) < 6:
                raise StubError(f"{where}: cannot read {raw.strip()!r}")
            first, second = TYPES.get((fields[1], fields[2])), TYPES.get((fields[3], fields[4]))
            if first is None or second is None:
                continue
            (overlap if keyword == "defaultoverlap" else fringe)[(first, second)] = number(fields[5], where)

    if not inside:
        raise StubError(f"{path}: no extract section")
    if units != "microns":
        raise StubError(f"{path}: the extract section is not in microns")
    if halo is None or halo <= 0:
        raise StubError(f"{path}: no positive sidehalo")
    needed = [("areacap", plane, area) for plane in CONDUCTORS] + \
             [("perimeter", plane, perimeter) for plane in CONDUCTORS] + \
             [("sidewall", plane, sidewall) for plane in CONDUCTORS] + \
             [("overlap", pair, overlap) for pair in OVERLAPS] + \
             [("sideoverlap", pair, fringe) for pair in FRINGES]
    missing = [f"{kind} {key if isinstance(key, str) else ' over '.join(key)}"
               for kind, key, table in needed if key not in table]
    if missing:
        raise StubError(f"{path}: no nominal {', '.join(missing)}")
    return Tables(area, perimeter, sidewall, overlap, fringe, halo)



# ESTIMATE
def reach(coefficient, distance):
    """Share of an edge's fringe that ends within distance of it."""
    return 2 / math.pi * math.atan(coefficient * FRINGE_DECAY * distance)


def capacitance(shapes, tables):
    """Total capacitance of each net in fF, to substrate and coupled, coupling counted on both nets."""
    totals = {}
    for (first, second), value in couplings(shapes, tables).items():
        totals[first] = totals.get(first, 0.0) + value
        if second is not None:
            totals[second] = totals.get(second, 0.0) + value
    return totals


def couplings(shapes, tables):
    """Capacitance in fF between each pair of nets, and to substrate (None), by Magic's rules.

    shapes are (plane, net, Box) with plane one of LEVEL; every net must be named.
    """
    regions = {}
    for plane, net, box in shapes:
        if plane not in LEVEL:
            raise StubError(f"{plane}: not a plane of the model")
        if not net:
            raise StubError(f"{plane} at {box}: no net")
        regions.setdefault((plane, net), []).append(box)
    merged = {key: region(boxes).merged() for key, boxes in regions.items()}
    found = {}

    def couple(first, second, value):
        if first != second:
            key = (first, second) if second is None or first < second else (second, first)
            found[key] = found.get(key, 0.0) + value

    # AREA
    levels = sorted({LEVEL[plane] for plane in LEVEL})
    for (plane, net), shape in merged.items():
        if plane not in CONDUCTORS:
            continue
        left = shape.dup()
        for level in reversed([level for level in levels if level < LEVEL[plane]]):
            below = [(key, other) for key, other in merged.items() if LEVEL[key[0]] == level]
            for (lower, owner), other in below:
                covered = (left & other).area() * DBU * DBU
                couple(net, owner, tables.overlap[(plane, lower)] * covered / 1000)
            for _, other in below:
                left -= other
        couple(net, None, tables.area[plane] * left.area() * DBU * DBU / 1000)

    # EDGES
    rectangles = {key: [box for box in shape.each()] for key, shape in merged.items()}
    halo = round(tables.halo / DBU)
    for turn in TURNS:
        rotation = kdb.Trans(turn)
        turned = [(plane, net, (rotation * polygon).bbox()) for (plane, net), polygons in rectangles.items()
                  for polygon in decompose(polygons)]
        for (plane, net), shape in merged.items():
            if plane not in CONDUCTORS:
                continue
            for edge in shape.transformed(rotation).edges():
                if edge.d().y != 0 or edge.d().x <= 0:
                    if edge.d().x != 0 and edge.d().y != 0:
                        raise StubError(f"{net}: edge {edge} is not horizontal or vertical")
                    continue
                side(tables, plane, net, edge.p1.x, edge.p2.x, edge.p1.y, turned, halo, couple)
    return found


def decompose(polygons):
    for polygon in polygons:
        for part in kdb.Region(polygon).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
            yield part


def side(tables, plane, net, start, stop, level, turned, halo, couple):
    """Sidewall and fringe of one edge whose outside lies above it, from start to stop along x at level."""
    shields, others = [], []
    for other_plane, owner, box in turned:
        if box.right <= start or box.left >= stop or box.top <= level or box.bottom - level > halo:
            continue
        if other_plane == plane:
            if box.bottom >= level:
                shields.append((box.bottom - level, box.left, box.right, owner))
        elif (plane, other_plane) in tables.fringe:
            others.append((other_plane, owner, max(box.bottom - level, 0), box.top - level, box.left, box.right))
    cuts = sorted({start, stop} | {x for _, low, high, _ in shields for x in (low, high) if start < x < stop}
                  | {x for *_, low, high in others for x in (low, high) if start < x < stop})
    sidewall, offset = tables.sidewall[plane]
    area = tables.area[plane]
    for left, right in zip(cuts, cuts[1:]):
        length = (right - left) * DBU
        covering = [(distance, owner) for distance, low, high, owner in shields if low <= left and high >= right]
        # Magic cuts an edge's fringe to substrate only where another shape of its plane stands within
        # the halo, so an edge with open space before it keeps the whole of its fringe
        limit, reached = halo, 1.0
        if covering:
            distance, owner = min(covering, key=lambda item: item[0])
            limit = distance
            reached = reach(area, distance * DBU)
            # Both facing edges see the pair, and Magic counts it once
            if owner != net:
                couple(net, owner, sidewall * length / (distance * DBU + offset) / 2000)

        # Nearer levels shield farther ones from the edge's fringe
        found = [(other_plane, owner, low, min(high, limit)) for other_plane, owner, low, high, x0, x1 in others
                 if x0 <= left and x1 >= right and low < min(high, limit)]
        below = sorted({LEVEL[item[0]] for item in found if LEVEL[item[0]] < LEVEL[plane]}, reverse=True)
        above = sorted({LEVEL[item[0]] for item in found if LEVEL[item[0]] > LEVEL[plane]})
        for levels, downward in ((below, True), (above, False)):
            taken = []
            for level_found in levels:
                here = [item for item in found if LEVEL[item[0]] == level_found]
                for other_plane, owner, low, high in here:
                    pair = (plane, other_plane) if downward else (other_plane, plane)
                    for near, far in subtract((low, high), taken):
                        share = reach(tables.overlap[pair], far * DBU) - reach(tables.overlap[pair], near * DBU)
                        couple(net, owner, tables.fringe[(plane, other_plane)] * length * share / 1000)
                        if downward:
                            reached -= reach(area, far * DBU) - reach(area, near * DBU)
                taken += [(low, high) for _, _, low, high in here]
        couple(net, None, tables.perimeter[plane] * length * reached / 1000)


def subtract(span, taken):
    pieces = [span]
    for low, high in taken:
        pieces = [piece for near, far in pieces
                  for piece in ((near, min(far, low)), (max(near, high), far)) if piece[0] < piece[1]]
    return pieces


# LAYOUT
def cell_shapes(cell):
    """A drawn cell's conductors as (plane, net, Box); poly and diffusion take the net of the Metal1
    on their contacts, and a piece without one is named by its lower left corner."""
    shapes = []
    for layer, plane in (("Metal1drawing", "metal1"), ("Metal2drawing", "metal2")):
        for box in cell.shapes.get(layer, []):
            net = cell.nets.get((layer, box))
            if net is None:
                raise StubError(f"{cell.name}: {layer} at {box} has no net")
            shapes.append((plane, net, box))
    metal1 = [(net, region([box])) for plane, net, box in shapes if plane == "metal1"]
    contacts = region(cell.shapes.get("Contdrawing", []))
    poly = region(cell.shapes.get("GatPolydrawing", [])).merged()
    active = region(cell.shapes.get("Activdrawing", [])).merged()

    # Gates join a poly shape's pieces either side of the diffusion, so the net is found on the whole
    # shape and only the part over field is kept
    for plane, pieces, keep in (("poly", poly, poly - active), ("diff", active - poly, active - poly)):
        for polygon in pieces.each():
            piece = kdb.Region(polygon)
            landed = contacts & piece
            nets = {net for net, metal in metal1 if not (metal & landed).is_empty()}
            if len(nets) > 1:
                raise StubError(f"{cell.name}: {plane} at {polygon.bbox()} joins {', '.join(sorted(nets))}")
            corner = polygon.bbox()
            net = nets.pop() if nets else f"{plane} at ({corner.left * DBU:.3f}, {corner.bottom * DBU:.3f})"
            for part in decompose((keep & piece).each()):
                shapes.append((plane, net, as_box(part.bbox())))
    return shapes


def as_box(box):
    return Box(um(box.left * DBU), um(box.bottom * DBU), um(box.right * DBU), um(box.top * DBU))


# STUBS
TOLERANCE = 0.5     # %, what the estimate may leave between the two nets of a pair
ROUNDS = 4          # stubs one pair may take
PLANE = {route.M1: "metal1", route.M2: "metal2"}


@dataclass(frozen=True)
class Stub:
    net: str
    start: tuple        # (column, track, layer) on the net
    end: tuple
    box: Box

    @property
    def plane(self):
        return PLANE[self.start[2]]

    @property
    def area(self):
        return (self.box.x1 - self.box.x0) * (self.box.y1 - self.box.y0)

    def drawn(self, axis_x):
        """The stub and its reflection, once where the two coincide."""
        image = self.box.mirrored(axis_x)
        return [(self.plane, self.net, self.box)] + ([] if image == self.box else [(self.plane, self.net, image)])


def sign(value):
    return (value > 0) - (value < 0)


def edges(box):
    """Each side of a box by the direction it faces."""
    return {(1, 0): box.x1, (-1, 0): box.x0, (0, 1): box.y1, (0, -1): box.y0}


def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def difference(totals, first, second):
    for net in (first, second):
        if totals.get(net, 0.0) <= 0:
            raise StubError(f"{net}: no capacitance in the estimate")
    a, b = totals[first], totals[second]
    return abs(a - b) / ((a + b) / 2) * 100


class Room:
    """Free grid room of a routed half that lies left of an axis, for straight stubs that start on a
    net's own metal. A stub keeps every spacing the router keeps, and reflected keeps it to its own
    net too; accept, where given, has the last word on each bar."""

    def __init__(self, grid, router, axis_x, step, accept=None):
        self.grid = grid
        self.step = step        # manufacturing grid, um
        self.router = router
        self.axis_x = axis_x
        self.accept = accept
        self.taken = {}         # net -> nodes its stubs cover

    def stubs(self, net):
        nodes = {node for edge in self.router.edges.get(net, ()) for node in edge}
        nodes |= {(column, track, layer) for column, track in self.router.vias.get(net, ())
                  for layer in (route.M1, route.M2)}
        nodes |= self.taken.get(net, set())
        for start in sorted(nodes):
            for (dx, dy), _ in route.STEPS[start[2]]:
                end = start
                while True:
                    following = (end[0] + dx, end[1] + dy, end[2])
                    if not self.grid.inside(following) or following in nodes:
                        break
                    box = self.grid.bar(start, following)
                    if not self.fits(net, start[2], box):
                        break
                    end = following
                    yield Stub(net, start, end, box)

    def fits(self, net, layer, box):
        image = box.mirrored(self.axis_x)
        if not (self.router.clear(layer, box, net) and self.router.clear(layer, image, net)):
            return False

        # Metal of one net closer than the space rule leaves a notch the router would have filled
        own = [shape for owner, shape in self.router.shapes[layer] if owner == net]
        limit = self.grid.space[layer]
        if any(1e-9 < route.spacing(box, other) < limit - 1e-9
               for other in own + [shape.mirrored(self.axis_x) for shape in own] + [image]):
            return False
        return self.accept is None or self.accept(net, layer, box, image)

    def trim(self, stub, weigh, whole):
        """The stub cut back on the manufacturing grid to where weigh's lead, which the whole stub
        leaves at zero or above, comes nearest zero, but never reaching less than its wire's width past
        its start node's own square. whole is what weigh gave for the uncut stub; returns the stub and
        the estimate for it."""
        layer = stub.start[2]
        direction = (sign(stub.end[0] - stub.start[0]), sign(stub.end[1] - stub.start[1]))
        near = edges(self.grid.node(stub.start))[direction]
        outward = direction[0] + direction[1]
        least = math.ceil(round(self.grid.wire[layer] / self.step, 6))
        most = round(abs(edges(stub.box)[direction] - near) / self.step)
        if most <= least:
            return stub, whole[1]
        found = {most: (stub, *whole)}

        def weighed(count):
            if count not in found:
                sides = edges(stub.box) | {direction: um(near + outward * count * self.step)}
                box = Box(sides[(-1, 0)], sides[(0, -1)], sides[(1, 0)], sides[(0, 1)])
                candidate = Stub(stub.net, stub.start, stub.end, box)
                found[count] = (candidate, *weigh(candidate))
            return found[count]

        # The lead grows with the stub, so the shortest cut that reaches zero lies by bisection
        low, high = least, most
        while low < high:
            middle = (low + high) // 2
            if weighed(middle)[1] >= 0:
                high = middle
            else:
                low = middle + 1
        options = [weighed(count) for count in (low - 1, low) if count >= least]
        options = [option for option in options if option[0] is stub or self.fits(stub.net, layer, option[0].box)]
        if not options:
            return stub, whole[1]
        candidate, _, trial = min(options, key=lambda option: abs(option[1]))
        return candidate, trial

    def take(self, stub):
        """Commit a stub and its reflection; later stubs may start on the nodes it covers whole."""
        layer = stub.start[2]
        (c0, t0, _), (c1, t1, _) = stub.start, stub.end
        nodes = [(column, track, layer) for column in range(min(c0, c1), max(c0, c1) + 1)
                 for track in range(min(t0, t1), max(t0, t1) + 1)]
        self.taken.setdefault(stub.net, set()).update(node for node in nodes
                                                      if inside(self.grid.node(node), stub.box))
        for _, net, box in stub.drawn(self.axis_x):
            self.router.shapes[layer].append((net, box))


def level(shapes, first, second, tables, room, axis_x, tolerance=TOLERANCE, rounds=ROUNDS):
    """Stubs on the lighter of two nets that are each their own reflection, until the estimate leaves
    them within tolerance; returns the stubs and the estimate left. Each round takes the stub with the
    least metal that would make the lighter net the heavier, cut back to balance the two, or else the
    one that brings them nearest."""
    chosen = []
    totals = capacitance(shapes, tables)
    gap = difference(totals, first, second)
    while gap > tolerance and len(chosen) < rounds:
        lighter, heavier = (first, second) if totals[first] < totals[second] else (second, first)
        drawn = shapes + [piece for stub in chosen for piece in stub.drawn(axis_x)]

        def weigh(candidate):
            trial = capacitance(drawn + candidate.drawn(axis_x), tables)
            return trial[lighter] - trial[heavier], trial

        best = None
        for stub in room.stubs(lighter):
            lead, trial = weigh(stub)
            key = (lead < 0, difference(trial, first, second) if lead < 0 else stub.area)
            if best is None or key < best[0]:
                best = (key, stub, lead, trial)
        if best is None:
            break
        (short, _), stub, lead, trial = best
        if not short:
            stub, trial = room.trim(stub, weigh, (lead, trial))
        found = difference(trial, first, second)
        if found >= gap:
            break
        room.take(stub)
        chosen.append(stub)
        gap, totals = found, trial
    if gap > tolerance:
        raise StubError(f"{first} and {second}: {gap:.2f} % apart by estimate after {len(chosen)} stubs")
    return chosen, gap
