import argparse
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

# Cells that tapcell, filler placement and tie mapping add; the netlist may hold ties of its own
INSERTED = ("axrail_tap", "axrail_fill_1", "axrail_fill_2", "axrail_tie")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1", "assign",
                "parameter", "localparam", "genvar"}
INSTANCE = re.compile(r"([A-Za-z_]\w*)\s*(?:#\s*\(.*\)\s*)?(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)", re.S)

# Run by openroad -python, which alone can open an OpenDB database
READER = """
import sys
import odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
chip = db.getChip()
if chip is None or chip.getBlock() is None:
    sys.exit("no block in the database")
for inst in chip.getBlock().getInsts():
    print("INST", inst.getMaster().getName())
print("END")
"""


class CountError(Exception):
    pass


def statements(body):
    depth, start = 0, 0
    for index, char in enumerate(body):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise CountError("unbalanced parentheses")
        elif char == ";" and depth == 0:
            yield body[start:index].strip()
            start = index + 1
    if depth or body[start:].strip():
        raise CountError("the module ends inside a statement")


def netlist_counts(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CountError(f"{path}: {error.strerror}") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)|`\w+[^\n]*", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*(\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S)
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", " ", text, flags=re.S).strip()
    if len(modules) != 1 or rest:
        raise CountError(f"{path}: expected exactly one module and nothing else")

    try:
        body = list(statements(modules[0][2]))
    except CountError as error:
        raise CountError(f"{path}: {error}") from None
    counts = Counter()
    for statement in body:
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise CountError(f"{path}: not a declaration or an instance: {statement[:60]!r}")
        counts[match.group(1)] += 1
    if not counts:
        raise CountError(f"{path}: the module has no instance")
    return counts


def database_counts(path, openroad="openroad"):
    if not Path(path).is_file():
        raise CountError(f"{path}: no such file")
    if shutil.which(openroad) is None:
        raise CountError(f"{openroad}: not found, and only OpenROAD can read the database")
    run = subprocess.run([openroad, "-no_splash", "-python", "-c", READER, str(path)],
                         capture_output=True, text=True)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "END" not in lines:
        reason = [line for line in run.stderr.splitlines() if "what()" in line or "Error" in line]
        raise CountError(f"{path}: OpenROAD could not read it ({(reason or ['exit ' + str(run.returncode)])[-1].strip()})")
    return Counter(line.split()[1] for line in lines if line.startswith("INST "))


def compare(netlist, database, inserted=INSERTED):
    rows, added, problems = [], {}, []
    for cell in sorted(set(netlist) | set(database)):
        expected, found = netlist[cell], database[cell]
        if cell in inserted:
            added[cell] = found - expected
            if found < expected:
                problems.append(f"{cell}: {expected} in the netlist, only {found} in the database")
            continue
        rows.append((cell, expected, found))
        if not found:
            problems.append(f"{cell}: {expected} in the netlist, none in the database")
        elif not expected:
            problems.append(f"{cell}: {found} in the database, none in the netlist")
        elif found != expected:
            problems.append(f"{cell}: {expected} in the netlist, {found} in the database")
    return rows, added, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.block.block_counts")
    parser.add_argument("netlist", type=Path, help="the block's structural Verilog")
    parser.add_argument("database", type=Path, help="the routed OpenDB database")
    parser.add_argument("--inserted", nargs="*", default=list(INSERTED), help="cells the flow adds")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    try:
        netlist = netlist_counts(args.netlist)
        database = database_counts(args.database, args.openroad)
    except CountError as error:
        print(f"axrail.block.block_counts: {error}", file=sys.stderr)
        return 1
    rows, added, problems = compare(netlist, database, set(args.inserted))

    print(f"{'cell':<20} {'netlist':>8} {'database':>9}")
    for cell, expected, found in rows:
        print(f"{cell:<20} {expected:>8} {found:>9}")
    print(f"\n{'inserted by the flow':<20} {'count':>8}")
    for cell, count in added.items():
        print(f"{cell:<20} {count:>8}")
    print(f"{'all instances':<20} {sum(database.values()):>8}")
    for problem in problems:
        print(f"axrail.block.block_counts: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
