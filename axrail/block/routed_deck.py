import argparse
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from axrail import ROOT
from axrail.block import spef
from axrail.layout import netlist
from axrail.models import verilog
from axrail.tiler import pla, tiler

PROOF = ROOT / "tests" / "cases" / "tiler" / "proof.pla"
SUPPLIES = ("VDD", "VSS")
OWN_SUPPLY = "vdd_each"
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*(?:,|$)")


class RoutedError(Exception):
    pass


@dataclass
class Module:
    name: str
    path: Path
    ports: dict = field(default_factory=dict)           # name -> input or output
    instances: list = field(default_factory=list)       # (name, cell, {pin: net})


def identifier(text):
    return text[1:] if text.startswith("\\") else text


# ROUTED VERILOG
def statements(path, body):
    depth, start = 0, 0
    for index, char in enumerate(body):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            raise RoutedError(f"{path}: unbalanced parentheses")
        if char == ";" and depth == 0:
            yield body[start:index].strip()
            start = index + 1
    if depth or body[start:].strip():
        raise RoutedError(f"{path}: the module ends inside a statement")


def connections(path, instance, text):
    pins, position = {}, 0
    while position < len(text.strip()):
        match = CONNECTION.match(text, position)
        if not match:
            raise RoutedError(f"{path}: {instance}: {text[position:].strip()[:40]!r} is not .PIN(NET)")
        pin = identifier(match.group(1))
        if pin in pins:
            raise RoutedError(f"{path}: {instance} connects {pin} twice")
        pins[pin] = identifier(match.group(2)) if match.group(2) else None
        position = match.end()
    return pins


def read_verilog(path):
    """One flat module of named connections, as OpenROAD writes a routed netlist."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", path.read_text(encoding="utf-8"), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*(?:\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise RoutedError(f"{path}: expected exactly one module")
    module = Module(modules[0][0], path)
    for statement in statements(path, modules[0][1]):
        words = statement.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            if words[0] == "inout" or "[" in statement:
                raise RoutedError(f"{path}: {statement!r}: only single-bit inputs and outputs are read")
            for name in " ".join(words[1:]).split(","):
                module.ports[identifier(name.strip())] = words[0]
        elif words[0] in ("wire", "supply0", "supply1"):
            continue
        elif words[0] == "assign":
            raise RoutedError(f"{path}: {statement!r}: an assign joins two nets, which the deck cannot follow")
        else:
            match = INSTANCE.fullmatch(statement)
            if not match:
                raise RoutedError(f"{path}: not a declaration or an instance: {statement[:60]!r}")
            name = identifier(match.group(2))
            module.instances.append((name, identifier(match.group(1)), connections(path, name, match.group(3))))
    return module


# NODES
def node_names(parasitics, name):
    """Deck nodes of one net's SPEF nodes: the driver takes the net's own name in lower case, the rest
    the net's name, two underscores and what the SPEF calls them."""
    net = parasitics.net(name)
    if len(net.drivers) != 1:
        found = ", ".join(conn.node for conn in net.drivers) or "none"
        raise RoutedError(f"{parasitics.path}: net {name} needs exactly one driver, has {found}")
    driver = net.drivers[0].node
    nodes = {driver: name.lower()}
    for conn in net.connections:
        if conn.node != driver:
            suffix = "port" if conn.kind == "P" else f"{conn.instance}_{conn.pin}"
            nodes[conn.node] = f"{name}__{suffix}".lower()
    for item in [*net.internal, *(cap.node for cap in net.capacitors), *(cap.other for cap in net.capacitors),
                 *(res.first for res in net.resistors), *(res.second for res in net.resistors)]:
        if item is not None and item not in nodes and parasitics.owner(item) == name:
            nodes[item] = f"{name}__{item.rpartition(parasitics.delimiter)[2]}".lower()
    return nodes


