import itertools
from dataclasses import dataclass
from functools import lru_cache


@dataclass(frozen=True)
class Placed:
    finger: object
    left: str
    right: str


@dataclass(frozen=True)
class Column:
    nmos: Placed = None
    pmos: Placed = None
    gap_before: bool = False    # an empty column pair breaks the diffusion before this one

    @property
    def gate(self):
        return (self.nmos or self.pmos).finger.gate


def orientations(finger):
    if finger is None:
        return [None]
    ends = [(finger.source, finger.drain)]
    if finger.source != finger.drain:
        ends.append((finger.drain, finger.source))
    return [Placed(finger, left, right) for left, right in ends]


def pairings(fingers):
    """Every way to pair NMOS and PMOS fingers of the same gate net in one column."""
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, ([], []))[finger.kind == "pmos"].append(finger)

    choices = []
    for gate in sorted(by_gate):
        nmos, pmos = by_gate[gate]
        options = []
        if len(nmos) <= len(pmos):
            for chosen in itertools.permutations(pmos, len(nmos)):
                rest = [finger for finger in pmos if finger not in chosen]
                options.append([(n, p) for n, p in zip(nmos, chosen)] + [(None, p) for p in rest])
        else:
            for chosen in itertools.permutations(nmos, len(pmos)):
                rest = [finger for finger in nmos if finger not in chosen]
                options.append([(n, p) for n, p in zip(chosen, pmos)] + [(n, None) for n in rest])
        choices.append(options)

    seen = set()
    for combination in itertools.product(*choices):
        columns = tuple(sorted((pair for group in combination for pair in group), key=pair_key))
        if columns not in seen:
            seen.add(columns)
            yield columns


def pair_key(pair):
    return tuple(finger.name if finger else "" for finger in pair)


def junction(last, placed, adjacent):
    """Cost of a side at a junction: 0 shared or free, 1 for a break between adjacent fingers."""
    if placed is None or last is None:
        return 0
    if last == placed.left:
        return 0
    return 1 if adjacent else 0


def moves(columns, used, n_right, p_right, previous_nmos, previous_pmos):
    """Each unused column in each orientation, with its cost at the junction after the previous one."""
    for index, (nmos, pmos) in enumerate(columns):
        if index in used:
            continue
        for n_placed in orientations(nmos):
            for p_placed in orientations(pmos):
                cost = max(junction(n_right, n_placed, previous_nmos), junction(p_right, p_placed, previous_pmos))
                yield index, n_placed, p_placed, cost


class Mask:
    """A bit set of column indexes that answers 'in'."""

    def __init__(self, bits):
        self.bits = bits

    def __contains__(self, index):
        return bool(self.bits & (1 << index))


def best_order(columns):
    count = len(columns)
    everything = (1 << count) - 1

    @lru_cache(maxsize=None)
    def search(used, last_index, n_right, p_right):
        if used == everything:
            return 0, ()
        previous = columns[last_index] if last_index is not None else (None, None)
        best = None
        for index, n_placed, p_placed, cost in moves(columns, Mask(used), n_right, p_right,
                                                     previous[0] is not None, previous[1] is not None):
            rest_cost, rest = search(used | (1 << index), index,
                                     n_placed.right if n_placed else n_right,
                                     p_placed.right if p_placed else p_right)
            total = cost + rest_cost
            if best is None or total < best[0]:
                best = (total, (Column(n_placed, p_placed, cost > 0),) + rest)
        return best

    return search(0, None, None, None)


def span(sequence):
    """Sum over signal nets of the distance between their first and last column."""
    reach = {}
    for index, column in enumerate(sequence):
        for placed in (column.nmos, column.pmos):
            if placed is None:
                continue
            for net in (placed.left, placed.finger.gate, placed.right):
                low, high = reach.get(net, (index, index))
                reach[net] = (min(low, index), max(high, index))
    return sum(high - low for net, (low, high) in reach.items() if net not in ("VDD", "VSS"))


def every_order(columns, limit):
    """Each sequence of the columns with at most limit breaks, by depth-first search."""
    count = len(columns)
    found = []

    def extend(sequence, used, n_right, p_right, breaks):
        if len(sequence) == count:
            found.append(tuple(sequence))
            return
        previous = sequence[-1] if sequence else Column()
        for index, n_placed, p_placed, cost in moves(columns, Mask(used), n_right, p_right,
                                                     previous.nmos is not None, previous.pmos is not None):
            if breaks + cost > limit:
                continue
            sequence.append(Column(n_placed, p_placed, cost > 0))
            extend(sequence, used | (1 << index), n_placed.right if n_placed else n_right,
                   p_placed.right if p_placed else p_right, breaks + cost)
            sequence.pop()

    extend([], 0, None, None, 0)
    return found


