import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import characterise
from axrail.studies.neighbours import KIT_LIBERTY, PAIRS, NeighbourError, interpolate, kit_circuit, kit_root

ENABLE = "TE_B"
# In a disable group cell_rise times the release from low (0 to Z) and cell_fall the release from high
EDGES = {"rise": "low", "fall": "high"}
OTHER = {"rise": "fall", "fall": "rise"}

# Half a factor of 2 either way, in the logarithm, so a factor of 2 in either figure lands outside
LOW, HIGH = 2 ** -0.5, 2 ** 0.5


class DisableError(Exception):
    pass


# KIT LIBERTY

def enclosed(text, start):
    """The text inside the brace at start and its partner."""
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position]
    raise DisableError("a group is never closed")


def groups(text, keyword, name=None):
    """Every group `keyword (name) { ... }` in text, as (name, body), nested ones too."""
    label = re.escape(name) if name else r"[^)]*?"
    pattern = r"\b" + keyword + r"\s*\(\s*\"?(" + label + r")\"?\s*\)\s*\{"
    return [(match.group(1), enclosed(text, match.end() - 1)) for match in re.finditer(pattern, text)]


def attribute(body, key):
    match = re.search(r"\b" + key + r"\s*:\s*\"?([^;\"]*?)\"?\s*;", body)
    return match.group(1).strip() if match else None


