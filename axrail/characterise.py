import argparse
import json
from itertools import combinations
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from axrail import KIT, netlist
from axrail.logic import Expression, minterm, states

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "axrail.limits.toml"
CONFIG = ROOT / "signoff" / "axrail.toml"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GRID_TEMPLATE = "TIMING_DELAY_7x7ds1"

# THRESHOLDS
DELAY = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
TIMEOUT = 600           # seconds for one ngspice run of a whole grid
STEP = 0.01             # ns, ngspice's largest step; 2 ps gave the same tables within 1.4 ps
QUIET = 0.5             # ns before the first edge, where leakage is taken
SETTLED = 0.02          # share of the supply from its rail that the output must reach before the next edge
SCREENED = 2            # arcs with more side states are screened at the grid's middle point
PULL = 10e3             # ohm toward the other rail while a three-state output turns off
# A three-state output counts as released once the current it drives into the pull has fallen to
# this share of its held value. A fifth came nearer the kit's tables, but like the output's own travel
# it went negative at ss under slow enables. A tenth stayed positive over the whole grid
RELEASED = 0.1
HELD = 0.5              # least current into the pull before the edge, as a share of vdd / PULL


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Arc:
    pin: str
    related: str
    sense: str                  # positive_unate or negative_unate
    kind: str                   # combinational or three_state_enable
    when: str
    sides: list                 # side states; the table holds the slowest
    tables: dict = field(default_factory=dict)    # cell_rise, rise_transition, cell_fall, fall_transition
    energy: dict = field(default_factory=dict)    # rise, fall: internal energy in pJ


# INPUTS

def corners():
    with LIMITS.open("rb") as handle:
        table = tomllib.load(handle)
    return [Corner(item["name"], item["process"], item["vdd"], item["temp"]) for item in table["corner"]]


def cell_settings(name):
    """The legal input expression that signoff holds the cell to, if any."""
    with CONFIG.open("rb") as handle:
        table = tomllib.load(handle)
    for item in table.get("cell", []):
        if item.get("name") == name:
            return item.get("legal")
    return None


