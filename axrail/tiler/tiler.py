import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from dd import cudd

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import verilog
from axrail.tiler import pla

MARGIN = 1.5                # a level's clock delay over one SDMLp evaluation at ss
LOW = 3.0                   # ns of pre-discharge a cycle in the bench
EDGE = 0.05                 # ns a ramp
LOAD = 5                    # fF on each output rail
DUAL_CELLS = ("axrail_sdmlp_1", "axrail_sdmlps_1")


class TilerError(Exception):
    pass


def literal(manager, name, value):
    return manager.var(name) if value == "1" else ~manager.var(name)


def disjunction(manager, inputs, cubes):
    result = manager.false
    for cube in cubes:
        term = manager.true
        for name, value in zip(inputs, cube):
            if value != "-":
                term &= literal(manager, name, value)
        result |= term
    return result


def build(function, order):
    """A fresh CUDD manager with the variables in the order given, top first, and each output's diagram."""
    if sorted(order) != sorted(function.inputs) or len(set(order)) != len(order):
        raise TilerError(f"order {','.join(order)} is not an order of {','.join(function.inputs)}")
    manager = cudd.BDD()
    manager.configure(reordering=False)
    manager.declare(*order)
    roots = {}
    for name in function.outputs:
        on = disjunction(manager, function.inputs, function.on[name])
        if function.kind == "fr":
            off = disjunction(manager, function.inputs, function.off[name])
            if on & off != manager.false:
                raise TilerError(f"{name}: the on- and off-sets meet")
            if on | off != manager.true:
                raise TilerError(f"{name}: some input is in neither set, a don't-care that type fr does not allow")
        roots[name] = on
    return manager, roots


def nodes(roots):
    """The non-terminal nodes reached from the outputs, each once: a node and its complement are
    one node, whose readers take its other rail."""
    seen = {}
    stack = [roots[name] for name in reversed(list(roots))]
    while stack:
        node = stack.pop()
        if node.var is None:
            continue
        key = int(node) & ~1
        if key in seen:
            continue
        seen[key] = node
        stack += [node.high, node.low]
    return list(seen.values())


def complemented_edges(found):
    """Edges between non-terminal nodes that CUDD keeps complemented."""
    return sum(1 for node in found for child in (node.low, node.high) if child.var is not None and child.negated)


def literal_nodes(found):
    """Nodes whose children are both terminals: a bare input literal."""
    return sum(1 for node in found if node.low.var is None and node.high.var is None)


@dataclass
class Cell:
    """One dual-rail cell for one node, by its pins' nets."""
    name: str
    var: str
    pins: dict


TIE_HIGH, TIE_LOW = "tie_hi", "tie_lo"


def select_pair(var):
    return f"s_{var}", f"sn_{var}"


def rails_of(node, names):
    """The true and complement rail of an edge: a cell's Out and Outbar, or the ties for a terminal,
    swapped where the edge is complemented."""
    if node.var is None:
        pair = (TIE_HIGH, TIE_LOW) if node == node.bdd.true else (TIE_LOW, TIE_HIGH)
        return pair
    name = names[int(node) & ~1]
    pair = (f"{name}_out", f"{name}_outbar")
    return pair[::-1] if node.negated else pair


def cells(function, order):
    """Every node as one cell, and each output's true and complement rail.

    The cell's Out is the complement of the input its select picks, so Ip1 and Ip2 take the
    children's complement rails and Ip1N and Ip2N their true rails; S is high where the node's
    variable is 1 and picks the high child."""
    _, roots = build(function, order)
    found = nodes(roots)
    names = {int(node) & ~1: f"n{index}" for index, node in enumerate(found)}
    built = []
    for node in found:
        name = names[int(node) & ~1]
        high_true, high_false = rails_of(node.high, names)
        low_true, low_false = rails_of(node.low, names)
        s, sn = select_pair(node.var)
        # dd gives the regular node's cofactors even through a complemented edge, so each cell is
        # the regular node
        built.append(Cell(name, node.var, {
            "Ip1": high_false, "Ip1N": high_true, "Ip2": low_false, "Ip2N": low_true,
            "S": s, "SN": sn, "Out": f"{name}_out", "Outbar": f"{name}_outbar"}))
    outputs = {name: rails_of(root, names) for name, root in roots.items()}
    return built, outputs


