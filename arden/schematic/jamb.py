from .builder import Cell
from .flipflop import clock_inverters, flip_flop_stage

# Widths in nm of the synchronisers' first stage, shared by arden_sync2_1 and arden_rstsync_1
SIZES = {
    "clock": 1070,
    "input_n": 640, "input_p": 640,
    "reset_inverter_n": 640, "reset_inverter_p": 640,
    "loop_n": 1070, "loop_p": 900,
    "write": 1070,
    "write_data": 2140,
    "reset": 800,
    "buffer_n": 300, "buffer_p": 300,
    "second_n": 420, "second_p": 640,
}


class JambCell(Cell):
    def __init__(self, name, inputs, outputs, sizes=None):
        super().__init__(name, inputs, outputs)
        self.sizes = dict(SIZES, **(sizes or {}))

    # JAMB LATCH
    def jamb(self, node, clock, set_gate, clear_gate, reset):
        # node holds the bit and nodeb its inverse; the reset NMOS clears node
        size = self.sizes
        other = f"{node}b"
        self.inverter(node, other, node, size["loop_n"], size["loop_p"])
        self.inverter(other, node, other, size["loop_n"], size["loop_p"])

        # Clock devices sit next to the latch nodes, so a holding latch sees one drain per node
        # and none of the stack's middle nets.
        self.device(f"n{other}c", "n", size["write"], other, clock, f"{other}w")
        self.device(f"n{other}w", "n", size["write_data"], f"{other}w", set_gate, "VSS")
        self.device(f"n{node}c", "n", size["write"], node, clock, f"{node}w")
        self.device(f"n{node}w", "n", size["write_data"], f"{node}w", clear_gate, "VSS")

        self.device(f"n{node}r", "n", size["reset"], node, reset, "VSS")

    def buffers(self, node, copy):
        # copy takes node's value and copyb its inverse, each from a small inverter
        size = self.sizes
        self.inverter(copy, f"{node}b", copy, size["buffer_n"], size["buffer_p"])
        self.inverter(f"{copy}b", node, f"{copy}b", size["buffer_n"], size["buffer_p"])


# SYNCHRONISER
def synchroniser(name, data_port, sizes=None, cell_class=JambCell):
    inputs = ["CLK", data_port, "RESET_B"] if data_port else ["CLK", "RESET_B"]
    cell = cell_class(name, inputs, ["Q"], sizes)
    size = cell.sizes

    # CLOCK AND RESET
    clock_inverters(cell, size["clock"])
    cell.inverter("rst", "RESET_B", "rst", size["reset_inverter_n"], size["reset_inverter_p"])

    # FIRST MASTER INPUT
    if data_port:
        cell.nand2("db", data_port, "RESET_B", "db", size["input_n"], size["input_p"])
        cell.inverter("din", "db", "din", size["input_n"], size["input_p"])
        first, first_b = "din", "db"
    else:
        first, first_b = "RESET_B", "rst"

    # FIRST STAGE
    # The master writes while CLK is low (cn high), the slave while CLK is high (cp high)
    cell.jamb("m1", "cn", first, first_b, "rst")
    cell.buffers("m1", "sd1")
    cell.jamb("s1", "cp", "sd1", "sd1b", "rst")
    cell.buffers("s1", "md2")

    # SECOND STAGE
    # td takes s1's value for the flip-flop stage; tdx is a dummy on the other buffer, so both nodes of the
    # first slave carry the same load
    cell.inverter("td", "md2b", "td", size["second_n"], size["second_p"])
    cell.inverter("tdx", "md2", "tdx", size["second_n"], size["second_p"])
    flip_flop_stage(cell, "t", "td", "Q")
    return cell.module
