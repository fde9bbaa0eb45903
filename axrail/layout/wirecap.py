import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from axrail import KIT

MAGIC_TECH = Path("libs.tech/magic/ihp-sg13g2-extract.tech")
NOMINAL = "()"      # Magic's variant without a corner suffix
PLANES = ("metal1", "metal2")
DRAWING = {"metal1": (8, 0), "metal2": (10, 0)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25)}
VIA1 = (19, 0)

# Each turn brings one side's edges up, so that one search upwards serves all four
TURNS = (kdb.Trans.R0, kdb.Trans.R90, kdb.Trans.R180, kdb.Trans.R270)


class WirecapError(Exception):
    pass


@dataclass(frozen=True)
class Coefficients:
    area: float         # aF/um2 to substrate
    perimeter: float    # aF/um to substrate
    sidewall: float     # aF, over the separation plus offset in um
    offset: float       # um


# TECH FILE
def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise WirecapError(f"{where}: {text!r} is not a number") from None


def read_coefficients(path):
    """Each metal plane's nominal coefficients, and the sidewall halo in um, from Magic's extract section."""
    path = Path(path)
    if not path.is_file():
        raise WirecapError(f"{path}: missing")
    found = {plane: {} for plane in PLANES}
    halo = None
    units = None
    styles = 0
    inside = False
    applies = True
    for line_number, raw in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "extract" and len(fields) == 1:
            inside = True
            continue
        if not inside:
            continue
        if keyword == "end":
            break
        if keyword == "style":
            styles += 1
            if styles > 1:
                raise WirecapError(f"{where}: more than one extract style")
            continue
        if keyword == "variants":
            listed = "".join(fields[1:]).split(",")
            applies = listed == ["*"] or NOMINAL in listed
            continue
        if keyword == "sidehalo":
            halo = number(fields[1] if len(fields) > 1 else "", where)
            continue
        if keyword == "units":
            units = fields[1] if len(fields) > 1 else ""
            continue
        if not applies or keyword not in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            continue
        if len(fields) < 4:
            raise WirecapError(f"{where}: cannot read {raw.strip()!r}")
        plane = fields[2]
        if plane not in found:
            continue
        if keyword == "defaultsidewall":
            found[plane]["sidewall"] = number(fields[3], where)
            found[plane]["offset"] = number(fields[4], where) if len(fields) > 4 else 0.0
        else:
            found[plane][keyword.removeprefix("default").removesuffix("cap")] = number(fields[3], where)

    if not inside:
        raise WirecapError(f"{path}: no extract section")
    if units != "microns":
        raise WirecapError(f"{path}: the extract section is not in microns")
    if halo is None or halo <= 0:
        raise WirecapError(f"{path}: no positive sidehalo")
    coefficients = {}
    for plane, values in found.items():
        missing = [name for name in ("area", "perimeter", "sidewall") if name not in values]
        if missing:
            raise WirecapError(f"{path}: no nominal {', '.join(missing)} capacitance for {plane}")
        coefficients[plane] = Coefficients(**values)
    return coefficients, halo


