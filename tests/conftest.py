import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from axrail import KIT
from axrail.layout import geometry, netlist, rules
from axrail.models import characterise

KIT_DECKS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / rules.DECK_FOLDER
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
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


@pytest.fixture
def stand_in_runs(tmp_path, monkeypatch):
    """Characterises a cell with run_sides replaced and its pin charge and leakage stood in; the runs'
    folders lie under tmp_path / runs."""
    def characterise_with(name, sides, corner, grid):
        monkeypatch.setattr(characterise, "run_sides", sides)
        monkeypatch.setattr(characterise, "_capacitance", lambda circuit, corner, extracted, cases, *args:
                            {pin: {"rise": 1.0, "fall": 1.0} for pin, _ in cases})
        monkeypatch.setattr(characterise, "_leakage",
                            lambda circuit, corner, extracted, states, folder: [1.0] * len(states))
        extracted = tmp_path / f"{name}.spice"
        extracted.write_text("* stand-in\n")
        circuit = netlist.read_cell(ROOT / "cells", name)
        with ThreadPoolExecutor(max_workers=2) as pool:
            return characterise.characterise(circuit, corner, extracted, tmp_path / "runs", pool, grid)
    return characterise_with
