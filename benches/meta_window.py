import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import meta  # noqa: E402
from arden.spice.run import KIT, SpiceError, read_corners  # noqa: E402
from meta_failure import FailureError, fail_fraction  # noqa: E402

PERIODS = (1.0e-9, 1.4e-9)  # the first is read again LATER, and repeated with half the transient step
LATER = 0.2e-9              # the second reading time at the first period, for the slave's tau
RESOLUTION = 5e-19          # both ends of each window to below 1e-18 s
FAR = 1e-11                 # the taken side is new this far from balance
KEPT_PROBES = (1e-16, 1e-14, 1e-12)
MAX_RUNS = 100              # transients of one bisection
BAND = (1.4, 2.8)           # bench window over brute-force window (doc/mismatch.rst, Second methods)
STEP_MOVE = 0.05            # halving the step moves the window by at most this share
SLAVE_AGREE = 0.05          # the slave's tau from the windows against the bench's divergence figure


class WindowError(Exception):
    pass


# BISECTION
def window(classify, balance, vdd, times, resolution=RESOLUTION, far=FAR, max_runs=MAX_RUNS):
    """classify(offset) gives the first slave's deviation from its balance, toward the new bit, at each of
    times. For each time the taken side holds, from balance outward, the old bit, the band within half of VDD
    of the slave's balance, then the new bit. Returns, for each time, the distances from balance of the two
    ends of the band, each bracketed to resolution, and the runs used."""
    half = vdd / 2
    # per time: [old_low, old_high] brackets the old|band end, [new_low, new_high] the band|new end
    brackets = [{"old": [0.0, math.inf], "new": [0.0, math.inf]} for _ in times]
    runs = 0

    def probe(distance):
        nonlocal runs
        if runs == max_runs:
            raise WindowError(f"the bisection needs more than {max_runs} runs")
        runs += 1
        values = classify(balance + distance)
        if len(values) != len(times) or not all(math.isfinite(v) for v in values):
            raise WindowError("a run gave no finite deviation of the first slave at every reading time")
        for value, bracket in zip(values, brackets):
            old, new = bracket["old"], bracket["new"]
            if value <= -half:
                if distance >= new[1] or distance >= old[1]:
                    raise WindowError(f"the old bit at {distance:.4g} s from balance, beyond a run that left it")
                old[0] = max(old[0], distance)
                new[0] = max(new[0], distance)
            elif value >= half:
                if distance <= new[0] or distance <= old[0]:
                    raise WindowError(f"the new bit at {distance:.4g} s from balance, inside a run that had not")
                new[1] = min(new[1], distance)
                old[1] = min(old[1], distance)
            else:
                if distance <= old[0] or distance >= new[1]:
                    raise WindowError(f"the band at {distance:.4g} s from balance, outside the runs that bound it")
                old[1] = min(old[1], distance)
                new[0] = max(new[0], distance)
        return values

    far_values = classify(balance + far)
    runs += 1
    if len(far_values) != len(times) or not all(math.isfinite(v) for v in far_values):
        raise WindowError("a run gave no finite deviation of the first slave at every reading time")
    if not all(v >= half for v in far_values):
        raise WindowError(f"the first slave has not taken the new bit {far:g} s from balance at every reading")
    for bracket in brackets:
        bracket["old"][1] = bracket["new"][1] = far
    while True:
        open_ends = [(end[1] - end[0], end) for bracket in brackets for end in (bracket["old"], bracket["new"])
                     if end[1] - end[0] > resolution]
        if not open_ends:
            break
        _, end = max(open_ends, key=lambda pair: pair[0])
        low, high = end
        if low > 0 and high / low > 2:
            middle = math.sqrt(low * high)
        elif low == 0:
            middle = high / 1e3 if high > 1e3 * resolution else high / 2
        else:
            middle = (low + high) / 2
        probe(middle)
    # one run in the middle of each band, which must read the band: a fold of the taken side that the
    # bisection stepped over shows here
    for k, bracket in enumerate(brackets):
        middle = (bracket["old"][1] + bracket["new"][0]) / 2
        if not -half < probe(middle)[k] < half:
            raise WindowError(f"the run between the ends, {middle:.4g} s from balance, is not in the band")
    ends = []
    for bracket in brackets:
        if bracket["old"][0] == 0:
            raise WindowError("the band reaches the balance point: no run near it left the first slave on the old bit")
        ends.append((sum(bracket["old"]) / 2, sum(bracket["new"]) / 2))
    return ends, runs


