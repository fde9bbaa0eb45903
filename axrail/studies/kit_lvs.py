import argparse
import contextlib
from concurrent.futures import ProcessPoolExecutor
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db

from axrail import KIT

TAP = "axrail_tap"
SUPPLIES = ("VDD", "VSS")
BOUNDARY = (189, 4)  # prBoundary
METAL1_TEXT = (8, 25)
# Metal1 to Metal5 with the vias between them, bottom up
STACK = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
METALS = STACK[::2]
TEXT_DATATYPE = 25
KIT_LVS = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
TIMEOUT = 120  # seconds for one row

# Lines the kit's deck writes into its layout log, the same ones its own summary looks for
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
MATCHED = ("Match", "MatchWithWarning")


class RowError(Exception):
    pass


# ROW LAYOUT
def read_cell(gds, name):
    path = gds / f"{name}.gds"
    if not path.is_file():
        raise RowError(f"no GDS {path}")
    layout = klayout.db.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if not tops:
        raise RowError(f"{path} has no top cell {name}")
    layer = layout.find_layer(*BOUNDARY)
    boundary = tops[0].bbox(layer) if layer is not None else klayout.db.Box()
    if boundary.empty():
        raise RowError(f"{path} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return layout, tops[0], boundary


def supply_labels(layout, cell):
    """(supply, metal, text transformation) of each VDD or VSS label on a metal's text layer."""
    labels = []
    for metal in METALS:
        texts = layout.find_layer(metal[0], TEXT_DATATYPE)
        if texts is None:
            continue
        for shape in cell.shapes(texts).each():
            if shape.is_text() and shape.text_string in SUPPLIES:
                labels.append((shape.text_string, metal, shape.text_trans))
    return labels


def stray_labels(row, top, rails, labels, shift):
    """The labels, placed at shift, that touch no metal joined to the tap's rail of their name."""
    connected = klayout.db.LayoutToNetlist(klayout.db.RecursiveShapeIterator(row, top, []))
    regions = {}
    for layer in STACK:
        index = row.find_layer(*layer)
        name = f"{layer[0]}/{layer[1]}"
        regions[layer] = connected.make_layer(name) if index is None else connected.make_layer(index, name)
    for lower, upper in zip(STACK, STACK[1:]):
        connected.connect(regions[lower])
        connected.connect(regions[lower], regions[upper])
    connected.connect(regions[STACK[-1]])
    connected.extract_netlist()

    def touches(region, trans):
        return any(polygon.inside(trans.disp) for polygon in region.each())

    # probe_net also finds a net 1 dbu beside the point, so each hit is tried against its shapes
    rail_shapes = {}
    for text, trans in rails.items():
        net = connected.probe_net(regions[METALS[0]], trans.disp)
        if net is None or not touches(connected.shapes_of_net(net, regions[METALS[0]], True), trans):
            raise RowError(f"{TAP}'s {text} label touches no Metal1")
        rail_shapes[text] = {metal: connected.shapes_of_net(net, regions[metal], True) for metal in METALS}
    return [(text, metal, trans) for text, metal, trans in labels
            if not touches(rail_shapes[text][metal], shift * trans)]


def build_row(gds, name, target):
    row = klayout.db.Layout()
    top = None
    copies = {}
    x = 0
    height = None
    for place, member in enumerate((TAP, name, TAP)):
        layout, cell, boundary = read_cell(gds, member)
        if top is None:
            row.dbu = layout.dbu
            top = row.create_cell(f"{name}_row")
        elif layout.dbu != row.dbu:
            raise RowError(f"{member}: database unit {layout.dbu} differs from the tap's {row.dbu}")
        if height is None:
            height = boundary.height()
        elif boundary.height() != height:
            raise RowError(f"{member}: height {boundary.height()} differs from the tap's {height}")
        if member not in copies:
            copies[member] = row.create_cell(member)
            copies[member].copy_tree(cell)
        shift = klayout.db.Trans(x - boundary.left, -boundary.bottom)
        top.insert(klayout.db.CellInstArray(copies[member].cell_index(), shift))
        if place == 0:
            rails = {}
            for text, metal, trans in supply_labels(layout, cell):
                if metal == METALS[0]:
                    rails.setdefault(text, shift * trans)
        elif place == 1:
            labels, cell_shift = supply_labels(layout, cell), shift
        x += boundary.width()

    missing = [text for text in SUPPLIES if text not in rails]
    if missing:
        raise RowError(f"{TAP} labels no {' or '.join(missing)} on {METAL1_TEXT[0]}/{METAL1_TEXT[1]}")
    missing = [text for text in SUPPLIES if text not in {label[0] for label in labels}]
    if missing:
        raise RowError(f"{name} labels no {' or '.join(missing)}")

    # Flat, so the cell's own pin labels sit in the top cell and become the row's pins. Every supply
    # label stays, so the kit's run also sees one put on a named net of the cell.
    top.flatten(True)

    # The kit's run matches a supply label put on an unnamed net or beside any metal, so each label
    # of the cell must touch the tap's rail of the same name
    stray = stray_labels(row, top, rails, labels, cell_shift)
    if stray:
        raise RowError("; ".join(
            f"{name}'s {text} label at ({trans.disp.x * row.dbu:g}, {trans.disp.y * row.dbu:g}) um"
            f" on {metal[0]}/{TEXT_DATATYPE} is off the {text} rail" for text, metal, trans in stray))

    row.write(str(target))
    return target


# ROW SCHEMATIC
def read_subckt(cdl, name):
    path = cdl / f"{name}.cdl"
    if not path.is_file():
        raise RowError(f"no CDL {path}")
    text = path.read_text(encoding="utf-8")
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            return text, [word for word in words[2:] if "=" not in word]
    raise RowError(f"{path} has no .SUBCKT {name}")


def write_row_netlist(cdl, name, target):
    tap_text, tap_ports = read_subckt(cdl, TAP)
    cell_text, cell_ports = read_subckt(cdl, name)
    ports = [port for port in cell_ports if port not in SUPPLIES] + list(SUPPLIES)

    lines = [f"* {TAP}, {name} and {TAP} abutted on one row", "", tap_text.rstrip(), ""]
    if name != TAP:
        lines += [cell_text.rstrip(), ""]
    lines += [
        f".SUBCKT {name}_row {' '.join(ports)}",
        f"Xleft {' '.join(tap_ports)} {TAP}",
        f"Xcell {' '.join(cell_ports)} {name}",
        f"Xright {' '.join(tap_ports)} {TAP}",
        ".ENDS",
    ]
    target.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return target


# KIT RUN
def kit_command(layout, netlist, run_dir, topcell):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RowError("PYTHON_EXE is not set")
    script = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / KIT_LVS
    if not script.is_file():
        raise RowError(f"no {script}")
    # Every other switch stays at the kit's default on purpose. Simplify (on by default) already makes
    # top-level pins, purges and combines fingers. --ignore_top_ports_mismatch would let a mislabelled
    # pin through, and --implicit_nets would hide a broken rail, which the abutted row is there to catch.
    return [
        python, str(script),
        f"--layout={layout}",
        f"--netlist={netlist}",
        f"--run_dir={run_dir}",
        f"--topcell={topcell}",  # named, so the script never picks a top cell itself
        "--run_mode=deep",  # hierarchical mode
    ]


def run_kit(command, run_dir, timeout):
    # run_lvs.py starts klayout through a shell, so the whole session is killed on a time-out
    with open(run_dir / "run_lvs.txt", "w", encoding="utf-8") as console:
        process = subprocess.Popen(command, cwd=run_dir, stdout=console, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RowError(f"timed out after {timeout} s") from None
    if returncode != 0:
        raise RowError(f"run_lvs.py exited with {returncode}, see {run_dir / 'run_lvs.txt'}")


# RESULT
def report_problems(report):
    lvs = klayout.db.LayoutVsSchematic()
    lvs.read(str(report))
    xref = lvs.xref()
    if xref is None:
        raise ValueError("it holds no comparison")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        layout = lvs.netlist()
        empty = layout is None or not list(layout.each_circuit())
        return ["nothing compared, the row extracts to no devices" if empty else "no circuit compared"]

    def named(pair):
        item = pair.first() or pair.second()
        return item.expanded_name() if hasattr(item, "expanded_name") else item.name

    problems = []
    for circuit in pairs:
        if circuit.status().to_s() in MATCHED:
            continue
        problems.append(f"circuit {named(circuit)} {circuit.status().to_s()}")
        # Devices first, since the mismatches of their nets follow from them
        for kind, each_pair in (("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair),
                                ("pin", xref.each_pin_pair), ("net", xref.each_net_pair)):
            for pair in each_pair(circuit):
                status = pair.status().to_s()
                if pair.first() is None:
                    problems.append(f"{kind} {named(pair)} in the schematic only")
                elif pair.second() is None:
                    problems.append(f"{kind} {named(pair)} in the layout only")
                elif status != "Match":
                    problems.append(f"{kind} {named(pair)} {status}")

    # The Python API gives no circuit log, so the port check's errors are read from the text
    text = report.read_text(encoding="utf-8", errors="replace")
    for message in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text):
        problems.append(message.replace("\\'", "'"))
    return problems


def read_result(run_dir):
    """Return (matched, reason) from the reports the kit's run_lvs.py left in run_dir."""
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*.lvsdb"))
    if not reports:
        return False, f"no .lvsdb report in {run_dir}"
    if len(reports) > 1:
        return False, f"{len(reports)} .lvsdb reports in {run_dir}"
    report = reports[0]
    log = report.with_suffix(".log")
    if not log.is_file():
        return False, f"no log {log.name} beside {report.name}"

    said = log.read_text(encoding="utf-8", errors="replace")
    matched, mismatched = MATCH_LINE in said, MISMATCH_LINE in said
    if matched == mismatched:
        return False, f"{log.name} states no single outcome"

    try:
        problems = report_problems(report)
    except Exception as error:
        return False, f"{report.name} cannot be read: {str(error).splitlines()[0]}"

    if matched and not problems:
        return True, "netlists match"
    if matched:
        return False, f"{log.name} states a match but {report.name} lists {problems[0]}"
    shown = problems[:3] + ([f"{len(problems) - 3} more"] if len(problems) > 3 else [])
    return False, "; ".join(shown) if shown else "netlists don't match"


# CHECK
def check(name, gds, cdl, out, timeout=TIMEOUT):
    run_dir = (out / name).resolve()
    topcell = f"{name}_row"

    # Only the files of an earlier run are removed, so a stale report is never read
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in (f"{topcell}.*", f"{topcell}_extracted.cir", "lvs_run_*.log", "run_lvs.txt"):
        for stale in run_dir.glob(pattern):
            stale.unlink()
    try:
        layout = build_row(gds, name, run_dir / f"{topcell}.gds")
        netlist = write_row_netlist(cdl, name, run_dir / f"{topcell}.cdl")
        run_kit(kit_command(layout, netlist, run_dir, topcell), run_dir, timeout)
    except RowError as error:
        return False, str(error)
    except Exception as error:  # a crash fails its own cell only
        return False, f"{type(error).__name__}: {error}"
    return read_result(run_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.kit_lvs")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of NAME.gds")
    parser.add_argument("--cdl", type=Path, default=Path("views/cdl"), help="folder of NAME.cdl")
    parser.add_argument("--out", type=Path, default=Path("build/kit_lvs"), help="folder of the run folders")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds for each row")
    parser.add_argument("--listed-miss", action="append", default=[], metavar="CELL",
                        help="a cell whose mismatch stands in signoff/pending; it fails if it matches")
    parser.add_argument("--workers", type=int, default=1, help="rows run at once")
    args = parser.parse_args(argv)

    unknown = [name for name in args.listed_miss if name not in args.cells]
    if unknown:
        print(f"axrail.studies.kit_lvs: listed miss {', '.join(unknown)} is not among the cells run", file=sys.stderr)
        return 1
    # Each row runs in a folder of its own; the lines come out in the order the cells were named
    count = len(args.cells)
    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, count))) as pool:
        results = list(pool.map(check, args.cells, [args.gds] * count, [args.cdl] * count, [args.out] * count,
                                [args.timeout] * count))
    failed = 0
    for name, (matched, reason) in zip(args.cells, results):
        listed = name in args.listed_miss
        if matched:
            print(f"kit LVS {name}: match" + (", but it is a listed miss: take it off the list" if listed else ""),
                  flush=True)
        else:
            print(f"kit LVS {name}: MISMATCH ({reason})" + (", a listed miss" if listed else ""), flush=True)
        failed += matched == listed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