def port_rails(built, outputs):
    """Each output's rails renamed to its ports (f and f_n) in every cell's pins, so the block needs
    no assign for them. An output on a tie, or on rails that another output took first, keeps its own."""
    rename = {}
    for output, (true, false) in outputs.items():
        if {true, false} & {TIE_HIGH, TIE_LOW} or true in rename or false in rename:
            continue
        rename[true], rename[false] = output, f"{output}_n"
    renamed = [Cell(cell.name, cell.var, {pin: rename.get(net, net) for pin, net in cell.pins.items()})
               for cell in built]
    return renamed, {output: (rename.get(true, true), rename.get(false, false))
                     for output, (true, false) in outputs.items()}


def edges(built):
    """(parent, child) for every cell that reads another cell's rails on Ip1 or Ip2."""
    owner = {}
    for cell in built:
        owner[cell.pins["Out"]] = owner[cell.pins["Outbar"]] = cell
    found = []
    for parent in built:
        for pin in ("Ip1", "Ip2"):
            child = owner.get(parent.pins[pin])
            if child is not None and (parent, child) not in found:
                found.append((parent, child))
    return found


def readers(parent, child):
    """The parent's pins on the child's rails, a (pin on Out, pin on Outbar) pair for each of Ip1 and
    Ip2 that reads the child."""
    rails = (child.pins["Out"], child.pins["Outbar"])
    found = []
    for true_pin, false_pin in (("Ip1N", "Ip1"), ("Ip2N", "Ip2")):
        nets = (parent.pins.get(true_pin), parent.pins.get(false_pin))
        if nets == rails:
            found.append((true_pin, false_pin))
        elif nets == rails[::-1]:
            found.append((false_pin, true_pin))
        elif set(nets) & set(rails):
            raise TilerError(f"u_{parent.name} reads one rail of u_{child.name} on {true_pin} and {false_pin}")
    if not found:
        raise TilerError(f"u_{parent.name} has no pin on {rails[0]} or {rails[1]} of u_{child.name}")
    return found


def least_order(function):
    """The first order of least cell count, over every order in the order itertools gives them."""
    counts = [(cell_count(function, list(order)), list(order)) for order in itertools.permutations(function.inputs)]
    least = min(count for count, _ in counts)
    return next(order for count, order in counts if count == least)


def chain_length(library=ROOT / "views" / "lib" / "ss", dual=DUAL_CELLS[0]):
    """Buffers in each level's clock delay: MARGIN times the slowest evaluation of the dual-rail cell at
    ss (a select's rise to an output's rise), over the faster edge of one axrail_buf_1, both read
    from the ss Liberty at the point the Verilog models use."""
    sdmlp = verilog.read_liberty(Path(library) / f"{dual}.lib", dual)
    evaluations = [verilog.table_value(timing, "cell_rise", sdmlp) for timing in sdmlp.timings
                   if timing.related in ("S", "SN") and timing.pin in ("Out", "Outbar")]
    buffer = verilog.read_liberty(Path(library) / "axrail_buf_1.lib", "axrail_buf_1")
    steps = [verilog.table_value(timing, name, buffer) for timing in buffer.timings
             for name in ("cell_rise", "cell_fall")]
    if not evaluations or not steps:
        raise TilerError(f"{library}: no evaluation arc of {dual} or no arc of axrail_buf_1")
    evaluation, step = max(evaluations), min(steps)
    return max(1, math.ceil(MARGIN * evaluation / step - 1e-9)), evaluation, step


def levels(order, built):
    """The variables that hold a node, from the bottom of the diagram up."""
    used = {cell.var for cell in built}
    return [var for var in reversed(order) if var in used]


