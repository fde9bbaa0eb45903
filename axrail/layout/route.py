import bisect
import heapq
from dataclasses import dataclass, field

from axrail.layout.geometry import Box, um

M1, M2 = 0, 1


class RouteError(Exception):
    pass


@dataclass
class Grid:
    columns: int
    tracks: int
    x: list
    y: list
    wire: dict                  # layer -> width
    via_end: dict               # layer -> half length of a Via1 pad along x
    space: dict                 # layer -> least space to another net
    via: float                  # Via1 size
    via_space: float
    m1_tracks: set
    m2_tracks: set
    fixed: list = field(default_factory=list)       # (layer, net, Box)
    no_via: set = field(default_factory=set)        # (column, track) where a Via1 may not land
    reserved: list = field(default_factory=list)    # (layer, nets, Box) that only those nets' metal may overlap
    pitch: float = 0.0                              # steps along x cost their length over this; 0 for one a step
    tolls: list = field(default_factory=list)       # (layer, Box, cost) where metal is allowed but unwelcome
    # Bars, pads, cuts and each node's moves, kept once computed, since x, y and the widths never
    # change after the grid is made
    memo: dict = field(default_factory=dict, repr=False, compare=False)

    def inside(self, node):
        column, track, layer = node
        if not (0 <= column < self.columns and 0 <= track < self.tracks):
            return False
        return track in (self.m1_tracks if layer == M1 else self.m2_tracks)

    def bar(self, start, end):
        key = (start, end)
        if key not in self.memo:
            half = self.wire[start[2]] / 2
            x0, x1 = sorted((self.x[start[0]], self.x[end[0]]))
            y0, y1 = sorted((self.y[start[1]], self.y[end[1]]))
            self.memo[key] = Box(um(x0 - half), um(y0 - half), um(x1 + half), um(y1 + half))
        return self.memo[key]

    def pad(self, column, track, layer):
        key = ("pad", column, track, layer)
        if key not in self.memo:
            x, y = self.x[column], self.y[track]
            half, end = self.wire[layer] / 2, self.via_end[layer]
            self.memo[key] = Box(um(x - end), um(y - half), um(x + end), um(y + half))
        return self.memo[key]

    def cut(self, column, track):
        key = ("cut", column, track)
        if key not in self.memo:
            x, y, half = self.x[column], self.y[track], self.via / 2
            self.memo[key] = Box(um(x - half), um(y - half), um(x + half), um(y + half))
        return self.memo[key]

    def node(self, node):
        return self.bar(node, node)

    def conflict(self, first, second):
        """Two nodes on one layer whose wires would be closer than the layer's space."""
        if first[2] != second[2]:
            return False
        return spacing(self.node(first), self.node(second)) < self.space[first[2]] - 1e-9

    def length(self, start, end):
        if not self.pitch or start[0] == end[0]:
            return 1.0
        return abs(self.x[end[0]] - self.x[start[0]]) / self.pitch

    def steps(self, node):
        """The moves out of a node with their weights: steps along its layer, then the via."""
        key = ("steps", node)
        if key not in self.memo:
            column, track, layer = node
            found = []
            for (dx, dy), weight in STEPS[layer]:
                following = (column + dx, track + dy, layer)
                if self.inside(following):
                    found.append((following, weight * self.length(node, following)))
            found.append(((column, track, 1 - layer), VIA_COST))
            self.memo[key] = found
        return self.memo[key]


def spacing(first, second):
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0.0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


STEPS = {
    M1: (((0, 1), 1.0), ((0, -1), 1.0), ((1, 0), 1.5), ((-1, 0), 1.5)),
    M2: (((1, 0), 1.0), ((-1, 0), 1.0), ((0, 1), 3.0), ((0, -1), 3.0)),
}
VIA_COST = 2.0

# NEGOTIATION
PASSES = 30
PRESENT_START = 0.5         # present-sharing factor of the first pass
PRESENT_GROWTH = 1.5        # factor's growth after each pass
HISTORY_STEP = 1.0          # added to each node of a conflicting piece after each pass


def too_close(grid, layer, first, second):
    limit = grid.space[layer] if layer != "via" else grid.via_space
    return overlaps(first, second) or spacing(first, second) < limit - 1e-9