def kept_holds(deviation, vdd, distance):
    """A kept run must leave the first slave on the old bit, more than half of VDD from its balance."""
    if not math.isfinite(deviation):
        raise WindowError(f"the kept run {distance:g} s from balance gave no finite deviation")
    if deviation > -vdd / 2:
        raise WindowError(f"the kept side {distance:g} s from balance leaves the first slave {deviation:+.3f} V "
                          f"from its balance")
    return deviation


def bench_window(t0, tau_master, tau_slave, setup, period):
    """The bench's window at a period: its failure fraction over the clock rate."""
    try:
        return fail_fraction(t0, tau_master, tau_slave, setup, 1 / period) * period
    except FailureError as err:
        raise WindowError(str(err)) from None


def judge(ratio, band=BAND):
    """The bench's window over the brute-force one must lie inside the stated band."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise WindowError(f"the window ratio is {ratio!r}, not a positive number")
    low, high = band
    if not (low <= ratio <= high):
        raise WindowError(f"the bench's window is {ratio:.3f} times the brute-force window, outside {low} to {high}")
    return ratio


def slave_tau(early, late, delay):
    """The first slave's tau from the windows read delay apart after the same CLK fall."""
    if not (early > late > 0 and delay > 0):
        raise WindowError(f"windows of {early:.4g} s and {late:.4g} s {delay:.3g} s apart do not fall")
    return delay / math.log(early / late)


def agree(measured, reference, share=SLAVE_AGREE, what="value"):
    if not (math.isfinite(measured) and abs(measured / reference - 1) <= share):
        raise WindowError(f"the {what} of {measured:.4g} is {measured / reference - 1:+.1%} from {reference:.4g}, "
                          f"more than {share:.0%}")
    return measured


# RUNS
class Brute:
    def __init__(self, spice, sample, edge, balance, setup):
        self.spice, self.sample, self.edge, self.balance, self.setup = spice, sample, edge, balance, setup

    def classify(self, offset, period, readings):
        sample = self.sample
        settings = sample.master_params(self.edge, offset, fall=period / 2)
        sample.params(**settings)
        clock = sample.data_edge + offset
        sample.transient(None, clock + max(readings) + 20e-12)
        time, clock_wave, _, ds = sample.pairs()
        sense = 1 if self.edge == "rise" else -1
        rises = [at for at, d in meta.crossings(time, clock_wave, sample.vdd / 2, settings["pfall"] + meta.CLOCK_RAMP)
                 if d > 0]
        if len(rises) != 1:
            raise WindowError(f"CLK rises {len(rises)} times after the earlier cycle, not once")
        deviation = [sense * (v - sample.difference) for v in ds]
        return [interpolate(time, deviation, rises[0] + at) for at in readings]

    def windows(self, period, readings):
        ends, runs = window(lambda offset: self.classify(offset, period, readings), self.balance,
                            self.sample.vdd, readings)
        return [new - old for old, new in ends], ends, runs


def interpolate(time, value, at):
    for i in range(len(time) - 1):
        if time[i] <= at <= time[i + 1]:
            share = (at - time[i]) / (time[i + 1] - time[i]) if time[i + 1] > time[i] else 0.0
            return value[i] + share * (value[i + 1] - value[i])
    raise WindowError(f"the run ends at {time[-1] * 1e9:.4g} ns, before its reading at {at * 1e9:.4g} ns")


