import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import characterise
from axrail.models.logic import Expression, ExpressionError

POWER = ("VDD", "VSS")
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Every figure taken from a table is read at this grid point, counted from 0 in index_1 (input
# transition) and index_2 (load): 329.4 ps and 64.8 fF, where the characteriser also takes its internal
# energy (characterise.reading_point)
POINT = (4, 5)


class LibertyError(Exception):
    pass


# LIBERTY READER

TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)|(\S)')


@dataclass
class Group:
    kind: str
    name: str
    line: int
    attributes: dict = field(default_factory=dict)     # simple: text; complex: list of texts
    groups: list = field(default_factory=list)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list            # rows over index_1, columns over index_2

    def at(self, point=POINT):
        return self.values[point[0]][point[1]]


@dataclass
class Timing:
    pin: str
    related: str
    kind: str
    when: str
    tables: dict
    label: str


@dataclass
class Energy:
    pin: str
    related: str
    when: str
    rise: float
    fall: float


@dataclass
class Cell:
    name: str
    path: Path
    capacitance: dict       # pin -> pF, or None where the Liberty gives none
    leakage: list           # (when, pW)
    timings: list
    energies: list
    index_1: list
    index_2: list


def tokens(text, path):
    """(text, line, quoted) for each token; comments and line continuations are dropped."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    found, line, last = [], 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        quoted, symbol, word, stray = match.groups()
        if stray:
            raise LibertyError(f"{path}:{line}: cannot read {stray!r}")
        found.append((quoted if quoted is not None else symbol or word, line, quoted is not None))
    return found


def parse(path):
    """The file's groups as a tree; every group and attribute is kept, whatever its name."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: missing")
    items = tokens(path.read_text(encoding="utf-8", errors="replace"), path)
    position = 0

    def peek():
        return items[position][0] if position < len(items) and not items[position][2] else None

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"{path}: ends inside a group")
        token, line, quoted = items[position]
        if expected and (quoted or token != expected):
            raise LibertyError(f"{path}:{line}: expected {expected!r}, found {token!r}")
        position += 1
        return token, line

    def statement(parent):
        name, line = take()
        if peek() == ":":
            take(":")
            parent.attributes[name] = take()[0]
            take(";")
            return
        take("(")
        arguments = []
        while peek() != ")":
            arguments.append(take()[0])
            if peek() == ",":
                take(",")
        take(")")
        if peek() != "{":
            parent.attributes[name] = arguments
            if peek() == ";":
                take(";")
            return
        take("{")
        group = Group(name, arguments[0] if arguments else "", line)
        while peek() != "}":
            statement(group)
        take("}")
        parent.groups.append(group)

    top = Group("", "", 0)
    while position < len(items):
        statement(top)
    return top


