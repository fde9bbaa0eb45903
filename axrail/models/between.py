import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import characterise
from axrail.models.characterise import (DELAY, LONGEST, OPTIONS, QUIET, SETTLED, SLEW_HIGH, SLEW_LOW, STEP,
                                        CharacteriseError, number)
from axrail.models.logic import Expression, ExpressionError
from axrail.models.verilog import LibertyError, attribute, numbers, parse, read_table

# Loads in pF outside the cell that every cell is run at, where they lie between two index points
FIXED = (0.003, 0.005, 0.010)
TOLERANCE = (0.05, 0.002)       # share of the transistors' figure, or ns, whichever is larger
EDGES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "slew"),
         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "slew")}


class BetweenError(Exception):
    pass


@dataclass
class Group:
    """One combinational timing group of the Liberty, with its output pin's own capacitance by edge."""
    pin: str
    related: str
    when: str
    tables: dict
    offset: dict


# LIBERTY AS OPENSTA READS IT

def bracket(index, value):
    """Lower position of the interval used for value; the end intervals reach past the index."""
    if len(index) < 2:
        raise BetweenError(f"an index of {len(index)} points cannot be interpolated")
    for position in range(len(index) - 1):
        if index[position] >= index[position + 1]:
            raise BetweenError(f"index {index} does not rise")
    position = 0
    while position < len(index) - 2 and value > index[position + 1]:
        position += 1
    return position


