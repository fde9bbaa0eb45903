import heapq
from dataclasses import dataclass, field

from axrail.geometry import Box, um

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

    def inside(self, node):
        column, track, layer = node
        if not (0 <= column < self.columns and 0 <= track < self.tracks):
            return False
        return track in (self.m1_tracks if layer == M1 else self.m2_tracks)

    def bar(self, start, end):
        half = self.wire[start[2]] / 2
        x0, x1 = sorted((self.x[start[0]], self.x[end[0]]))
        y0, y1 = sorted((self.y[start[1]], self.y[end[1]]))
        return Box(um(x0 - half), um(y0 - half), um(x1 + half), um(y1 + half))

    def pad(self, column, track, layer):
        x, y = self.x[column], self.y[track]
        half, end = self.wire[layer] / 2, self.via_end[layer]
        return Box(um(x - end), um(y - half), um(x + end), um(y + half))

    def cut(self, column, track):
        x, y, half = self.x[column], self.y[track], self.via / 2
        return Box(um(x - half), um(y - half), um(x + half), um(y + half))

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


class Router:
    def __init__(self, grid):
        self.grid = grid
        self.shapes = {M1: [], M2: [], "via": []}   # (net, Box) of committed and fixed metal
        for layer, net, box in grid.fixed:
            self.shapes[layer].append((net, box))
        self.edges = {}
        self.vias = {}

    def clear(self, layer, box, net):
        for reserved_layer, nets, band in self.grid.reserved:
            if reserved_layer == layer and net not in nets and overlaps(box, band):
                return False
        limit = self.grid.space[layer] if layer != "via" else self.grid.via_space
        for other, shape in self.shapes[layer]:
            # Metal of one net may meet; cuts keep their space whatever their nets
            if other == net and (layer != "via" or shape == box):
                continue
            if overlaps(box, shape) or spacing(box, shape) < limit - 1e-9:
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
            column, track, layer = node
            moves = []
            for (dx, dy), weight in STEPS[layer]:
                following = (column + dx, track + dy, layer)
                if self.edge_ok(node, following, net):
                    moves.append((following, weight * self.grid.length(node, following)))
            if self.via_ok(column, track, net):
                moves.append(((column, track, 1 - layer), VIA_COST))
            for following, weight in moves:
                total = distance + weight
                if total < cost.get(following, float("inf")):
                    cost[following] = total
                    back[following] = node
                    heapq.heappush(frontier, (total, following))
        return None

    def route(self, net, terminals):
        """Join every terminal (a set of Metal1 nodes) of one net into a tree."""
        tree = set(terminals[0])
        pending = [set(terminal) for terminal in terminals[1:]]
        edges = self.edges.setdefault(net, set())
        vias = self.vias.setdefault(net, set())
        while pending:
            targets = set().union(*pending)
            path = self.search(net, tree, targets)
            if path is None:
                raise RouteError(f"{net}: no path to {sorted(targets)[0]}")
            # Commit each path's metal at once, so later paths of this net and later nets keep clear of it
            for start, end in zip(path, path[1:]):
                if start[2] != end[2]:
                    self.commit_via(net, start[0], start[1], vias)
                else:
                    edge = (min(start, end), max(start, end))
                    if edge not in edges:
                        edges.add(edge)
                        self.shapes[start[2]].append((net, self.grid.bar(start, end)))
            # A terminal's nodes are alternatives, so only the one reached joins the tree
            tree.update(path)
            reached = next(terminal for terminal in pending if path[-1] in terminal)
            pending.remove(reached)
        return tree

    def commit_via(self, net, column, track, vias):
        if (column, track) in vias:
            return
        vias.add((column, track))
        self.shapes[M1].append((net, self.grid.pad(column, track, M1)))
        self.shapes[M2].append((net, self.grid.pad(column, track, M2)))
        self.shapes["via"].append((net, self.grid.cut(column, track)))
