import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arden.spice.measure import MeasureError, read_table  # noqa: E402
from arden.spice.run import CONTROL, Corner, SpiceError, read_corners, run_ngspice  # noqa: E402
from arden.spice.run import subckt_ports as spice_ports  # noqa: E402

SWEEP_STEP = 0.5e-3
OFFSET = 1e-3
LOW = 10e-3
HIGH = 200e-3
STEP_PS = 0.5
STOP_NS = 3.0
MIN_POINTS = 20
MAX_RESIDUAL = 0.05
SUPPLIES = ("VDD", "VSS")


class TauError(Exception):
    pass


# NETLIST PORTS
def subckt_ports(netlist, cell):
    try:
        return spice_ports(netlist, cell)
    except SpiceError as err:
        raise TauError(str(err)) from None


def parse_levels(items):
    levels = {}
    for item in items:
        pin, _, level = item.partition("=")
        if level not in ("0", "1"):
            raise TauError(f"pin state {item!r} is not PIN=0 or PIN=1")
        levels[pin] = int(level)
    return levels


# DECKS
def header(netlist, cell, corner, levels, outputs, title):
    ports = subckt_ports(netlist, cell)
    for pin in list(levels) + list(outputs):
        if pin not in ports:
            raise TauError(f"{cell} has no port {pin}")
    for port in ports:
        if port not in SUPPLIES and port not in levels and port not in outputs:
            raise TauError(f"port {port} of {cell} has no level and is not listed as an output")
    lines = [f"* {cell} {title} at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0"]
    lines += [f"v{pin} {pin} 0 {level * corner.vdd:g}" for pin, level in levels.items()]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    return lines


def sweep_deck(lines, first, second, vdd):
    # The loop stays closed: the forced node's source carries no current only where the loop's own
    # drive agrees with the forced level, and it crosses zero upward only at the balance point.
    return "\n".join(lines + [f"vforce {first} 0 0", ".control"] + CONTROL +
                     [f"dc vforce 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata sweep.txt i(vforce) v({second})",
                      ".endc", ".end", ""])


def divergence_deck(lines, first, second, balance):
    # The offset is split across the two nodes. Put on one node alone it also starts a slow stable mode
    # in a loop with a stacked feedback gate, which bends ln of the deviation at the foot of the window.
    start = f".ic v({first})={balance[0] + OFFSET / 2:.9g} v({second})={balance[1] - OFFSET / 2:.9g}"
    return "\n".join(lines + [start, ".control"] + CONTROL +
                     [f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p",
                      f"wrdata divergence.txt v({first}) v({second})", ".endc", ".end", ""])


# BALANCE POINT
def balance_point(levels, currents, seconds):
    found = []
    for i in range(len(levels) - 1):
        if currents[i] < 0 <= currents[i + 1]:
            share = -currents[i] / (currents[i + 1] - currents[i])
            found.append((levels[i] + share * (levels[i + 1] - levels[i]),
                          seconds[i] + share * (seconds[i + 1] - seconds[i])))
    if len(found) != 1:
        raise TauError(f"the forced sweep shows {len(found)} balance points, not one; "
                       "is the latch holding in the pin states given?")
    return found[0]


# EXPONENTIAL FIT
def fit_tau(time, deviation, low=LOW, high=HIGH, max_residual=MAX_RESIDUAL):
    if len(time) != len(deviation) or len(time) < 2:
        raise TauError("the divergence waveform needs two points or more of equal length")
    if high < 10 * low:
        raise TauError(f"a fit window of {low * 1e3:g} to {high * 1e3:g} mV holds less than a decade")
    size = [abs(value) for value in deviation]
    if size[0] >= low:
        raise TauError(f"the divergence starts at {size[0] * 1e3:.3g} mV, above the window's {low * 1e3:g} mV")
    begin = next((i for i, value in enumerate(size) if value >= low), None)
    end = next((i for i, value in enumerate(size) if value >= high), None)
    if begin is None or end is None:
        raise TauError(f"the divergence grows only to {max(size) * 1e3:.3g} mV, short of "
                       f"{low * 1e3:g} to {high * 1e3:g} mV: less than a decade of growth")
    window = range(begin, end + 1)
    if any(deviation[i] * deviation[begin] <= 0 for i in window):
        raise TauError("the divergence changes sign inside the fit window")
    if any(size[i + 1] <= size[i] for i in range(begin, end)):
        raise TauError(f"the divergence is not monotonic between {low * 1e3:g} and {high * 1e3:g} mV")
    if len(window) < MIN_POINTS:
        raise TauError(f"only {len(window)} points in the fit window, fewer than {MIN_POINTS}")

    # LEAST SQUARES ON LN
    xs = [time[i] for i in window]
    ys = [math.log(size[i]) for i in window]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    residual = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys))
    if residual > max_residual:
        raise TauError(f"the divergence is not exponential: ln residual {residual:.3g} "
                       f"against at most {max_residual:g}")
    return {"tau": 1 / slope, "points": len(xs), "residual": residual,
            "start": xs[0], "stop": xs[-1]}


