import argparse
import importlib.util
import itertools
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from axrail import ROOT
from axrail.layout import devices, netlist, rules, slice as slice_template, views
from axrail.models import characterise, dynamic
from axrail.models.characterise import CharacteriseError

CELLS = ("axrail_sdmlp_1", "axrail_sdmlps_1")
PASS = (0.30, 0.40, 0.50)                               # um, the NMOS on S and SN
STACK = (0.30, 0.40, 0.50)                              # um, every pre-discharge PMOS
INVERTER = ((0.50, 0.30), (0.67, 0.40), (0.84, 0.50))   # um, the output inverter's PMOS and NMOS
SELECTS = ("S", "SN")
OUTPUTS = ("Out", "Outbar")
LOAD = 5                    # fF on Out and Outbar, the energy bench's
SELECT_AT = 1.0             # ns, the select's 50 % point in the delay bench
SELECT_OFF = 3.0            # ns, its fall
TIMEOUT = 900               # s for the GDS or the extraction of one candidate
WIDTH = re.compile(r"(\bw=)([0-9.]+)(u\b)", re.IGNORECASE)


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    pass_width: float
    stack_width: float
    inverter: tuple         # PMOS and NMOS width

    @property
    def name(self):
        return (f"pass{self.pass_width:.2f}_stack{self.stack_width:.2f}_"
                f"inv{self.inverter[0]:.2f}-{self.inverter[1]:.2f}")


@dataclass
class Figures:
    cell: str
    sizes: Sizes
    width_um: float
    energy_fj: float        # mean over the Table I cases at tt
    spread_pct: float
    rise_ps: float          # select rise to output rise at ss, the slower select
    fall_ps: float          # select fall to output fall at ss, the slower select
    hold_ns: float | None   # x held until the output leaves low at ss; None past the bench's span


# DEVICE GROUPS
def group(device):
    """pass, stack, inverter_p or inverter_n; the rest of an SDMLp cell has no device."""
    if device.gate in SELECTS:
        return "pass" if device.kind == "nmos" else "stack"
    if {device.drain, device.source} & set(OUTPUTS):
        return f"inverter_{device.kind[0]}"
    raise SweepError(f"{device.name}: neither a pass, a pre-discharge nor an output inverter device")


def present(circuit):
    """The cell's sizes now, each group of one width."""
    widths = {}
    for device in circuit.devices:
        widths.setdefault(group(device), set()).add(round(device.width, 3))
    uneven = [name for name, found in widths.items() if len(found) != 1]
    missing = [name for name in ("pass", "stack", "inverter_p", "inverter_n") if name not in widths]
    if uneven or missing:
        raise SweepError(f"{circuit.name}: groups {', '.join(uneven + missing)} have no single width")
    one = {name: found.pop() for name, found in widths.items()}
    return Sizes(one["pass"], one["stack"], (one["inverter_p"], one["inverter_n"]))


def grid():
    return [Sizes(pass_width, stack_width, inverter)
            for pass_width, stack_width, inverter in itertools.product(PASS, STACK, INVERTER)]


def rewrite(text, circuit, sizes):
    """The cell's SPICE with each device's width set from its group."""
    chosen = {"pass": sizes.pass_width, "stack": sizes.stack_width,
              "inverter_p": sizes.inverter[0], "inverter_n": sizes.inverter[1]}
    by_name = {device.name.lower(): chosen[group(device)] for device in circuit.devices}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in by_name:
            line, count = WIDTH.subn(lambda match: f"{match.group(1)}{by_name[words[0].lower()]:.2f}{match.group(3)}",
                                     line)
            if count != 1:
                raise SweepError(f"{circuit.name}: {words[0]} has {count} widths")
        lines.append(line)
    return f"* Sweep candidate {sizes.name}\n" + "\n".join(lines) + "\n"


