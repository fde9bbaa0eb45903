from pathlib import Path

import pytest

from axrail import budgets

CASES = Path(__file__).resolve().parent / "cases" / "budgets"
TABLE = CASES / "budgets.md"


def rows(log):
    return budgets.compare(budgets.read_times((CASES / log).read_text()), budgets.read_budgets(TABLE.read_text()))


def test_every_stage_just_under_its_budget():
    found = rows("under.txt")
    assert [stage for stage, _, _, _ in found] == ["views", "characterisation tt", "test", "whole run"]
    assert not any(over for _, _, _, over in found)


def test_one_stage_just_over_is_marked():
    found = {stage: (time, budget, over) for stage, time, budget, over in rows("over.txt")}
    assert found["characterisation tt"] == (401, 400, True)
    assert [stage for stage, (_, _, over) in found.items() if over] == ["characterisation tt"]


def test_a_time_equal_to_its_budget_is_not_over():
    found = budgets.compare({"views": 120}, {"views": 120})
    assert found == [("views", 120, 120, False)]


def test_a_missing_stage_fails():
    with pytest.raises(budgets.BudgetError, match="no time for characterisation tt"):
        rows("missing.txt")


def test_a_garbled_time_fails():
    with pytest.raises(budgets.BudgetError, match="line 2: '3x9' is not a whole number"):
        rows("garbled.txt")


def test_a_stage_without_a_budget_fails():
    with pytest.raises(budgets.BudgetError, match="no budget for tiler"):
        budgets.compare({"views": 1, "tiler": 2}, {"views": 5})


def test_a_stage_that_ends_twice_fails():
    with pytest.raises(budgets.BudgetError, match="views ends twice"):
        budgets.read_times("=== views: 1 s\n=== views: 2 s\n")


def test_an_unreadable_line_fails():
    with pytest.raises(budgets.BudgetError, match="cannot read"):
        budgets.read_times("=== views: 1 s\nviews took 2 s\n")


def test_a_garbled_budget_fails():
    text = TABLE.read_text().replace("| 400 |", "| four hundred |")
    with pytest.raises(budgets.BudgetError, match="stage characterisation tt: 'four hundred'"):
        budgets.read_budgets(text)


def test_a_note_without_the_table_fails():
    with pytest.raises(budgets.BudgetError, match="no table headed"):
        budgets.read_budgets("# Budgets\n\n| stage | time |\n|---|---|\n| views | 3 |\n")


def test_the_report_and_a_missing_log(tmp_path, capsys):
    assert budgets.main([str(CASES / "over.txt"), str(TABLE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "| characterisation tt | 401 | 400 | over |" in out
    assert "| views | 119 | 120 |  |" in out
    assert budgets.main([str(tmp_path / "nokit.log"), str(TABLE)]) == 1
    assert "nokit.log" in capsys.readouterr().err


def test_only_the_budget_table_is_read():
    text = TABLE.read_text() + "\nMeasured:\n\n| stage | seconds |\n|---|---|\n| views | many |\n"
    assert budgets.read_budgets(text) == {"views": 120, "characterisation tt": 400, "test": 900, "whole run": 2700}