# RESULTS
def read_balance(path, second):
    names = ["v-sweep", "i(vforce)", f"v({second})"]
    sweep = read_table(path, names)
    return balance_point(*(sweep[name] for name in names))


def read_divergence(path, first, second, balance):
    wave = read_table(path, ["time", f"v({first})", f"v({second})"])
    difference = balance[0] - balance[1]
    deviation = [a - b - difference for a, b in zip(wave[f"v({first})"], wave[f"v({second})"])]
    return wave["time"], deviation


# RUN
def latch_tau(netlist, cell, first, second, levels, outputs, corner, folder):
    folder = Path(folder)
    lines = header(netlist, cell, corner, levels, outputs, f"loop {first} {second}")

    run_ngspice(folder / "sweep", sweep_deck(lines, first, second, corner.vdd))
    balance = read_balance(folder / "sweep/sweep.txt", second)

    run_ngspice(folder / "divergence", divergence_deck(lines, first, second, balance))
    fit = fit_tau(*read_divergence(folder / "divergence/divergence.txt", first, second, balance))
    fit["balance"] = balance
    return fit


def add_corner_arguments(parser):
    """A corner of the locked limits by name, or a process, supply and temperature; corner_of reads them."""
    parser.add_argument("--corner", help="a corner of the locked limits")
    parser.add_argument("--process", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)


def corner_of(args):
    if args.corner:
        corners = {corner.name: corner for corner in read_corners()}
        if args.corner not in corners:
            raise TauError(f"unknown corner {args.corner}; the limits hold {', '.join(corners)}")
        return corners[args.corner]
    if None in (args.process, args.vdd, args.temp):
        raise TauError("give --corner, or all of --process, --vdd and --temp")
    return Corner(f"{args.process}_{args.vdd:g}V_{args.temp:g}C", args.process, args.vdd, args.temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="latch_tau", description="loop time constant by divergence "
                                     "from the balance point")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("first", help="latch node, for example xdut.m1")
    parser.add_argument("second", help="the other latch node, for example xdut.m2")
    parser.add_argument("--pins", nargs="+", default=[], help="held pin states, for example CLK=1 RESET_B=1")
    parser.add_argument("--outputs", nargs="*", default=[], help="output ports, left unloaded")
    add_corner_arguments(parser)
    parser.add_argument("--out", type=Path, default=ROOT / "build/latch_tau")
    args = parser.parse_args(argv)

    try:
        corner = corner_of(args)
        label = f"{args.cell}_{args.first}_{args.second}_{corner.name}".replace(".", "_")
        fit = latch_tau(args.netlist, args.cell, args.first.lower(), args.second.lower(),
                        parse_levels(args.pins), args.outputs, corner, args.out / label)
    except (TauError, SpiceError, MeasureError) as err:
        print(f"latch_tau: FAILED: {err}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.first}/{args.second} at {corner.name} "
          f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)")
    print(f"balance at {fit['balance'][0]:.4f} V and {fit['balance'][1]:.4f} V, "
          f"fit over {fit['points']} points from {fit['start'] * 1e12:.1f} to {fit['stop'] * 1e12:.1f} ps, "
          f"largest ln residual {fit['residual']:.4f}")
    print(f"tau_ps = {fit['tau'] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
