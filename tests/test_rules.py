import json

import pytest

from axrail import KIT
from axrail.layout import rules


def rule_json(pdk_root):
    return pdk_root / KIT / rules.DECK_FOLDER / rules.RULE_JSON


def edit_json(pdk_root, change):
    path = rule_json(pdk_root)
    data = json.loads(path.read_text())
    change(data["drc_rules"])
    path.write_text(json.dumps(data))


def test_every_used_rule_resolves():
    table = rules.load()
    for rule in rules.USED_RULES:
        assert isinstance(table[rule], float), rule
    assert table.grid == 0.005


def test_metal2_is_read_through_the_metaln_keys():
    assert rules.json_key("M2.a") == "Mn_a"
    assert rules.json_key("M1.a") == "M1_a"
    assert rules.json_key("pSD.c1") == "pSD_c1"
    table = rules.load()
    assert table["M2.a"] == 0.20
    assert table["M2.c1"] == 0.05       # no JSON key, read from the maximal deck


def test_garbled_json_stops(kit_copy):
    rule_json(kit_copy).write_text('{ "drc_rules": { "grid": 0.005, ')
    with pytest.raises(rules.RuleError, match=rules.RULE_JSON):
        rules.load(pdk_root=kit_copy)


def test_value_that_is_not_a_number_stops(kit_copy):
    edit_json(kit_copy, lambda table: table.update(Gat_b="wide"))
    with pytest.raises(rules.RuleError, match=r"Gat\.b"):
        rules.load(pdk_root=kit_copy)


def test_missing_key_stops_with_the_rule(kit_copy):
    edit_json(kit_copy, lambda table: table.pop("Cnt_f"))
    with pytest.raises(rules.RuleError, match=r"Cnt\.f"):
        rules.load(pdk_root=kit_copy)


def test_value_unlike_the_deck_literal_stops(kit_copy):
    edit_json(kit_copy, lambda table: table.update(NW_d=0.32))
    with pytest.raises(rules.RuleError, match=r"NW\.d.*0\.32.*0\.31"):
        rules.load(pdk_root=kit_copy)


def test_value_unlike_a_running_deck_comment_stops(kit_copy):
    # M1.a is stated only in the running deck's comment, not in the maximal deck
    edit_json(kit_copy, lambda table: table.update(M1_a=0.17))
    with pytest.raises(rules.RuleError, match=r"M1\.a"):
        rules.load(pdk_root=kit_copy)


def test_missing_maximal_deck_stops(kit_copy):
    (kit_copy / KIT / rules.DECK_FOLDER / rules.MAXIMAL_DECK).unlink()
    with pytest.raises(rules.RuleError, match=rules.MAXIMAL_DECK):
        rules.load(pdk_root=kit_copy)


def test_rule_with_no_key_and_no_literal_stops(kit_copy):
    with pytest.raises(rules.RuleError, match=r"Gat\.zz"):
        rules.load(pdk_root=kit_copy, rules=("Gat.zz",))


def test_unknown_kit_path_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load()


def test_unknown_kit_name_stops(tmp_path):
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load(pdk_root=tmp_path, kit="nokit")


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT"):
        rules.load()


def test_snapping_keeps_the_grid():
    table = rules.load()
    assert table.snap_up(0.4801) == 0.485
    assert table.snap_down(0.4849) == 0.48
    assert table.snap_up(0.48) == 0.48


def test_deck_only_rule_missing_from_the_maximal_deck_stops(kit_copy):
    path = kit_copy / KIT / rules.DECK_FOLDER / rules.MAXIMAL_DECK
    path.write_text(path.read_text().replace('"M2.c1"', '"M2.c9"'))
    with pytest.raises(rules.RuleError, match=r"M2\.c1"):
        rules.load(pdk_root=kit_copy)