# LAYOUT
def read_nets(gds, cell_name):
    """Metal1, Via1 and Metal2 joined into nets: the extractor, its layers and the database unit in um."""
    gds = Path(gds)
    if not gds.is_file():
        raise WirecapError(f"{gds}: missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WirecapError(f"{gds}: {error}") from None
    if not layout.has_cell(cell_name):
        raise WirecapError(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, pair in (*DRAWING.items(), ("via1", VIA1)):
        index = layout.find_layer(*pair)
        layers[name] = extractor.make_layer(name) if index is None else extractor.make_layer(index, name)
    texts = {}
    for plane, pair in TEXT.items():
        index = layout.find_layer(*pair)
        texts[plane] = extractor.make_text_layer(name=f"{plane}_text") if index is None else \
            extractor.make_text_layer(index, f"{plane}_text")
    for plane in PLANES:
        extractor.connect(layers[plane])
        extractor.connect(layers[plane], texts[plane])
    extractor.connect(layers["metal1"], layers["via1"])
    extractor.connect(layers["via1"], layers["metal2"])
    extractor.extract_netlist()
    return extractor, layers, layout.dbu


def find_net(extractor, net_name):
    circuit = extractor.netlist().top_circuit()
    matches = [net for net in circuit.each_net() if net.name and net_name in net.name.split(",")]
    if not matches:
        raise WirecapError(f"no net labelled {net_name} on Metal1 or Metal2")
    if len(matches) > 1:
        raise WirecapError(f"{len(matches)} separate nets are labelled {net_name}")
    return matches[0]


def all_shapes(extractor, layers, dbu):
    """Merged Metal1 and Metal2 of every net, by the net's label or, unlabelled, by its lower left corner."""
    nets = {}
    for net in extractor.netlist().top_circuit().each_net():
        shapes = {plane: extractor.shapes_of_net(net, layers[plane], True).merged() for plane in PLANES}
        name = net.name
        if not name:
            corner = (shapes["metal1"] + shapes["metal2"]).bbox()
            name = f"unlabelled at ({corner.left * dbu:.3f}, {corner.bottom * dbu:.3f})"
        nets[net.cluster_id] = (name, shapes)
    return nets


# SIDEWALL
def facing(edges, halo, dbu):
    """For each edge of the net, the nearest facing edge of the layer beyond it within the halo.

    edges are (edge, owner) over the whole layer, owner None for the net itself. Yields
    (owner, length, distance) in um for each stretch whose nearest facing edge belongs to another net.
    """
    reach = round(halo / dbu)
    for rotation in TURNS:
        turn = kdb.Trans(rotation)
        turned = [(turn * edge, owner) for edge, owner in edges]

        # KLayout runs hulls clockwise, so an edge running towards +x has its outside above it
        ours = [edge for edge, owner in turned if owner is None and edge.d().x > 0 and edge.d().y == 0]
        theirs = [(edge, owner) for edge, owner in turned if edge.d().x < 0 and edge.d().y == 0]
        for edge in ours:
            start, stop, level = edge.p1.x, edge.p2.x, edge.p1.y
            candidates = [(other.p1.y - level, other.p2.x, other.p1.x, owner) for other, owner in theirs
                          if other.p1.y > level and other.p2.x < stop and other.p1.x > start]
            cuts = sorted({start, stop} | {x for _, low, high, _ in candidates for x in (low, high)
                                           if start < x < stop})
            for left, right in zip(cuts, cuts[1:]):
                covering = [(distance, owner) for distance, low, high, owner in candidates
                            if low <= left and high >= right]
                if not covering:
                    continue
                distance, owner = min(covering, key=lambda item: item[0])
                if owner is not None and distance <= reach:
                    yield owner, (right - left) * dbu, distance * dbu


def layer_edges(region, owner):
    for edge in region.edges():
        if edge.d().x != 0 and edge.d().y != 0:
            raise WirecapError(f"{owner or 'the net'}: edge {edge} is not horizontal or vertical")
        yield edge, owner


# NET
def wiring(gds, cell_name, net_name, coefficients, halo):
    """The hand calculation: (plane, area, perimeter, fF) to substrate and (plane, neighbour, length, fF) coupled."""
    extractor, layers, dbu = read_nets(gds, cell_name)
    target = find_net(extractor, net_name).cluster_id
    nets = all_shapes(extractor, layers, dbu)
    ground, coupling = [], []
    for plane in PLANES:
        ours = nets[target][1][plane]
        if ours.is_empty():
            continue
        values = coefficients[plane]
        area = ours.area() * dbu * dbu
        perimeter = ours.perimeter() * dbu
        ground.append((plane, area, perimeter, (area * values.area + perimeter * values.perimeter) / 1000))

        edges = list(layer_edges(ours, None))
        for cluster, (name, shapes) in nets.items():
            if cluster != target:
                edges += layer_edges(shapes[plane], name)
        totals = {}
        for owner, length, distance in facing(edges, halo, dbu):
            if distance + values.offset <= 0:
                raise WirecapError(f"{plane}: {owner} at {distance} um lies within the sidewall offset")
            facing_length, capacitance = totals.get(owner, (0.0, 0.0))
            capacitance += values.sidewall * length / (distance + values.offset) / 1000
            totals[owner] = (facing_length + length, capacitance)
        coupling += [(plane, owner, length, capacitance) for owner, (length, capacitance) in sorted(totals.items())]
    if not ground:
        raise WirecapError(f"{net_name} has no Metal1 or Metal2")
    return ground, coupling


def kit_tech():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / MAGIC_TECH


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.layout.wirecap")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--tech", type=Path, help="Magic extraction tech (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        coefficients, halo = read_coefficients(args.tech or kit_tech())
        ground, coupling = wiring(args.gds, args.cell, args.net, coefficients, halo)
    except WirecapError as error:
        print(f"axrail.layout.wirecap: {error}", file=sys.stderr)
        return 1

    print("| layer | area (um2) | perimeter (um) | per area (aF/um2) | per edge (aF/um) | to substrate (fF) |")
    print("|---|---|---|---|---|---|")
    for plane, area, perimeter, capacitance in ground:
        values = coefficients[plane]
        print(f"| {plane} | {area:.4f} | {perimeter:.3f} | {values.area} | {values.perimeter} | {capacitance:.4f} |")
    print()
    print("| layer | neighbour | facing length (um) | sidewall (aF) | offset (um) | coupling (fF) |")
    print("|---|---|---|---|---|---|")
    for plane, owner, length, capacitance in coupling:
        values = coefficients[plane]
        print(f"| {plane} | {owner} | {length:.3f} | {values.sidewall} | {values.offset} | {capacitance:.4f} |")
    substrate = sum(row[-1] for row in ground)
    sidewall = sum(row[-1] for row in coupling)
    print()
    print(f"{args.net}: substrate {substrate:.4f} fF, sidewall {sidewall:.4f} fF, total {substrate + sidewall:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
