import os
import shutil
from pathlib import Path

import pytest

from axrail import KIT, rules

KIT_DECKS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / rules.DECK_FOLDER


@pytest.fixture
def kit_copy(tmp_path):
    """A PDK_ROOT holding a copy of the kit's rule decks, for damaging."""
    if not KIT_DECKS.is_dir():
        pytest.fail(f"{KIT_DECKS}: the kit's rule decks are missing")
    target = tmp_path / "pdk" / KIT / rules.DECK_FOLDER
    shutil.copytree(KIT_DECKS, target, ignore=shutil.ignore_patterns("*.png", "*.md"))
    return tmp_path / "pdk"
