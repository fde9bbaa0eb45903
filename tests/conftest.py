import os
import shutil
from pathlib import Path

import pytest

from axrail import KIT, geometry, rules

KIT_DECKS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / rules.DECK_FOLDER
BUILD = Path(__file__).resolve().parent.parent / "build"
SUFFIX = {"layout": "py", "cdl": "cdl", "lef": "lef"}


class Built:
    """What the stages before the tests built; a missing piece fails the test that asks for it, never skips it."""

    def __init__(self, root):
        self.root = Path(root)
        self.texts = {}

    def path(self, relative):
        path = self.root / relative
        if not path.exists():
            pytest.fail(f"{path} is missing; the stage that builds it runs before the tests")
        return path

    def view(self, kind, name):
        return self.path(f"generated/views/{kind}/{name}.{SUFFIX[kind]}")

    def gds(self, name):
        return self.path(f"gds/{name}.gds")

    def extracted(self, name):
        return self.path(f"extracted/{name}.spice")

    def cell(self, name):
        """The cell as the views stage drew it, a fresh copy each call."""
        path = self.path(f"generated/drawn/{name}.json")
        if path not in self.texts:
            self.texts[path] = path.read_text()
        try:
            return geometry.load(self.texts[path])
        except ValueError as error:
            pytest.fail(f"{path}: {error}")


@pytest.fixture(scope="session")
def built():
    return Built(BUILD)


@pytest.fixture
def kit_copy(tmp_path):
    """A PDK_ROOT holding a copy of the kit's rule decks, for damaging."""
    if not KIT_DECKS.is_dir():
        pytest.fail(f"{KIT_DECKS}: the kit's rule decks are missing")
    target = tmp_path / "pdk" / KIT / rules.DECK_FOLDER
    shutil.copytree(KIT_DECKS, target, ignore=shutil.ignore_patterns("*.png", "*.md"))
    return tmp_path / "pdk"