# BENCHES
def energy_module():
    spec = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches" / "energy.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def energy_deck(corner, extracted, cell):
    """The energy bench's SDMLp half on one cell: every Table I case, a cycle each after one that
    repeats the last, energy from the cell's VDD and every driver."""
    bench = energy_module()
    sequence = list(bench.cases())
    cycles = [sequence[-1]] + sequence
    events = {node: [] for node in ("ip1", "ip2", "ip1n", "ip2n", "s", "sn")}
    for index, (_, values, _, dual, _) in enumerate(cycles):
        start = index * bench.PERIOD
        rails = bench.sdmlp_levels(dual, values)
        for node in ("ip1", "ip2", "ip1n", "ip2n"):
            if rails[node]:
                events[node] += [(start + bench.DATA_AT, "{vdd}"), (start + bench.DATA_OFF, 0)]
        for node in ("s", "sn"):
            if rails[node]:
                events[node] += [(start + bench.SELECT_AT, "{vdd}"), (start + bench.SELECT_OFF, 0)]
    lines = characterise.deck_header(corner, extracted, cell)
    lines += [bench.pwl(node, items) for node, items in events.items()]
    lines += [f"Xdut {' '.join(port.lower() for port in dynamic.PORTS)} {cell}",
              f"Cout out 0 {LOAD}f", f"Coutbar outbar 0 {LOAD}f"]
    positive = lambda text: f"((({text}) + abs({text})) / 2)"
    stop = len(cycles) * bench.PERIOD
    lines += [".control", "set noaskquit", "set num_threads=1", f"tran 2p {stop:.1f}n",
              "let vdd_value = v(vdd)[0]",
              "let power = v(vdd) * (-i(Vdd)) + vdd_value * ("
              + " + ".join(positive(f"-i(V{node})") for node in events) + ")",
              f"let cycle = vector({len(sequence)})"]
    for index in range(len(sequence)):
        start = (index + 1) * bench.PERIOD
        lines += [f"meas tran e{index} integ power from={start:.3f}n to={start + bench.PERIOD:.3f}n",
                  f"let cycle[{index}] = e{index} * 1e15"]
    lines += ["let mean = mean(cycle)", "let spread = (vecmax(cycle) - vecmin(cycle)) / mean * 100",
              'echo "energy $&mean $&spread"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(corner, extracted, cell, select, slew):
    """Both data inputs low, so Out rises when the select evaluates and falls in the pre-discharge."""
    full = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)
    half = corner.vdd / 2
    lines = characterise.deck_header(corner, extracted, cell)
    rise, fall = SELECT_AT - full / 2, SELECT_OFF - full / 2
    wave = (f"PWL(0 0 {rise:.6f}n 0 {rise + full:.6f}n {corner.vdd} {fall:.6f}n {corner.vdd} "
            f"{fall + full:.6f}n 0)")
    quiet = "sn" if select == "S" else "s"
    lines += ["Vip1 ip1 0 0", "Vip2 ip2 0 0", "Vip1n ip1n 0 {vdd}", "Vip2n ip2n 0 {vdd}",
              f"V{select.lower()} {select.lower()} 0 {wave}", f"V{quiet} {quiet} 0 0",
              f"Cout out 0 {LOAD}f", f"Coutbar outbar 0 {LOAD}f",
              f"Xdut {' '.join(port.lower() for port in dynamic.PORTS)} {cell}",
              ".control", "set noaskquit", "set num_threads=1", f"tran 1p {SELECT_OFF + 2:.1f}n",
              f"meas tran rise trig v({select.lower()}) val={half} rise=1 targ v(out) val={half} rise=1",
              f"meas tran fall trig v({select.lower()}) val={half} fall=1 targ v(out) val={half} fall=1",
              'echo "delay $&rise $&fall"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pair(output, label, where):
    lines = [line for line in output.splitlines() if line.split()[:1] == [label]]
    if len(lines) != 1:
        raise CharacteriseError(f"{where}: {len(lines)} {label} lines, expected one")
    # A failed meas leaves its variable unset, and echo then prints the line with that figure missing
    fields = lines[0].split()
    if len(fields) != 3:
        raise CharacteriseError(f"{where}: cannot read {lines[0]!r} (a measurement failed)")
    return tuple(characterise.number(field, where) for field in fields[1:])


# ONE CANDIDATE
def run(command, where):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SweepError(f"{where}: {command[0]} ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        raise SweepError(f"{where}: {' '.join(map(str, command[:3]))} exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-300:]}")