def pieces(grid, move):
    """Metal drawn for one move, a (node, node) pair in order: a bar, or a Via1 with its two pads."""
    first, second = move
    if first[2] == second[2]:
        return [(first[2], grid.bar(first, second))]
    column, track = first[:2]
    return [(M1, grid.pad(column, track, M1)), (M2, grid.pad(column, track, M2)), ("via", grid.cut(column, track))]


class Router:
    def __init__(self, grid):
        self.grid = grid
        self.shapes = {M1: [], M2: [], "via": []}   # (net, Box) of committed and fixed metal
        for layer, net, box in grid.fixed:
            self.shapes[layer].append((net, box))
        self.fixed_count = {layer: len(shapes) for layer, shapes in self.shapes.items()}
        self.edges = {}
        self.vias = {}
        # move -> what the grid's tolls charge for it, shared by every router on the same tolls
        self.tolled = grid.memo.setdefault(("tolls", tuple(grid.tolls)), {})

    def clear(self, layer, box, net):
        for reserved_layer, nets, band in self.grid.reserved:
            if reserved_layer == layer and net not in nets and overlaps(box, band):
                return False
        # A shape at least the space away along x or y is never too close, since the distance is at
        # least that gap; this skips most shapes before the exact test
        limit = (self.grid.space[layer] if layer != "via" else self.grid.via_space) - 1e-9
        for other, shape in self.shapes[layer]:
            if (shape.x0 - box.x1 >= limit or box.x0 - shape.x1 >= limit
                    or shape.y0 - box.y1 >= limit or box.y0 - shape.y1 >= limit):
                continue
            # Metal of one net may meet; cuts keep their space whatever their nets
            if other == net and (layer != "via" or shape == box):
                continue
            if too_close(self.grid, layer, box, shape):
                return False
        return True

    def node_ok(self, node, net):
        return self.grid.inside(node)

    def edge_ok(self, start, end, net):
        return self.node_ok(end, net) and self.clear(end[2], self.grid.bar(start, end), net)

    def via_ok(self, column, track, net):
        grid = self.grid
        if (column, track) in grid.no_via:
            return False
        if not (self.node_ok((column, track, M1), net) and self.node_ok((column, track, M2), net)):
            return False
        return (self.clear(M1, grid.pad(column, track, M1), net) and self.clear(M2, grid.pad(column, track, M2), net)
                and self.clear("via", grid.cut(column, track), net))

    def search(self, net, sources, targets):
        frontier = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(frontier)
        cost = {node: 0.0 for node in sources}
        back = {}
        while frontier:
            distance, node = heapq.heappop(frontier)
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            if distance > cost[node]:
                continue
            moves = []
            for following, weight in self.grid.steps(node):
                price = self.price(net, node, following, weight)
                if price is not None:
                    moves.append((following, price))
            for following, weight in moves:
                total = distance + weight
                if total < cost.get(following, float("inf")):
                    cost[following] = total
                    back[following] = node
                    heapq.heappush(frontier, (total, following))
        return None

    def price(self, net, node, following, weight):
        """Cost of a move, or None where it is blocked."""
        if node[2] != following[2]:
            return weight + self.toll(node, following) if self.via_ok(node[0], node[1], net) else None
        return weight + self.toll(node, following) if self.edge_ok(node, following, net) else None

    def toll(self, node, following):
        """What the grid's tolls charge for a move's metal."""
        if not self.grid.tolls:
            return 0.0
        return self.move_toll((min(node, following), max(node, following)))

    def move_toll(self, move):
        if move not in self.tolled:
            self.tolled[move] = sum(cost for layer, band, cost in self.grid.tolls
                                    for drawn_layer, box in pieces(self.grid, move)
                                    if drawn_layer == layer and overlaps(box, band))
        return self.tolled[move]

    def route(self, net, terminals):
        """Join every terminal (a set of Metal1 nodes) of one net into a tree."""
        edges = self.edges.setdefault(net, set())
        vias = self.vias.setdefault(net, set())
        return self.connect(net, terminals, edges, vias)

    def connect(self, net, terminals, edges, vias):
        if not terminals or not all(terminals):
            raise RouteError(f"{net}: a terminal with no node to reach")
        tree = set(terminals[0])
        pending = [set(terminal) for terminal in terminals[1:]]
        while pending:
            targets = set().union(*pending)
            path = self.search(net, tree, targets)
            if path is None:
                raise RouteError(f"{net}: no path to {sorted(targets)[0]}")
            for start, end in zip(path, path[1:]):
                self.keep(net, start, end, edges, vias)
            # A terminal's nodes are alternatives, so only the one reached joins the tree
            tree.update(path)
            reached = next(terminal for terminal in pending if path[-1] in terminal)
            pending.remove(reached)
        return tree

    def keep(self, net, start, end, edges, vias):
        """Commit a path's move at once, so later paths of this net and later nets keep clear of it."""
        if start[2] != end[2]:
            self.commit_via(net, start[0], start[1], vias)
            return
        edge = (min(start, end), max(start, end))
        if edge not in edges:
            edges.add(edge)
            self.shapes[start[2]].append((net, self.grid.bar(start, end)))

    def commit_via(self, net, column, track, vias):
        if (column, track) in vias:
            return
        vias.add((column, track))
        self.shapes[M1].append((net, self.grid.pad(column, track, M1)))
        self.shapes[M2].append((net, self.grid.pad(column, track, M2)))
        self.shapes["via"].append((net, self.grid.cut(column, track)))

    def commit(self, net, edges, vias):
        """Add a whole net's metal, as found by negotiation."""
        self.edges[net], self.vias[net] = set(), set()
        for start, end in sorted(edges):
            self.keep(net, start, end, self.edges[net], self.vias[net])
        for column, track in sorted(vias):
            self.commit_via(net, column, track, self.vias[net])

    def clashes(self):
        """Pairs of nets whose committed metal breaks a spacing rule, and a net named twice whose
        own cuts do; fixed metal against fixed is not checked."""
        found = set()
        for layer, shapes in self.shapes.items():
            for index in range(self.fixed_count[layer], len(shapes)):
                net, box = shapes[index]
                for other, shape in shapes[:index]:
                    if other == net and (layer != "via" or shape == box):
                        continue
                    if too_close(self.grid, layer, box, shape):
                        found.add(tuple(sorted((net, other))))
        return sorted(found)


