import argparse
import json
from itertools import combinations
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from axrail import KIT, ROOT
from axrail.layout import netlist
from axrail.models.logic import Expression, minterm, states

LIMITS = ROOT / "signoff" / "axrail.limits.toml"
CONFIG = ROOT / "signoff" / "axrail.toml"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GRID_TEMPLATE = "TIMING_DELAY_7x7ds1"
# Index of our tables, input transition in ns and load in pF. The kit's loads put 1 and 23.4 fF side by
# side and its transitions 18.6 and 96.6 ps, too far apart for the straight line that OpenSTA reads
# between two points to follow a small cell. Loads lie a factor 2.3 apart up to the kit's 64.8 fF and
# 2.15 above it, and 42.4 ps splits the kit's first transition interval.
TRANSITIONS = [0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0023, 0.0053, 0.0122, 0.0282, 0.0648, 0.1394, 0.3]
# The kit grid's middle point stands for the grid's middle: side states are screened and internal energy
# is taken there, and the Verilog and datasheets read the tables there
READ = (0.3294, 0.0648)

# THRESHOLDS
DELAY = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
TIMEOUT = 600           # seconds for one ngspice run of a whole grid
STEP = 0.01             # ns, ngspice's first step
LONGEST = 0.5           # ns, ngspice's largest step, which only the settled tails reach
CHARGED = 0.05          # ns, largest step for pin charge, whose integrals also run through the flat parts
# Truncation error sets the step, short on the edges and long on the tails. On inv_1 and mux2_1 at tt
# this stayed within 0.9 of the rebuilt tolerance (1 % or 0.5 ps) of runs at 2 ps, where a fixed 10 ps
# step missed slews at 1 fF by up to 4 times it. Options must stand in the netlist, since ngspice
# ignored the reltol that the control section used to set.
OPTIONS = ".options trtol=0.1 chgtol=1e-16 abstol=1e-13"
QUIET = 0.5             # ns before the first edge, where leakage is taken
SETTLED = 0.02          # share of the supply from its rail that the output must reach before the next edge
SCREENED = 2            # arcs with more side states are screened at the middle point on their delays
# An arc with up to SCREENED side states runs another state over the whole grid where it is slower than
# every state chosen so far, at a corner or the middle point of the grid in one of its four tables, by more
# than this share or this many ns
MARGIN = (1e-3, 1e-4)
TABLES = ("first_delay", "first_slew", "second_delay", "second_slew")
# The output edge of each Liberty table
TABLE_EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
PULL = 10e3             # ohm toward the other rail while a three-state output turns off
# A three-state output counts as released once the current it drives into the pull, read with its
# sign, first falls to this share of its held value; a swing below zero after that is not counted. A
# fifth came nearer the kit's tables, but like the output's own travel it gave negative delays at ss
# under slow enables. A tenth gives a positive delay over the whole grid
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
    index_2: dict = field(default_factory=dict)   # by table, where its load index is not the grid's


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


def library_grid():
    return list(TRANSITIONS), list(LOADS)