def read_at(table, transition, load):
    """Bilinear in input transition and load, extrapolated linearly past the index, as OpenSTA reads a
    two-dimensional table."""
    i, j = bracket(table.index_1, transition), bracket(table.index_2, load)
    u = (transition - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    v = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def read_groups(path, name):
    """Combinational timing groups of one cell. OpenSTA adds a pin's own rise_capacitance or
    fall_capacitance to the load it reads a table at, so each group carries its output pin's."""
    tree = parse(path)
    cells = [cell for library in tree.groups if library.kind == "library"
             for cell in library.groups if cell.kind == "cell" and cell.name == name]
    if len(cells) != 1:
        raise BetweenError(f"{path}: {len(cells)} cell groups named {name}, expected one")
    groups = []
    for pin in (group for group in cells[0].groups if group.kind == "pin"):
        offset = {}
        for edge in ("rise", "fall"):
            text = pin.attributes.get(f"{edge}_capacitance", pin.attributes.get("capacitance"))
            offset[edge] = numbers([text], path, f"pin {pin.name} {edge}_capacitance")[0] if text else 0.0
        for timing in (group for group in pin.groups if group.kind == "timing"):
            item = f"pin {pin.name} timing"
            if attribute(timing, "timing_type", path, item) != "combinational":
                continue
            related = attribute(timing, "related_pin", path, item)
            when = timing.attributes.get("when", "")
            tables = {table.kind: read_table(table, path, f"{item} from {related} {table.kind}", None)
                      for table in timing.groups if table.kind in EDGES}
            missing = [kind for kind in EDGES if kind not in tables]
            if missing:
                raise BetweenError(f"{path}: {item} from {related} when {when or '1'} has no {', '.join(missing)}")
            groups.append(Group(pin.name, related, when, tables, offset))
    return groups


def bench_loads(index):
    """The fixed loads that lie strictly between two index points, and the geometric middle of each
    interval that holds none of them."""
    loads = [load for load in FIXED if any(low < load < high for low, high in zip(index, index[1:]))]
    for low, high in zip(index, index[1:]):
        if not any(low < load < high for load in loads):
            loads.append((low * high) ** 0.5)
    return sorted(loads)


# RUNS

def edge_deck(circuit, corner, header, extracted, arc, runs, transitions, loads):
    """One edge of the related input at each run of (side index, transition index, load index, input
    rising), each a transient of its own from its operating point, so the cell starts settled."""
    names = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "out"}
    lines = [f"* {circuit.name} {arc.related} to {arc.pin} between the load index at {corner.name}",
             f".include {header}", f".include {extracted}", OPTIONS,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += characterise.held(arc.sides[runs[0][0]], corner.vdd)
    lines += ["Vin in 0 PWL(0 0 1n 0)", "Cload out 0 1f"]
    lines += characterise.other_loads(circuit, arc.pin)
    lines.append(characterise.instance(circuit, names))

    low, high, mid = SLEW_LOW * corner.vdd, SLEW_HIGH * corner.vdd, DELAY * corner.vdd
    control = [".control", "set noaskquit", "set num_threads=1"]
    side = None
    for order, (index, i, j, rising) in enumerate(runs):
        if index != side:
            control += characterise.hold(arc.sides[index], corner.vdd)
            side = index
        full = transitions[i] / (SLEW_HIGH - SLEW_LOW)
        start, end = (0, corner.vdd) if rising else (corner.vdd, 0)
        stop = QUIET + 2 * full + 1 + 40 * loads[j]
        control += [f"alter cload = {loads[j]}p",
                    characterise.waveform("vin", [(0, start), (QUIET, start), (QUIET + full, end)]),
                    f"tran {STEP}n {stop:.6f}n 0 {LONGEST}n",
                    f"meas tran tin when v(in)={mid} cross=1",
                    f"meas tran tout when v(out)={mid} cross=1",
                    f"meas tran a when v(out)={low} cross=1",
                    f"meas tran b when v(out)={high} cross=1",
                    f"meas tran before find v(out) at={QUIET * 0.9:.6f}n",
                    f"meas tran after find v(out) at={stop * 0.999:.6f}n",
                    f'echo "edge {order} $&tin $&tout $&a $&b $&before $&after"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_edges(output, runs, rising_out, vdd, where):
    """Delay and 20-80 % transition in ns of each run, keyed by the run. The output must start at one
    rail and end at the other."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("edge "):
            continue
        fields = line.split()
        if len(fields) != 8 or not fields[1].isdigit() or int(fields[1]) >= len(runs):
            raise BetweenError(f"{where}: cannot read {line!r}")
        tin, tout, a, b, before, after = (number(value, where) for value in fields[2:])
        run = runs[int(fields[1])]
        start, end = (before, after) if rising_out[run] else (vdd - before, vdd - after)
        if start > SETTLED * vdd or end < (1 - SETTLED) * vdd:
            raise BetweenError(f"{where}: run {run} (side, transition, load, input rising) did not swing "
                               f"rail to rail ({before:.3f} V to {after:.3f} V)")
        found[run] = {"delay": (tout - tin) * 1e9, "slew": abs(b - a) * 1e9}
    missing = [run for run in runs if run not in found]
    if missing:
        raise BetweenError(f"{where}: no result for runs {missing[:3]} (side, transition, load, input rising)")
    return found


def run_arc(circuit, corner, header, extracted, arc, runs, transitions, loads, folder):
    function = Expression(circuit.functions[arc.pin])
    rising_out = {run: bool(function({**arc.sides[run[0]], arc.related: int(run[3])})) for run in runs}
    output = characterise.run_deck(folder, edge_deck(circuit, corner, header, extracted, arc, runs,
                                                     transitions, loads))
    return read_edges(output, runs, rising_out, corner.vdd, folder), rising_out


# CASES

def miss(table, simulated):
    return abs(table - simulated) > max(TOLERANCE[0] * abs(simulated), TOLERANCE[1])


def slowest_run(found, rising_out, kind, i, j, transitions, loads, group):
    """The slowest side state's figure for one table at one run point (transition index, load index)."""
    edge, figure = EDGES[kind]
    here = [values[figure] for run, values in found.items()
            if run[1:3] == (i, j) and rising_out[run] == (edge == "rise")]
    if not here:
        raise BetweenError(f"{group.related} to {group.pin}: no run gives {kind} at transition "
                           f"{transitions[i]} ns and load {loads[j]} pF")
    return max(here)


def case_row(case, group, kind, transition, load, read, simulated):
    return {"case": case, "pin": group.pin, "related": group.related, "when": group.when, "table": kind,
            "transition_ps": transition * 1e3, "load_ff": load * 1e3, "liberty_ps": read * 1e3,
            "transistors_ps": simulated * 1e3, "error_pct": (read - simulated) / simulated * 100,
            "miss": miss(read, simulated)}


def cases(group, arc, found, rising_out, transitions, loads, points, case="between"):
    """Each table at each point (transition index, load index): the slowest side state against the table
    read as OpenSTA reads it, at the load outside the cell plus the output pin's own capacitance."""
    rows = []
    for kind, (edge, _) in EDGES.items():
        table = group.tables[kind]
        for i, j in points:
            simulated = slowest_run(found, rising_out, kind, i, j, transitions, loads, group)
            read = read_at(table, transitions[i], loads[j] + group.offset[edge])
            rows.append(case_row(case, group, kind, transitions[i], loads[j], read, simulated))
    return rows


def first_point_cases(group, found, rising_out, transitions, loads, point):
    """Each table's first value, at its first transition and the characteriser's first load outside the
    cell, against the slowest side state run there from a settled cell."""
    i, j = point
    rows = []
    for kind in EDGES:
        table = group.tables[kind]
        if transitions[i] != table.index_1[0]:
            raise BetweenError(f"{group.related} to {group.pin}: {kind} starts at transition {table.index_1[0]} ns, "
                               f"not {transitions[i]} ns")
        simulated = slowest_run(found, rising_out, kind, i, j, transitions, loads, group)
        rows.append(case_row("first_point", group, kind, transitions[i], loads[j], table.values[0][0], simulated))
    return rows


def index_loads(group):
    """Loads outside the cell at which OpenSTA reads a three-state output's tables at their index points:
    each index point less the pin's own capacitance, the mean over the four tables' edges, where that
    is above zero. A pin without its own capacitance in the Liberty has none."""
    if not any(group.offset.values()):
        return []
    tables = [(group.tables[kind].index_2, group.offset[edge]) for kind, (edge, _) in EDGES.items()]
    count = len(tables[0][0])
    if any(len(index) != count for index, _ in tables):
        raise BetweenError(f"{group.related} to {group.pin}: the tables' load indexes differ in length")
    loads = [sum(index[k] - offset for index, offset in tables) / len(tables) for k in range(count)]
    return [load for load in loads if load > 0]


def match(arcs, groups, path):
    """Each combinational arc of the cell beside its Liberty group, by related pin, output and when."""
    combinational = [arc for arc in arcs if arc.kind == "combinational"]
    pairs = []
    for arc in combinational:
        found = [group for group in groups if (group.related, group.pin, group.when) == (arc.related, arc.pin, arc.when)]
        if len(found) != 1:
            raise BetweenError(f"{path}: {len(found)} timing groups from {arc.related} to {arc.pin} when "
                               f"{arc.when or '1'}, expected one")
        pairs.append((arc, found[0]))
    if len(groups) != len(pairs):
        raise BetweenError(f"{path}: {len(groups)} combinational timing groups for the cell's {len(pairs)} arcs")
    return pairs


def slowest_side(found, count, point):
    """The side state with the largest sum of both edges' delays at the screening point, the first on a
    tie, from runs keyed (side index, transition index, load index, input rising)."""
    def total(index):
        here = [found.get((index, *point, rising)) for rising in (True, False)]
        if None in here:
            raise BetweenError(f"side state {index} has no screening run of both edges")
        return sum(values["delay"] for values in here)

    return max(range(count), key=lambda index: (total(index), -index))


def positions_of(index, text=None):
    """Positions of index_1 to run: those given, else the first, the middle and the last."""
    if text is None:
        return sorted({0, len(index) // 2, len(index) - 1})
    positions = [int(value) for value in text.split(",")]
    outside = [position for position in positions if not 0 <= position < len(index)]
    if outside:
        raise BetweenError(f"index_1 has no position {outside[0]}")
    return positions


def bench_points(index_1, index_2, positions):
    """Transitions and loads, and the points (transition position, load position) to run among them:
    the loads between the load index points at the given positions of index_1, and the geometric middle
    of each interval of index_1 at the first load point and at the middle one. index_2 holds loads
    outside the cell."""
    middles = [(low * high) ** 0.5 for low, high in zip(index_1, index_1[1:])]
    between_loads = bench_loads(index_2)
    _, middle = characterise.reading_point(index_1, index_2)
    transitions = list(index_1) + middles
    loads = between_loads + [index_2[0], index_2[middle]]
    points = [(i, j) for i in positions for j in range(len(between_loads))]
    points += [(len(index_1) + k, len(between_loads) + m) for k in range(len(middles)) for m in range(2)]
    return transitions, loads, points


def run_states(circuit, corner, header, extracted, arc, runs, grid, transitions, loads, folder):
    """Every side state over the runs where an arc has up to SCREENED of them. Past that, every state
    at the grid's middle point first (characterise.reading_point), and the runs on the slowest there
    alone, the state whose table the characteriser writes."""
    index_1, index_2 = grid
    if len(arc.sides) <= characterise.SCREENED:
        every = [(index, *run) for index in range(len(arc.sides)) for run in runs]
        return run_arc(circuit, corner, header, extracted, arc, every, transitions, loads, folder / "runs")
    middle = characterise.reading_point(index_1, index_2)
    screen = [(index, *middle, rising) for index in range(len(arc.sides)) for rising in (True, False)]
    found, _ = run_arc(circuit, corner, header, extracted, arc, screen, index_1, index_2, folder / "screen")
    chosen = slowest_side(found, len(arc.sides), middle)
    return run_arc(circuit, corner, header, extracted, arc, [(chosen, *run) for run in runs], transitions, loads,
                   folder / "runs")


def bench(name, corner, header, extracted, library, folder, positions=None, workers=1):
    """Rows of three kinds of case for each combinational arc: between the load index points, at the
    grid's first point, and, for a three-state output, at each index point less the pin's own
    capacitance. Loads outside the cell come from the characteriser's grid, which the tables of an
    ordinary output take as their index and those of a three-state output as their index less the pin's
    own capacitance."""
    circuit = netlist.read_cell(ROOT / "cells", name)
    groups = read_groups(library, name)
    pairs = match(characterise.derive_arcs(circuit, characterise.cell_settings(name)), groups, library)
    if not pairs:
        raise BetweenError(f"{library}: {name} has no combinational arc")
    index_1 = groups[0].tables["cell_rise"].index_1
    for group in groups:
        for table in group.tables.values():
            if table.index_1 != index_1:
                raise BetweenError(f"{library}: the tables of {name} differ in their transition index")
    _, grid = characterise.library_grid()
    chosen = positions_of(index_1, positions)
    transitions, loads, points = bench_points(index_1, grid, chosen)
    first = (0, loads.index(grid[0]))

    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = []
        for order, (arc, group) in enumerate(pairs):
            extra = index_loads(group)
            here = loads + extra
            index_points = [(i, len(loads) + k) for i in chosen for k in range(len(extra))]
            runs = [(i, j, rising) for i, j in points + [first] + index_points for rising in (True, False)]
            jobs.append((arc, group, here, index_points,
                         pool.submit(run_states, circuit, corner, header, extracted, arc, runs, (index_1, grid),
                                     transitions, here, folder / f"arc_{order}")))
        for arc, group, here, index_points, job in jobs:
            found, rising_out = job.result()
            rows += cases(group, arc, found, rising_out, transitions, here, points)
            rows += first_point_cases(group, found, rising_out, transitions, here, first)
            rows += cases(group, arc, found, rising_out, transitions, here, index_points, "index")
    return rows


def report(rows, path):
    columns = ["case", "pin", "related", "when", "table", "transition_ps", "load_ff", "liberty_ps", "transistors_ps",
               "error_pct", "miss"]
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[key]:.3f}" if isinstance(row[key], float) else str(row[key]) for key in columns))
    path.write_text("\n".join(lines) + "\n")


def figures(rows):
    """The bench's figures: misses, cases and the worst error between the index points, misses at the
    first grid point, and misses at the index points of a three-state output where the cell has one."""
    kinds = {kind: [row for row in rows if row["case"] == kind] for kind in ("between", "first_point", "index")}
    if not kinds["between"] or not kinds["first_point"]:
        raise BetweenError("the bench gave no case between the index points or at the first grid point")
    worst = max(kinds["between"], key=lambda row: (abs(row["error_pct"]), row["miss"]))
    lines = [f"misses = {sum(row['miss'] for row in kinds['between'])}",
             f"cases = {len(kinds['between'])}",
             f"worst_pct = {worst['error_pct']:.3f}",
             f"first_point_misses = {sum(row['miss'] for row in kinds['first_point'])}"]
    if kinds["index"]:
        lines.append(f"index_misses = {sum(row['miss'] for row in kinds['index'])}")
        lines.append(f"index_cases = {len(kinds['index'])}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.models.between")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd, as signoff writes them")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--liberty", type=Path, help="default: views/lib/CORNER/CELL.lib")
    parser.add_argument("--positions", help="positions of index_1 to run, counted from 0 (default: the first, "
                        "the middle and the last)")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    prefix = f"axrail.models.between: {args.cell}"
    for option in ("corner", "header", "netlist", "out"):
        if not getattr(args, option):
            print(f"{prefix}: no --{option} and no SIGNOFF_ variable for it", file=sys.stderr)
            return 1
    try:
        chosen = [corner for corner in characterise.corners() if corner.name == args.corner]
        if not chosen:
            raise BetweenError(f"no corner {args.corner} in the limits")
        library = args.liberty or ROOT / "views" / "lib" / args.corner / f"{args.cell}.lib"
        for path in (args.header, args.netlist, library):
            if not Path(path).is_file():
                raise BetweenError(f"{path}: missing")
        rows = bench(args.cell, chosen[0], Path(args.header).resolve(), Path(args.netlist).resolve(), library,
                     Path(args.out) / "between", args.positions, args.workers)
        lines = figures(rows)
    except (BetweenError, CharacteriseError, LibertyError, ExpressionError, netlist.NetlistError, ValueError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    report(rows, Path(args.out) / "between.csv")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