def greedy_order(columns):
    """From each start, take next the column that continues the most diffusion; for cells too wide to search."""
    best = None
    for first in range(len(columns)):
        for n_first in orientations(columns[first][0]):
            for p_first in orientations(columns[first][1]):
                sequence = [Column(n_first, p_first)]
                used = {first}
                n_right = n_first.right if n_first else None
                p_right = p_first.right if p_first else None
                breaks = 0
                while len(used) < len(columns):
                    previous = sequence[-1]
                    choice = None
                    for index, n_placed, p_placed, cost in moves(columns, used, n_right, p_right,
                                                                 previous.nmos is not None, previous.pmos is not None):
                        shared = (n_placed is not None and n_placed.left == n_right) + \
                                 (p_placed is not None and p_placed.left == p_right)
                        key = (cost, -shared, index)
                        if choice is None or key < choice[0]:
                            choice = (key, index, n_placed, p_placed)
                    (cost, _, index), _, n_placed, p_placed = choice
                    sequence.append(Column(n_placed, p_placed, cost > 0))
                    used.add(index)
                    breaks += cost
                    n_right = n_placed.right if n_placed else n_right
                    p_right = p_placed.right if p_placed else p_right
                key = (breaks, span(sequence))
                if best is None or key < best[0]:
                    best = (key, sequence)
    return best[0][0], best[1]


def order(fingers, exhaustive=8, exact=10, measure=None):
    """Fewest diffusion breaks first, then the least measure (the placed width), then the shortest nets."""
    candidates = []
    for columns in pairings(fingers):
        cost, sequence = best_order(columns) if len(columns) <= exact else greedy_order(columns)
        candidates.append((cost, columns, sequence))
    fewest = min(cost for cost, _, _ in candidates)

    best = None
    for cost, columns, sequence in candidates:
        if cost != fewest:
            continue
        options = every_order(columns, fewest) if len(columns) <= exhaustive else [sequence]
        for option in options:
            size = measure(option) if measure else 0
            key = (size, span(option), [column.gate for column in option])
            if best is None or key < best[0]:
                best = (key, list(option))
    return best[1]


class OrderError(Exception):
    pass


def hinted(fingers, hint, measure=None):
    """The columns in the order a subcircuit gives, each turned to share the most diffusion with
    its neighbours; ties go to the least measure (the placed width), then the shortest nets."""
    by_device = {}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger)
    columns = []
    for names in hint:
        pair = [None, None]
        for name in names:
            found = by_device.get(name, [])
            if len(found) != 1:
                raise OrderError(f"{name}: an ORDER column takes a device of one finger, not {len(found)}")
            pair[found[0].kind == "pmos"] = found[0]
        if pair[0] and pair[1] and pair[0].gate != pair[1].gate:
            raise OrderError(f"{'/'.join(names)}: a column's devices must share a gate")
        columns.append(tuple(pair))

    # Fewest breaks to each pair of right-hand nets, every tie kept
    states = {(None, None): [(0, ())]}
    for index, (nmos, pmos) in enumerate(columns):
        following = {}
        for (n_right, p_right), options in sorted(states.items(), key=lambda item: str(item[0])):
            for breaks, sequence in options:
                previous = sequence[-1] if sequence else Column()
                for n_placed in orientations(nmos):
                    for p_placed in orientations(pmos):
                        cost = max(junction(n_right, n_placed, previous.nmos is not None),
                                   junction(p_right, p_placed, previous.pmos is not None))
                        key = (n_placed.right if n_placed else n_right, p_placed.right if p_placed else p_right)
                        entry = (breaks + cost, sequence + (Column(n_placed, p_placed, cost > 0),))
                        kept = following.setdefault(key, [])
                        if not kept or entry[0] < kept[0][0]:
                            following[key] = [entry]
                        elif entry[0] == kept[0][0]:
                            kept.append(entry)
        states = following
    finished = [entry for options in states.values() for entry in options]
    fewest = min(breaks for breaks, _ in finished)
    best = None
    for breaks, sequence in finished:
        if breaks != fewest:
            continue
        key = (measure(sequence) if measure else 0, span(sequence), [column.gate for column in sequence],
               [(column.nmos and column.nmos.left, column.pmos and column.pmos.left) for column in sequence])
        if best is None or key < best[0]:
            best = (key, list(sequence))
    return best[1]
