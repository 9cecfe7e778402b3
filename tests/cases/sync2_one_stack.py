from arden.schematic.jamb import JambCell, synchroniser

NAME = "case_sync2_one_stack"
PORTS = ["CLK", "D", "RESET_B", "Q"]
DIRECTIONS = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"}


class OneStack(JambCell):
    # Each latch keeps its set stack and reset device but loses the clear stack, so nothing writes a 0.
    def jamb(self, node, clock, set_gate, clear_gate, reset):
        size = self.sizes
        other = f"{node}b"
        self.inverter(node, other, node, size["loop_n"], size["loop_p"])
        self.inverter(other, node, other, size["loop_n"], size["loop_p"])
        self.device(f"n{other}c", "n", size["write"], other, clock, f"{other}w")
        self.device(f"n{other}w", "n", size["write"], f"{other}w", set_gate, "VSS")
        self.device(f"n{node}r", "n", size["reset"], node, reset, "VSS")


def schematic():
    return synchroniser(NAME, "D", cell_class=OneStack)
