from arden.schematic.flipflop import flip_flop

NAME = "arden_dfrq_1"
PORTS = ["CLK", "D", "RESET_B", "Q"]
DIRECTIONS = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"}
SEQUENTIAL = {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q"}

# Gate columns, NMOS over PMOS: the clock pair, the master, the slave and the output. The two gaps give the
# router room where the clocks cross over m1 between the input gate and the master's feedback, and where m1
# reaches the master NAND.
HINTS = {"columns": [
    ("ncn", "pcn"), ("ncp", "pcp"),
    ("nd", "pd"), ("nmc", "pmc"), ("nmf", "pmf"), ("nmr", "pmr"), ("nm2", "pm2"),
    ("nsl", "psr"), ("nsc", "psl"), ("nsf", "psc"), ("nsr", "psf"), ("ns2", "ps2"),
    ("nq", "pq"),
], "gaps": {"nd": 0.51, "nmc": 0.51, "nm2": 0.51}}


def schematic():
    return flip_flop(NAME)
