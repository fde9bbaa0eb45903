import subprocess

import pytest

from axrail.studies import sweep


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=axrail", "-c", "user.email=axrail@localhost", *args], cwd=root,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cell.sp").write_text("* cell\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "cell")
    return tmp_path


def test_names_the_commit(repository):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repository, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert sweep.source_commit(repository) == f"commit {head}"


def test_marks_a_changed_cell(repository):
    (repository / "cells" / "cell.sp").write_text("* cell, resized\n")
    assert sweep.source_commit(repository).endswith(", with axrail/ or cells/ changed from it")


def test_a_change_elsewhere_is_not_marked(repository):
    (repository / "notes.md").write_text("a note\n")
    assert "changed" not in sweep.source_commit(repository)


def test_no_repository_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no commit"):
        sweep.source_commit(tmp_path)
