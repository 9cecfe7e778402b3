from .builder import Cell

# Widths in nm of the synchroniser stage, shared by arden_sync2_1 and arden_rstsync_1
SIZES = {
    "clock_n": 2000, "clock_p": 2000,
    "input_n": 640, "input_p": 640,
    "reset_inverter_n": 1000, "reset_inverter_p": 1000,
    "loop_n": 1070, "loop_p": 1070,
    "write": 2000,
    "reset": 1000,
    "buffer_n": 150, "buffer_p": 200,
    "output_n": 150, "output_p": 200,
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
        self.device(f"n{other}w", "n", size["write"], f"{other}w", set_gate, "VSS")
        self.device(f"n{node}c", "n", size["write"], node, clock, f"{node}w")
        self.device(f"n{node}w", "n", size["write"], f"{node}w", clear_gate, "VSS")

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
    cell.inverter("cn", "CLK", "cn", size["clock_n"], size["clock_p"])
    cell.inverter("cp", "cn", "cp", size["clock_n"], size["clock_p"])
    cell.inverter("rst", "RESET_B", "rst", size["reset_inverter_n"], size["reset_inverter_p"])

    # FIRST MASTER INPUT
    if data_port:
        cell.nand2("db", data_port, "RESET_B", "db", size["input_n"], size["input_p"])
        cell.inverter("din", "db", "din", size["input_n"], size["input_p"])
        first, first_b = "din", "db"
    else:
        first, first_b = "RESET_B", "rst"

    # STAGES
    # Masters write while CLK is low (cn high), slaves while CLK is high (cp high).
    cell.jamb("m1", "cn", first, first_b, "rst")
    cell.buffers("m1", "sd1")
    cell.jamb("s1", "cp", "sd1", "sd1b", "rst")
    cell.buffers("s1", "md2")
    cell.jamb("m2", "cn", "md2", "md2b", "rst")
    cell.buffers("m2", "sd2")
    cell.jamb("s2", "cp", "sd2", "sd2b", "rst")

    # OUTPUT
    cell.inverter("q", "s2b", "Q", size["output_n"], size["output_p"])
    return cell.module
