import argparse
import re
import sys
from pathlib import Path

STAGE_LINE = re.compile(r"^=== (?P<stage>[^:]+): (?P<seconds>\S+) s$")
HEADER = ("stage", "budget on 2 cores (s)")
WHOLE = "whole run"


class BudgetError(Exception):
    pass


def seconds(text, where):
    if not re.fullmatch(r"\d+", text):
        raise BudgetError(f"{where}: {text!r} is not a whole number of seconds")
    return int(text)


def read_times(text, where="stage log"):
    """Seconds by stage from the lines that .ci/run writes as each stage ends."""
    times = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = STAGE_LINE.match(line)
        if not match:
            raise BudgetError(f"{where}, line {number}: cannot read {line!r}")
        stage = match["stage"]
        if stage in times:
            raise BudgetError(f"{where}, line {number}: {stage} ends twice")
        times[stage] = seconds(match["seconds"], f"{where}, line {number}")
    if not times:
        raise BudgetError(f"{where}: no stage ended")
    return times


def read_budgets(text, where="budget table"):
    """Budget by stage, in the order of the table whose first two columns are HEADER."""
    budgets = None
    for line in text.splitlines():
        if not line.startswith("|"):
            if budgets is not None:
                break
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if budgets is None:
            if tuple(cells[:2]) == HEADER:
                budgets = {}
            continue
        if set(cells[0]) <= set("-: "):
            continue
        if len(cells) < 2:
            raise BudgetError(f"{where}: cannot read {line!r}")
        budgets[cells[0]] = seconds(cells[1], f"{where}, stage {cells[0]}")
    if budgets is None:
        raise BudgetError(f"{where}: no table headed {' | '.join(HEADER)}")
    if not budgets:
        raise BudgetError(f"{where}: the budget table has no stage")
    return budgets


def compare(times, budgets):
    """Rows of (stage, seconds, budget, over) in the budget table's order; a stage in one and not
    the other fails."""
    missing = [stage for stage in budgets if stage not in times]
    if missing:
        raise BudgetError(f"no time for {', '.join(missing)}")
    unbudgeted = [stage for stage in times if stage not in budgets]
    if unbudgeted:
        raise BudgetError(f"no budget for {', '.join(unbudgeted)}")
    return [(stage, times[stage], budget, times[stage] > budget) for stage, budget in budgets.items()]


def render(rows):
    lines = ["| stage | time (s) | budget (s) | |", "|---|---|---|---|"]
    for stage, time, budget, over in rows:
        lines.append(f"| {stage} | {time} | {budget} | {'over' if over else ''} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.budgets")
    parser.add_argument("log", type=Path, help="the stage times that .ci/run wrote")
    parser.add_argument("table", type=Path, help="the note that holds the budget table")
    args = parser.parse_args(argv)
    try:
        times = read_times(args.log.read_text(encoding="utf-8"), str(args.log))
        budgets = read_budgets(args.table.read_text(encoding="utf-8"), str(args.table))
        rows = compare(times, budgets)
    except (BudgetError, OSError) as error:
        print(f"axrail.budgets: {error}", file=sys.stderr)
        return 1
    print(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
