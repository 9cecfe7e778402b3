import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arden.spice.measure import MeasureError, crossing, read_table  # noqa: E402
from arden.spice.run import CONTROL, SpiceError, run_ngspice  # noqa: E402
from latch_tau import (SUPPLIES, TauError, add_corner_arguments, corner_of, latch_tau, parse_levels,  # noqa: E402
                       subckt_ports)

SHARE = 0.6
CLOCK_SLEW = 60e-12
DATA_SLEW = 60e-12
LOAD = 5e-15
FIRST_RISE = 0.2e-9
FIRST_FALL = 0.8e-9
DATA_EDGE = 2.0e-9
AFTER_EDGE = 3.0e-9
STEP = 1e-12
RELTOL = 1e-4
SETTLED_OFFSET = 1.0e-9
WINDOW = (-0.8e-9, 0.8e-9)
MAX_STEPS = 40
PUSH_RESOLUTION = 1e-13

# The balance bisection closes to 1e-17 s, not 1e-13 s. Clock-to-Q of arden_dfrq_1 stays on one line in
# ln(offset) only within about 0.1 ps of balance; past that it bends, and a 0.1 ps bracket put the fit on
# the bend with a balance up to 10 % off at its first offset. ngspice follows the offset parameter smoothly
# down to 1e-16 s.
RESOLUTION = 1e-17
DELTAS = tuple(1e-15 * 2 ** k for k in range(15))
MIN_POINTS = 5
MIN_RISE = 3.0
MAX_RESIDUAL = 0.03
RESOLVED = 0.1
PUSH_OUT = 0.10
AGREEMENT = 0.20


# DECK
def inner(node):
    return "." in node


def ports_of(netlist, cell, clock, data, output, levels, outputs):
    ports = subckt_ports(netlist, cell)
    named = [clock, data] + ([] if inner(output) else [output]) + list(levels) + list(outputs)
    for pin in named:
        if pin not in ports:
            raise TauError(f"{cell} has no port {pin}")
    for port in ports:
        if port not in SUPPLIES and port not in named:
            raise TauError(f"port {port} of {cell} has no level and is not listed as an output")
    return ports


def tcq_deck(netlist, cell, ports, corner, pins, levels, edge, offset):
    clock, data, output = pins
    old, new = (0, 1) if edge == "rise" else (1, 0)
    clock_ramp, data_ramp = CLOCK_SLEW / SHARE, DATA_SLEW / SHARE
    stop = DATA_EDGE + offset + AFTER_EDGE

    # The offset stays a parameter of its own, added to the clock edge inside the deck. Written into one
    # absolute time near 2 ns it would pass through ngspice's 6 significant digits and move in 10 fs steps.
    lines = [f"* {cell} D {edge}, CLK {offset * 1e12:.6g} ps after D at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} cramp={clock_ramp:.6g} dramp={data_ramp:.6g}",
             f".param first={FIRST_RISE:.6g} fall={FIRST_FALL:.6g} data={DATA_EDGE:.6g}",
             f".param offset={offset!r}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0",
             f"v{clock} {clock} 0 pwl(0 0 {{first-cramp/2}} 0 {{first+cramp/2}} {{vdd}} {{fall-cramp/2}} {{vdd}} "
             f"{{fall+cramp/2}} 0 {{data+offset-cramp/2}} 0 {{data+offset+cramp/2}} {{vdd}})",
             f"v{data} {data} 0 pwl(0 {{{old}*vdd}} {{data-dramp/2}} {{{old}*vdd}} {{data+dramp/2}} {{{new}*vdd}})"]
    lines += [f"v{pin} {pin} 0 {level * corner.vdd:g}" for pin, level in levels.items()]
    # An inner node, such as the first slave of a synchroniser, keeps only its own load.
    if not inner(output):
        lines.append(f"cload {output} 0 {LOAD:.6g}")

    # At the default reltol of 1e-3 clock-to-Q at the slow corner jumped by 3 ps between neighbouring
    # offsets near balance, more than the fit's residual limit.
    lines += [f"xdut {' '.join(ports)} {cell}",
              f".option reltol={RELTOL:g}",
              ".control"] + CONTROL + [
              f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
              f"wrdata tcq.txt v({clock}) v({output})",
              ".endc", ".end", ""]
    return "\n".join(lines)


# MEASURE
def last_crossing(time, value, level, edge, start):
    found = None
    for i in range(len(time) - 1):
        if time[i + 1] < start:
            continue
        v0, v1 = value[i], value[i + 1]
        if (v0 < level <= v1) if edge == "rise" else (v0 > level >= v1):
            at = time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)
            if at >= start:
                found = at
    return found


