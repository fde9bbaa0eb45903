import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from axrail import ROOT
from axrail.block import spef
from axrail.tiler import pla, tiler

PROOF = ROOT / "tests" / "cases" / "tiler" / "proof.pla"


class PairsError(Exception):
    pass


@dataclass
class Pair:
    driver: str
    first: str
    second: str
    first_wire: float       # fF
    second_wire: float

    @property
    def difference(self):
        return self.first_wire - self.second_wire

    @property
    def share(self):
        """The difference over the mean of the two, in percent."""
        return 100 * self.difference / ((self.first_wire + self.second_wire) / 2)


def rail_pairs(function):
    """(driver, true rail, complement rail) of every tiled cell and every level's select, in the
    block's names."""
    order = tiler.least_order(function)
    built, _ = tiler.port_rails(*tiler.cells(function, order))
    found = [(f"u_{cell.name}", cell.pins["Out"], cell.pins["Outbar"]) for cell in built]
    found += [(f"u_sel_{var}", *tiler.select_pair(var)) for var in tiler.levels(order, built)]
    return found


def measure(parasitics, pairs):
    measured = []
    for driver, first, second in pairs:
        pair = Pair(driver, first, second, parasitics.net(first).wire, parasitics.net(second).wire)
        if pair.first_wire + pair.second_wire <= 0:
            raise PairsError(f"{parasitics.path}: {first} and {second} have no wire capacitance")
        measured.append(pair)
    return measured


def table(measured):
    lines = ["| driver | rail | wire (fF) | rail | wire (fF) | difference (fF) | of the mean (%) |",
             "|---|---|---|---|---|---|---|"]
    for pair in measured:
        lines.append(f"| {pair.driver} | {pair.first} | {pair.first_wire:.3f} | {pair.second} | "
                     f"{pair.second_wire:.3f} | {pair.difference:+.3f} | {pair.share:+.1f} |")
    return lines


def worst(measured):
    return max(abs(pair.share) for pair in measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.block.pairs")
    parser.add_argument("spef", type=Path, help="the routed block's parasitics")
    parser.add_argument("--function", type=Path, default=PROOF, help="the tiled function, a Berkeley PLA file")
    args = parser.parse_args(argv)

    try:
        measured = measure(spef.read(args.spef), rail_pairs(pla.read(args.function)))
    except (spef.SpefError, PairsError, pla.PlaError, tiler.TilerError) as error:
        print(f"axrail.block.pairs: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(measured)))
    print(f"\npairs_worst_pct = {worst(measured):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
