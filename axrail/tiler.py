import argparse
import itertools
import sys

from dd import cudd

from axrail import pla


class TilerError(Exception):
    pass


def literal(manager, name, value):
    return manager.var(name) if value == "1" else ~manager.var(name)


def disjunction(manager, inputs, cubes):
    result = manager.false
    for cube in cubes:
        term = manager.true
        for name, value in zip(inputs, cube):
            if value != "-":
                term &= literal(manager, name, value)
        result |= term
    return result


def build(function, order):
    """A fresh CUDD manager with the variables in the order given, top first, and each output's diagram."""
    if sorted(order) != sorted(function.inputs) or len(set(order)) != len(order):
        raise TilerError(f"order {','.join(order)} is not an order of {','.join(function.inputs)}")
    manager = cudd.BDD()
    manager.configure(reordering=False)
    manager.declare(*order)
    roots = {}
    for name in function.outputs:
        on = disjunction(manager, function.inputs, function.on[name])
        if function.kind == "fr":
            off = disjunction(manager, function.inputs, function.off[name])
            if on & off != manager.false:
                raise TilerError(f"{name}: the on- and off-sets meet")
            if on | off != manager.true:
                raise TilerError(f"{name}: some input is in neither set, a don't-care that type fr does not allow")
        roots[name] = on
    return manager, roots


def nodes(roots):
    """The non-terminal nodes reached from the outputs, each once: a node and its complement are
    one node, whose readers take its other rail."""
    seen = {}
    stack = [roots[name] for name in reversed(list(roots))]
    while stack:
        node = stack.pop()
        if node.var is None:
            continue
        key = int(node) & ~1
        if key in seen:
            continue
        seen[key] = node
        stack += [node.high, node.low]
    return list(seen.values())


def complemented_edges(found):
    """Edges between non-terminal nodes that CUDD keeps complemented."""
    return sum(1 for node in found for child in (node.low, node.high) if child.var is not None and child.negated)


def literal_nodes(found):
    """Nodes whose children are both terminals: a bare input literal."""
    return sum(1 for node in found if node.low.var is None and node.high.var is None)


def cell_count(function, order):
    _, roots = build(function, order)
    return len(nodes(roots))


def brute_count(function, order):
    """The same count from CUDD's own shared node count, on a diagram built apart in a fresh manager."""
    _, roots = build(function, order)
    return cudd.count_nodes(list(roots.values())) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.tiler")
    parser.add_argument("function", help="a Berkeley PLA file, type f or fr")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--order", help="the variables from the top, comma-separated (default: the file's)")
    group.add_argument("--all-orders", action="store_true", help="every order of the variables")
    parser.add_argument("--brute-force", action="store_true",
                        help="count every order again in fresh managers and compare")
    args = parser.parse_args(argv)

    try:
        function = pla.read(args.function)
        if args.all_orders or args.brute_force:
            orders = [list(order) for order in itertools.permutations(function.inputs)]
        else:
            orders = [args.order.split(",") if args.order else list(function.inputs)]
        counts = []
        for order in orders:
            count = cell_count(function, order)
            counts.append((count, order))
            print(f"order {','.join(order)}: {count} cells")
        if args.brute_force:
            wrong = [(order, count, brute_count(function, order)) for count, order in counts]
            wrong = [item for item in wrong if item[1] != item[2]]
            for order, count, brute in wrong:
                print(f"order {','.join(order)}: the tiler counts {count} cells, the brute force {brute}",
                      file=sys.stderr)
            if wrong:
                return 1
            print(f"brute force: every one of {len(orders)} orders agrees")
        if len(counts) > 1:
            least = min(count for count, _ in counts)
            first = next(order for count, order in counts if count == least)
            print(f"least: {least} cells, order {','.join(first)}")
    except (pla.PlaError, TilerError) as error:
        print(f"axrail.tiler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