def candidate(cell, sizes, folder):
    """Draw, extract and measure one candidate in its own folder."""
    folder = Path(folder)
    circuit = netlist.read_cell(ROOT / "cells", cell)
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / f"{cell}.sp").write_text(rewrite((ROOT / "cells" / f"{cell}.sp").read_text(), circuit, sizes))
    files = views.cell_views(cell, slice_template.build(), cells)
    views.write(folder, files)
    width = float(re.search(r"SIZE ([0-9.]+) BY", files[f"views/lef/{cell}.lef"]).group(1))
    run([sys.executable, "-m", "axrail.layout.gds", str(folder / "gds"), str(folder / "views" / "layout" / f"{cell}.py")],
        folder)
    run(["signoff", "extract", str(ROOT / "signoff" / "axrail.toml"), cell, "-D", f"gds={folder / 'gds'}",
         "-D", f"cdl={folder / 'views' / 'cdl'}", "--to", str(folder / "extracted"),
         "--out", str(folder / "extracted" / "log")], folder)
    extracted = folder / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        raise SweepError(f"{folder}: signoff extract wrote no {extracted.name}")

    corners = {corner.name: corner for corner in characterise.corners()}
    typical, slow = corners["tt"], corners["ss"]
    energy, spread = read_pair(characterise.run_deck(folder / "energy", energy_deck(typical, extracted, cell)),
                               "energy", folder / "energy")
    slews, _ = characterise.kit_grid()
    delays = [read_pair(characterise.run_deck(folder / f"delay_{select}",
                                              delay_deck(slow, extracted, cell, select, slews[3])),
                        "delay", folder / f"delay_{select}") for select in SELECTS]
    hold, _, _ = dynamic.hold_time(slow, extracted, LOAD / 1000, folder / "hold", cell=cell)
    return Figures(cell, sizes, width, energy, spread, max(rise for rise, _ in delays) * 1e12,
                   max(fall for _, fall in delays) * 1e12, hold)


def guarded(cell, sizes, folder):
    try:
        return candidate(cell, sizes, folder), None
    except (SweepError, CharacteriseError, netlist.NetlistError, devices.SynthesisError, rules.RuleError,
            ValueError, OSError) as error:
        return None, f"{cell} {sizes.name}: {error}"


# CHOICE
def admitted(figures, reference):
    """No slower to evaluate or to pre-discharge at ss, and x held no shorter, than the present sizes."""
    if figures.rise_ps > reference.rise_ps or figures.fall_ps > reference.fall_ps:
        return False
    if reference.hold_ns is None:
        return figures.hold_ns is None
    return figures.hold_ns is None or figures.hold_ns >= reference.hold_ns


def least(results, reference):
    """The admitted candidate of least energy, ties to the first name."""
    chosen = [figures for figures in results if admitted(figures, reference)]
    if not chosen:
        raise SweepError(f"{reference.cell}: no candidate is admitted, not even the present sizes")
    return min(chosen, key=lambda figures: (figures.energy_fj, figures.sizes.name))


def slopes(results, chosen):
    """fJ per 0.1 um from the chosen point to its neighbour along each size, where the grid has one."""
    results = [figures for figures in results if figures.cell == chosen.cell]
    found = {}
    for name, axis in (("pass", PASS), ("stack", STACK)):
        value = getattr(chosen.sizes, f"{name}_width")
        index = axis.index(value)
        other = axis[index + 1] if index + 1 < len(axis) else axis[index - 1]
        sizes = Sizes(other if name == "pass" else chosen.sizes.pass_width,
                      other if name == "stack" else chosen.sizes.stack_width, chosen.sizes.inverter)
        neighbour = next(figures for figures in results if figures.sizes == sizes)
        found[name] = (neighbour.energy_fj - chosen.energy_fj) / (other - value) * 0.1
    index = INVERTER.index(chosen.sizes.inverter)
    other = INVERTER[index + 1] if index + 1 < len(INVERTER) else INVERTER[index - 1]
    neighbour = next(figures for figures in results
                     if figures.sizes == Sizes(chosen.sizes.pass_width, chosen.sizes.stack_width, other))
    found["inverter"] = (neighbour.energy_fj - chosen.energy_fj) / (other[1] - chosen.sizes.inverter[1]) * 0.1
    return found