def instances(order, built, chain, dual=DUAL_CELLS[0]):
    """Every instance of the block as (name, cell, pins), ties and level clocks first."""
    found = [("u_tie", "axrail_tie", {"HI": TIE_HIGH, "LO": TIE_LOW})]
    below = "CLK"
    for var in levels(order, built):
        source = below
        for index in range(chain):
            found.append((f"u_dly_{var}_{index}", "axrail_buf_1", {"A": source, "X": f"dly_{var}_{index}"}))
            source = f"dly_{var}_{index}"
        found.append((f"u_gate_{var}", "axrail_mux2_1", {"A0": TIE_LOW, "A1": source, "S": "CLK", "X": f"clk_{var}"}))
        s, sn = select_pair(var)
        found.append((f"u_sel_{var}", "axrail_pdbuf_2",
                      {"D": var, "DN": f"{var}_n", "CLK": f"clk_{var}", "S": s, "SN": sn}))
        below = f"clk_{var}"
    found += [(f"u_{cell.name}", dual, dict(cell.pins)) for cell in built]
    return found


def block_verilog(function, order, built, outputs, chain, name="axrail_tiled", extra=None, source=None,
                  dual=DUAL_CELLS[0]):
    """Structural Verilog of the block: dual-rail ports, the ties, each level's clock and select
    pair, one dual-rail cell a node, and the instances of extra (ports, instances) after them."""
    extra_ports, extra_instances = extra or ([], [])
    ports = ["  input  CLK"]
    for var in function.inputs:
        ports += [f"  input  {var}", f"  input  {var}_n"]
    for output in function.outputs:
        ports += [f"  output {output}", f"  output {output}_n"]
    ports += [f"  {direction:6} {port}" for direction, port in extra_ports]
    source = source or f"{function.path.name}, order {','.join(order)}"
    lines = [f"// Generated by axrail.tiler.tiler from {source}; do not edit.",
             f"module {name} (", ",\n".join(ports), ");", ""]
    found = instances(order, built, chain, dual)
    named = set(function.inputs) | {f"{var}_n" for var in function.inputs} | {"CLK"}
    named |= {port for output in function.outputs for port in (output, f"{output}_n")}
    named |= {port for _, port in extra_ports}
    wires = []
    for _, _, pins in found + extra_instances:
        for net in pins.values():
            if net not in named and net not in wires:
                wires.append(net)
    lines += [f"  wire {wire};" for wire in wires]
    sections = {"axrail_tie": "TERMINALS", "axrail_buf_1": "LEVEL CLOCKS", dual: "NODES"}
    for instance, cell, pins in found:
        if sections.get(cell):
            lines += ["", f"  // {sections.pop(cell)}"]
            if cell == "axrail_buf_1":
                lines += ["  // Each level's clock is CLK gated with a delayed copy of the level below's, the bottom",
                          "  // level's with a delayed CLK, so rises climb the diagram and every fall comes from CLK."]
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {instance} ({connections});")
    assigns = [(output, rails) for output, rails in outputs.items() if rails != (output, f"{output}_n")]
    if assigns:
        lines += ["", "  // OUTPUTS"]
        for output, (true, false) in assigns:
            lines += [f"  assign {output} = {true};", f"  assign {output}_n = {false};"]
    if extra_instances:
        lines += ["", "  // ONE OF EACH", "  // Every row cell that the tiled part does not use, on ports of its own"]
        for instance, cell, pins in extra_instances:
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {cell} {instance} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ONE OF EACH
# Static data on e0 to e2, so the tiled part's energy is measured alone; the constant comes from the
# tiled part's tie
ONE_OF_EACH_PORTS = [("input", "e0"), ("input", "e1"), ("input", "e2"), ("output", "g_nand"),
                     ("output", "g_nor"), ("output", "g_einv"), ("output", "y0"), ("output", "y1"),
                     ("output", "h"), ("output", "h_n")]
