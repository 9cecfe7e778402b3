from arden.schematic.jamb import synchroniser

NAME = "arden_rstsync_1"
PORTS = ["CLK", "RESET_B", "Q"]
DIRECTIONS = {"CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"}


def schematic(sizes=None):
    return synchroniser(NAME, None, sizes)