def source_commit(root=ROOT):
    """The commit the sweep ran on, marked where the cells or the package differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "axrail", "cells"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"no commit to name the run by: {error}") from None
    if not head:
        raise SweepError("git named no commit")
    return f"commit {head}" + (", with axrail/ or cells/ changed from it" if changed else "")


def report(results, references, chosen, count, run_line):
    lines = [f"Generated by python -m axrail.studies.sweep; {run_line}.", ""]
    for cell in sorted(chosen):
        reference = references[cell]
        lines += [f"## {cell}", "",
                  "| pass (um) | stack (um) | inverter P/N (um) | width (um) | energy tt (fJ) | spread tt (%) "
                  "| rise ss (ps) | pre-discharge ss (ps) | x held at ss | admitted |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for figures in sorted((item for item in results if item.cell == cell), key=lambda item: item.sizes.name):
            marks = []
            if figures.sizes == reference.sizes:
                marks.append("present")
            if figures is chosen[cell]:
                marks.append("chosen")
            hold = "past the span" if figures.hold_ns is None else f"{figures.hold_ns:.1f} ns"
            lines.append(f"| {figures.sizes.pass_width:.2f} | {figures.sizes.stack_width:.2f} | "
                         f"{figures.sizes.inverter[0]:.2f}/{figures.sizes.inverter[1]:.2f} | {figures.width_um:.2f} | "
                         f"{figures.energy_fj:.2f} | {figures.spread_pct:.2f} | {figures.rise_ps:.1f} | "
                         f"{figures.fall_ps:.1f} | {hold} | "
                         f"{'yes' if admitted(figures, reference) else 'no'}{' (' + ', '.join(marks) + ')' if marks else ''} |")
        slope = slopes(results, chosen[cell])
        lines += ["", f"Chosen: {chosen[cell].sizes.name}, {chosen[cell].energy_fj:.2f} fJ against "
                      f"{reference.energy_fj:.2f} fJ at the present sizes. The energy's slope from the chosen "
                      f"point to its neighbour on the grid, in fJ for 0.1 um more width: pass {slope['pass']:+.2f}, "
                      f"stack {slope['stack']:+.2f}, inverter NMOS (with its PMOS) {slope['inverter']:+.2f}.", ""]
    lines.append(f"{count} candidates.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.studies.sweep")
    parser.add_argument("--count", type=int, required=True, help="candidates the grid must hold, every cell")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--report", type=Path, help="the table, as a short Markdown report")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        commit = source_commit()
        circuits = {cell: netlist.read_cell(ROOT / "cells", cell) for cell in args.cells}
        references = {cell: present(circuit) for cell, circuit in circuits.items()}
    except (netlist.NetlistError, SweepError) as error:
        print(f"axrail.studies.sweep: {error}", file=sys.stderr)
        return 1
    jobs = [(cell, sizes) for cell in args.cells for sizes in grid()]
    missing = [cell for cell in args.cells if references[cell] not in grid()]
    if missing:
        print(f"axrail.studies.sweep: the present sizes of {', '.join(missing)} are not on the grid", file=sys.stderr)
        return 1
    if len(jobs) != args.count:
        print(f"axrail.studies.sweep: the grid holds {len(jobs)} candidates, not {args.count}", file=sys.stderr)
        return 1

    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
        outcomes = list(pool.map(guarded, [cell for cell, _ in jobs], [sizes for _, sizes in jobs],
                                 [args.out / cell / sizes.name for cell, sizes in jobs]))
    failures = [error for _, error in outcomes if error]
    for error in failures:
        print(f"axrail.studies.sweep: {error}", file=sys.stderr)
    if failures:
        return 1
    results = [figures for figures, _ in outcomes]
    (args.out / "results.json").write_text(json.dumps([asdict(figures) for figures in results], indent=1) + "\n")

    try:
        reference = {cell: next(item for item in results if item.cell == cell and item.sizes == references[cell])
                     for cell in args.cells}
        chosen = {cell: least([item for item in results if item.cell == cell], reference[cell])
                  for cell in args.cells}
    except SweepError as error:
        print(f"axrail.studies.sweep: {error}", file=sys.stderr)
        return 1
    text = report(results, reference, chosen, len(jobs), f"{len(jobs)} candidates over {', '.join(args.cells)} on {commit}")
    print(text, end="")
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