ONE_OF_EACH = [
    ("u_inv", "axrail_inv_1", {"A": "e0", "Y": "e0_n"}),
    ("u_nand", "axrail_nand2_1", {"A": "e0", "B": "e1", "Y": "g_nand"}),
    ("u_nor", "axrail_nor2_1", {"A": "e0", "B": "e1", "Y": "g_nor"}),
    ("u_einv", "axrail_einvn_2", {"A": "e1", "TE_B": TIE_LOW, "Z": "g_einv"}),
    ("u_mux2", "axrail_mux2_2", {"A0": "e0", "A1": "e1", "S": "e2", "X": "g_mux2"}),
    ("u_mux4", "axrail_mux4_1", {"A0": "e0", "A1": "e1", "A2": "e0_n", "A3": "g_nand", "S0": "e2", "S1": "e1",
                                 "X": "g_mux4"}),
    ("u_ebuf1", "axrail_ebufn_1", {"A": "g_mux2", "TE_B": "e2", "Z": "y0"}),
    ("u_ebuf2", "axrail_ebufn_2", {"A": "g_mux4", "TE_B": "e0_n", "Z": "y1"}),
] + [
    # The dual-rail cell that the tiled part does not take, on e0's two rails with SN held low
    (f"u_{cell.removeprefix('axrail_').removesuffix('_1')}", cell,
     {"Ip1": "e0", "Ip2": "e0_n", "Ip1N": "e0_n", "Ip2N": "e0", "S": "e2", "SN": TIE_LOW, "Out": "h", "Outbar": "h_n"})
    for cell in DUAL_CELLS
]
INSERTED = ("axrail_tap", "axrail_fill_1", "axrail_fill_2", "axrail_tie")


def row_cells(config=ROOT / "block" / "platform" / "config.mk"):
    for line in Path(config).read_text().splitlines():
        if line.startswith("ROW_CELLS :="):
            return line.split(":=", 1)[1].split()
    raise TilerError(f"{config}: no ROW_CELLS line")


def one_of_each(used, rows):
    """The instances of ONE_OF_EACH whose cells the tiled part does not use. Every row cell must be
    used, inserted by the flow or listed there once."""
    listed = [cell for _, cell, _ in ONE_OF_EACH]
    missing = [cell for cell in rows if cell not in used and cell not in INSERTED and cell not in listed]
    if missing:
        raise TilerError(f"no instance of {', '.join(missing)} in the block")
    return ONE_OF_EACH_PORTS, [item for item in ONE_OF_EACH if item[1] not in used and item[1] in rows]


def rise_lines(pairs, windows):
    """ngspice control lines that count, over every window (ns) and pair, the pairs whose rails did
    not rise exactly once between them (not_once) and those whose rails both rose (both_rose). A
    rail's rises are the positive steps of its level against half the supply."""
    lines = ["let not_once = 0", "let both_rose = 0", "let steps = length(time)", "let later = time[1,steps-1]"]
    for index, rail in enumerate(rail for pair in pairs for rail in pair):
        lines += [f"let above = v({rail.lower()}) gt 0.5 * vdd_value",
                  "let step = above[1,steps-1] - above[0,steps-2]",
                  f"let up{index} = (step + abs(step)) / 2"]
    for start, end in windows:
        lines.append(f"let window = (later ge {start:.3f}e-9) * (later lt {end:.3f}e-9)")
        for number in range(len(pairs)):
            lines += [f"let first = mean(up{2 * number} * window) * length(window)",
                      f"let second = mean(up{2 * number + 1} * window) * length(window)",
                      "let not_once = not_once + ((first + second) ne 1)",
                      "let both_rose = both_rose + (first gt 0) * (second gt 0)"]
    return lines


def net_node(cell, pin):
    return cell.pins[pin].lower()