def numbers(texts, path, item):
    try:
        return [float(value) for text in texts for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{path}: {item}: {texts!r} is not a list of numbers") from None


def attribute(group, name, path, item):
    if name not in group.attributes:
        raise LibertyError(f"{path}: {item} has no {name}")
    return group.attributes[name]


def read_table(group, path, item, point=POINT):
    """A table and its index; point, where given, must lie on its grid."""
    index_1 = numbers(attribute(group, "index_1", path, item), path, f"{item} index_1")
    index_2 = numbers(attribute(group, "index_2", path, item), path, f"{item} index_2")
    rows = [numbers([text], path, f"{item} values") for text in attribute(group, "values", path, item)]
    if len(rows) != len(index_1):
        raise LibertyError(f"{path}: {item} has {len(rows)} rows of values for {len(index_1)} index_1 points")
    for number, row in enumerate(rows):
        if len(row) != len(index_2):
            raise LibertyError(f"{path}: {item} row {number} has {len(row)} values for {len(index_2)} index_2 points")
    if point and (point[0] >= len(index_1) or point[1] >= len(index_2)):
        raise LibertyError(f"{path}: {item} has no grid point {point}")
    return Table(index_1, index_2, rows)


def scalar(group, name, path, item):
    tables = [child for child in group.groups if child.kind == name]
    if len(tables) != 1:
        raise LibertyError(f"{path}: {item} has {len(tables)} {name} groups, expected one")
    values = numbers(attribute(tables[0], "values", path, f"{item} {name}"), path, f"{item} {name}")
    if len(values) != 1:
        raise LibertyError(f"{path}: {item} {name} is not a scalar")
    return values[0]


# A Liberty number has six significant figures, so a load index less the pin's capacitance is the
# template's within this, in pF
ROUNDING = 1e-6


def own_load(pin, kind, path):
    """What a table's load index adds to the template's: a three-state output's own capacitance for the
    table's edge, else 0."""
    if "three_state" not in pin.attributes:
        return 0.0
    name = f"{characterise.TABLE_EDGES[kind]}_capacitance"
    return numbers([attribute(pin, name, path, f"pin {pin.name}")], path, f"pin {pin.name} {name}")[0]


def on_grid(table, grid, offset, path, item):
    """Stop on a table whose index is not the template's, its load index less offset."""
    if table.index_1 != grid.index_1:
        raise LibertyError(f"{path}: {item} has another index_1 than the template")
    loads = [value - offset for value in table.index_2]
    if len(loads) != len(grid.index_2) or any(abs(a - b) > ROUNDING for a, b in zip(loads, grid.index_2)):
        own = f" plus the pin's own capacitance, {offset * 1e3:g} fF" if offset else ""
        raise LibertyError(f"{path}: {item} has another index_2 than the template's{own}")


def read_liberty(path, name):
    """The parts of one cell's Liberty that the Verilog and datasheet writers use."""
    path = Path(path)
    libraries = parse(path).groups
    cells = [cell for library in libraries if library.kind == "library"
             for cell in library.groups if cell.kind == "cell" and cell.name == name]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cell groups named {name}, expected one")
    group = cells[0]

    leakage = []
    for child in group.groups:
        if child.kind == "leakage_power":
            # A cell with no inputs has one state, and its leakage names none
            when = child.attributes.get("when", "")
            leakage.append((when, numbers([attribute(child, "value", path, f"leakage_power {when}")],
                                          path, f"leakage_power {when}")[0]))

    # Every table's grid is the library's template; a three-state output's load index also counts the
    # pin's own capacitance, rise_capacitance in the rise tables and fall_capacitance in the fall ones
    templates = [template for library in libraries if library.kind == "library"
                 for template in library.groups if template.kind == "lu_table_template"]
    if len(templates) != 1:
        raise LibertyError(f"{path}: {len(templates)} table templates, expected one")
    item = f"lu_table_template {templates[0].name}"
    grid = Table(numbers(attribute(templates[0], "index_1", path, item), path, f"{item} index_1"),
                 numbers(attribute(templates[0], "index_2", path, item), path, f"{item} index_2"), [])

    capacitance, timings, energies = {}, [], []
    for child in group.groups:
        if child.kind != "pin":
            continue
        pin_item = f"pin {child.name}"
        capacitance[child.name] = None
        if "capacitance" in child.attributes:
            capacitance[child.name] = numbers([child.attributes["capacitance"]], path, f"{pin_item} capacitance")[0]
        for timing in (entry for entry in child.groups if entry.kind == "timing"):
            related = attribute(timing, "related_pin", path, f"{pin_item} timing")
            when = timing.attributes.get("when", "")
            label = f"{pin_item} timing from {related}" + (f" when {when}" if when else "")
            tables = {}
            for table in timing.groups:
                if table.kind in TABLES:
                    if table.kind in tables:
                        raise LibertyError(f"{path}: {label} has two {table.kind} tables")
                    tables[table.kind] = read_table(table, path, f"{label} {table.kind}")
                    on_grid(tables[table.kind], grid, own_load(child, table.kind, path), path, f"{label} {table.kind}")
            timings.append(Timing(child.name, related, attribute(timing, "timing_type", path, label), when, tables,
                                  label))
        for power in (entry for entry in child.groups if entry.kind == "internal_power"):
            related = attribute(power, "related_pin", path, f"{pin_item} internal_power")
            when = power.attributes.get("when", "")
            label = f"{pin_item} internal_power from {related}" + (f" when {when}" if when else "")
            energies.append(Energy(child.name, related, when, scalar(power, "rise_power", path, label),
                                   scalar(power, "fall_power", path, label)))
    return Cell(name, path, capacitance, leakage, timings, energies, grid.index_1, grid.index_2)


def table_value(timing, name, cell):
    if name not in timing.tables:
        raise LibertyError(f"{cell.path}: {timing.label} has no {name}")
    return timing.tables[name].at()


def check(cell, circuit):
    """Stop on a pin or an arc of the SPICE that the Liberty lacks."""
    signals = [port for port in circuit.ports if port not in POWER]
    if sorted(cell.capacitance) != sorted(signals):
        raise LibertyError(f"{cell.path}: pins {sorted(cell.capacitance)} differ from the SPICE's {sorted(signals)}")
    for timing in cell.timings:
        try:
            names = {timing.related} | (Expression(timing.when).names() if timing.when else set())
        except ExpressionError as error:
            raise LibertyError(f"{cell.path}: {timing.label}: {error}") from None
        if not names <= set(signals):
            raise LibertyError(f"{cell.path}: {timing.label} names {', '.join(sorted(names - set(signals)))}, "
                               f"which the SPICE lacks")
    found = {(timing.pin, timing.related, timing.kind, timing.when) for timing in cell.timings}
    try:
        arcs = characterise.derive_arcs(circuit, characterise.cell_settings(circuit.name))
    except (characterise.CharacteriseError, ExpressionError) as error:
        raise LibertyError(f"{circuit.name}: cannot derive the arcs: {error}") from None
    for arc in arcs:
        if (arc.pin, arc.related, arc.kind, arc.when) not in found:
            when = f" when {arc.when}" if arc.when else ""
            raise LibertyError(f"{cell.path}: pin {arc.pin} has no {arc.kind} timing group from {arc.related}{when}")


def display(path):
    """A path inside the repository as a relative one, so the header does not depend on the checkout."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def write_file(target, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.partial")
    partial.write_text(text)
    os.replace(partial, target)


# VERILOG

def number(value):
    return repr(float(value))


def bare(expression):
    """Verilog text of an expression without its outer parentheses."""
    text = expression.verilog()
    return text[1:-1] if expression.tree[0] in ("&", "|", "^") else text


def path_line(timing, cell):
    rise, fall = table_value(timing, "cell_rise", cell), table_value(timing, "cell_fall", cell)
    prefix = f"if ({bare(Expression(timing.when))}) " if timing.when else ""
    route = f"({timing.related} => {timing.pin})"
    if timing.kind == "combinational":
        return [f"    {prefix}{route} = ({number(rise)}, {number(fall)});"]
    if timing.kind == "three_state_enable":
        disable = next((other for other in cell.timings if other.kind == "three_state_disable"
                        and (other.pin, other.related) == (timing.pin, timing.related)), None)
        if disable is None:
            raise LibertyError(f"{cell.path}: {timing.label} has no three_state_disable group beside it")
        off_low, off_high = table_value(disable, "cell_rise", cell), table_value(disable, "cell_fall", cell)
        delays = (rise, fall, off_low, rise, off_high, fall)
        return ["    // Six delays in the order 01, 10, 0z, z1, 1z, z0; 0z and 1z come from the disable group,",
                "    // whose cell_rise is a low output let go and cell_fall a high one.",
                f"    {prefix}{route} = ({', '.join(number(value) for value in delays)});"]
    if timing.kind == "three_state_disable":
        return []
    raise LibertyError(f"{cell.path}: {timing.label} has timing_type {timing.kind}, which has no Verilog form here")


def render(circuit, cell, sources):
    signals = [port for port in circuit.ports if port not in POWER]
    lines = [f"// Generated by axrail.models.verilog from {sources}; do not edit.",
             "`timescale 1ns / 1ps",
             "",
             f"module {circuit.name} ("]
    width = max(len(DIRECTIONS[circuit.directions[port]]) for port in signals)
    lines += [f"  {DIRECTIONS[circuit.directions[port]]:<{width}} {port}{',' if k < len(signals) - 1 else ''}"
              for k, port in enumerate(signals)]
    lines += [");", ""]

    # LOGIC
    for port in signals:
        if circuit.directions[port] != "OUTPUT":
            continue
        if port not in circuit.functions:
            raise LibertyError(f"{circuit.name}: output {port} has no *.FUNCTION")
        try:
            function = Expression(circuit.functions[port])
            floats = Expression(circuit.three_state[port]) if port in circuit.three_state else None
        except ExpressionError as error:
            raise LibertyError(f"{circuit.name}: {port}: {error}") from None
        if floats:
            lines.append(f"  assign {port} = {floats.verilog()} ? 1'bz : {function.verilog()};")
        else:
            lines.append(f"  assign {port} = {bare(function)};")

    # TIMING
    transition, load = cell.index_1[POINT[0]], cell.index_2[POINT[1]]
    lines += ["", f"  // Liberty table values at input transition {number(transition)} ns and load {number(load)} pF "
              "outside the cell",
              "  specify"]
    for timing in cell.timings:
        lines += path_line(timing, cell)
    lines += ["  endspecify", "", "endmodule"]
    return "\n".join(lines) + "\n"


def cell_verilog(name, cells_folder, lib_folder):
    spice = Path(cells_folder) / f"{name}.sp"
    liberty = Path(lib_folder) / f"{name}.lib"
    circuit = netlist.read_cell(cells_folder, name)
    cell = read_liberty(liberty, name)
    check(cell, circuit)
    return render(circuit, cell, f"{display(spice)} and {display(liberty)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.models.verilog")
    parser.add_argument("out", type=Path, help="folder that receives CELL.v")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", type=Path, default=Path("views/lib/tt"), help="folder of the cells' Liberty")
    parser.add_argument("--cells", dest="cells_folder", type=Path, default=Path("cells"),
                        help="folder of the cells' SPICE")
    args = parser.parse_args(argv)

    failed = 0
    for name in args.cells:
        target = args.out / f"{name}.v"
        target.unlink(missing_ok=True)
        try:
            text = cell_verilog(name, args.cells_folder, args.lib)
        except (LibertyError, netlist.NetlistError) as error:
            print(f"axrail.models.verilog: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        write_file(target, text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
