import argparse
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from axrail import ROOT
from axrail.tiler import pla, tiler

RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "axrail_block" / "base"
RUNS = ROOT / "build" / "block" / "margins"
LIBERTY = ROOT / "views" / "lib"
PROOF = ROOT / "tests" / "cases" / "tiler" / "proof.pla"
DESIGN = "axrail_block"
CORNERS = ("tt", "ss")
TIMEOUT = 300               # s, against a hang only
UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
END = "end of report"


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Query:
    """One arrival that a margin needs: the earliest (min) or latest (max) edge at one reader's pin
    after the same edge of CLK, on the path through the gate pins listed, in order, and then
    through the driver's pin straight to the reader's."""
    kind: str
    delay: str
    pin: str
    through: tuple
    driver: str

    @property
    def key(self):
        return f"{self.kind} {self.delay} {self.pin}"


@dataclass(frozen=True)
class Margin:
    corner: str
    kind: str
    parent: tiler.Cell
    child: tiler.Cell
    select: float                   # ps, the parent's S or SN
    rail: float                     # ps, the child's Out or Outbar at the parent's pin
    reader: str = ""                # the parent's pin that gives rail

    @property
    def margin(self):
        return round(self.select - self.rail if self.kind == "rise" else self.rail - self.select, 3)


# QUERIES
def gate_pins(levels):
    return {f"u_gate_{var}/{pin}" for var in levels for pin in ("A0", "A1", "S")}


def through(kind, var, levels):
    # A level's clock rises only when the delayed clock of the level below has risen, so a rise
    # path must take A1 of every gate from the bottom level up. STA would otherwise take a lower
    # gate's S pin, which is false because that gate's A1 is still low when CLK rises.
    if kind == "rise":
        return tuple(f"u_gate_{level}/A1" for level in levels[:levels.index(var) + 1])
    return (f"u_gate_{var}/S",)


def reader_pins(parent, child):
    """Each of the parent's pins on the child's rails, with the child's pin that drives it."""
    return [(pin, rail) for pins in tiler.readers(parent, child) for pin, rail in zip(pins, ("Out", "Outbar"))]


def queries(pairs, levels):
    """Every arrival the margins need, the rises first, each at the parent's pin."""
    found = {}
    for kind, select, rail in (("rise", "min", "max"), ("fall", "max", "min")):
        for parent, child in pairs:
            wanted = [(select, pin, parent.var, f"u_sel_{parent.var}/{pin}") for pin in ("S", "SN")]
            wanted += [(rail, pin, child.var, f"u_{child.name}/{driver}") for pin, driver in reader_pins(parent, child)]
            for delay, pin, var, driver in wanted:
                query = Query(kind, delay, f"u_{parent.name}/{pin}", through(kind, var, levels), driver)
                found.setdefault(query.key, query)
    return list(found.values())


def script(corner, liberty, netlist, sdc, spef, report, found, levels):
    gates = " ".join(f"u_gate_{var}" for var in levels)
    selects = " ".join(f"u_sel_{var}" for var in levels)
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {DESIGN}",
             f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}", "",
             "# The inputs settle in the pre-discharge, while the select pairs are held low, so the select",
             "# buffers' data arcs are off. Each gate's arc that cannot move its output on the edge timed is",
             "# off as well, because its slew would otherwise merge into the gate's output slew.",
             f"set gates [get_cells {{{gates}}}]",
             f"set selects [get_cells {{{selects}}}]",
             "set_disable_timing -from D -to S $selects",
             "set_disable_timing -from DN -to SN $selects",
             "",
             f"sta::redirect_file_begin {{{report}}}", f'sta::report_line "corner {corner}"',
             "report_units", "report_parasitic_annotation"]
    for kind, off in (("rise", "S"), ("fall", "A1")):
        lines += ["", f"# {kind.upper()}S", f"set_disable_timing -from {off} -to X $gates"]
        for query in (query for query in found if query.kind == kind):
            throughs = " ".join(f"-through [get_pins {pin}]" for pin in query.through)
            lines += [f'sta::report_line "query {query.key}"',
                      f"report_checks -unconstrained -path_delay {query.delay} -{kind}_from [get_ports CLK] "
                      f"{throughs} -{kind}_through [get_pins {query.pin}] -group_path_count 1 "
                      f"-endpoint_path_count 1 -format full -fields {{input_pins}} -digits 4"]
        lines.append(f"unset_disable_timing -from {off} -to X $gates")
    lines += ["", f'sta::report_line "{END}"', "sta::redirect_file_end", ""]
    return "\n".join(lines)


