import json
import math
import os
import re
from pathlib import Path

from axrail import KIT

DECK_FOLDER = "libs.tech/klayout/tech/drc/rule_decks"
RULE_JSON = "sg13g2_tech_default.json"
MAXIMAL_DECK = "sg13g2_maximal.drc"

# Every rule the synthesiser reads. Values come from the JSON; each is checked
# against a literal that the kit's decks print or state.
USED_RULES = (
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "NW.a", "NW.c", "NW.d", "NW.e", "NW.f",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
    "LU.a", "LU.b",
)

# Rules with no JSON key, read from the text of the maximal deck
DECK_ONLY = ("M2.c1",)

MAXIMAL_OUTPUT = re.compile(r'output\("([A-Za-z0-9]+\.[a-z0-9_]+)",\s*"[^"]*=\s*([0-9.]+)"\)')
RULE_COMMENT = re.compile(r'^\s*#\s*Rule\s+([A-Za-z0-9]+\.[a-z0-9_]+)\s*:(.*)$')
STATED_VALUE = re.compile(r'\bis\s+([0-9]+(?:\.[0-9]+)?)')


class RuleError(Exception):
    pass


def json_key(rule):
    layer, _, suffix = rule.partition(".")
    if not suffix:
        raise RuleError(f"{rule}: not a rule name")

    # The JSON keeps Metal2 to Metal5 under the generic Metaln keys
    if re.fullmatch(r"M[2-5]", layer):
        layer = "Mn"
    return f"{layer}_{suffix}"


def deck_name(rule):
    layer, _, suffix = rule.partition(".")
    if re.fullmatch(r"M[2-5]", layer):
        return f"Mn.{suffix}"
    return rule


def kit_path(pdk_root=None, kit=KIT):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"{path}: no such kit")
    return path


def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RuleError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RuleError(f"{where}: {text!r} is not a number")
    return value


def read_literals(deck_folder):
    maximal_path = deck_folder / MAXIMAL_DECK
    if not maximal_path.is_file():
        raise RuleError(f"{maximal_path}: missing")

    maximal = {}
    for name, value in MAXIMAL_OUTPUT.findall(maximal_path.read_text(encoding="utf-8")):
        maximal[name] = parse_number(value, f"{maximal_path.name}: {name}")

    # The running decks print values from variables, but each rule's comment states it
    stated = {}
    for path in sorted(deck_folder.glob("*/*.drc")):
        for line in path.read_text(encoding="utf-8").splitlines():
            match = RULE_COMMENT.match(line)
            if not match:
                continue
            values = STATED_VALUE.findall(match.group(2))
            if values:
                stated.setdefault(match.group(1), parse_number(values[-1], f"{path.name}: {match.group(1)}"))
    return maximal, stated


class RuleTable:
    def __init__(self, values, grid, source):
        self.values = values
        self.grid = grid
        self.source = source

    def __getitem__(self, rule):
        try:
            return self.values[rule]
        except KeyError:
            raise RuleError(f"{rule}: not in the rule table") from None

    def snap_up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def snap_down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)


def load(pdk_root=None, kit=KIT, rules=USED_RULES):
    deck_folder = kit_path(pdk_root, kit) / DECK_FOLDER
    json_path = deck_folder / RULE_JSON
    if not json_path.is_file():
        raise RuleError(f"{json_path}: missing")

    try:
        table = json.loads(json_path.read_text(encoding="utf-8"))["drc_rules"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{json_path}: garbled ({error})") from None
    except (KeyError, TypeError):
        raise RuleError(f"{json_path}: no drc_rules table") from None
    if not isinstance(table, dict):
        raise RuleError(f"{json_path}: no drc_rules table")

    maximal, stated = read_literals(deck_folder)
    grid = parse_number(table.get("grid"), f"{json_path.name}: grid")

    values = {}
    for rule in rules:
        key = json_key(rule)
        literal = maximal.get(rule, stated.get(deck_name(rule)))
        if key in table:
            value = parse_number(table[key], f"{rule} ({key})")
            if literal is None:
                raise RuleError(f"{rule}: no literal in the kit's decks to check {key} against")
            if abs(value - literal) > 1e-9:
                raise RuleError(f"{rule}: {key} is {value} but the deck states {literal}")
        elif rule in DECK_ONLY and rule in maximal:
            value = maximal[rule]
        elif rule in DECK_ONLY:
            raise RuleError(f"{rule}: no value in {MAXIMAL_DECK}")
        else:
            raise RuleError(f"{rule}: no key {key} in {json_path.name}")
        values[rule] = value
    return RuleTable(values, grid, deck_folder)