def read_run(path, clock, output, vdd, edge, clock_edge):
    names = ["time", f"v({clock})", f"v({output})"]
    wave = read_table(path, names)
    time, clock_wave, out = (wave[name] for name in names)
    half = vdd / 2
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    clock_at = crossing(time, clock_wave, half, "rise", clock_edge - CLOCK_SLEW / SHARE)

    before = next(value for t, value in zip(time, out) if t >= clock_at)
    if abs(before - old) > RESOLVED * vdd:
        raise TauError(f"{output} is at {before:.3g} V at the clock edge and does not hold the old bit")

    # A run within a few 1e-18 s of balance may not resolve before the end. The bisection only needs its
    # side, and every other use asks for a settled output.
    captured = (out[-1] > half) == (edge == "rise")
    settled = abs(out[-1] - (new if captured else old)) <= RESOLVED * vdd
    tcq = None
    if captured and settled:
        at = last_crossing(time, out, half, edge, clock_at)
        if at is None:
            raise TauError(f"{output} ends at the new level but never crosses {half:.3g} V after the clock edge")
        tcq = at - clock_at
    return {"captured": captured, "settled": settled, "tcq": tcq, "end": out[-1]}


# SEARCH
def bisect(outcome, low, high, resolution=RESOLUTION, max_steps=MAX_STEPS, what="the outcome"):
    at_low, at_high = outcome(low), outcome(high)
    if at_low == at_high:
        raise TauError(f"{what} is {at_low} at both ends of the window {low * 1e12:g} to {high * 1e12:g} ps "
                       "and never changes inside it")
    steps = 0
    while high - low > resolution:
        if steps == max_steps:
            raise TauError(f"the bisection did not close to {resolution:g} s in {max_steps} steps")
        middle = (low + high) / 2
        if outcome(middle) == at_low:
            low = middle
        else:
            high = middle
        steps += 1
    return low, high


def push_out_offset(tcq_at, reference, window=(WINDOW[0], SETTLED_OFFSET), share=PUSH_OUT,
                    resolution=PUSH_RESOLUTION, max_steps=MAX_STEPS):
    limit = reference * (1 + share)

    def pushed(offset):
        tcq = tcq_at(offset)
        return tcq is None or tcq > limit

    low, high = bisect(pushed, *window, resolution=resolution, max_steps=max_steps,
                       what=f"a push-out of {share:.0%}")
    return (low + high) / 2


# SLOPE FIT
def line(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    residual = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys))
    return slope, residual


def fit_slope(deltas, tcqs, min_points=MIN_POINTS, min_rise=MIN_RISE, max_residual=MAX_RESIDUAL):
    if len(deltas) != len(tcqs):
        raise TauError("the offsets and the clock-to-Q values differ in number")
    if len(deltas) < min_points:
        raise TauError(f"only {len(deltas)} offsets, fewer than {min_points}")
    if any(delta <= 0 for delta in deltas) or any(b <= a for a, b in zip(deltas, deltas[1:])):
        raise TauError("the offsets past the balance point must be positive and rising")
    if any(tcq is None for tcq in tcqs):
        raise TauError("an offset past the balance point did not capture the new bit")
    if tcqs[0] - tcqs[-1] <= 0:
        raise TauError("clock-to-Q does not rise toward the balance point")
    if any(b >= a for a, b in zip(tcqs, tcqs[1:])):
        raise TauError("clock-to-Q is not monotonic toward the balance point")
    xs = [math.log(delta) for delta in deltas]

    # Take the longest run of offsets on one line in ln(offset), the nearest to balance among equals. Far
    # from balance the curve bends down to the settled clock-to-Q, and within a few fs of balance it can
    # flatten (sg13g2_dfrbpq_1 with a falling D).
    found, tightest = None, math.inf
    for first in range(len(xs) - min_points + 1):
        for end in range(first + min_points, len(xs) + 1):
            slope, residual = line(xs[first:end], tcqs[first:end])
            tightest = min(tightest, residual / -slope)
            if residual <= max_residual * -slope and (found is None or end - first > found["points"]):
                found = {"tau": -slope, "residual": residual, "points": end - first, "first": deltas[first],
                         "last": deltas[end - 1], "rise": tcqs[first] - tcqs[end - 1]}
    if found is None:
        raise TauError(f"clock-to-Q is not linear in ln(offset): its straightest run of offsets leaves a "
                       f"residual of {tightest:.3g} tau against at most {max_residual:g}")
    if found["rise"] < min_rise * found["tau"]:
        raise TauError(f"clock-to-Q rises only {found['rise'] / found['tau']:.2f} tau over its exponential "
                       f"region, fewer than {min_rise:g}")
    return found


def agreement(slope_tau, divergence_tau, limit=AGREEMENT):
    share = slope_tau / divergence_tau - 1
    if abs(share) > limit:
        raise TauError(f"the slope tau of {slope_tau * 1e12:.1f} ps lies {share:+.1%} from the divergence tau "
                       f"of {divergence_tau * 1e12:.1f} ps, beyond {limit:.0%}")
    return share


