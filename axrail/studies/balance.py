import argparse
import re
import sys
from pathlib import Path

from axrail.layout import netlist

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fapnu]?)f?$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise BalanceError(f"{where}: {text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_capacitance(path, cell):
    """Total capacitance on each net of the cell, to ground and coupled, in fF."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: missing")
    totals = {}
    inside = False
    found = False
    for number, raw in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4 or "=" in fields[3]:
            raise BalanceError(f"{where}: cannot read {raw.strip()!r}")
        first, second = (name.replace("\\", "") for name in fields[1:3])
        value = farads(fields[3], where)
        if value < 0:
            raise BalanceError(f"{where}: negative capacitance")
        if first != second:
            totals[first] = totals.get(first, 0.0) + value
            totals[second] = totals.get(second, 0.0) + value
    if not found:
        raise BalanceError(f"{path}: no subcircuit {cell}")
    if not totals:
        raise BalanceError(f"{path}: no capacitance in {cell}")
    return totals


def lookup(totals, net, where):
    if net in totals:
        return totals[net]
    folded = [name for name in totals if name.lower() == net.lower()]
    if len(folded) != 1:
        raise BalanceError(f"{where}: no net {net}")
    return totals[folded[0]]


def pair_balance(totals, first, second, where):
    """Capacitance of each net and their difference as a share of their mean, in percent."""
    a, b = lookup(totals, first, where), lookup(totals, second, where)
    if a <= 0 or b <= 0:
        raise BalanceError(f"{where}: {first} or {second} has no capacitance")
    return a, b, abs(a - b) / ((a + b) / 2) * 100


def figure(first):
    return re.sub(r"[^a-z0-9]+", "_", first.lower()) + "_pct"


def measure(cell, pairs, netlists):
    """For each pair, the worse difference over the netlists given (drawn, mirrored)."""
    rows = []
    for first, second in pairs:
        worst = None
        for label, path in netlists:
            totals = read_capacitance(path, cell)
            a, b, pct = pair_balance(totals, first, second, path)
            if worst is None or pct > worst[4]:
                worst = (first, second, a, b, pct, label)
        rows.append(worst)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.balance")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, required=True, help="the cell as drawn, extracted")
    parser.add_argument("--mirrored", type=Path, help="the cell mirrored about a vertical axis, extracted")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells' SPICE")
    parser.add_argument("--table", action="store_true", help="print a table in place of figures")
    parser.add_argument("--name", action="append", default=[], metavar="NET=FIGURE",
                        help="print the pair of NET as FIGURE_pct, for a row that names its figure so")
    args = parser.parse_args(argv)

    names = {}
    for item in args.name:
        net, sep, name = item.partition("=")
        if not sep or not net or not name:
            print(f"axrail.studies.balance: --name {item!r} is not NET=FIGURE", file=sys.stderr)
            return 2
        names[net] = name
    try:
        pairs = netlist.read_cell(args.cells, args.cell).pairs
        unknown = [net for net in names if net not in {first for first, _ in pairs}]
        if unknown:
            raise BalanceError(f"{args.cell}: no pair starts with {', '.join(unknown)}")
        if not pairs:
            raise BalanceError(f"{args.cell}: no pair hints")
        netlists = [("drawn", args.netlist)] + ([("mirrored", args.mirrored)] if args.mirrored else [])
        rows = measure(args.cell, pairs, netlists)
    except (BalanceError, netlist.NetlistError) as error:
        print(f"axrail.studies.balance: {error}", file=sys.stderr)
        return 1

    if args.table:
        print(f"| {args.cell} pair | first (fF) | second (fF) | difference (%) | worse orientation |")
        print("|---|---|---|---|---|")
        for first, second, a, b, pct, label in rows:
            print(f"| {first} / {second} | {a:.4f} | {b:.4f} | {pct:.3f} | {label} |")
    else:
        for first, second, a, b, pct, label in rows:
            print(f"{figure(names.get(first, first))} = {pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
