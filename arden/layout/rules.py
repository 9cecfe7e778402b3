import json
import os
import re
from functools import lru_cache
from pathlib import Path


class RuleError(Exception):
    pass


# KIT FILES
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def rule_table_path():
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def deck_folder():
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks"


def layer_map_path():
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


# RULE TABLE
def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table missing: {path}")
    try:
        data = json.loads(path.read_text())
        table = data["drc_rules"]
    except (ValueError, KeyError, TypeError) as err:
        raise RuleError(f"rule table garbled: {path}: {err}") from None
    if not isinstance(table, dict) or "grid" not in table:
        raise RuleError(f"rule table garbled: {path}: no drc_rules with a grid")
    values = {}
    for name, value in table.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[name] = float(value)
    return values


# DECK TEXTS
# A few rules (M2.c1 among them) are missing from the JSON table; the decks state them in their output texts
DECK_RULE = re.compile(r'output\("([A-Za-z0-9]+\.[A-Za-z0-9_]+)",\s*"[^"]*?=\s*([0-9.]+)"\)')


def read_deck_values(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise RuleError(f"DRC rule decks missing: {folder}")
    values = {}
    for path in sorted(folder.rglob("*.drc")):
        for name, value in DECK_RULE.findall(path.read_text(errors="replace")):
            values.setdefault(name.replace(".", "_"), float(value))
    return values


# LAYER MAP
def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer map missing: {path}")
    text = path.read_text()
    pairs = re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text)
    if not pairs:
        raise RuleError(f"layer map garbled: {path}: no named layers")
    return {name: (int(number), int(datatype)) for name, number, datatype in pairs}


class Rules:
    def __init__(self, table_path=None, map_path=None, deck_path=None):
        self.table_path = Path(table_path or rule_table_path())
        self.values = read_rules(self.table_path)
        self.layers = read_layers(map_path or layer_map_path())
        self.deck_path = Path(deck_path or deck_folder())
        self.deck_values = None

    def __call__(self, name):
        key = name.replace(".", "_")
        if key in self.values:
            return self.values[key]
        if self.deck_values is None:
            self.deck_values = read_deck_values(self.deck_path)
        if key not in self.deck_values:
            raise RuleError(f"unknown rule {name} in {self.table_path} and the decks in {self.deck_path}")
        return self.deck_values[key]

    @property
    def grid(self):
        return self.values["grid"]

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"unknown layer {name} in the kit's layer map")
        return self.layers[name]

    def used_layers(self):
        return set(self.layers.values())

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def check_width(self, value, name):
        """Refuse a drawn size under the rule's minimum or off the grid."""
        if not self.on_grid(value):
            raise RuleError(f"{value} um is off the {self.grid} um grid ({name})")
        if value < self(name) - 1e-9:
            raise RuleError(f"{value} um is under {name} ({self(name)} um)")
        return value


@lru_cache(maxsize=1)
def kit_rules():
    return Rules()
