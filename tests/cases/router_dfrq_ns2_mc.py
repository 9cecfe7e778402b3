from pathlib import Path

from arden.cells import load_cell
from arden.schematic.builder import Cell
from arden.schematic.flipflop import flip_flop

FLIP_FLOP = load_cell(Path(__file__).resolve().parents[2] / "cells/dfrq.py")
NAME = "router_dfrq_ns2_mc"
PORTS, DIRECTIONS = FLIP_FLOP.PORTS, FLIP_FLOP.DIRECTIONS
HINTS = {"columns": FLIP_FLOP.HINTS["columns"]}     # the flip-flop's column order, with no gaps


class Rewired(Cell):
    def device(self, name, kind, width, drain, gate, source):
        super().device(name, kind, width, drain, "mc" if name == "ns2" else gate, source)   # not s1


def schematic():
    return flip_flop(NAME, Rewired)
