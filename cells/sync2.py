from arden.schematic.jamb import synchroniser

NAME = "arden_sync2_1"
PORTS = ["CLK", "D", "RESET_B", "Q"]
DIRECTIONS = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"}
SEQUENTIAL = {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q"}


def schematic(sizes=None):
    return synchroniser(NAME, "D", sizes)