def nominal_header(corner, path):
    models = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise WindowError(f"no {models}; is PDK_ROOT set?")
    path.write_text(f"* {corner.name} without mismatch\n.lib {models} mos_{corner.process}\n"
                    f".temp {corner.temp:g}\n.param vdd={corner.vdd!r}\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meta_window")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="arden_sync2_1", choices=sorted(meta.CELLS))
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--f-clk", type=float, default=250e6)
    parser.add_argument("--out", type=Path, default=ROOT / "build/meta_window")
    parser.add_argument("--periods", type=float, nargs=2, default=PERIODS,
                        help="the two shortened periods in s, the first also read later and halved")
    parser.add_argument("--pre-cycle", type=float,
                        help="the bench's earlier CLK cycle in s, for comparisons; the stage takes the corner's")
    args = parser.parse_args(argv)
    from arden.spice.shared import Shared

    def report(line):
        print(line, flush=True)

    try:
        if not args.netlist.is_file():
            raise WindowError(f"no netlist {args.netlist}")
        corners = {c.name: c for c in read_corners(ROOT / "signoff/arden.limits.toml")}
        if args.corner not in corners:
            raise WindowError(f"no corner {args.corner} in the limits")
        corner = corners[args.corner]
        args.out.mkdir(parents=True, exist_ok=True)
        header = nominal_header(corner, args.out / "header.spice")
        (args.out / "deck.sp").write_text(meta.deck(header, args.netlist, args.cell, corner.vdd))
        spice = Shared(args.out / "ngspice.log")
        spice.load(args.out / "deck.sp")

        # BENCH
        pre = args.pre_cycle if args.pre_cycle is not None else meta.PRE_CYCLES.get(args.corner)
        if pre is None:
            raise WindowError(f"the bench has no earlier CLK cycle for {args.corner}")
        found = meta.measure(spice, args.cell, corner.vdd, lambda line: report("bench: " + line), pre=pre)
        _, edge = meta.figures(found, args.f_clk, args.f_clk, with_mtbf=False)
        fit = found["edges"][edge]
        tau_master, tau_slave, setup, t0 = fit["master"]["tau"], found["slave"]["tau"], found["setup"], fit["t0"]
        report(f"bench, {edge} edge: T0 {t0 * 1e12:.1f} ps, master tau {tau_master * 1e12:.2f} ps, slave tau "
               f"{tau_slave * 1e12:.2f} ps, setup {setup * 1e12:.1f} ps, balance {fit['balance'] * 1e12:.6f} ps")
        sample = found["sample"]
        sample.data_edge = fit["data_edge"]
        sample.max_transients = sample.transients + 6 * MAX_RUNS
        brute = Brute(spice, sample, edge, fit["balance"], setup)

        # KEPT SIDE
        periods = tuple(args.periods)
        for distance in KEPT_PROBES:
            deviation = kept_holds(brute.classify(fit["balance"] - distance, periods[0], [periods[0] - setup])[0],
                                   corner.vdd, distance)
            report(f"kept side {distance:g} s from balance: the first slave {deviation:+.3f} V from its balance")

        # TAKEN SIDE
        results = {}
        for period in periods:
            readings = [period - setup] + ([period - setup + LATER] if period == periods[0] else [])
            widths, ends, runs = brute.windows(period, readings)
            results[period] = widths
            expected = bench_window(t0, tau_master, tau_slave, setup, period)
            ratio = expected / widths[0]
            report(f"period {period * 1e9:g} ns: brute-force window {widths[0]:.4g} s (old end {ends[0][0]:.4g} s, "
                   f"new end {ends[0][1]:.4g} s from balance, {runs} runs); bench {expected:.4g} s; "
                   f"bench over brute force {ratio:.3f}")
            judge(ratio)
        tau = slave_tau(results[periods[0]][0], results[periods[0]][1], LATER)
        report(f"first slave's tau from the window {LATER * 1e12:.0f} ps later: {tau * 1e12:.2f} ps, by divergence "
               f"{tau_slave * 1e12:.2f} ps")
        agree(tau, tau_slave, what="slave's tau from the window")

        # HALVED STEP
        sample.step /= 2
        halved, _, runs = brute.windows(periods[0], [periods[0] - setup])
        move = halved[0] / results[periods[0]][0] - 1
        report(f"period {periods[0] * 1e9:g} ns, step halved to {sample.step * 1e12:.3f} ps: window {halved[0]:.4g} s "
               f"({move:+.2%}, {runs} runs)")
        agree(halved[0], results[periods[0]][0], STEP_MOVE, "window with the step halved")
    except (WindowError, meta.MetaError, SpiceError, FailureError) as err:
        print(f"meta_window: FAILED: {err}", file=sys.stderr)
        return 1
    report("meta_window: the bench's window lies in its band at both periods")
    return 0


if __name__ == "__main__":
    sys.exit(main())