def check_path(parasitics, name, nodes):
    """Every node of a net reached from its driver through the net's resistors."""
    net = parasitics.net(name)
    links = {node: [] for node in nodes}
    for res in net.resistors:
        links[res.first].append(res.second)
        links[res.second].append(res.first)
    start = net.drivers[0].node
    reached, queue = {start}, deque([start])
    while queue:
        for other in links[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    left = [node for node in nodes if node not in reached]
    if left:
        raise RoutedError(f"{parasitics.path}: net {name} has no resistive path from {start} to {', '.join(left)}")


# DECK BODY
def logic_instances(module, cells_folder=ROOT / "cells"):
    """(instance, cell, pins, subcircuit ports) of each instance whose cell has more than supplies,
    every port but the supplies connected."""
    circuits, logic = {}, []
    for instance, cell, pins in module.instances:
        if cell not in circuits:
            circuits[cell] = netlist.read_cell(cells_folder, cell)
        ports = circuits[cell].ports
        if all(port in SUPPLIES for port in ports):
            continue
        extra = [pin for pin in pins if pin not in ports]
        open_pins = [port for port in ports if port not in SUPPLIES and pins.get(port) is None]
        if extra or open_pins:
            raise RoutedError(f"{module.path}: {instance} of {cell}: "
                              f"{', '.join(extra + open_pins)} not connected as the subcircuit has them")
        logic.append((instance, cell, pins, ports))
    return logic


def body(module, parasitics, own_supply, held, cells_folder=ROOT / "cells"):
    """Instance lines of every logic instance and the R and C of every net, with the instances of
    own_supply on vdd_each and the inputs in held tied low."""
    logic = logic_instances(module, cells_folder)

    # NETS
    used = {net for _, _, pins, ports in logic for port, net in pins.items() if port not in SUPPLIES}
    missing = sorted(name for name in used | set(module.ports) if name not in parasitics.nets)
    if missing:
        raise RoutedError(f"{parasitics.path}: no net {', '.join(missing)} of {module.path}")
    unknown = sorted(name for name in parasitics.nets if name not in used)
    if unknown:
        raise RoutedError(f"{parasitics.path}: net {', '.join(unknown)} is on no logic instance of {module.path}")
    nodes, taken = {}, {"0", "vdd", "vss", OWN_SUPPLY}
    for name in parasitics.nets:
        names = node_names(parasitics, name)
        check_path(parasitics, name, names)
        clash = [deck for deck in names.values() if deck in taken]
        if clash:
            raise RoutedError(f"{parasitics.path}: net {name} gives node {clash[0]}, which another already has")
        taken |= set(names.values())
        nodes.update(names)

    # INSTANCES
    lines = ["", "* ROUTED INSTANCES"]
    for instance, cell, pins, ports in logic:
        supply = {"VDD": OWN_SUPPLY if instance in own_supply else "vdd", "VSS": "vss"}
        terminals = []
        for port in ports:
            if port in SUPPLIES:
                terminals.append(supply[port])
                continue
            node = f"{instance}{parasitics.delimiter}{port}"
            if parasitics.owner(node) != pins[port]:
                raise RoutedError(f"{parasitics.path}: {node} is not on net {pins[port]}, as {module.path} has it")
            terminals.append(nodes[node])
        lines.append(f"X{instance} {' '.join(terminals)} {cell}")
    placed = {f"{instance}{parasitics.delimiter}{port}" for instance, _, _, ports in logic for port in ports}
    for net in parasitics.nets.values():
        stray = [conn.node for conn in net.connections if conn.kind == "I" and conn.node not in placed]
        if stray:
            raise RoutedError(f"{parasitics.path}: net {net.name} reaches {', '.join(stray)}, "
                              f"which {module.path} does not have")

    # OWN SUPPLY
    lines += ["", f"V{OWN_SUPPLY} {OWN_SUPPLY} 0 {{vdd}}"]
    lines += [f"V{port} {port.lower()} 0 0" for port in held]

    # WIRES
    lines += ["", "* ROUTED WIRES"]
    for net in parasitics.nets.values():
        for res in net.resistors:
            lines.append(f"R{net.name.lower()}__{res.index} {nodes[res.first]} {nodes[res.second]} {res.value:.6g}")
        for cap in net.capacitors:
            if cap.other is None and cap.value:
                lines.append(f"C{net.name.lower()}__{cap.index} {nodes[cap.node]} 0 {cap.value:.6g}f")
    for net, cap in parasitics.couplings():
        if cap.value:
            lines.append(f"C{net.name.lower()}__{cap.index} {nodes[cap.node]} {nodes[cap.other]} {cap.value:.6g}f")
    return lines


def reader_node(parasitics, cell, pin):
    """The deck node of a tiled cell's input pin, for the margins to probe at the reader."""
    node = f"u_{cell.name}{parasitics.delimiter}{pin}"
    if parasitics.owner(node) != cell.pins[pin]:
        raise RoutedError(f"{parasitics.path}: {node} is not on net {cell.pins[pin]}")
    return node_names(parasitics, cell.pins[pin])[node]


# DECK
def routed_deck(function, module, parasitics, cells_folder=ROOT / "cells", library=ROOT / "views" / "lib" / "ss"):
    order = tiler.least_order(function)
    built, outputs = tiler.port_rails(*tiler.cells(function, order))
    chain, _, step = tiler.chain_length(library)
    tiled = tiler.instances(order, built, chain)
    routed = {instance: (cell, pins) for instance, cell, pins in module.instances}
    for instance, cell, pins in tiled:
        if routed.get(instance) != (cell, pins):
            raise RoutedError(f"{module.path}: {instance} is not the tiler's {cell} on "
                              f"{', '.join(f'{pin}={net}' for pin, net in pins.items())}")
    names = {instance for instance, _, _ in tiled}
    own = {instance for instance, _, _, _ in logic_instances(module, cells_folder) if instance not in names}
    strangers = sorted(own - {instance for instance, _, _ in tiler.ONE_OF_EACH})
    if strangers:
        raise RoutedError(f"{module.path}: {', '.join(strangers)} neither tiled nor one of each")
    driven = ["CLK"] + [name for var in function.inputs for name in (var, f"{var}_n")]
    undriven = [port for port in driven if module.ports.get(port) != "input"]
    if undriven:
        raise RoutedError(f"{module.path}: no input {', '.join(undriven)} for the bench to drive")
    held = [port for port, direction in module.ports.items() if direction == "input" and port not in driven]
    lines = body(module, parasitics, own, held, cells_folder)
    title = (f"* Routed {module.name}, {function.path.name} in the order {','.join(order)}: the tiled part "
             f"on Vdd, the one-of-each cells on {OWN_SUPPLY} with {', '.join(held) or 'no input'} held low, "
             f"so the energy from Vdd is the tiled part's alone")
    return tiler.bench_deck(function, order, built, outputs, chain, step, cells_folder, body=lines, title=title,
                             generator="axrail.block.routed_deck",
                             probe=lambda cell, pin: reader_node(parasitics, cell, pin))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.block.routed_deck")
    parser.add_argument("--verilog", type=Path, required=True, help="the routed netlist (6_final.v)")
    parser.add_argument("--spef", type=Path, required=True, help="its parasitics (6_final.spef)")
    parser.add_argument("--out", type=Path, required=True, help="the ngspice deck to write")
    parser.add_argument("--function", type=Path, default=PROOF, help="the tiled function, a Berkeley PLA file")
    args = parser.parse_args(argv)

    try:
        deck = routed_deck(pla.read(args.function), read_verilog(args.verilog), spef.read(args.spef))
    except (RoutedError, spef.SpefError, pla.PlaError, tiler.TilerError, netlist.NetlistError,
            verilog.LibertyError) as error:
        print(f"axrail.block.routed_deck: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(deck, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
