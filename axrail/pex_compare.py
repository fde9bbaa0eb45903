import argparse
import sys
from pathlib import Path

from axrail.balance import BalanceError, lookup, read_capacitance

# klayout-pex 0.6.12 counts half of the kit's sidewall coefficient and Magic 8.3.629 all of it, which puts
# Out at 0.637 of Magic (Rail balance, Second extraction). The band is about 6 % either side of that, so a
# factor of 2 or a tool that changes its sidewall rule (near 1.0) fails it.
LOW, HIGH = 0.60, 0.68
RATIO_SPREAD = 0.05     # the nets' ratios may differ by this share, or a net was swapped


class CompareError(Exception):
    pass


def compare(cell, nets, magic, other):
    first = read_capacitance(magic, cell)
    second = read_capacitance(other, cell)
    rows = []
    for net in nets:
        reference, value = lookup(first, net, magic), lookup(second, net, other)
        if reference <= 0:
            raise CompareError(f"{net}: no capacitance from Magic")
        rows.append((net, reference, value, value / reference))
    return rows


def judge(rows):
    problems = []
    for net, _, _, ratio in rows:
        if not LOW <= ratio <= HIGH:
            problems.append(f"{net}: ratio {ratio:.3f} outside {LOW} to {HIGH}")
    ratios = [ratio for *_, ratio in rows]
    if max(ratios) - min(ratios) > RATIO_SPREAD * min(ratios):
        problems.append(f"the nets' ratios {', '.join(f'{ratio:.3f}' for ratio in ratios)} differ by more than "
                        f"{RATIO_SPREAD * 100:.0f} %")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.pex_compare")
    parser.add_argument("cell")
    parser.add_argument("--magic", type=Path, required=True, help="the netlist that signoff extract wrote")
    parser.add_argument("--other", type=Path, required=True, help="the second extraction's netlist")
    parser.add_argument("--nets", nargs="+", default=["Out", "Outbar"])
    args = parser.parse_args(argv)

    try:
        rows = compare(args.cell, args.nets, args.magic, args.other)
    except (BalanceError, CompareError) as error:
        print(f"axrail.pex_compare: {error}", file=sys.stderr)
        return 1
    print("| net | Magic (fF) | second (fF) | ratio |")
    print("|---|---|---|---|")
    for net, reference, value, ratio in rows:
        print(f"| {net} | {reference:.4f} | {value:.4f} | {ratio:.3f} |")
    problems = judge(rows)
    for problem in problems:
        print(f"axrail.pex_compare: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