class Negotiator(Router):
    """Routes with other nets' metal as a soft obstacle; fixed metal and reserved bands stay hard."""

    def __init__(self, grid):
        super().__init__(grid)
        self.users = {}         # move -> nets drawn on it
        self.claims = {}        # move -> {net: how many of its drawn moves are too close}
        self.history = {}       # node -> cost learnt from earlier passes
        self.present = PRESENT_START
        self.allowed = {}       # (net, node, following) -> whether fixed metal and the grid allow the move
        self.nearby = {}        # move -> moves whose metal would break a spacing rule against it
        self.index = None       # every move with its metal, by left edge
        self.starts = []
        self.widest = 0.0
        self.cuts = []          # Via1 cuts of the net being routed

    def moves(self):
        found = []
        for column in range(self.grid.columns):
            for track in range(self.grid.tracks):
                for layer in (M1, M2):
                    node = (column, track, layer)
                    if not self.grid.inside(node):
                        continue
                    for (dx, dy), _ in STEPS[layer]:
                        following = (column + dx, track + dy, layer)
                        if following > node and self.grid.inside(following):
                            found.append((node, following))
                    if layer == M1 and self.grid.inside((column, track, M2)):
                        found.append((node, (column, track, M2)))
        return found

    def build_index(self):
        self.index = []
        for candidate in self.moves():
            drawn = pieces(self.grid, candidate)
            self.index.append((min(box.x0 for _, box in drawn), max(box.x1 for _, box in drawn), candidate, drawn))
        self.index.sort(key=lambda item: (item[0], item[2]))
        self.starts = [item[0] for item in self.index]
        self.widest = max((x1 - x0 for x0, x1, _, _ in self.index), default=0.0)

    def neighbours(self, move):
        """Moves whose metal would break a spacing rule against this one's, itself included."""
        if move in self.nearby:
            return self.nearby[move]
        if self.index is None:
            self.build_index()
        reach = max(max(self.grid.space.values()), self.grid.via_space)
        drawn = pieces(self.grid, move)
        x0, x1 = min(box.x0 for _, box in drawn), max(box.x1 for _, box in drawn)
        low = bisect.bisect_left(self.starts, x0 - reach - self.widest - 1e-9)
        high = bisect.bisect_right(self.starts, x1 + reach + 1e-9)
        found = []
        for _, _, candidate, others in self.index[low:high]:
            if any(layer == other_layer and too_close(self.grid, layer, box, other)
                   for layer, box in drawn for other_layer, other in others):
                found.append(candidate)
        self.nearby[move] = found
        return found

    def sharing(self, move, net):
        claimants = self.claims.get(move)
        if not claimants:
            return 0
        return len(claimants) - (net in claimants)

    def claim(self, net, step):
        for move in self.drawn(net):
            for near in self.neighbours(move):
                claimants = self.claims.setdefault(near, {})
                claimants[net] = claimants.get(net, 0) + step
                if not claimants[net]:
                    del claimants[net]

    def price(self, net, node, following, weight):
        move = (min(node, following), max(node, following))
        key = (net, node, following)
        if key not in self.allowed:
            self.allowed[key] = super().price(net, node, following, weight) is not None
        if not self.allowed[key]:
            return None
        if node[2] != following[2]:
            cut = self.grid.cut(node[0], node[1])
            if any(cut != other and too_close(self.grid, "via", cut, other) for other in self.cuts):
                return None
        if self.grid.tolls:
            weight += self.move_toll(move)
        return (weight + self.history.get(following, 0.0)) * (1 + self.present * self.sharing(move, net))

    def keep(self, net, start, end, edges, vias):
        """Record a move without committing it; only the net's own cuts bind its later paths."""
        if start[2] != end[2]:
            if start[:2] not in vias:
                vias.add(start[:2])
                self.cuts.append(self.grid.cut(start[0], start[1]))
            return
        edges.add((min(start, end), max(start, end)))

    def reroute(self, net, terminals):
        self.claim(net, -1)
        for move in self.drawn(net):
            self.users[move].discard(net)
        edges, vias = set(), set()
        self.cuts = []
        try:
            self.connect(net, terminals, edges, vias)
        except RouteError:
            raise RouteError(f"{net}: no path even through other nets' metal") from None
        self.edges[net], self.vias[net] = edges, vias
        for move in self.drawn(net):
            self.users.setdefault(move, set()).add(net)
        self.claim(net, 1)

    def drawn(self, net):
        moves = sorted(self.edges.get(net, ()))
        moves += [((column, track, M1), (column, track, M2)) for column, track in sorted(self.vias.get(net, ()))]
        return moves

    def conflicts(self):
        """Pairs of nets too close to each other, and the moves involved."""
        pairs, moves = set(), set()
        for move in sorted(self.users):
            for near in self.neighbours(move):
                for net in self.users[move]:
                    for other in self.users.get(near, ()):
                        if other != net:
                            pairs.add(tuple(sorted((net, other))))
                            moves.update((move, near))
        return sorted(pairs), sorted(moves)

    def learn(self, moves):
        for move in moves:
            for node in move:
                self.history[node] = self.history.get(node, 0.0) + HISTORY_STEP
        self.present *= PRESENT_GROWTH


def describe(pairs):
    return "; ".join(f"{first} and {second}" for first, second in pairs)


def negotiate(grid, nets, terminals, passes=PASSES):
    """Negotiated rip-up and reroute; returns a Router holding the result, checked like the first pass."""
    if passes < 1:
        raise ValueError(f"{passes} passes: negotiation needs at least one")
    for net in nets:
        if not terminals.get(net):
            raise RouteError(f"{net}: no terminals")
    negotiator = Negotiator(grid)
    pairs = []
    for _ in range(passes):
        # Every net is ripped up each pass, since a net clear of conflicts can still hold
        # the room that two conflicting nets need
        for net in nets:
            negotiator.reroute(net, terminals[net])
        pairs, moves = negotiator.conflicts()
        if not pairs:
            break
        negotiator.learn(moves)
    else:
        raise RouteError(f"overlaps left after pass {passes} between {describe(pairs)}")

    router = Router(grid)
    for net in nets:
        router.commit(net, negotiator.edges[net], negotiator.vias[net])
    left = router.clashes()
    if left:
        raise RouteError(f"overlaps left after negotiation between {describe(left)}")
    return router