# RUNS
class Bench:
    def __init__(self, netlist, cell, corner, pins, levels, outputs, edge, folder):
        self.netlist, self.cell, self.corner, self.pins = netlist, cell, corner, pins
        self.levels, self.edge, self.folder = levels, edge, Path(folder)
        self.ports = ports_of(netlist, cell, *pins, levels, outputs)
        self.runs = 0

    def run(self, offset, label):
        self.runs += 1
        folder = self.folder / f"{label}_{self.runs:02d}"
        run_ngspice(folder, tcq_deck(self.netlist, self.cell, self.ports, self.corner, self.pins, self.levels,
                                     self.edge, offset))
        clock, _, output = self.pins
        return read_run(folder / "tcq.txt", clock, output, self.corner.vdd, self.edge, DATA_EDGE + offset)

    def tcq_at(self, offset, label):
        return self.run(offset, label)["tcq"]

    def balance(self):
        low, high = bisect(lambda offset: self.run(offset, "balance")["captured"], *WINDOW,
                           what="the capture")
        return (low + high) / 2, high - low


def slope_tau(bench, report=print):
    balance, width = bench.balance()
    report(f"balance at {balance * 1e12:.6f} ps after the D edge, bracket {width * 1e18:.1f} as")
    tcqs = []
    for delta in DELTAS:
        result = bench.run(balance + delta, "sweep")
        if not result["settled"]:
            raise TauError(f"the output ends at {result['end']:.3g} V at balance + {delta * 1e12:.4g} ps, "
                           f"not resolved {AFTER_EDGE * 1e9:g} ns after the clock edge")
        report(f"  offset balance + {delta * 1e12:8.3f} ps: clock-to-Q {result['tcq'] * 1e12:7.2f} ps")
        tcqs.append(result["tcq"])
    fit = fit_slope(list(DELTAS), tcqs)
    fit.update(balance=balance, width=width)
    return fit


def setup_by_push_out(bench):
    reference = bench.tcq_at(SETTLED_OFFSET, "settled")
    if reference is None:
        raise TauError(f"the new bit is not captured with D {SETTLED_OFFSET * 1e12:g} ps ahead of CLK")
    offset = push_out_offset(lambda value: bench.tcq_at(value, "push"), reference)
    return {"setup": offset, "reference": reference, "pushed": bench.tcq_at(offset, "check")}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="tcq_slope", description="loop tau from the slope of clock-to-Q "
                                     "against ln of the data offset, and setup by clock-to-Q push-out")
    parser.add_argument("mode", choices=("tau", "setup"))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--edge", choices=("rise", "fall"), required=True, help="the D edge")
    parser.add_argument("--clock", default="CLK")
    parser.add_argument("--data", default="D")
    parser.add_argument("--output", default="Q", help="an output port, or an inner node such as xdut.s1")
    parser.add_argument("--pins", nargs="*", default=["RESET_B=1"], help="held pin states")
    parser.add_argument("--outputs", nargs="*", default=[], help="further output ports, left unloaded")
    parser.add_argument("--master", nargs=2, metavar=("FIRST", "SECOND"),
                        help="master latch nodes, for a divergence tau beside the slope tau")
    add_corner_arguments(parser)
    parser.add_argument("--out", type=Path, default=ROOT / "build/tcq_slope")
    args = parser.parse_args(argv)

    try:
        corner = corner_of(args)
        levels = parse_levels(args.pins)
        folder = args.out / f"{args.cell}_{args.mode}_d{args.edge}_{corner.name}"
        bench = Bench(args.netlist, args.cell, corner, (args.clock, args.data, args.output), levels,
                      args.outputs, args.edge, folder)
        print(f"{args.cell} D {args.edge} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
              f"CLK slew {CLOCK_SLEW * 1e12:g} ps, D slew {DATA_SLEW * 1e12:g} ps, load {LOAD * 1e15:g} fF",
              flush=True)
        if args.mode == "setup":
            result = setup_by_push_out(bench)
            print(f"clock-to-Q {result['reference'] * 1e12:.1f} ps with D {SETTLED_OFFSET * 1e12:g} ps ahead, "
                  f"{result['pushed'] * 1e12:.1f} ps at the setup offset ({PUSH_OUT:.0%} push-out)")
            print(f"setup_{args.edge}_ps = {result['setup'] * 1e12:.1f}")
        else:
            fit = slope_tau(bench, lambda line: print(line, flush=True))
            print(f"fit over {fit['points']} offsets from {fit['first'] * 1e12:.3f} to {fit['last'] * 1e12:.3f} ps, "
                  f"rise {fit['rise'] / fit['tau']:.2f} tau, largest residual {fit['residual'] * 1e12:.2f} ps")
            print(f"tau_slope_ps = {fit['tau'] * 1e12:.1f}")
            if args.master:
                first, second = (node.lower() for node in args.master)
                held = dict(levels, **{args.clock: 1, args.data: 0})
                ports = [node for node in [args.output] + args.outputs if not inner(node)]
                divergence = latch_tau(args.netlist, args.cell, first, second, held, ports, corner,
                                       folder / "divergence")
                print(f"tau_divergence_ps = {divergence['tau'] * 1e12:.1f}")
                share = agreement(fit["tau"], divergence["tau"])
                print(f"slope against divergence: {share:+.1%}, within {AGREEMENT:.0%}")
        print(f"ngspice runs: {bench.runs}")
    except (TauError, SpiceError, MeasureError) as err:
        print(f"tcq_slope: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