def table(body, where):
    """index_1, index_2 and the rows of one lookup table, checked for shape."""
    try:
        index_1, index_2 = ([float(value) for value in re.search(key + r'\s*\(\s*"([^"]*)"', body).group(1).split(",")]
                            for key in ("index_1", "index_2"))
        values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1)
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    except (AttributeError, ValueError):
        raise DisableError(f"{where}: the table cannot be read") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise DisableError(f"{where}: the table is not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def kit_disable(path, cell, enable=ENABLE):
    """The three-state output's capacitance and its disable tables from enable, each by edge."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DisableError(f"{path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells = groups(text, "cell", cell)
    if len(cells) != 1:
        raise DisableError(f"{path}: no cell {cell}")
    outputs = [(name, body) for name, body in groups(cells[0][1], "pin") if attribute(body, "three_state")]
    if len(outputs) != 1:
        raise DisableError(f"{path}: {cell} has {len(outputs)} three-state outputs, not one")
    pin, body = outputs[0]
    where = f"{path}: {cell} pin {pin}"

    disables = [timing for _, timing in groups(body, "timing")
                if (attribute(timing, "timing_type") or "").startswith("three_state_disable")
                and attribute(timing, "related_pin") == enable]
    if len(disables) != 1:
        raise DisableError(f"{where}: {len(disables)} three_state_disable groups from {enable}, not one")
    tables = {}
    for edge in EDGES:
        found = groups(disables[0], f"cell_{edge}")
        if len(found) > 1:
            raise DisableError(f"{where}: cell_{edge} twice in the disable group")
        if found:
            tables[edge] = table(found[0][1], f"{where} cell_{edge}")
    if not tables:
        raise DisableError(f"{where}: the disable group holds no cell_rise or cell_fall")

    capacitance = {}
    for edge in EDGES:
        try:
            capacitance[edge] = float(attribute(body, f"{edge}_capacitance"))
        except (TypeError, ValueError):
            raise DisableError(f"{where}: no {edge}_capacitance") from None
    return capacitance, tables


def kit_delays(capacitance, tables, slew, load):
    """The kit's delay in ps by edge at our point; its load index counts the pin's own capacitance."""
    delays = {}
    for edge, (index_1, index_2, rows) in tables.items():
        try:
            delays[edge] = interpolate(index_1, index_2, rows, slew, load + capacitance[edge]) * 1000
        except NeighbourError as error:
            raise DisableError(f"cell_{edge}: {error}") from None
    return delays


# COMPARISON

def ratio(ours, kit):
    if kit is None:
        return None
    if kit <= 0:
        raise DisableError(f"the kit's delay {kit:.1f} ps cannot anchor a ratio")
    return ours / kit


def pairings(ours, kit):
    """Each of our edges against the kit's same edge, and against its other edge."""
    return [{"edge": edge, "ours": ours[edge], "kit": kit.get(edge), "ratio": ratio(ours[edge], kit.get(edge)),
             "swapped": ratio(ours[edge], kit.get(OTHER[edge]))} for edge in EDGES]


def within(value):
    return LOW <= value <= HIGH


def judge(row):
    """What keeps one of our edges from standing beside the kit's."""
    problems = []
    if row["ratio"] is None:
        problems.append(f"no cell_{row['edge']} in the kit's three_state_disable group")
    elif not within(row["ratio"]):
        problems.append(f"ratio {row['ratio']:.2f} outside {LOW:.3f} to {HIGH:.3f}")
    if row["swapped"] is not None and within(row["swapped"]):
        problems.append(f"against the kit's cell_{OTHER[row['edge']]} the ratio {row['swapped']:.2f} is also "
                        "within the bound, so a swapped edge would pass")
    return problems


# RUNS

def our_delays(circuit, corner, extracted, folder, slew, loads):
    """Our disable delay in ps by edge at each load, from the characteriser's own disable runs."""
    arcs = [arc for arc in characterise.derive_arcs(circuit) if arc.kind == "three_state_disable"]
    if len(arcs) != 1:
        raise DisableError(f"{circuit.name}: {len(arcs)} disable arcs, not one")
    arc = characterise.characterise_disable(circuit, corner, extracted, arcs[0], [slew], loads, folder)
    missing = [edge for edge in EDGES if f"cell_{edge}" not in arc.tables]
    if missing:
        raise DisableError(f"{circuit.name}: our runs gave no cell_{missing[0]}")
    return {edge: [value * 1000 for value in arc.tables[f"cell_{edge}"][0]] for edge in EDGES}


def compare_cell(corner, circuit, extracted, folder, slew, loads):
    """Rows of pairings at the first load, each carrying our figures at every load."""
    capacitance, tables = kit_disable(kit_root() / "lib" / KIT_LIBERTY[corner.name], circuit.name)
    kit = kit_delays(capacitance, tables, slew, loads[0])
    ours = our_delays(circuit, corner, extracted, folder, slew, loads)
    rows = pairings({edge: values[0] for edge, values in ours.items()}, kit)
    for row in rows:
        row["loads"] = ours[row["edge"]]
    return rows


# RESULTS

def definition():
    return {"pull_ohm": characterise.PULL, "released": characterise.RELEASED}


def write_results(path, results, slew, loads):
    body = json.dumps({"definition": definition(), "slew_ns": slew, "loads_pf": loads,
                       "arcs": [{"corner": corner, "cell": name, **row} for corner, name, rows in results
                                for row in rows]}, indent=1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"generated": "by axrail.studies.disable_arcs (make disable-arcs); do not edit",\n' + body[2:] + "\n")


def read_results(path):
    """The results of make disable-arcs, checked against the characteriser's own definition."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise DisableError(f"{path}: {error.strerror}, run make disable-arcs") from None
    except json.JSONDecodeError as error:
        raise DisableError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(data, dict) or not isinstance(data.get("arcs"), list):
        raise DisableError(f"{path}: no list of arcs")
    if data.get("definition") != definition():
        raise DisableError(f"{path}: made with the disable definition {data.get('definition')}, not "
                           f"{definition()}, run make disable-arcs again")
    keys = {"corner", "cell", "edge", "ours", "kit", "ratio", "swapped", "loads"}
    for arc in data["arcs"]:
        if not isinstance(arc, dict) or not keys <= set(arc):
            raise DisableError(f"{path}: an arc lacks one of {sorted(keys)}")
    return data


def result_row(data, corner, cell, edge):
    rows = [arc for arc in data["arcs"] if (arc["corner"], arc["cell"], arc["edge"]) == (corner, cell, edge)]
    if len(rows) != 1:
        raise DisableError(f"{len(rows)} results for {cell} at {corner}, cell_{edge}, not one")
    return rows[0]


# NOTE

def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def note(results, slew, loads):
    pull, released = characterise.PULL, characterise.RELEASED
    grid, other = loads[0] * 1000, loads[1] * 1000
    lines = ["<!-- Generated by axrail.studies.disable_arcs (make disable-arcs) from our own ngspice runs on the netlists "
             "that signoff extract wrote for the kit's cells, and from the kit's Liberty; do not edit. -->",
             "# Three-state disable arcs beside the kit's Liberty", "",
             "We time a disable arc by the driver's release. The output is held at a rail and pulled toward the "
             f"other rail through {pull / 1e3:g} kOhm, with the load beside the pull as on a bus. A zero-volt source "
             "in series with the output pin carries the current the cell drives into the pull and the load, and "
             "the delay runs from the enable's midpoint to the moment that the current, read with its sign, first "
             f"falls to {released * 100:g} % of its held value; a swing below zero after that is not counted "
             "(`axrail.models.characterise`). A released output has no edge of "
             "its own, so its transition repeats the delay, as in the kit's disable tables.", "",
             "Here that definition is run on the kit's sg13g2_einvn_2 and sg13g2_ebufn_2, extracted by "
             f"`signoff extract`, at an input transition of {slew * 1000:g} ps and a load of {grid:g} fF, a "
             "point of the kit's grid, and set beside the three_state_disable tables of the kit's own Liberty "
             "read at the same point. The kit's tables do not change with the load, and they repeat the delay as "
             "the transition. The ratio is our delay over the kit's. It should lie between "
             f"{LOW:.3f} and {HIGH:.3f}, a factor of 1.414 either way, so an error of a factor of 2 in either "
             "figure lands outside it. `make test` judges each ratio against that bound from the results that "
             "`make disable-arcs` leaves in `build/disable_arcs/results.json`.", "",
             "In a disable group, cell_rise is the release from low (0 to Z) and cell_fall the release from high "
             "(1 to Z). OpenSTA's Liberty reader builds the disable arcs this way, and the kit's sg13g2_ebufn_2 "
             "bears it out. Its faster table is cell_fall, and the transistor that holds its output high is gated "
             "by TE_B itself, while the one that holds it low waits for the inverted enable. Our characteriser "
             "files the edges the same way. The column against the kit's other edge pairs each of our edges with "
             "the kit's other edge, and it should fall outside the bound, or a swapped edge would pass.", "",
             f"| corner | cell | released from | ours at {grid:g} fF (ps) | ours at {other:g} fF (ps) | kit (ps) "
             "| ratio | against the kit's other edge | within the bound |",
             "|---|---|---|---|---|---|---|---|---|"]
    changes = []
    for corner, name, rows in results:
        for row in rows:
            verdict = "yes" if row["ratio"] is not None and within(row["ratio"]) else "no"
            changes.append(row["loads"][1] / row["loads"][0] - 1)
            lines.append(f"| {corner} | {name} | {EDGES[row['edge']]} | {row['loads'][0]:.1f} | "
                         f"{row['loads'][1]:.1f} | {number(row['kit'])} | {number(row['ratio'], 2)} | "
                         f"{number(row['swapped'], 2)} | {verdict} |")
    lines += ["", f"Our figure depends on the load. From {grid:g} fF to {other:g} fF it changes by "
              f"{min(changes) * 100:+.0f} % to {max(changes) * 100:+.0f} %, because a larger load holds the "
              "output nearer its rail while the driver weakens, so the driver's current falls sooner. The figure "
              "holds no travel of the output on its load, so no load term is taken off, and the comparison is "
              "made at the grid point's load.", "",
              "In both kit cells the transistor gated by TE_B sits at the supply, behind the one driven by the "
              "data, so the node between them still drains through the output after the enable has turned it "
              "off. Our release from high counts that charge."]

    problems = [f"{corner} {name}, released from {EDGES[row['edge']]}: {problem}"
                for corner, name, rows in results for row in rows for problem in judge(row)]
    lines += ["", "## Outcome", ""]
    if problems:
        lines += ["These arcs do not stand beside the kit's:", ""] + [f"- {problem}" for problem in problems]
    else:
        lines.append("Every ratio lies within the bound, and every pairing with the kit's other edge outside it.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.disable_arcs")
    parser.add_argument("--out", type=Path, default=Path("build/disable_arcs"))
    parser.add_argument("--doc", type=Path, help="the note (default: disable_arcs.md in the --out folder)")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    cells = [(theirs, functions, three_state) for _, theirs, functions, three_state in PAIRS if three_state]
    extracted = (ROOT / args.out / "extracted").resolve()
    try:
        run = subprocess.run(["signoff", "extract", "signoff/axrail.toml", *[name for name, *_ in cells],
                              "--to", str(extracted), "--out", str(args.out / "log")],
                             cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"axrail.studies.disable_arcs: signoff extract cannot start: {error.strerror}", file=sys.stderr)
        return 1
    if run.returncode != 0:
        print(f"axrail.studies.disable_arcs: signoff extract failed:\n{run.stdout}{run.stderr}", file=sys.stderr)
        return 1

    try:
        slews, grid = characterise.kit_grid()
        slew, loads = slews[3], [grid[3], grid[-1]]
        folder = ROOT / args.out
        folder.mkdir(parents=True, exist_ok=True)
        circuits = [kit_circuit(name, functions, three_state, folder) for name, functions, three_state in cells]
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            jobs = [(corner.name, circuit.name,
                     pool.submit(compare_cell, corner, circuit, extracted / f"{circuit.name}.spice",
                                 folder / "runs" / corner.name / circuit.name, slew, loads))
                    for corner in characterise.corners() for circuit in circuits]
            results = [(corner, name, job.result()) for corner, name, job in jobs]
    except (characterise.CharacteriseError, DisableError, NeighbourError, netlist.NetlistError, OSError) as error:
        print(f"axrail.studies.disable_arcs: {error}", file=sys.stderr)
        return 1

    write_results(folder / "results.json", results, slew, loads)
    lines = note(results, slew, loads)
    doc = args.doc or folder / "disable_arcs.md"
    doc.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if line.startswith("|")))
    print(f"axrail.studies.disable_arcs: {folder / 'results.json'}")
    print(f"axrail.studies.disable_arcs: {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