def margin_lines(built, rise_windows, fall_windows, probe=net_node):
    """ngspice control lines that print, for every (parent, child) edge, the least over the cycles
    and the parent's readings of the child of the time from the child's rail rise to the parent's
    select rise (rise_margin_*) and from the parent's select fall to the child's rail fall
    (fall_margin_*), in ps. Both pairs are probed at the parent's pins, on the node that
    probe(cell, pin) names. Each crossing is where the pair's summed level passes half the supply,
    and margin_unclear counts the windows in which a pair crossed other than once."""
    found = edges(built)
    index, readings = {}, []
    for parent, child in found:
        select = index.setdefault((probe(parent, "S"), probe(parent, "SN")), len(index))
        rails = []
        for pins in readers(parent, child):
            number = index.setdefault(tuple(probe(parent, pin) for pin in pins), len(index))
            if number not in rails:
                rails.append(number)
        readings.append((select, rails))
    lines = ["let margin_unclear = 0", "let middle = (time[0,steps-2] + time[1,steps-1]) / 2"]
    for (first, second), number in index.items():
        lines += [f"let above = (v({first}) + v({second})) gt 0.5 * vdd_value",
                  "let step = above[1,steps-1] - above[0,steps-2]",
                  f"let cross_up{number} = (step + abs(step)) / 2", f"let cross_down{number} = (abs(step) - step) / 2"]
    for number, (_, rails) in enumerate(readings):
        lines += [f"let rise_margin{number} = vector({len(rise_windows) * len(rails)})",
                  f"let fall_margin{number} = vector({len(fall_windows) * len(rails)})"]
    for kind, windows, crossing in (("rise", rise_windows, "cross_up"), ("fall", fall_windows, "cross_down")):
        for cycle, (start, end) in enumerate(windows):
            lines.append(f"let window = (later ge {start:.3f}e-9) * (later lt {end:.3f}e-9)")
            for number in index.values():
                lines += [f"let count = mean({crossing}{number} * window) * length(window)",
                          "let margin_unclear = margin_unclear + (count ne 1)",
                          f"let at{number} = mean(middle * {crossing}{number} * window) * length(window) "
                          "/ (count + (count eq 0))"]
            for number, (select, rails) in enumerate(readings):
                for place, reading in enumerate(rails):
                    late, early = (select, reading) if kind == "rise" else (reading, select)
                    lines.append(f"let {kind}_margin{number}[{cycle * len(rails) + place}] = "
                                 f"(at{late} - at{early}) * 1e12")
    for number, (parent, child) in enumerate(found):
        for kind in ("rise", "fall"):
            lines += [f"let least = vecmin({kind}_margin{number})",
                      f'echo "{kind}_margin_{parent.name}_{child.name}_ps = $&least"']
    lines.append('echo "margin_unclear = $&margin_unclear"')
    return lines


