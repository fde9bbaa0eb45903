import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from axrail import KIT, ROOT
from axrail.layout import netlist
from axrail.models import characterise

KIT_CELLS = Path("libs.ref/sg13g2_stdcell")

# Our cell, its neighbour in the kit, and the neighbour's function (the kit's CDL carries none)
PAIRS = [
    ("axrail_inv_1", "sg13g2_inv_1", {"Y": "!A"}, {}),
    ("axrail_buf_1", "sg13g2_buf_1", {"X": "A"}, {}),
    ("axrail_nand2_1", "sg13g2_nand2_1", {"Y": "!(A&B)"}, {}),
    ("axrail_nor2_1", "sg13g2_nor2_1", {"Y": "!(A|B)"}, {}),
    ("axrail_mux2_1", "sg13g2_mux2_1", {"X": "(A1&S)|(A0&!S)"}, {}),
    ("axrail_mux2_2", "sg13g2_mux2_2", {"X": "(A1&S)|(A0&!S)"}, {}),
    ("axrail_mux4_1", "sg13g2_mux4_1", {"X": "(S1&((S0&A3)|(!S0&A2)))|(!S1&((S0&A1)|(!S0&A0)))"}, {}),
    ("axrail_einvn_2", "sg13g2_einvn_2", {"Z": "!A"}, {"Z": "TE_B"}),
    ("axrail_ebufn_2", "sg13g2_ebufn_2", {"Z": "A"}, {"Z": "TE_B"}),
]


class NeighbourError(Exception):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "")) / KIT / KIT_CELLS