# REPORT
NUMBER = r"(-?\d+\.\d+)"
ROW = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+([\^v])\s+(.+)")
PIN = re.compile(r"(\S+) \(([\w.]+)\)")
QUIET_ROW = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+(clock \S+ \((rise|fall) edge\)|clock network delay \(\w+\)"
                       r"|clock reconvergence pessimism|output external delay)")
TOTAL = re.compile(rf"\s*{NUMBER}\s+(data arrival time|data required time|slack \((MET|VIOLATED)\))")
UNIT = re.compile(r"\s+(time|capacitance|resistance|voltage|current|power|distance) (\d*\.?\d*)(\w+)")
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")


def sections(lines, path):
    """The preamble and each query's lines, by the marker lines that the script writes."""
    preamble, found, current = [], {}, None
    for number, line in enumerate(lines, 1):
        if line == END:
            if any(rest.strip() for rest in lines[number:]):
                raise MarginError(f"{path}:{number + 1}: text after the end of the report")
            return preamble, found
        if line.startswith("query "):
            current = line[len("query "):]
            if current in found:
                raise MarginError(f"{path}:{number}: query {current} appears twice")
            found[current] = []
        elif current is None:
            preamble.append((number, line))
        else:
            found[current].append((number, line))
    raise MarginError(f"{path}: the report ends early, with no '{END}' line")


def scale(preamble, corner, path):
    """ps per unit of time in the report, once the report is shown to be of the corner and to have
    parasitics on every driver's net."""
    unit, counts = None, {}
    if f"corner {corner}" not in [line for _, line in preamble]:
        raise MarginError(f"{path}: not a report of corner {corner}")
    for number, line in preamble:
        unit_match, annotation = UNIT.fullmatch(line), ANNOTATION.fullmatch(line)
        if unit_match and unit_match.group(1) == "time":
            if unit_match.group(3) not in UNITS:
                raise MarginError(f"{path}:{number}: unknown time unit {unit_match.group(3)!r}")
            unit = float(unit_match.group(2) or 1) * UNITS[unit_match.group(3)]
        elif annotation:
            counts[annotation.group(2)] = int(annotation.group(1))
        elif not unit_match and line.strip() and not line.startswith("corner "):
            raise MarginError(f"{path}:{number}: cannot read {line.strip()!r}")
    if unit is None:
        raise MarginError(f"{path}: no time unit in the report")
    if sorted(counts) != ["partially unannotated", "unannotated"]:
        raise MarginError(f"{path}: no parasitic annotation summary in the report")
    if any(counts.values()):
        raise MarginError(f"{path}: {counts['unannotated']} drivers without parasitics and "
                          f"{counts['partially unannotated']} with part of them")
    return unit


def paths(lines, path):
    """Each path of a section as (path type, rows), a row being (time, edge, pin, cell)."""
    found, state = [], "none"
    for number, line in lines:
        text = line.strip()
        if state in ("none", "after") and text.startswith("Startpoint: "):
            found.append([None, []])
            state = "header"
        elif state == "none" and text in ("", "No paths found."):
            continue
        elif state == "header" and text.startswith(("Endpoint: ", "Path Group: ")):
            continue
        elif state == "header" and text.startswith("Path Type: "):
            found[-1][0] = text.split(": ", 1)[1]
        elif state == "header" and (not text or re.fullmatch(r"Delay\s+Time\s+Description", text)):
            continue
        elif state == "header" and re.fullmatch(r"-+", text):
            state = "arrival"
        elif state == "arrival" and ROW.fullmatch(line):
            time_text, edge, description = ROW.fullmatch(line).group(2, 3, 4)
            pin = PIN.fullmatch(description)
            if description != "input external delay":
                if not pin:
                    raise MarginError(f"{path}:{number}: cannot read {text!r}")
                found[-1][1].append((float(time_text), edge, pin.group(1), pin.group(2)))
        elif state == "arrival" and QUIET_ROW.fullmatch(line):
            continue
        elif state == "arrival" and TOTAL.fullmatch(line) and text.endswith("data arrival time"):
            state = "after"
        elif state == "after" and (not text or QUIET_ROW.fullmatch(line) or TOTAL.fullmatch(line)
                                   or re.fullmatch(r"-+", text) or text == "(Path is unconstrained)"):
            continue
        else:
            raise MarginError(f"{path}:{number}: cannot read {text!r}")
    if state not in ("none", "after"):
        raise MarginError(f"{path}: a path ends before its arrival time")
    return found