def bench_deck(function, order, built, outputs, chain, step, cells_folder=ROOT / "cells", body=None, title=None,
               generator="axrail.tiler.tiler", dual=DUAL_CELLS[0], probe=net_node):
    """An ngspice deck of the block over every input, a whole pre-discharge and evaluation cycle
    each after a first cycle that repeats the last input. It prints the outputs that miss the
    truth table, the rail rises other than one a pair and cycle, and the energy of each cycle.
    body replaces the instance lines (a routed netlist with its wires), and must use the same nets,
    and probe names the node of a reader's pin for the margins."""
    found = instances(order, built, chain, dual)
    ports = {name: netlist.read_cell(cells_folder, name).ports for name in {cell for _, cell, _ in found}}
    used = levels(order, built)
    high = 2.0 + len(used) * (chain + 2) * step
    period = LOW + high
    points = [dict(zip(function.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(function.inputs))]
    cycles = [points[-1]] + points
    stop = period * len(cycles) + LOW / 2   # the last cycle's selects and rails fall before the end

    def wave(levels_at):
        # Inputs change halfway through the pre-discharge, when every select has fallen
        items = ["0", "{vdd}" if levels_at[0] else "0"]
        for index, value in enumerate(levels_at[1:], 1):
            start = index * period + LOW / 2
            items += [f"{start:.3f}n", "{vdd}" if levels_at[index - 1] else "0",
                      f"{start + EDGE:.3f}n", "{vdd}" if value else "0"]
        return f"PWL({' '.join(items)})"

    lines = [title or f"* Tiled block of {function.path.name} in the order {','.join(order)}, over every input",
             f"* Generated by {generator}; do not edit.", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    clock = ["0", "0"]
    for index in range(len(cycles)):
        rise = index * period + LOW
        clock += [f"{rise:.3f}n", "0", f"{rise + EDGE:.3f}n", "{vdd}",
                  f"{rise + high:.3f}n", "{vdd}", f"{rise + high + EDGE:.3f}n", "0"]
    lines.append(f"Vclk clk 0 PWL({' '.join(clock)})")
    drivers = ["Vclk"]
    for var in function.inputs:
        values = [cycle[var] for cycle in cycles]
        lines.append(f"V{var} {var} 0 {wave(values)}")
        lines.append(f"V{var}_n {var}_n 0 {wave([1 - value for value in values])}")
        drivers += [f"V{var}", f"V{var}_n"]
    for instance, cell, pins in found if body is None else []:
        nets = [pins.get(port, {"VDD": "vdd", "VSS": "vss"}.get(port)) for port in ports[cell]]
        if None in nets:
            raise TilerError(f"{instance}: no net on a pin of {cell}")
        lines.append(f"X{instance} {' '.join(net.lower() for net in nets)} {cell}")
    lines += body or []
    for output, rails in outputs.items():
        for rail in rails:
            if rail not in (TIE_HIGH, TIE_LOW):
                lines.append(f"Cload_{output}_{rail} {rail} 0 {LOAD}f")

    # MEASUREMENTS
    pairs = [(cell.pins["Out"], cell.pins["Outbar"]) for cell in built]
    pairs += [select_pair(var) for var in used]
    charge = " + ".join(f"((-i({name})) + abs(-i({name}))) / 2" for name in drivers)
    lines += [".control", "set noaskquit", "set num_threads=1", f"tran 5p {stop:.3f}n",
              "let vdd_value = v(vdd)[0]", f"let power = v(vdd) * (-i(Vdd)) + vdd_value * ({charge})",
              "let wrong = 0", f"let energy = vector({len(points)})"]
    windows = [(index * period, (index + 1) * period) for index in range(1, len(cycles))]
    lines += rise_lines(pairs, windows)
    rise_windows = [(index * period + LOW, index * period + LOW + high) for index in range(1, len(cycles))]
    fall_windows = [(index * period + LOW + high, (index + 1) * period + LOW / 2) for index in range(1, len(cycles))]
    lines += margin_lines(built, rise_windows, fall_windows, probe)
    for index, cycle in enumerate(cycles[1:], 1):
        start, end = index * period, (index + 1) * period
        sample = start + LOW + high - 0.1
        want = {name: any(all(c in ("-", str(cycle[var])) for c, var in zip(cube, function.inputs))
                          for cube in function.on[name]) for name in function.outputs}
        lines.append(f"meas tran e{index} integ power from={start:.3f}n to={end:.3f}n")
        lines.append(f"let energy[{index - 1}] = e{index} * 1e15")
        for name, (true, false) in outputs.items():
            high_rail, low_rail = (true, false) if want[name] else (false, true)
            lines += [f"meas tran h{index}_{name} find v({high_rail.lower()}) at={sample:.3f}n",
                      f"meas tran l{index}_{name} find v({low_rail.lower()}) at={sample:.3f}n",
                      f"if h{index}_{name} lt 0.8 * vdd_value",
                      "  let wrong = wrong + 1", "end",
                      f"if l{index}_{name} gt 0.2 * vdd_value",
                      "  let wrong = wrong + 1", "end"]
    lines += ["let mean = mean(energy)", "let spread = (vecmax(energy) - vecmin(energy)) / mean * 100",
              "let deviation = sqrt(mean((energy - mean) * (energy - mean))) / mean * 100",
              'echo "wrong_outputs = $&wrong"', 'echo "pairs_not_once = $&not_once"',
              'echo "pairs_both_rose = $&both_rose"', 'echo "energy_mean_fj = $&mean"',
              'echo "energy_spread_pct = $&spread"', 'echo "energy_sd_pct = $&deviation"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def placement(order, built):
    """The nodes in columns by level, the top variable leftmost, one row a node."""
    column = {var: index for index, var in enumerate(order)}
    rows = {}
    lines = [f"# Generated by axrail.tiler.tiler; instance, column, row"]
    for cell in built:
        row = rows.get(cell.var, 0)
        rows[cell.var] = row + 1
        lines.append(f"u_{cell.name} {column[cell.var]} {row}")
    return "\n".join(lines) + "\n"


def tiled_rows(order, built, source):
    """A Tcl list of rows for block/platform/tiled_place.tcl, the top level first: each level's
    cells, then the level's select buffer in the row below them."""
    rows = []
    for var in order:
        nodes = [f"u_{cell.name}" for cell in built if cell.var == var]
        if nodes:
            rows += [" ".join(nodes), f"u_sel_{var}"]
    items = " ".join(f"{{{row}}}" for row in rows)
    return f"# Generated by axrail.tiler.tiler from {source}; do not edit.\nset tiled_rows {{{items}}}\n"


def cell_count(function, order):
    _, roots = build(function, order)
    return len(nodes(roots))


def brute_count(function, order):
    """The same count from CUDD's own shared node count, on a diagram built apart in a fresh manager."""
    _, roots = build(function, order)
    return cudd.count_nodes(list(roots.values())) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.tiler.tiler")
    parser.add_argument("function", help="a Berkeley PLA file, type f or fr")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--order", help="the variables from the top, comma-separated (default: the file's)")
    group.add_argument("--all-orders", action="store_true", help="every order of the variables")
    parser.add_argument("--brute-force", action="store_true",
                        help="count every order again in fresh managers and compare")
    parser.add_argument("--verilog", type=Path, help="structural Verilog of the block in the first least order, "
                                                    "and its placement hint beside it (.place)")
    parser.add_argument("--bench", type=Path, help="an ngspice deck of the same block over every input")
    parser.add_argument("--cell", choices=DUAL_CELLS, default=DUAL_CELLS[0], help="the dual-rail cell of each node")
    parser.add_argument("--block", type=Path, help="Verilog of the routed block: the same block as module "
                                                  "axrail_block, with one instance of each other row cell, and "
                                                  "its levels for placement beside it (tiled_rows.tcl)")
    args = parser.parse_args(argv)

    try:
        function = pla.read(args.function)
        if args.all_orders or args.brute_force:
            orders = [list(order) for order in itertools.permutations(function.inputs)]
        else:
            orders = [args.order.split(",") if args.order else list(function.inputs)]
        counts = []
        for order in orders:
            count = cell_count(function, order)
            counts.append((count, order))
            print(f"order {','.join(order)}: {count} cells")
        if args.brute_force:
            wrong = [(order, count, brute_count(function, order)) for count, order in counts]
            wrong = [item for item in wrong if item[1] != item[2]]
            for order, count, brute in wrong:
                print(f"order {','.join(order)}: the tiler counts {count} cells, the brute force {brute}",
                      file=sys.stderr)
            if wrong:
                return 1
            print(f"brute force: every one of {len(orders)} orders agrees")
        least = min(count for count, _ in counts)
        first = next(order for count, order in counts if count == least)
        if len(counts) > 1:
            print(f"least: {least} cells, order {','.join(first)}")
        if args.verilog or args.bench or args.block:
            built, outputs = port_rails(*cells(function, first))
            chain, evaluation, step = chain_length(dual=args.cell)
        if args.bench:
            title = f"* Tiled block of {function.path.name} in the order {','.join(first)} with {args.cell}, " \
                    "over every input" if args.cell != DUAL_CELLS[0] else None
            args.bench.parent.mkdir(parents=True, exist_ok=True)
            args.bench.write_text(bench_deck(function, first, built, outputs, chain, step, title=title, dual=args.cell),
                                  encoding="utf-8")
        if args.verilog:
            args.verilog.parent.mkdir(parents=True, exist_ok=True)
            args.verilog.write_text(block_verilog(function, first, built, outputs, chain, dual=args.cell),
                                    encoding="utf-8")
            args.verilog.with_suffix(".place").write_text(placement(first, built), encoding="utf-8")
        if args.block:
            used = {cell for _, cell, _ in instances(first, built, chain, args.cell)}
            extra = one_of_each(used, row_cells())
            source = f"{function.path.name}, order {','.join(first)}, with --block"
            args.block.parent.mkdir(parents=True, exist_ok=True)
            args.block.write_text(block_verilog(function, first, built, outputs, chain, "axrail_block", extra, source,
                                                args.cell), encoding="utf-8")
            args.block.with_name("tiled_rows.tcl").write_text(tiled_rows(first, built, source), encoding="utf-8")
        if args.verilog or args.block:
            print(f"level delay: {chain} axrail_buf_1 of {step * 1000:.1f} ps for an evaluation of "
                  f"{evaluation * 1000:.1f} ps of {args.cell} at ss, margin {MARGIN}")
    except (pla.PlaError, TilerError, verilog.LibertyError, netlist.NetlistError) as error:
        print(f"axrail.tiler.tiler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
