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
    def __init__(self, table_path=None, map_path=None):
        self.table_path = Path(table_path or rule_table_path())
        self.values = read_rules(self.table_path)
        self.layers = read_layers(map_path or layer_map_path())

    def __call__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"unknown rule {name} in {self.table_path}")
        return self.values[key]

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
