import argparse
import json
import re
import sys
from pathlib import Path

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import characterise
from axrail.models.characterise import CharacteriseError, deck_header, number, run_deck
from axrail.studies import balance

CELL = "axrail_sdmlp_1"
PORTS = ["Ip1", "Ip2", "Ip1N", "Ip2N", "S", "SN", "Out", "Outbar", "VDD", "VSS"]
WRONG = 0.1             # share of the supply that the rail which must stay low may reach
RIGHT = 0.9             # share of the supply that the rail which must rise reaches
SELECT_AT = 2.0         # ns, the select's 50 % point in the setup bench
RESOLUTION = 0.001      # ns, the setup search stops here
LONGEST_HOLD = 1e6      # ns, the hold bench's span
STEP = 0.01             # ns, the setup bench's print step, which is also its largest step


def ramp(name, start, middle, full, low, high):
    """A source that rises from low to high with its 50 % point at middle."""
    begin = middle - full / 2
    return f"V{name} {name} 0 PWL(0 {low} {begin:.6f}n {low} {begin + full:.6f}n {high})"


def setup_deck(corner, extracted, setup, late_true, slew, load, cell=CELL):
    """Both selects low, data rails low; the data rail arrives setup before S rises.

    late_true: the true rail Ip1 arrives (Out must stay low); else Ip1N arrives (Outbar must)."""
    vdd = corner.vdd
    full = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)
    lines = deck_header(corner, extracted, cell)
    arriving = "ip1" if late_true else "ip1n"
    quiet = "ip1n" if late_true else "ip1"
    lines += [ramp(arriving, 0, SELECT_AT - setup, full, 0, vdd),
              f"V{quiet} {quiet} 0 0",
              ramp("ip2n", 0, 0.3, full, 0, vdd), "Vip2 ip2 0 0",
              ramp("s", 0, SELECT_AT, full, 0, vdd), "Vsn sn 0 0",
              f"Cout out 0 {load}p", f"Coutbar outbar 0 {load}p",
              f"Xdut {' '.join(port.lower() for port in PORTS)} {cell}"]
    watched, driven = ("out", "outbar") if late_true else ("outbar", "out")
    stop = SELECT_AT + full + 3 + 20 * load
    lines += [".control", "set noaskquit", "set num_threads=1", "option reltol=1e-4",
              f"tran {STEP}n {stop:.6f}n",
              f"meas tran wrong max v({watched}) from={SELECT_AT - full:.6f}n to={stop:.6f}n",
              f"meas tran right find v({driven}) at={stop * 0.999:.6f}n",
              'echo "setup $&wrong $&right"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def works(output, vdd, where):
    match = re.search(r"^setup (\S+) (\S+)$", output, re.M)
    if not match:
        raise CharacteriseError(f"{where}: no setup measurement")
    wrong, right = (number(value, where) for value in match.groups())
    return wrong < WRONG * vdd and right > RIGHT * vdd


def setup_works(corner, extracted, setup, late_true, slew, load, folder, cell=CELL):
    where = folder / f"setup_{'true' if late_true else 'complement'}_{setup:.4f}"
    output = run_deck(where, setup_deck(corner, extracted, setup, late_true, slew, load, cell))
    return works(output, corner.vdd, where)


def setup_time(corner, extracted, slew, load, folder, low=-1.0, high=2.0, cell=CELL):
    """Least time, in ns, from a data rail's 50 % point to the select's at which the cell works."""
    worst = None
    for late_true in (True, False):
        if setup_works(corner, extracted, low, late_true, slew, load, folder, cell):
            raise CharacteriseError(f"the cell works with data {low} ns after the select; the search has no bound")
        if not setup_works(corner, extracted, high, late_true, slew, load, folder, cell):
            raise CharacteriseError(f"the cell fails with data {high} ns before the select")
        failing, passing = low, high
        while passing - failing > RESOLUTION:
            middle = (failing + passing) / 2
            if setup_works(corner, extracted, middle, late_true, slew, load, folder, cell):
                passing = middle
            else:
                failing = middle
        worst = passing if worst is None else max(worst, passing)
    return worst


def hold_deck(corner, extracted, load, selected=1, cell=CELL):
    """Evaluation with Ip1 high: x holds the precharge alone, and Out must stay low.

    With selected 0 the same bench sees Out rise, as a check that it can see a loss."""
    vdd = corner.vdd
    lines = deck_header(corner, extracted, cell)
    data = ramp("ip1", 0, 0.3, 0.05, 0, vdd) if selected else "Vip1 ip1 0 0"
    lines += [data, "Vip1n ip1n 0 0", "Vip2 ip2 0 0",
              ramp("ip2n", 0, 0.3, 0.05, 0, vdd), ramp("s", 0, 1.0, 0.05, 0, vdd), "Vsn sn 0 0",
              f"Cout out 0 {load}p", f"Coutbar outbar 0 {load}p",
              f"Xdut {' '.join(port.lower() for port in PORTS)} {cell}",
              ".control", "set noaskquit", "set num_threads=1",
              f"tran 1n {LONGEST_HOLD:.0f}n 0 {LONGEST_HOLD / 200:.0f}n",
              f"meas tran lost when v(out)={WRONG * vdd} rise=1",
              f"meas tran highest max v(out) from=1.5n to={LONGEST_HOLD:.0f}n",
              f"meas tran x_end find v(xdut.x) at={LONGEST_HOLD * 0.999:.0f}n",
              'echo "hold $&lost $&highest $&x_end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_time(corner, extracted, load, folder, selected=1, cell=CELL):
    """Time in ns from the select's rise until Out leaves low, or None where it never does."""
    where = folder / f"hold_{selected}"
    output = run_deck(where, hold_deck(corner, extracted, load, selected, cell))
    match = re.search(r"^hold (\S*) (\S+) (\S+)$", output, re.M)
    if not match:
        raise CharacteriseError(f"{where}: no hold measurement")
    highest = number(match.group(2), where)
    if highest < WRONG * corner.vdd:
        return None, highest, number(match.group(3), where)
    return (number(match.group(1), where) * 1e9 - 1.0), highest, number(match.group(3), where)


def figures_file(results, balance_rows, generator):
    """The datasheet's extra rows, rounded so that a rebuild elsewhere gives the same file."""
    lines = [f"# {generator}"]
    for corner, result in results.items():
        lines += ["", f"[{corner}]", f"setup_ns = {round(result['setup_ns'], 2)}",
                  f"hold_span_ns = {result['hold_span_ns']:.0f}",
                  f"hold_ns = {'-1' if result['hold_ns'] is None else round(result['hold_ns'], 0)}",
                  f"out_highest_mv = {round(result['out_highest_v'] * 1000, 0)}",
                  f"x_end_v = {round(result['x_end_v'], 2)}"]
    lines += ["", "[balance]"]
    lines += [f"{first.lower()}_pct = {round(pct, 2)}" for first, second, _, _, pct, _ in balance_rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.models.dynamic")
    parser.add_argument("--cell", default=CELL, help="the SDMLp cell")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--figures", type=Path, help="folder for the datasheet's figures, NAME.toml")
    parser.add_argument("--balance", type=Path, nargs=2, metavar=("DRAWN", "MIRRORED"),
                        help="the cell's netlists as drawn and mirrored, for the pair balance")
    args = parser.parse_args(argv)
    cell = args.cell

    slews, loads = characterise.kit_grid()
    slew, load = slews[3], loads[3]
    extracted = args.extracted.resolve() / f"{cell}.spice"
    failed = 0
    results = {}
    for corner in characterise.corners():
        folder = args.out / "runs" / corner.name / cell / "dynamic"
        target = args.out / corner.name / f"{cell}.dynamic.json"
        target.unlink(missing_ok=True)
        try:
            setup = setup_time(corner, extracted, slew, load, folder, cell=cell)
            hold, highest, x_end = hold_time(corner, extracted, load, folder, cell=cell)
        except CharacteriseError as error:
            print(f"axrail.models.dynamic: {cell}: {corner.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        result = {"corner": corner.name, "slew": slew, "load": load, "setup_ns": setup, "hold_ns": hold,
                  "hold_span_ns": LONGEST_HOLD, "out_highest_v": highest, "x_end_v": x_end}
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(result, indent=1) + "\n")
        print(f"axrail.models.dynamic: {cell}: {corner.name}: setup {setup:.3f} ns, hold "
              f"{'past the span' if hold is None else f'{hold:.1f} ns'}, Out at most {highest:.3f} V")
        results[corner.name] = result
    if failed or not args.figures:
        return 1 if failed else 0

    try:
        pairs = netlist.read_cell(ROOT / "cells", cell).pairs
        rows = balance.measure(cell, pairs, [("drawn", args.balance[0]), ("mirrored", args.balance[1])])
    except (balance.BalanceError, netlist.NetlistError, TypeError) as error:
        print(f"axrail.models.dynamic: {cell}: balance: {error}", file=sys.stderr)
        return 1
    generator = (f"Generated by axrail.models.dynamic from ngspice runs on the netlist that signoff extract wrote for "
                 f"{cell}, and from its extraction as drawn and mirrored; do not edit.")
    target = args.figures / f"{cell}.toml"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(figures_file(results, rows, generator))
    return 0

if __name__ == "__main__":
    sys.exit(main())