def arrival(query, found, levels, path):
    """The query's arrival after the CLK edge, in report units, from its one path, once the path
    is shown to start on that edge of CLK and to take exactly the gate pins intended."""
    if len(found) != 1:
        raise MarginError(f"{path}: query {query.key}: expected one path, found {len(found)}")
    kind, rows = found[0]
    edge = "^" if query.kind == "rise" else "v"
    if kind != query.delay:
        raise MarginError(f"{path}: query {query.key}: the path is of type {kind}")
    if not rows or rows[0][2:] != ("CLK", "in") or rows[0][1] != edge:
        raise MarginError(f"{path}: query {query.key}: the path does not start on the {query.kind} of CLK")
    ends = [index for index, row in enumerate(rows) if row[2] == query.pin]
    if len(ends) != 1 or rows[ends[0]][1] != edge:
        raise MarginError(f"{path}: query {query.key}: the path does not take a {query.kind} at {query.pin}")
    if rows[ends[0] - 1][2] != query.driver:
        raise MarginError(f"{path}: query {query.key}: the path reaches {query.pin} from "
                          f"{rows[ends[0] - 1][2]}, not {query.driver}")
    gates = [(row[2], row[1]) for row in rows[:ends[0]] if row[2] in gate_pins(levels)]
    if gates != [(pin, edge) for pin in query.through]:
        taken = ", ".join(f"{pin} {mark}" for pin, mark in gates) or "none"
        raise MarginError(f"{path}: query {query.key}: the path takes the gate pins {taken}, "
                          f"not {', '.join(query.through)}")
    return rows[ends[0]][0] - rows[0][0]


