import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" \
    / "sg13g2_stdcell.lef"
GOAL = re.compile(r'^value = "(axrail_\w+)\.area_um2 / ([\d.]+)"\s+# (.*)$', re.M)


def kit_area(lef_text, name):
    block = re.search(r"^MACRO " + re.escape(name) + r"\n(.*?)^END " + re.escape(name) + r"$", lef_text, re.M | re.S)
    match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", block.group(1), re.M) if block else None
    if not match:
        raise ValueError(f"{name}: no SIZE in the kit's LEF")
    return float(match.group(1)) * float(match.group(2))


def goals(text):
    found = [(ours, float(constant), re.findall(r"sg13g2_\w+", comment)) for ours, constant, comment in GOAL.findall(text)]
    if not found:
        raise ValueError("no area goal")
    for ours, _, kit in found:
        if not kit:
            raise ValueError(f"{ours}: its goal names no kit cell")
    return found


def mismatches(text, lef_text):
    return [(ours, constant, round(sum(kit_area(lef_text, name) for name in kit), 4))
            for ours, constant, kit in goals(text)
            if abs(constant - sum(kit_area(lef_text, name) for name in kit)) > 1e-4]


@pytest.fixture(scope="module")
def lef_text():
    if not KIT_LEF.is_file():
        pytest.fail(f"{KIT_LEF}: the kit's LEF is missing")
    return KIT_LEF.read_text()


def test_every_constant_is_the_kit_size(lef_text):
    text = (ROOT / "signoff" / "axrail.toml").read_text()
    assert len(goals(text)) == 11
    assert mismatches(text, lef_text) == []


def test_a_constant_just_off_fails(lef_text):
    text = 'value = "axrail_inv_1.area_um2 / 5.4434"   # sg13g2_inv_1, 1.44 x 3.78\n'
    assert mismatches(text, lef_text) == [("axrail_inv_1", 5.4434, 5.4432)]


def test_two_kit_cells_add_up(lef_text):
    text = 'value = "axrail_tie.area_um2 / 14.5152"   # sg13g2_tiehi and sg13g2_tielo\n'
    assert mismatches(text, lef_text) == []


@pytest.mark.parametrize("text", ['value = "axrail_inv_1.area_um2 / 5.4432"   # sg13g2_nokit_1\n',
                                  'value = "axrail_inv_1.area_um2 / 5.4432"   # no cell named\n',
                                  "no goal here\n"])
def test_a_garbled_goal_fails(lef_text, text):
    with pytest.raises(ValueError):
        mismatches(text, lef_text)
