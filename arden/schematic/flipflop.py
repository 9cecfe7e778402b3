from .builder import Cell

# Widths in nm of the flip-flop's devices
SMALL, MEDIUM, LARGE = 420, 740, 1000


def flip_flop(name, cell_class=Cell):
    cell = cell_class(name, ["CLK", "D", "RESET_B"], ["Q"])
    clock_inverters(cell)
    flip_flop_stage(cell, "", "D", "Q")
    return cell.module


def clock_inverters(cell, width=LARGE, clock="CLK"):
    cell.device("ncn", "n", width, "cn", clock, "VSS")
    cell.device("pcn", "p", width, "cn", clock, "VDD")
    cell.device("ncp", "n", width, "cp", "cn", "VSS")
    cell.device("pcp", "p", width, "cp", "cn", "VDD")


def flip_flop_stage(cell, prefix, data, output, reset="RESET_B"):
    """Transmission-gate master and slave on the clocks cn and cp, each cleared by reset in either phase,
    and the output inverter. Every net and device name but the clocks, supplies, data, reset and output
    takes the prefix."""
    def net(name):
        return name if name in ("cn", "cp", "VDD", "VSS", data, output, reset) else f"{prefix}{name}"

    def device(name, kind, width, drain, gate, source):
        cell.device(f"{prefix}{name}", kind, width, net(drain), net(gate), net(source))

    # MASTER
    # m2 is a NAND2 of m1 and reset, so the master holds the cleared value while CLK is high
    device("nd", "n", SMALL, "m1", "cn", data)
    device("pd", "p", SMALL, "m1", "cp", data)
    device("nm2", "n", LARGE, "m2", "m1", "ma")
    device("nmr", "n", LARGE, "ma", reset, "VSS")
    device("pm2", "p", LARGE, "m2", "m1", "VDD")
    device("pmr", "p", SMALL, "m2", reset, "VDD")
    device("pmf", "p", MEDIUM, "mb", "m2", "VDD")
    device("pmc", "p", MEDIUM, "m1", "cn", "mb")
    device("nmc", "n", MEDIUM, "m1", "cp", "mc")
    device("nmf", "n", MEDIUM, "mc", "m2", "VSS")

    # SLAVE
    # s1 is pulled high by reset inside the loop, so Q falls at once in either phase
    device("nsl", "n", MEDIUM, "s1", "cp", "m2")
    device("psl", "p", MEDIUM, "s1", "cn", "m2")
    device("ns2", "n", SMALL, "s2", "s1", "VSS")
    device("ps2", "p", SMALL, "s2", "s1", "VDD")
    device("psf", "p", SMALL, "sa", "s2", "VDD")
    device("psc", "p", SMALL, "s1", "cp", "sa")
    device("psr", "p", SMALL, "s1", reset, "VDD")
    device("nsc", "n", SMALL, "s1", "cn", "sb")
    device("nsf", "n", SMALL, "sb", "s2", "sc")
    device("nsr", "n", SMALL, "sc", reset, "VSS")

    # OUTPUT
    device("nq", "n", MEDIUM, output, "s1", "VSS")
    device("pq", "p", LARGE, output, "s1", "VDD")