def read_report(path, corner, found, levels):
    """Every query's arrival in ps."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    preamble, blocks = sections(lines, path)
    unit = scale(preamble, corner, path)
    extra = set(blocks) - {query.key for query in found}
    if extra:
        raise MarginError(f"{path}: unexpected query {sorted(extra)[0]}")
    arrivals = {}
    for query in found:
        if query.key not in blocks:
            raise MarginError(f"{path}: no section for query {query.key}")
        arrivals[query.key] = round(arrival(query, paths(blocks[query.key], path), levels, path) * unit, 3)
    return arrivals


# MARGINS
def margins(corner, pairs, arrivals):
    """The rise and fall margin of every edge, the parent's select against the child's rails, both
    at the parent's pins. A rail read on several pins counts at the latest rise and the earliest fall,
    whichever leaves the least margin."""
    rows = []
    for parent, child in pairs:
        pins = [pin for pin, _ in reader_pins(parent, child)]
        selects = [arrivals[f"rise min u_{parent.name}/{pin}"] for pin in ("S", "SN")]
        rails = {pin: arrivals[f"rise max u_{parent.name}/{pin}"] for pin in pins}
        reader = max(rails, key=rails.get)
        rows.append(Margin(corner, "rise", parent, child, min(selects), rails[reader], f"u_{parent.name}/{reader}"))
        selects = [arrivals[f"fall max u_{parent.name}/{pin}"] for pin in ("S", "SN")]
        rails = {pin: arrivals[f"fall min u_{parent.name}/{pin}"] for pin in pins}
        reader = min(rails, key=rails.get)
        rows.append(Margin(corner, "fall", parent, child, max(selects), rails[reader], f"u_{parent.name}/{reader}"))
    return rows


def least(rows):
    found = {}
    for row in rows:
        key = (row.corner, row.kind)
        if key not in found or row.margin < found[key].margin:
            found[key] = row
    return found


def judge(corner, report, pairs, levels):
    return margins(corner, pairs, read_report(report, corner, queries(pairs, levels), levels))


def printout(rows):
    """Print every margin and the least of each corner and kind; 1 when any is negative."""
    print(f"{'corner':<7}{'edge':<6}{'parent':<11}{'child':<11}{'rail at':<12}{'select ps':>10}{'rail ps':>10}"
          f"{'margin ps':>11}")
    for row in rows:
        print(f"{row.corner:<7}{row.kind:<6}{f'u_{row.parent.name} ({row.parent.var})':<11}"
              f"{f'u_{row.child.name} ({row.child.var})':<11}{row.reader:<12}{row.select:>10.1f}{row.rail:>10.1f}"
              f"{row.margin:>11.1f}")
    print()
    for (corner, kind), row in least(rows).items():
        print(f"least {kind} margin at {corner}: {row.margin:.1f} ps, u_{row.parent.name} over u_{row.child.name}")
    negative = [row for row in rows if row.margin < 0]
    for row in negative:
        print(f"axrail.block.margins: {row.corner} {row.kind}: u_{row.parent.name} over u_{row.child.name} "
              f"is {row.margin:.1f} ps", file=sys.stderr)
    return 1 if negative else 0


# STA RUN
def run_sta(corner, files, pairs, levels, run, sta="sta", timeout=TIMEOUT):
    """One corner in its own run folder: the script, the report and sta's log, and the margins."""
    if shutil.which(sta) is None:
        raise MarginError(f"{sta}: not found, and the margins need OpenSTA")
    for name, path in files.items():
        if not Path(path).is_file():
            raise MarginError(f"{path}: no such file ({name})")
    files = {name: Path(path).resolve() for name, path in files.items()}
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    report, log = run / "margins.rpt", run / "sta.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    found = queries(pairs, levels)
    (run / "margins.tcl").write_text(script(corner, files["liberty"], files["netlist"], files["sdc"],
                                            files["spef"], report.resolve(), found, levels))

    start = time.monotonic()
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "margins.tcl"], cwd=run,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MarginError(f"{corner}: sta did not finish in {timeout} s") from None
    seconds = time.monotonic() - start
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "Error" in line]
        reason = errors[-1].strip() if errors else (f"killed by signal {-done.returncode}" if done.returncode < 0
                                                   else f"exit {done.returncode}")
        raise MarginError(f"{corner}: sta failed ({reason}), log in {log}")
    return judge(corner, report, pairs, levels), seconds


def structure(function_path=PROOF):
    function = pla.read(function_path)
    order = tiler.least_order(function)
    built, _ = tiler.port_rails(*tiler.cells(function, order))
    return tiler.edges(built), tiler.levels(order, built)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.block.margins")
    parser.add_argument("--netlist", type=Path, default=RESULTS / "6_final.v", help="the routed netlist")
    parser.add_argument("--spef", type=Path, default=RESULTS / "6_final.spef", help="the routed parasitics")
    parser.add_argument("--sdc", type=Path, default=RESULTS / "6_final.sdc", help="the block's constraints")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="tt or ss, again for both (default)")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="the folder of axrail_{corner}.lib")
    parser.add_argument("--function", type=Path, default=PROOF, help="the PLA file that the block tiles")
    parser.add_argument("--runs", type=Path, default=RUNS, help="a run folder for each corner goes here")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="s for each corner's sta run")
    args = parser.parse_args(argv)

    print(f"netlist: {args.netlist}")
    print(f"constraints: {args.sdc} (the block's own SDC)")
    print(f"parasitics: {args.spef} (one SPEF for both corners)")
    print("Arrivals are in ps after the edge of CLK, at the parent's pins. The rise margin is select")
    print("less rail, the fall margin rail less select.\n")
    rows = []
    try:
        pairs, levels = structure(args.function)
        for corner in args.corner or CORNERS:
            files = {"netlist": args.netlist, "spef": args.spef, "sdc": args.sdc,
                     "liberty": args.liberty / f"axrail_{corner}.lib"}
            found, seconds = run_sta(corner, files, pairs, levels, args.runs / corner, args.sta,
                                     args.timeout)
            print(f"{corner}: sta took {seconds:.1f} s in {args.runs / corner}")
            rows += found
    except (MarginError, pla.PlaError, tiler.TilerError) as error:
        print(f"axrail.block.margins: {error}", file=sys.stderr)
        return 1
    print()
    return printout(rows)


if __name__ == "__main__":
    sys.exit(main())