def kit_circuit(name, functions, three_state, folder):
    text = (kit_root() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    match = re.search(r"^\.SUBCKT " + re.escape(name) + r"\b.*?^\.ENDS", text, re.S | re.M)
    if not match:
        raise NeighbourError(f"{name}: not in the kit's CDL")
    path = folder / f"{name}.sp"
    path.write_text(match.group(0) + "\n")
    circuit = netlist.read(path)[name]
    circuit.functions, circuit.three_state = dict(functions), dict(three_state)
    return circuit


KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear within the table, so a kit table on another grid is read at our point."""
    def bracket(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        raise NeighbourError(f"{value} lies outside the table's index {index}")
    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def kit_table_delay(corner, name, slew, load):
    """The slowest combinational cell_rise or cell_fall of the kit's own Liberty at our point, in ps."""
    return liberty_delay(kit_root() / "lib" / KIT_LIBERTY[corner], name, slew, load)


def liberty_delay(path, name, slew, load):
    """The slowest combinational cell_rise or cell_fall of one cell in a Liberty file at our point, in ps.

    The kit's load index of a three-state output counts the pin's own rise_capacitance or
    fall_capacitance, so such a table is read at our load plus that capacitance."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NeighbourError(f"{path}: {error.strerror}") from None
    match = re.search(r"cell \(" + re.escape(name) + r"\) \{(.*?)(?:\n  cell \(|\Z)", text, re.S)
    if not match:
        raise NeighbourError(f"{path}: no cell {name}")
    cell = match.group(1)
    starts = [pin.start() for pin in re.finditer(r"\bpin \(\w+\) \{", cell)] + [len(cell)]
    delays = []
    for begin, end in zip(starts, starts[1:]):
        pin = cell[begin:end]
        three_state = re.search(r"\bthree_state\s*:", pin)
        for group in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin, re.S):
            if "three_state" in group.group(1):
                continue
            for table in re.finditer(r"cell_(rise|fall) \(\w+\) \{(.*?)\}", group.group(1), re.S):
                edge, body = table.groups()
                offset = 0.0
                if three_state:
                    found = re.search(r"\b" + edge + r"_capacitance\s*:\s*([^;\s]+)\s*;", pin)
                    try:
                        offset = float(found.group(1))
                    except (AttributeError, ValueError):
                        raise NeighbourError(f"{path}: {name} has a three-state output without a "
                                             f"{edge}_capacitance") from None
                try:
                    index_1, index_2 = ([float(value) for value in
                                         re.search(key + r'\s*\(\s*"([^"]*)"', body).group(1).split(",")]
                                        for key in ("index_1", "index_2"))
                    rows = [[float(value) for value in row.split(",")]
                            for row in re.findall(r'"([^"]*)"', re.search(r"values \((.*?)\);", body, re.S).group(1))]
                except (AttributeError, ValueError):
                    raise NeighbourError(f"{path}: a cell_{edge} table of {name} cannot be read") from None
                delays.append(interpolate(index_1, index_2, rows, slew, load + offset))
    if not delays:
        raise NeighbourError(f"{path}: {name} has no delay table")
    return max(delays) * 1000


def lef_area(path, name):
    text = Path(path).read_text()
    match = re.search(r"MACRO " + re.escape(name) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise NeighbourError(f"{path}: no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def summary(result):
    delays = [max(max(row) for row in table) for arc in result["arcs"] if arc["kind"] == "combinational"
              for kind, table in arc["tables"].items() if kind.startswith("cell_")]
    energies = [value for arc in result["arcs"] for value in arc["energy"].values()]
    inputs = [max(value.values()) for pin, value in result["capacitance"].items()]
    leakage = [value for _, value in result["leakage"]]
    if not delays or not energies or not inputs or not leakage:
        raise NeighbourError(f"{result['cell']}: a figure is missing from its characterisation")
    return {"delay_ps": max(delays) * 1000, "energy_fj": sum(energies) / len(energies) * 1000,
            "input_ff": sum(inputs) / len(inputs) * 1000, "leakage_pw": sum(leakage) / len(leakage)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.neighbours")
    parser.add_argument("--out", type=Path, default=Path("build/neighbours"))
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "neighbours.md")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    extracted = args.out / "extracted"
    names = [name for pair in PAIRS for name in pair[:2]]
    run = subprocess.run(["signoff", "extract", "signoff/axrail.toml", *names, "--to", str(extracted),
                          "--out", str(args.out / "log")], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        print(f"axrail.studies.neighbours: signoff extract failed:\n{run.stdout}{run.stderr}", file=sys.stderr)
        return 1

    slews, loads = characterise.kit_grid()
    grid = ([slews[3]], [loads[3]])
    rows = []
    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            for corner in characterise.corners():
                for ours, theirs, functions, three_state in PAIRS:
                    circuits = {ours: netlist.read_cell(ROOT / "cells", ours),
                                theirs: kit_circuit(theirs, functions, three_state, args.out)}
                    figures = {}
                    for name, circuit in circuits.items():
                        result = characterise.characterise(
                            circuit, corner, (ROOT / extracted / f"{name}.spice").resolve(),
                            args.out / "runs" / corner.name / name, pool, grid)
                        figures[name] = summary(result)
                    figures[ours]["area"] = lef_area(ROOT / "views" / "lef" / f"{ours}.lef", ours)
                    figures[theirs]["area"] = lef_area(kit_root() / "lef" / "sg13g2_stdcell.lef", theirs)
                    figures[theirs]["kit_delay_ps"] = kit_table_delay(corner.name, theirs, grid[0][0], grid[1][0])
                    rows.append((corner.name, ours, theirs, figures))
    except (characterise.CharacteriseError, NeighbourError, netlist.NetlistError) as error:
        print(f"axrail.studies.neighbours: {error}", file=sys.stderr)
        return 1

    lines = ["<!-- Generated by axrail.studies.neighbours from our own ngspice runs on the netlists that signoff "
             "extract wrote for our cells and the kit's; do not edit. -->",
             "# Beside the kit's cells", "",
             "Each of our cells is measured beside its neighbour in the kit's standard cell library, both "
             "extracted by `signoff extract` and characterised by the same ngspice runs (`axrail.models.characterise`) at "
             f"one point of the kit's grid, an input transition of {slews[3] * 1000:g} ps and a load of "
             f"{loads[3] * 1000:g} fF. Delay is the slowest combinational arc, energy the mean internal energy per output edge, "
             "capacitance the mean over the inputs, and leakage the mean over the input states. The area is the "
             "LEF's.", "",
             "For each kit cell, the last column gives the slowest combinational delay of the kit's own Liberty at "
             "the same point, as a check of our characterisation against one made elsewhere. The kit's load index "
             "of a three-state output counts the pin's own capacitance, so those tables are read at the load plus "
             "the pin's rise_capacitance or fall_capacitance.", "",
             "| corner | cell | area (um2) | delay (ps) | energy (fJ) | input capacitance (fF) | leakage (pW) "
             "| kit Liberty delay (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, ours, theirs, figures in rows:
        for name in (ours, theirs):
            f = figures[name]
            kit = f"{f['kit_delay_ps']:.1f}" if "kit_delay_ps" in f else ""
            lines.append(f"| {corner} | {name} | {f['area']:.3f} | {f['delay_ps']:.1f} | {f['energy_fj']:.2f} | "
                         f"{f['input_ff']:.2f} | {f['leakage_pw']:.1f} | {kit} |")
    args.doc.write_text("\n".join(lines) + "\n")
    print(f"axrail.studies.neighbours: {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
