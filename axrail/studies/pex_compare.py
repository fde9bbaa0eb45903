import argparse
import sys
from pathlib import Path

from axrail.layout import wirecap
from axrail.studies.balance import BalanceError, lookup, read_capacitance

# klayout-pex 0.6.12 applies half of the kit's sidewall coefficient and Magic 8.3.629 all of it (Rail
# balance, Second extraction), so the second tool's figure is judged with half of the hand sidewall added
# back. What the trace left over, Magic's rounded offset and its lower substrate part, put that at 1.03 of
# Magic on two layouts of the cell. A factor of 2 in either tool, or a tool that changes its sidewall rule
# (near 1.35), falls outside the band.
LOW, HIGH = 0.95, 1.10
RATIO_SPREAD = 0.05     # the nets' ratios may differ by this share, or a net was swapped


class CompareError(Exception):
    pass


def compare(cell, nets, magic, other, sidewall):
    """Per net: Magic's capacitance, the other tool's, and the other's with half the hand sidewall over Magic's."""
    first = read_capacitance(magic, cell)
    second = read_capacitance(other, cell)
    rows = []
    for net in nets:
        reference, value = lookup(first, net, magic), lookup(second, net, other)
        if reference <= 0:
            raise CompareError(f"{net}: no capacitance from Magic")
        if net not in sidewall or sidewall[net] < 0:
            raise CompareError(f"{net}: no hand sidewall figure")
        rows.append((net, reference, value, (value + sidewall[net] / 2) / reference))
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


def hand_sidewall(gds, cell, nets, tech=None):
    coefficients, halo = wirecap.read_coefficients(tech or wirecap.kit_tech())
    totals = {}
    for net in nets:
        _, coupling = wirecap.wiring(gds, cell, net, coefficients, halo)
        totals[net] = sum(row[-1] for row in coupling)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.pex_compare")
    parser.add_argument("cell")
    parser.add_argument("--magic", type=Path, required=True, help="the netlist that signoff extract wrote")
    parser.add_argument("--other", type=Path, required=True, help="the second extraction's netlist")
    parser.add_argument("--gds", type=Path, required=True, help="the layout both extracted, for the hand sidewall")
    parser.add_argument("--nets", nargs="+", default=["Out", "Outbar"])
    args = parser.parse_args(argv)

    try:
        sidewall = hand_sidewall(args.gds, args.cell, args.nets)
        rows = compare(args.cell, args.nets, args.magic, args.other, sidewall)
    except (BalanceError, CompareError, wirecap.WirecapError) as error:
        print(f"axrail.studies.pex_compare: {error}", file=sys.stderr)
        return 1
    print("| net | Magic (fF) | second (fF) | hand sidewall (fF) | second plus half the sidewall, over Magic |")
    print("|---|---|---|---|---|")
    for net, reference, value, ratio in rows:
        print(f"| {net} | {reference:.4f} | {value:.4f} | {sidewall[net]:.4f} | {ratio:.3f} |")
    problems = judge(rows)
    for problem in problems:
        print(f"axrail.studies.pex_compare: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