def reading_point(slews, loads):
    """Position of READ in the grid, each axis at its middle where the grid does not hold READ's value."""
    return tuple(index.index(value) if value in index else len(index) // 2 for index, value in zip((slews, loads), READ))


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


def hold(side, vdd):
    return [f"alter V{node(name)} dc = {vdd if value else 0}" for name, value in side.items()]


def other_loads(circuit, skip):
    return [f"C{node(port)} {node(port)} 0 1f" for port in circuit.ports
            if circuit.directions.get(port) == "OUTPUT" and port != skip]


def waveform(source, corners):
    """An alter line that gives a PWL source its (ns, V) corners."""
    return f"alter @{source}[pwl] = [ " + " ".join(f"{time:.6f}n {volts:g}" for time, volts in corners) + " ]"


def tran(stop, longest=LONGEST):
    return f"tran {STEP}n {stop:.6f}n 0 {longest}n"


def windows(slew, load):
    """Ramp and the edge's window in ns."""
    full = slew / (SLEW_HIGH - SLEW_LOW)
    settle = 1 + full + 40 * load
    return full, (QUIET, QUIET + full + settle)


def arc_deck(circuit, corner, extracted, arc, sides, runs, slews, loads, rising_out=None):
    """Both edges of the input, the first one raising the output, at each run of (side index, slew index,
    load index). Each edge is a transient of its own from its operating point, because an edge that
    followed another, or a run that followed another, would start with the charge the last one left on
    the inner nodes before they had settled.

    For a three-state enable only the first edge is run: the output starts at the rail opposite to
    rising_out."""
    names = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "out"}
    lines = deck_header(corner, extracted, circuit.name) + [OPTIONS]
    lines += held(sides[runs[0][0]], corner.vdd)
    rising_in = arc.sense == "positive_unate"
    start, end = (0, corner.vdd) if rising_in else (corner.vdd, 0)
    lines.append(f"Vin in 0 PWL(0 {start} 1n {start})")
    lines.append("Cload out 0 1f")
    lines += other_loads(circuit, arc.pin)
    if rising_out is not None:
        lines.append(f".ic v(out)={0 if rising_out else corner.vdd}")
    lines.append(instance(circuit, names))

    low, high = SLEW_LOW * corner.vdd, SLEW_HIGH * corner.vdd
    mid = DELAY * corner.vdd
    edges = [("first", start, end)] + ([("second", end, start)] if rising_out is None else [])
    control = [".control", "set noaskquit", "set num_threads=1"]
    side = None
    for index, i, j in runs:
        if index != side:
            control += hold(sides[index], corner.vdd)
            side = index
        full, window = windows(slews[i], loads[j])
        control.append(f"alter cload = {loads[j]}p")
        for name, before, after in edges:
            control += [waveform("vin", [(0, before), (QUIET, before), (QUIET + full, after)]),
                        tran(window[1]),
                        "let e = v(vdd) * (-i(Vdd))",
                        f"meas tran tin when v(in)={mid} cross=1",
                        f"meas tran tout when v(out)={mid} cross=1",
                        f"meas tran a when v(out)={low} cross=1",
                        f"meas tran b when v(out)={high} cross=1",
                        f"meas tran en integ e from={window[0]:.6f}n to={window[1]:.6f}n",
                        f"meas tran eq integ e from={QUIET * 0.1:.6f}n to={QUIET * 0.9:.6f}n",
                        f"meas tran level find v(out) at={window[1] * 0.999:.6f}n",
                        f'echo "{name} {index} {i} {j} $&tin $&tout $&a $&b $&en $&eq '
                        f'{(window[1] - window[0]) * 1e-9:.6e} {QUIET * 0.8e-9:.6e} $&level"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def disable_deck(circuit, corner, extracted, arc, side, slews, loads, driven_high):
    """The output driven to a rail, then released against a pull toward the other rail.

    Vdrive sits between the cell's pin and the bus, so its current is what the cell drives into
    the pull and the load."""
    names = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.pin: "pin"}
    # The release is read off a branch current, in which trapezoidal steps ring, so these runs take Gear
    lines = deck_header(corner, extracted, circuit.name) + [f"{OPTIONS} method=gear"]
    lines += held(side, corner.vdd)
    start, end = (0, corner.vdd) if arc.sense == "positive_unate" else (corner.vdd, 0)
    lines.append(f"Vin in 0 PWL(0 {start} 1n {start})")
    lines.append("Vdrive pin out 0")
    lines.append("Cload out 0 1f")
    lines.append(f"Rpull out {'vss' if driven_high else 'vdd'} {PULL}")
    lines += other_loads(circuit, arc.pin)
    lines.append(instance(circuit, names))
    mid = DELAY * corner.vdd
    control = [".control", "set noaskquit", "set num_threads=1"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            full = slew / (SLEW_HIGH - SLEW_LOW)
            stop = QUIET + full + 1 + 3 * PULL * (load + 0.02) * 1e-3
            control += [f"alter cload = {load}p", waveform("vin", [(0, start), (QUIET, start), (QUIET + full, end)]),
                        tran(stop),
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


def capacitance_deck(circuit, corner, extracted, cases, slew):
    """Charge into each case's pin over a rise and a fall, the others held at the case's state. Every
    pin of the cases gets a source, so a three-state output goes in a deck of its own."""
    driven = list(dict.fromkeys([pin for pin, _ in cases] + [name for _, side in cases for name in side]))
    lines = deck_header(corner, extracted, circuit.name) + [OPTIONS]
    lines += [f"V{node(pin)} {node(pin)} 0 PWL(0 0 1n 0)" for pin in driven]
    lines += [f"C{node(port)} {node(port)} 0 1f" for port in circuit.ports
              if circuit.directions.get(port) == "OUTPUT" and port not in driven]
    lines.append(instance(circuit, {"VDD": "vdd", "VSS": "vss"}))
    full = slew / (SLEW_HIGH - SLEW_LOW)
    stop = 10 + 2 * full
    control = [".control", "set noaskquit", "set num_threads=1"]
    for pin, side in cases:
        for name in driven:
            if name == pin:
                control.append(waveform(f"v{node(name)}", [(0, 0), (2, 0), (2 + full, corner.vdd),
                                                           (6 + full, corner.vdd), (6 + 2 * full, 0)]))
            else:
                level = corner.vdd if side.get(name) else 0
                control.append(waveform(f"v{node(name)}", [(0, level), (stop, level)]))
        control += [tran(stop, CHARGED), f"let q = -i(V{node(pin)})",
                    f"meas tran qr integ q from=1.5n to={5 + full}n",
                    f"meas tran qf integ q from={5.5 + full}n to={9.5 + 2 * full}n",
                    f'echo "charge {pin} $&qr $&qf"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def leakage_deck(circuit, corner, extracted, states):
    """Supply power at the operating point of each state, one after another."""
    inputs = list(states[0])
    lines = deck_header(corner, extracted, circuit.name)
    lines += held({name: 0 for name in inputs}, corner.vdd)
    lines.append(instance(circuit, {"VDD": "vdd", "VSS": "vss"}))
    control = [".control", "set noaskquit", "set num_threads=1"]
    for index, state in enumerate(states):
        control += hold(state, corner.vdd) + ["op", "let p = v(vdd) * (-i(Vdd))", f'echo "leakage {index} $&p"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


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
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: {text!r} is not a number (a measurement failed)") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {text!r} is not finite")
    return value


def read_points(output, runs, where, vdd=None, edges=2):
    """Each run's edges by (side index, slew index, load index): for each of its first and, where edges
    is 2, its second edge, the input's and output's crossings, the two slew crossings, the energy, the
    quiet energy, the window, the quiet time and the output's level at the window's end. The first
    edge raises the output and the second lowers it, which is checked where vdd is given."""
    wanted = ("first", "second")[:edges]
    points = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in wanted:
            continue
        if len(fields) != 13 or not all(value.isdigit() for value in fields[1:4]):
            raise CharacteriseError(f"{where}: cannot read {line!r}")
        values = [number(value, where) for value in fields[4:]]
        level = values[-1]
        if vdd is not None and (level < (1 - SETTLED) * vdd if fields[0] == "first" else level > SETTLED * vdd):
            raise CharacteriseError(f"{where}: at grid point {fields[2]} {fields[3]} the output had not "
                                    f"settled by the end of the {fields[0]} edge ({level:.3f} V)")
        points.setdefault(tuple(int(value) for value in fields[1:4]), {})[fields[0]] = values[:-1]
    missing = [run for run in runs if run not in points]
    if missing:
        raise CharacteriseError(f"{where}: no result for runs {missing[:3]} (side, slew, load)")
    partial = [run for run in runs if any(name not in points[run] for name in wanted)]
    if partial:
        raise CharacteriseError(f"{where}: no {edges} edges for runs {partial[:3]} (side, slew, load)")
    return points


def crossing_delay(t_in, t_out, full):
    """Output crossing less input crossing; negative where a slow input turns the cell early."""
    if t_out < t_in - full / 2:
        raise CharacteriseError(f"output crossed at {t_out} s, before the input edge began")
    return t_out - t_in


def figures(values, corner, slew, load, rising_out_first, edges=2):
    """Delays and slews in ns, and internal energies in pJ, of one run's edges. Each edge's leakage is
    taken before its own input edge; the load's CV2 comes off the edge that charges it."""
    charge = load * 1e-12 * corner.vdd ** 2
    full = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    found = {}
    for name, rising in (("first", rising_out_first), ("second", not rising_out_first))[:edges]:
        tin, tout, a, b, energy, quiet_energy, window, quiet = values[name]
        found[f"{name}_delay"] = crossing_delay(tin, tout, full) * 1e9
        found[f"{name}_slew"] = abs(b - a) * 1e9
        found[f"{name}_energy"] = (energy - quiet_energy / quiet * window - (charge if rising else 0)) * 1e12
    for key in ("second_delay", "second_slew", "second_energy"):
        found.setdefault(key, 0.0)
    return found


def slowest(tables):
    """Point by point, the largest value over the side states."""
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def grid_tables(found, slews, loads, where):
    """Tables of each figure over the grid from runs keyed (side index, slew index, load index), each
    point the largest over the side states that ran it."""
    tables = {}
    for i in range(len(slews)):
        for j in range(len(loads)):
            here = [value for (_, slew, load), value in found.items() if (slew, load) == (i, j)]
            if not here:
                raise CharacteriseError(f"{where}: no side state ran grid point {i} {j}")
            for key in here[0]:
                tables.setdefault(key, [[None] * len(loads) for _ in slews])[i][j] = max(value[key] for value in here)
    return tables


def screen_points(slews, loads, count):
    """Grid points that every one of count side states runs first: the four corners and the middle, or
    the middle alone past SCREENED states."""
    middle = reading_point(slews, loads)
    if count > SCREENED:
        return [middle]
    last_i, last_j = len(slews) - 1, len(loads) - 1
    return list(dict.fromkeys([(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), middle]))


def chosen_sides(found, middle, tables=TABLES, margin=MARGIN):
    """Side states to run over the whole grid, from screening runs keyed (side index, slew index, load
    index). First the state with the largest sum of both edges' delays at the middle point, the first on
    a tie. Then, while any state is slower than every chosen one by more than the margin at a screened
    point in one of the tables, the one furthest past it."""
    sides = sorted({index for index, _, _ in found})
    points = sorted({(i, j) for _, i, j in found})
    if not sides:
        raise CharacteriseError("no side state to choose from")
    missing = [(index, *point) for index in sides for point in points + [middle] if (index, *point) not in found]
    if missing:
        raise CharacteriseError(f"side state {missing[0][0]} has no screening run at grid point "
                                f"{missing[0][1]} {missing[0][2]}")

    def total(index):
        here = found[(index, *middle)]
        return here["first_delay"] + here["second_delay"]

    def past(index, chosen):
        """How far the state is past the slowest chosen one, in margins, where it is furthest."""
        furthest = 0
        for (i, j), key in ((point, key) for point in points for key in tables):
            top = max(found[(other, i, j)][key] for other in chosen)
            furthest = max(furthest, (found[(index, i, j)][key] - top) / max(margin[0] * abs(top), margin[1]))
        return furthest

    chosen = [max(sides, key=lambda index: (total(index), -index))]
    while len(chosen) < len(sides):
        furthest, index = max((past(index, chosen), -index) for index in sides if index not in chosen)
        if furthest <= 1:
            break
        chosen.append(-index)
    return sorted(chosen)


def run_sides(circuit, corner, extracted, arc, runs, slews, loads, folder):
    """Both edges of a combinational arc at each run; each run's figures by its key."""
    output = run_deck(folder, arc_deck(circuit, corner, extracted, arc, arc.sides, runs, slews, loads))
    points = read_points(output, runs, folder, corner.vdd)
    return {(index, i, j): figures(values, corner, slews[i], loads[j], True)
            for (index, i, j), values in points.items()}


def combine_sides(arc, found, slews, loads, where):
    """A combinational arc's tables, the slowest over its side states."""
    tables = grid_tables(found, slews, loads, where)
    # The input's first edge is chosen so that the output rises first
    first, second = "rise", "fall"
    arc.tables = {
        f"cell_{first}": tables["first_delay"],
        f"{first}_transition": tables["first_slew"],
        f"cell_{second}": tables["second_delay"],
        f"{second}_transition": tables["second_slew"],
    }
    i, j = reading_point(slews, loads)
    arc.energy = {first: tables["first_energy"][i][j], second: tables["second_energy"][i][j]}
    return arc


def characterise_enable(circuit, corner, extracted, arc, slews, loads, folder):
    function = Expression(circuit.functions[arc.pin])
    results = {"rise": [], "fall": []}
    enabled = 0 if arc.sense == "negative_unate" else 1
    for index, side in enumerate(arc.sides):
        rising_out = function({**side, arc.related: enabled})
        where = folder / f"{arc.related}_{arc.pin}_{arc.kind}_{index}"
        runs = [(index, i, j) for i in range(len(slews)) for j in range(len(loads))]
        output = run_deck(where, arc_deck(circuit, corner, extracted, arc, arc.sides, runs, slews, loads, rising_out))
        points = read_points(output, runs, where, corner.vdd if rising_out else None, edges=1)
        found = {run: figures(values, corner, slews[run[1]], loads[run[2]], rising_out, edges=1)
                 for run, values in points.items()}
        results["rise" if rising_out else "fall"].append(grid_tables(found, slews, loads, where))
    arc.tables, arc.energy = {}, {}
    i, j = reading_point(slews, loads)
    for edge, found in results.items():
        if found:
            arc.tables[f"cell_{edge}"] = slowest([r["first_delay"] for r in found])
            arc.tables[f"{edge}_transition"] = slowest([r["first_slew"] for r in found])
            arc.energy[edge] = max(r["first_energy"][i][j] for r in found)
    return arc


def characterise_arc(circuit, corner, extracted, arc, slews, loads, folder):
    """An enable or disable arc; combinational arcs are run by characterise, screened by side state."""
    if arc.kind == "three_state_disable":
        return characterise_disable(circuit, corner, extracted, arc, slews, loads, folder)
    return characterise_enable(circuit, corner, extracted, arc, slews, loads, folder)


def legal_states(circuit, legal):
    inputs = [port for port in circuit.ports if circuit.directions[port] == "INPUT"]
    check = Expression(legal) if legal else None
    return [state for state in states(inputs) if check is None or check(state)]


def characterise(circuit, corner, extracted, folder, pool, grid=None):
    """Every arc, pin capacitance and leakage state; grid is (slews, loads) where not the library's."""
    if not Path(extracted).is_file():
        raise CharacteriseError(f"{extracted}: missing, run signoff extract first")
    slews, loads = grid or library_grid()
    legal = cell_settings(circuit.name)
    arcs = derive_arcs(circuit, legal)
    allowed = legal_states(circuit, legal)
    inputs = [port for port in circuit.ports if circuit.directions[port] == "INPUT"]
    middle = slews[len(slews) // 2]
    whole = [(i, j) for i in range(len(slews)) for j in range(len(loads))]

    # An arc with more than one side state runs every state at its screened points first, in one deck,
    # and the whole grid only on the chosen states; the screened runs stand in the tables, so no point
    # runs twice. Past SCREENED states only the chosen state counts. Each arc runs in a folder of its own,
    # since two arcs of one pin can differ only in their condition.
    centre = reading_point(slews, loads)
    screens = {}
    for number, arc in enumerate(arcs):
        if arc.kind == "combinational" and len(arc.sides) > 1:
            runs = [(index, i, j) for index in range(len(arc.sides))
                    for i, j in screen_points(slews, loads, len(arc.sides))]
            screens[number] = pool.submit(run_sides, circuit, corner, extracted, arc, runs, slews, loads,
                                          folder / f"arc_{number}" / "screen")
    jobs = []
    for number, arc in enumerate(arcs):
        where = folder / f"arc_{number}"
        if arc.kind != "combinational":
            jobs.append((arc, where, pool.submit(characterise_arc, circuit, corner, extracted, arc, slews, loads,
                                                 where)))
            continue
        found, chosen = {}, [0]
        if number in screens:
            found = screens[number].result()
            many = len(arc.sides) > SCREENED
            chosen = chosen_sides(found, centre, () if many else TABLES)
            if many:
                found = {run: value for run, value in found.items() if run[0] in chosen}
        grids = []
        for index in chosen:
            runs = [(index, i, j) for i, j in whole if (index, i, j) not in found]
            if runs:
                grids.append(pool.submit(run_sides, circuit, corner, extracted, arc, runs, slews, loads,
                                         where / f"{arc.related}_{arc.pin}_{arc.kind}_{arc.sense}_{index}"))
        jobs.append((arc, where, (found, grids)))

    # Pin capacitance, in a legal state with the pin low and high; input pins share a deck
    cases = []
    for pin in inputs:
        side = next(({k: v for k, v in state.items() if k != pin} for state in allowed
                     if _toggle_legal(state, pin, legal)), None)
        if side is None:
            side = {k: v for k, v in allowed[0].items() if k != pin}
        cases.append((pin, side))
    capacitance = [pool.submit(_capacitance, circuit, corner, extracted, cases, middle, folder / "cap")] if cases else []
    for pin, condition_text in circuit.three_state.items():
        floats = Expression(condition_text)
        state = next(state for state in allowed if floats(state))
        capacitance.append(pool.submit(_capacitance, circuit, corner, extracted, [(pin, state)], middle,
                                       folder / f"cap_{pin}"))
    leakage = pool.submit(_leakage, circuit, corner, extracted, allowed, folder / "leak")

    done = []
    for arc, where, job in jobs:
        if isinstance(job, tuple):
            found, grids = job
            for grid_job in grids:
                found = {**found, **grid_job.result()}
            done.append(combine_sides(arc, found, slews, loads, where))
        else:
            done.append(job.result())
    capacitance = {pin: value for job in capacitance for pin, value in job.result().items()}
    leakage = [(minterm(state), value) for state, value in zip(allowed, leakage.result())]
    for arc in done:
        if arc.pin in circuit.three_state:
            arc.index_2 = own_index(arc.tables, loads, capacitance[arc.pin])

    return {
        "cell": circuit.name,
        "corner": asdict(corner),
        "index_1": slews,
        "index_2": loads,
        "thresholds": {"delay": DELAY, "slew_low": SLEW_LOW, "slew_high": SLEW_HIGH},
        "capacitance": capacitance,
        "arcs": [asdict(arc) for arc in done],
        "leakage": leakage,
    }


def own_index(tables, loads, capacitance):
    """Load index of each table of a three-state output. Its runs put the grid's loads outside the
    extracted cell, whose own output capacitance is in its netlist, while OpenSTA adds the pin's
    capacitance to a net's load before it reads a table. So, as the kit's tables do, the index is the
    load outside the cell plus the pin's rise_capacitance for the rise tables and its fall_capacitance
    for the fall tables."""
    return {name: [load + capacitance[TABLE_EDGES[name]] for load in loads] for name in tables}


def _toggle_legal(state, pin, legal):
    if not legal:
        return True
    check = Expression(legal)
    return check({**state, pin: 0}) and check({**state, pin: 1})


def charges(output, pins, vdd, where):
    """Pin capacitance in pF by pin, rise and fall, from the charge each case measured."""
    found = {}
    for line in output.splitlines():
        if line.startswith("charge "):
            fields = line.split()
            if len(fields) != 4 or fields[1] not in pins:
                raise CharacteriseError(f"{where}: cannot read {line!r}")
            rise, fall = (abs(number(value, where)) / vdd * 1e12 for value in fields[2:])
            found[fields[1]] = {"rise": rise, "fall": fall}
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise CharacteriseError(f"{where}: no charge measured for {', '.join(missing)}")
    return found


def leakages(output, count, where):
    """Leakage power in pW of each state by its index."""
    found = {}
    for line in output.splitlines():
        if line.startswith("leakage "):
            fields = line.split()
            if len(fields) != 3 or not fields[1].isdigit():
                raise CharacteriseError(f"{where}: cannot read {line!r}")
            found[int(fields[1])] = number(fields[2], where) * 1e12
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise CharacteriseError(f"{where}: no leakage measured for states {missing[:3]}")
    return [found[index] for index in range(count)]


def _capacitance(circuit, corner, extracted, cases, slew, folder):
    output = run_deck(folder, capacitance_deck(circuit, corner, extracted, cases, slew))
    return charges(output, [pin for pin, _ in cases], corner.vdd, folder)


def _leakage(circuit, corner, extracted, states, folder):
    output = run_deck(folder, leakage_deck(circuit, corner, extracted, states))
    return leakages(output, len(states), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.models.characterise")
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
                print(f"axrail.models.characterise: {name} at {corner.name}: {error}", file=sys.stderr)
                failed += 1
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(result, indent=1) + "\n")
            print(f"axrail.models.characterise: {target}")
    return 1 if failed else 0


def one(corner, name, args, pool):
    (args.out / corner.name / f"{name}.json").unlink(missing_ok=True)
    circuit = netlist.read_cell(ROOT / "cells", name)
    return characterise(circuit, corner, args.extracted.resolve() / f"{name}.spice",
                        args.out / "runs" / corner.name / name, pool)


if __name__ == "__main__":
    sys.exit(main())
