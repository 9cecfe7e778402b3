import importlib.util
from pathlib import Path

from . import ROOT


def load_cell(path):
    spec = importlib.util.spec_from_file_location(f"cells.{Path(path).stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_modules(folder=ROOT / "cells"):
    return {module.NAME: module for module in map(load_cell, sorted(Path(folder).glob("*.py")))}


def has_logic(module):
    return bool(getattr(module, "FUNCTIONS", None) or getattr(module, "SEQUENTIAL", None))