def kit_grid(pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KIT / KIT_LIB
    if not path.is_file():
        raise CharacteriseError(f"{path}: missing, it gives the index grid")
    text = path.read_text(encoding="utf-8", errors="replace")
    match = re.search(r"lu_table_template\s*\(\s*" + GRID_TEMPLATE + r"\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise CharacteriseError(f"{path}: no template {GRID_TEMPLATE}")
    indexes = re.findall(r'index_[12]\s*\(\s*"([^"]*)"\s*\)', match.group(1))
    if len(indexes) != 2:
        raise CharacteriseError(f"{path}: {GRID_TEMPLATE} has no two indexes")
    slews, loads = ([float(value) for value in index.split(",")] for index in indexes)
    return slews, loads


# ARCS

def condition(universe, chosen, names, preferred=()):
    """The shortest product of literals that holds on exactly the chosen states of the universe."""
    constant = [name for name in names if len({state[name] for state in chosen}) == 1]
    constant.sort(key=lambda name: name not in preferred)
    for size in range(len(constant) + 1):
        for subset in combinations(constant, size):
            literals = {name: chosen[0][name] for name in subset}
            picked = [state for state in universe if all(state[name] == value for name, value in literals.items())]
            if len(picked) == len(chosen) and all(state in chosen for state in picked):
                return literals
    raise CharacteriseError(f"no product of literals picks {chosen}")


def cover(universe, chosen, names, preferred=()):
    """Products of literals, each holding on chosen states of the universe only, that together pick
    every chosen state: one where a single product does, else the shortest product around each
    state not yet picked, in the order the states come."""
    if not chosen:
        return []
    outside = [state for state in chosen if state not in universe]
    if outside:
        raise CharacteriseError(f"{outside[0]} is chosen but is not a state of the cell")
    try:
        return [condition(universe, chosen, names, preferred)]
    except CharacteriseError:
        pass
    ordered = sorted(names, key=lambda name: name not in preferred)
    products, left = [], list(chosen)
    while left:
        seed = left[0]
        for size in range(len(ordered) + 1):
            found = None
            for subset in combinations(ordered, size):
                literals = {name: seed[name] for name in subset}
                picked = [state for state in universe if all(state[name] == value for name, value in literals.items())]
                if all(state in chosen for state in picked):
                    found = literals
                    break
            if found is not None:
                break
        if found is None:
            raise CharacteriseError(f"no product of literals picks {seed} alone")
        products.append(found)
        left = [state for state in left if not all(state[name] == value for name, value in found.items())]
    return products


def derive_arcs(circuit, legal=None):
    inputs = [port for port in circuit.ports if circuit.directions[port] == "INPUT"]
    legal = Expression(legal) if legal else None
    arcs = []
    for pin, text in circuit.functions.items():
        function = Expression(text)
        floats = Expression(circuit.three_state[pin]) if pin in circuit.three_state else None
        for related in inputs:
            sides = [name for name in inputs if name != related]
            universe, groups, enables = [], {}, []
            for side in states(sides):
                low, high = {**side, related: 0}, {**side, related: 1}
                if legal and not (legal(low) and legal(high)):
                    continue
                if floats and floats(low) and floats(high):
                    continue
                if floats and floats(low) != floats(high):
                    enables.append(side)
                    continue
                universe.append(side)
                if function(low) != function(high):
                    sense = "positive_unate" if function(high) else "negative_unate"
                    groups.setdefault(sense, []).append(side)
            for sense, chosen in sorted(groups.items()):
                for literals in cover(universe, chosen, sides, function.names()):
                    picked = [state for state in chosen
                              if all(state[name] == value for name, value in literals.items())]
                    # Name every input that is held for the whole arc, such as the select that is low
                    for name in sides:
                        values = {state[name] for state in universe}
                        if len(values) == 1:
                            literals.setdefault(name, values.pop())
                    when = minterm(dict(sorted(literals.items(), key=lambda item: inputs.index(item[0]))))
                    arcs.append(Arc(pin, related, sense, "combinational", when, picked))
            if enables:
                # The output drives after the enable edge; the sense is that of the enabling edge
                enabling = 0 if floats({**enables[0], related: 1}) else 1
                sense = "positive_unate" if enabling else "negative_unate"
                arcs.append(Arc(pin, related, sense, "three_state_enable", "", enables))
                other = "negative_unate" if enabling else "positive_unate"
                arcs.append(Arc(pin, related, other, "three_state_disable", "", enables))
    return arcs


# DECKS

def deck_header(corner, extracted, cell):
    return [f"* {cell} at {corner.name}",
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".include {extracted}",
            f".temp {corner.temp}",
            f".param vdd = {corner.vdd}",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0"]


def node(port):
    return f"p_{port.lower()}"


def instance(circuit, names):
    return f"Xdut {' '.join(names.get(port, node(port)) for port in circuit.ports)} {circuit.name}"


def held(side, vdd):
    return [f"V{node(name)} {node(name)} 0 {vdd if value else 0}" for name, value in side.items()]


def other_loads(circuit, skip):
    return [f"C{node(port)} {node(port)} 0 1f" for port in circuit.ports
            if circuit.directions.get(port) == "OUTPUT" and port != skip]


def arc_deck(circuit, corner, extracted, arc, side, slews, loads, rising_out=None):
    """Both edges of the input, the first one raising the output, at every grid point.

    For a three-state enable only the first edge is measured: the output starts at the rail
    opposite to rising_out, and the second edge disables it again."""
    names = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "out"}
    lines = deck_header(corner, extracted, circuit.name)
    lines += [".param full = 1n", ".param settle = 5n", ".param load = 1f", f".param quiet = {QUIET}n"]
    lines += held(side, corner.vdd)
    rising_in = arc.sense == "positive_unate"
    start, end = (0, corner.vdd) if rising_in else (corner.vdd, 0)
    lines.append(f"Vin in 0 PWL(0 {start} 'quiet' {start} 'quiet+full' {end} 'quiet+full+settle' {end} "
                 f"'quiet+2*full+settle' {start})")
    lines.append("Cload out 0 'load'")
    lines += other_loads(circuit, arc.pin)
    if rising_out is not None:
        lines.append(f".ic v(out)={0 if rising_out else corner.vdd}")
    lines.append(instance(circuit, names))

    low, high = SLEW_LOW * corner.vdd, SLEW_HIGH * corner.vdd
    mid = DELAY * corner.vdd
    control = [".control", "set noaskquit", "set num_threads=1", "option reltol=1e-4"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            full = slew / (SLEW_HIGH - SLEW_LOW)
            settle = 1 + full + 40 * load
            first = (QUIET, QUIET + full + settle)
            second = (first[1], first[1] + full + settle)
            control += [f"alterparam full = {full}n", f"alterparam settle = {settle}n",
                        f"alterparam load = {load}p", "reset",
                        f"tran {STEP}n {second[1]:.6f}n",
                        "let e = v(vdd) * (-i(Vdd))",
                        f"meas tran tin1 when v(in)={mid} cross=1",
                        f"meas tran tin2 when v(in)={mid} cross=2",
                        f"meas tran tout1 when v(out)={mid} cross=1",
                        f"meas tran a1 when v(out)={low} cross=1",
                        f"meas tran b1 when v(out)={high} cross=1"]
            if rising_out is None:
                control += [f"meas tran tout2 when v(out)={mid} cross=2",
                            f"meas tran a2 when v(out)={high} cross=2",
                            f"meas tran b2 when v(out)={low} cross=2"]
            else:
                control += ["let tout2 = tout1", "let a2 = a1", "let b2 = b1"]
            control += [
                        f"meas tran e1 integ e from={first[0]:.6f}n to={first[1]:.6f}n",
                        f"meas tran e2 integ e from={second[0]:.6f}n to={second[1]:.6f}n",
                        f"meas tran eq integ e from={QUIET * 0.1:.6f}n to={QUIET * 0.9:.6f}n",
                        f"meas tran high find v(out) at={first[1] * 0.999:.6f}n",
                        f"meas tran last find v(out) at={second[1] * 0.999:.6f}n",
                        f'echo "point {i} {j} $&tin1 $&tin2 $&tout1 $&tout2 $&a1 $&b1 $&a2 $&b2 '
                        f'$&e1 $&e2 $&eq {(first[1] - first[0]) * 1e-9:.6e} {QUIET * 0.8e-9:.6e}"',
                        f'echo "settled {i} {j} $&high $&last"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def disable_deck(circuit, corner, extracted, arc, side, slews, loads, driven_high):
    """The output driven to a rail, then released against a pull toward the other rail.

    Vdrive sits between the cell's pin and the bus, so its current is what the cell drives into
    the pull and the load."""
    names = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "pin"}
    lines = deck_header(corner, extracted, circuit.name)
    lines += [".param full = 1n", ".param load = 1f", f".param quiet = {QUIET}n"]
    lines += held(side, corner.vdd)
    start, end = (0, corner.vdd) if arc.sense == "positive_unate" else (corner.vdd, 0)
    lines.append(f"Vin in 0 PWL(0 {start} 'quiet' {start} 'quiet+full' {end})")
    lines.append("Vdrive pin out 0")
    lines.append("Cload out 0 'load'")
    lines.append(f"Rpull out {'vss' if driven_high else 'vdd'} {PULL}")
    lines += other_loads(circuit, arc.pin)
    lines.append(instance(circuit, names))
    mid = DELAY * corner.vdd
    control = [".control", "set noaskquit", "set num_threads=1", "option reltol=1e-4"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            full = slew / (SLEW_HIGH - SLEW_LOW)
            stop = QUIET + full + 1 + 3 * PULL * (load + 0.02) * 1e-3
            control += [f"alterparam full = {full}n", f"alterparam load = {load}p", "reset",
                        f"tran {STEP}n {stop:.6f}n",
                        f"meas tran drive find i(Vdrive) at={QUIET * 0.9:.6f}n",
                        f"meas tran tin1 when v(in)={mid} cross=1",
                        "let share = i(Vdrive) / drive",
                        f"meas tran tout1 when share={RELEASED} fall=1",
                        f'echo "released {i} {j} $&drive $&tin1 $&tout1"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def released_points(output, slews, loads, vdd, where):
    """Release delay in ns by grid point from one disable run's output."""
    points = {}
    for line in output.splitlines():
        if not line.startswith("released "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise CharacteriseError(f"{where}: cannot read {line!r}")
        drive, tin, tout = (number(value, where) for value in fields[3:])
        point = (int(fields[1]), int(fields[2]))

        # A cell that does not hold its output has no release to time
        if abs(drive) < HELD * vdd / PULL:
            raise CharacteriseError(f"{where}: at grid point {point[0]} {point[1]} the cell drove "
                                    f"{abs(drive) * 1e6:.1f} uA into the pull before the edge")
        if tout < tin:
            raise CharacteriseError(f"{where}: at grid point {point[0]} {point[1]} the output let go "
                                    f"{(tin - tout) * 1e12:.1f} ps before the enable's midpoint")
        points[point] = (tout - tin) * 1e9
    missing = [(i, j) for i in range(len(slews)) for j in range(len(loads)) if (i, j) not in points]
    if missing:
        raise CharacteriseError(f"{where}: no result for grid points {missing[:3]}")
    return [[points[(i, j)] for j in range(len(loads))] for i in range(len(slews))]


def characterise_disable(circuit, corner, extracted, arc, slews, loads, folder):
    function = Expression(circuit.functions[arc.pin])
    enabled = 1 if arc.sense == "negative_unate" else 0
    found = {"rise": [], "fall": []}
    for index, side in enumerate(arc.sides):
        driven_high = function({**side, arc.related: enabled})
        where = folder / f"{arc.related}_{arc.pin}_{arc.kind}_{index}"
        output = run_deck(where, disable_deck(circuit, corner, extracted, arc, side, slews, loads, driven_high))

        # A rail let go from low rises toward the pull, one let go from high falls
        found["fall" if driven_high else "rise"].append(released_points(output, slews, loads, corner.vdd, where))

    # A released output has no edge of its own, so the transition repeats the delay as the kit's tables do
    arc.tables = {}
    for edge, tables in found.items():
        if tables:
            arc.tables[f"cell_{edge}"] = slowest(tables)
            arc.tables[f"{edge}_transition"] = slowest(tables)
    arc.energy = {}
    return arc


def capacitance_deck(circuit, corner, extracted, pin, side, slew):
    names = {"VDD": "vdd", "VSS": "vss", pin: "in"}
    lines = deck_header(corner, extracted, circuit.name)
    lines += held(side, corner.vdd)
    full = slew / (SLEW_HIGH - SLEW_LOW)
    lines.append(f"Vin in 0 PWL(0 0 2n 0 {2 + full}n {corner.vdd} {6 + full}n {corner.vdd} "
                 f"{6 + 2 * full}n 0)")
    lines += other_loads(circuit, pin)
    lines.append(instance(circuit, names))
    lines += [".control", "set noaskquit", "set num_threads=1", "option reltol=1e-4", f"tran 2p {10 + 2 * full}n",
              "let q = -i(Vin)",
              f"meas tran qr integ q from=1.5n to={5 + full}n",
              f"meas tran qf integ q from={5.5 + full}n to={9.5 + 2 * full}n",
              'echo "charge $&qr $&qf"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(circuit, corner, extracted, state):
    lines = deck_header(corner, extracted, circuit.name)
    lines += held(state, corner.vdd)
    lines.append(instance(circuit, {"VDD": "vdd", "VSS": "vss"}))
    lines += [".control", "set noaskquit", "set num_threads=1", "op", "let p = v(vdd) * (-i(Vdd))", 'echo "leakage $&p"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_deck(folder, text):
    """One ngspice run, single-threaded, in its own folder; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"{spiceinit}: missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice ran past {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with {result.returncode}")
    return output


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: {text!r} is not a number (a measurement failed)") from None


def read_points(output, slews, loads, where, vdd=None, edges=2):
    points = {}
    for line in output.splitlines():
        if line.startswith("settled ") and vdd is not None:
            fields = line.split()
            high, last = (number(value, where) for value in fields[3:5])
            if high < (1 - SETTLED) * vdd or (edges == 2 and last > SETTLED * vdd):
                raise CharacteriseError(f"{where}: at grid point {fields[1]} {fields[2]} the output had not "
                                        f"settled before the next edge ({high:.3f} V, {last:.3f} V)")
            continue
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 16:
                raise CharacteriseError(f"{where}: cannot read {line!r}")
            values = [number(value, where) for value in fields[3:]]
            points[(int(fields[1]), int(fields[2]))] = values
    missing = [(i, j) for i in range(len(slews)) for j in range(len(loads)) if (i, j) not in points]
    if missing:
        raise CharacteriseError(f"{where}: no result for grid points {missing[:3]}")
    return points


def crossing_delay(t_in, t_out, full):
    """Output crossing less input crossing; negative where a slow input turns the cell early."""
    if t_out < t_in - full / 2:
        raise CharacteriseError(f"output crossed at {t_out} s, before the input edge began")
    return t_out - t_in


def tables_from(points, corner, slews, load_values, rising_out_first, edges=2):
    """Delay and slew tables in ns, and internal energy in pJ, from one run's points."""
    rows = {key: [] for key in ("first_delay", "first_slew", "second_delay", "second_slew", "first_energy",
                                "second_energy")}
    size_i = max(i for i, _ in points) + 1
    size_j = max(j for _, j in points) + 1
    for i in range(size_i):
        for key in rows:
            rows[key].append([])
        for j in range(size_j):
            tin1, tin2, tout1, tout2, a1, b1, a2, b2, e1, e2, eq, window, quiet = points[(i, j)]
            leakage = eq / quiet
            load = load_values[j] * 1e-12
            charge = load * corner.vdd ** 2
            full = slews[i] / (SLEW_HIGH - SLEW_LOW) * 1e-9
            rows["first_delay"][i].append(crossing_delay(tin1, tout1, full) * 1e9)
            rows["second_delay"][i].append(crossing_delay(tin2, tout2, full) * 1e9 if edges == 2 else 0.0)
            rows["first_slew"][i].append(abs(b1 - a1) * 1e9)
            rows["second_slew"][i].append(abs(b2 - a2) * 1e9)
            first = e1 - leakage * window - (charge if rising_out_first else 0)
            second = e2 - leakage * window - (0 if rising_out_first else charge)
            rows["first_energy"][i].append(first * 1e12)
            rows["second_energy"][i].append(second * 1e12)
    return rows


def slowest(tables):
    """Point by point, the largest value over the side states."""
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def characterise_enable(circuit, corner, extracted, arc, slews, loads, folder):
    function = Expression(circuit.functions[arc.pin])
    results = {"rise": [], "fall": []}
    enabled = 0 if arc.sense == "negative_unate" else 1
    for index, side in enumerate(arc.sides):
        rising_out = function({**side, arc.related: enabled})
        where = folder / f"{arc.related}_{arc.pin}_{arc.kind}_{index}"
        output = run_deck(where, arc_deck(circuit, corner, extracted, arc, side, slews, loads, rising_out))
        points = read_points(output, slews, loads, where, corner.vdd if rising_out else None, edges=1)
        results["rise" if rising_out else "fall"].append(tables_from(points, corner, slews, loads, rising_out, edges=1))
    arc.tables, arc.energy = {}, {}
    mid_i, mid_j = len(slews) // 2, len(loads) // 2
    for edge, found in results.items():
        if found:
            arc.tables[f"cell_{edge}"] = slowest([r["first_delay"] for r in found])
            arc.tables[f"{edge}_transition"] = slowest([r["first_slew"] for r in found])
            arc.energy[edge] = max(r["first_energy"][mid_i][mid_j] for r in found)
    return arc


def characterise_side(circuit, corner, extracted, arc, index, side, slews, loads, folder):
    """One side state of a combinational arc over the whole grid."""
    where = folder / f"{arc.related}_{arc.pin}_{arc.kind}_{arc.sense}_{index}"
    output = run_deck(where, arc_deck(circuit, corner, extracted, arc, side, slews, loads))
    points = read_points(output, slews, loads, where, corner.vdd)
    return tables_from(points, corner, slews, loads, True)


def slowest_side(results):
    """Index of the side state with the largest sum of both edges' delays at one grid point; the
    first such state on a tie."""
    totals = [result["first_delay"][0][0] + result["second_delay"][0][0] for result in results]
    if not totals:
        raise CharacteriseError("no side state to choose from")
    return max(range(len(totals)), key=lambda index: (totals[index], -index))


def combine_sides(arc, results, slews, loads):
    """A combinational arc's tables, the slowest over its side states."""
    # The input's first edge is chosen so that the output rises first
    first, second = "rise", "fall"
    arc.tables = {
        f"cell_{first}": slowest([r["first_delay"] for r in results]),
        f"{first}_transition": slowest([r["first_slew"] for r in results]),
        f"cell_{second}": slowest([r["second_delay"] for r in results]),
        f"{second}_transition": slowest([r["second_slew"] for r in results]),
    }
    mid_i, mid_j = len(slews) // 2, len(loads) // 2
    arc.energy = {
        first: max(r["first_energy"][mid_i][mid_j] for r in results),
        second: max(r["second_energy"][mid_i][mid_j] for r in results),
    }
    return arc


def characterise_arc(circuit, corner, extracted, arc, slews, loads, folder):
    if arc.kind == "three_state_disable":
        return characterise_disable(circuit, corner, extracted, arc, slews, loads, folder)
    if arc.kind == "three_state_enable":
        return characterise_enable(circuit, corner, extracted, arc, slews, loads, folder)
    results = [characterise_side(circuit, corner, extracted, arc, index, side, slews, loads, folder)
               for index, side in enumerate(arc.sides)]
    return combine_sides(arc, results, slews, loads)


def legal_states(circuit, legal):
    inputs = [port for port in circuit.ports if circuit.directions[port] == "INPUT"]
    check = Expression(legal) if legal else None
    return [state for state in states(inputs) if check is None or check(state)]


def characterise(circuit, corner, extracted, folder, pool, grid=None):
    """Every arc, pin capacitance and leakage state; grid is (slews, loads) where not the kit's."""
    if not Path(extracted).is_file():
        raise CharacteriseError(f"{extracted}: missing, run signoff extract first")
    slews, loads = grid or kit_grid()
    legal = cell_settings(circuit.name)
    arcs = derive_arcs(circuit, legal)
    allowed = legal_states(circuit, legal)
    inputs = [port for port in circuit.ports if circuit.directions[port] == "INPUT"]
    middle = slews[len(slews) // 2]

    # Each side state of a combinational arc is a job of its own, and each arc runs in a folder of
    # its own, since two arcs of one pin can differ only in their condition. An arc with many side
    # states is first run at the grid's middle point only, and the whole grid is run on its slowest.
    mid_slew, mid_load = [slews[len(slews) // 2]], [loads[len(loads) // 2]]
    screens = {}
    for number, arc in enumerate(arcs):
        if arc.kind == "combinational" and len(arc.sides) > SCREENED:
            screens[number] = [pool.submit(characterise_side, circuit, corner, extracted, arc, index, side,
                                           mid_slew, mid_load, folder / f"arc_{number}" / "screen")
                               for index, side in enumerate(arc.sides)]
    jobs = []
    for number, arc in enumerate(arcs):
        where = folder / f"arc_{number}"
        if arc.kind == "combinational":
            chosen = list(enumerate(arc.sides))
            if number in screens:
                chosen = [chosen[slowest_side([job.result() for job in screens[number]])]]
            sides = [pool.submit(characterise_side, circuit, corner, extracted, arc, index, side, slews, loads, where)
                     for index, side in chosen]
            jobs.append((arc, sides))
        else:
            jobs.append((arc, pool.submit(characterise_arc, circuit, corner, extracted, arc, slews, loads, where)))

    # Pin capacitance, in a legal state with the pin low and high
    capacitance = {}
    for pin in inputs:
        side = next(({k: v for k, v in state.items() if k != pin} for state in allowed
                     if _toggle_legal(state, pin, legal)), None)
        if side is None:
            side = {k: v for k, v in allowed[0].items() if k != pin}
        capacitance[pin] = pool.submit(_capacitance, circuit, corner, extracted, pin, side, middle,
                                       folder / f"cap_{pin}")
    for pin, condition_text in circuit.three_state.items():
        floats = Expression(condition_text)
        state = next(state for state in allowed if floats(state))
        capacitance[pin] = pool.submit(_capacitance, circuit, corner, extracted, pin, state, middle,
                                       folder / f"cap_{pin}")

    leakage = [(state, pool.submit(_leakage, circuit, corner, extracted, state, folder / f"leak_{index}"))
               for index, state in enumerate(allowed)]
    arcs = [combine_sides(arc, [side.result() for side in job], slews, loads) if isinstance(job, list)
            else job.result() for arc, job in jobs]
    capacitance = {pin: job.result() for pin, job in capacitance.items()}
    leakage = [(minterm(state), job.result()) for state, job in leakage]

    return {
        "cell": circuit.name,
        "corner": asdict(corner),
        "index_1": slews,
        "index_2": loads,
        "thresholds": {"delay": DELAY, "slew_low": SLEW_LOW, "slew_high": SLEW_HIGH},
        "capacitance": capacitance,
        "arcs": [asdict(arc) for arc in arcs],
        "leakage": leakage,
    }


def _toggle_legal(state, pin, legal):
    if not legal:
        return True
    check = Expression(legal)
    return check({**state, pin: 0}) and check({**state, pin: 1})


def _capacitance(circuit, corner, extracted, pin, side, slew, folder):
    output = run_deck(folder, capacitance_deck(circuit, corner, extracted, pin, side, slew))
    match = re.search(r"^charge (\S+) (\S+)$", output, re.M)
    if not match:
        raise CharacteriseError(f"{folder}: no charge measured")
    rise, fall = (abs(number(value, folder)) / corner.vdd * 1e12 for value in match.groups())
    return {"rise": rise, "fall": fall}


def _leakage(circuit, corner, extracted, state, folder):
    output = run_deck(folder, leakage_deck(circuit, corner, extracted, state))
    match = re.search(r"^leakage (\S+)$", output, re.M)
    if not match:
        raise CharacteriseError(f"{folder}: no leakage measured")
    return number(match.group(1), folder) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--corner", action="append", help="corner names (default: every corner of the limits)")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    work = [(corner, name) for corner in chosen for name in args.cells]

    # Every ngspice run of every cell and corner shares one pool of workers
    with ThreadPoolExecutor(max_workers=args.workers) as pool, ThreadPoolExecutor(max_workers=len(work)) as cells:
        results = [(corner, name, cells.submit(one, corner, name, args, pool)) for corner, name in work]
        failed = 0
        for corner, name, job in results:
            target = args.out / corner.name / f"{name}.json"
            try:
                result = job.result()
            except (CharacteriseError, netlist.NetlistError) as error:
                print(f"axrail.characterise: {name} at {corner.name}: {error}", file=sys.stderr)
                failed += 1
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(result, indent=1) + "\n")
            print(f"axrail.characterise: {target}")
    return 1 if failed else 0


def one(corner, name, args, pool):
    (args.out / corner.name / f"{name}.json").unlink(missing_ok=True)
    circuit = netlist.read_cell(ROOT / "cells", name)
    return characterise(circuit, corner, args.extracted.resolve() / f"{name}.spice",
                        args.out / "runs" / corner.name / name, pool)


if __name__ == "__main__":
    sys.exit(main())
