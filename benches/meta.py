"""Metastability bench of a synchroniser's first stage, one mismatch sample per call.

signoff runs this as a command bench for each corner and sample. It loads $SIGNOFF_HEADER (the kit's mismatch
sections and the sample's seed) and $SIGNOFF_NETLIST (the extracted cell) into one ngspice instance, so every
transient of the sample sees the same devices, and changes only parameters between transients.

For each data edge it finds the first master's balance offset (the CLK edge's delay after the data edge at which
the master is left on its separatrix) from the master's resolution times, takes the master's tau from their
fit against ln of the distance to balance, and the window T0 from the first slave's resolution in the runs of
each side of balance on which it resolves. Every run starts with one CLK cycle before its capturing edge. The
first slave's tau comes from its divergence from its own balance point with CLK low, and the second stage's
setup from the same transient. meta_failure.py turns these into the failure fraction and the MTBF.
"""
import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arden.spice.run import SpiceError, subckt_ports  # noqa: E402
from latch_tau import TauError, balance_point, fit_tau  # noqa: E402
from meta_failure import FailureError, fail_fraction, mtbf_years  # noqa: E402


# BENCH CONSTANTS
PRE_CYCLE = 1e-9            # the CLK cycle before the capturing edge
# The earlier cycle per corner, from runs on the nominal cells: at typ 1 ns read T0 2.8 to 5.1 % below a 4 ns
# cycle and 2 ns 1.2 to 2.3 % below it; at slow the brute-force window with 1 ns lay 0.9 % from 1.5 ns
PRE_CYCLES = {"slow_1p08V_125C": 1e-9, "typ_1p20V_25C": 2e-9}
START = 0.12e-9             # the earlier cycle rises about this long after t = 0, as each edge's first guess
                            # places it; every picosecond before it costs as much as one after
LEAD = 0.3e-9               # the earliest data edge
CLOCK_RAMP = 100e-12        # 0 to 100 %, 60 ps from 20 to 80 %
DATA_RAMP = 100e-12
RELEASE = 20e-12            # the first slave is held at its old value until here
STEP = 5e-12                # largest transient step; a sample uses at most a twelfth of its slave's tau
STEP_SHARE = 1 / 12
RELTOL = 1e-4
RESOLVED = 0.8              # a latch is resolved when its nodes differ by this share of VDD
AFTER_EDGE = 4.5e-9         # a master run stops this long after the capturing edge at the latest
MAX_TRANSIENTS = 18         # in one sample: the slave and reference run, and every edge's runs

# SLAVE AND REFERENCE RUN: the slave is held on its balance through one CLK pulse, diverges for SLAVE_PHASE
# after its release, then each data edge comes well ahead of its CLK edge (times after the slave phase)
SLAVE_PULSE = (0.1e-9, 0.6e-9)   # CLK rise and fall of the pulse that leaves the slave's stacks as a running
                                 # clock does
SLAVE_RELEASE = 1.2e-9       # the internal clock cp is low again about 0.3 ns after CLK at slow
SLAVE_PHASE = 1.5e-9        # about 20 slave taus at slow
REFERENCE = {"data": 0.1e-9, "rise": 0.9e-9, "fall": 1.5e-9, "back": 1.7e-9, "stop": 2.3e-9}
RESET_PULSE = 0.8e-9        # reset synchroniser: RESET_B low this long before the release (0.3 ns left the
                            # master of arden_rstsync_1 half cleared at slow)

# BALANCE SEARCH
BRACKET = 4e-12             # first step from the guessed balance
LAG = 0.65                  # the write stops this share of the CLK to cn delay after CLK
NEAREST = 1e-14             # no run is aimed closer to balance than this
FIRST_DOUBT = 0.2           # share of the nearest run's distance that the first estimate is trusted to
SETTLED = 10                # a run is settled when it lies this many times the estimate's last change from balance
FREE_TAU = 5                # runs near balance from which the estimate fits tau too
GRID_SHARES = 40            # even shares of the bracket in the balance grid
GRID_DECADES = 20           # the grid's points dense in ln of the distance to each end, four a decade

# FIT ACCEPTANCE
MASTER_FAR = 1e-11          # t_m stays on its line to here (slow corner, sync2)
TCQ_FAR = 1e-12             # clock-to-Q of the first slave stays on its line to here
MIN_POINTS = 4
MIN_RISE = 3.0              # in tau
MAX_RESIDUAL = 0.03         # largest residual, as a share of tau
FOLLOW_RISE = 0.1           # the slave's delay after the master's resolution may rise toward balance by this
                            # share of tau, from a settled run to the nearest one a factor e or more nearer

# SLAVE DIVERGENCE
SLAVE_SPLIT = 1e-3          # volts between the slave's nodes at release, about its balance point
SWEEP_COARSE = 5e-3
SWEEP_FINE = 0.1e-3
SLAVE_LOW, SLAVE_HIGH = 10e-3, 200e-3

# CELLS AND THEIR NODES
# master and slave: the first stage's node pairs, the first node following the data; second: the second stage's
# node that follows the first slave through its open gate; cn: the inverted clock that closes the first master.
# The kit's two sg13g2_dfrbpq_1 in series stand beside the synchronisers for the comparison in doc/mismatch.rst.
ARDEN = {"master": ("xdut.m1", "xdut.m1b"), "slave": ("xdut.s1", "xdut.s1b"), "second": "xdut.tm1", "cn": "xdut.cn"}
KIT = {"master": ("xdut.xfirst.net4", "xdut.xfirst.net6"), "slave": ("xdut.xfirst.net5", "xdut.xfirst.net2"),
       "second": "xdut.xsecond.net4", "cn": "xdut.xfirst.clkneg"}
SYNC = {"data": "D", "held": {"RESET_B": 1}, "edges": ("rise", "fall"), "slave": {"D": 0, "RESET_B": 1}}
RSTSYNC = {"data": "RESET_B", "held": {}, "edges": ("rise",), "slave": {"RESET_B": 1}}
CELLS = {
    "arden_sync2_1": dict(SYNC, nodes=ARDEN),
    "arden_rstsync_1": dict(RSTSYNC, nodes=ARDEN),
    "sg13g2_dfrbpq_1_chain2": dict(SYNC, nodes=KIT),
    "sg13g2_dfrbpq_1_chain2_tied": dict(RSTSYNC, nodes=KIT),
}
SUPPLIES = ("VDD", "VSS")


class MetaError(Exception):
    pass


# DECK
def deck(header, netlist, cell, vdd):
    """One deck for every analysis of the sample; parameters select the analysis."""
    spec = CELLS[cell]
    ports = subckt_ports(netlist, cell)
    data = spec["data"]
    for port in ports:
        if port not in SUPPLIES + ("CLK", "Q", data) + tuple(spec["held"]):
            raise MetaError(f"port {port} of {cell} has no source in the bench")
    m, mb = spec["nodes"]["master"]
    s, sb = spec["nodes"]["slave"]
    lines = [
        f"* {cell} metastability of the first stage",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        # off: CLK edge after the data edge. A parameter of its own, so it keeps its own significant digits.
        f".param dedge={PRE_CYCLE + LEAD!r} off=0.8n cramp={CLOCK_RAMP!r} dramp={DATA_RAMP!r}",
        ".param clkon=1 cfall=1 dold=0 dnew=1 dback=1 guard=150p pon=1 prise=0.2n pfall=0.7n",
        f".param hold1=1 hold2=1 release={RELEASE!r} f1=0 f2={vdd!r} sdiff=0",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        # CLK: one earlier pulse (prise to pfall) and the capturing edge at dedge+off
        "vclk CLK 0 pwl(0 0 {prise-cramp/2} 0 {prise+cramp/2} {pon*vdd} {pfall-cramp/2} {pon*vdd}"
        " {pfall+cramp/2} 0 {dedge+off-cramp/2} 0 {dedge+off+cramp/2} {clkon*vdd} {cfall-cramp/2} {clkon*vdd}"
        " {cfall+cramp/2} 0)",
        f"vdata {data} 0 pwl(0 {{dold*vdd}} {{dedge-dramp/2}} {{dold*vdd}} {{dedge+dramp/2}} {{dnew*vdd}}"
        f" {{dback-dramp/2}} {{dnew*vdd}} {{dback+dramp/2}} {{dold*vdd}})",
    ]
    lines += [f"v{pin.lower()} {pin} 0 {level * vdd!r}" for pin, level in spec["held"].items()]
    lines += [
        "cq Q 0 5f",
        f"xdut {' '.join(ports)} {cell}",
        # FIRST SLAVE HOLD: closed switches set the slave's nodes, and open from release on
        "vf1 f1 0 {f1}",
        "vf2 f2 0 {f2}",
        "vh1 h1 0 pwl(0 {hold1} {release} {hold1} {release+1p} 0)",
        "vh2 h2 0 pwl(0 {hold2} {release} {hold2} {release+1p} 0)",
        f"sf1 {s} f1 h1 0 hold",
        f"sf2 {sb} f2 h2 0 hold",
        ".model hold sw vt=0.5 vh=0.2 ron=10 roff=1e15",
        # STOP FLAGS: the master run ends once master and slave agree and are resolved
        f"bmaster mflag 0 v = '(time > dedge+off+guard) * (abs(v({m})-v({mb})) > {RESOLVED}*vdd)"
        f" * (abs(v({s})-v({sb})-sdiff) > {RESOLVED}*vdd) * ((v({m})-v({mb}))*(v({s})-v({sb})-sdiff) > 0)'",
        f".option reltol={RELTOL:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS
def crossings(time, value, level, start=0.0):
    """Every crossing of level after start, as (time, +1 rising or -1 falling)."""
    found = []
    for i in range(len(time) - 1):
        if time[i + 1] < start:
            continue
        v0, v1 = value[i] - level, value[i + 1] - level
        if (v0 < 0 <= v1) or (v0 > 0 >= v1):
            if v1 == v0:
                continue
            at = time[i] + (0 - v0) * (time[i + 1] - time[i]) / (v1 - v0)
            if at >= start:
                found.append((at, 1 if v1 > v0 else -1))
    return found


def read_master(time, clock, master, slave, vdd, sense, difference=0.0, start=0.0):
    """One master run: which bit the first stage kept, the first slave's resolution and the master's.
    sense is +1 where the new bit drives the node pairs positive, -1 where negative; difference is the slave
    pair's difference at its balance point. The capturing edge is the one CLK rise after start. The first slave
    is unresolved while its node pair lies within half of VDD of its balance; its resolution time (tcq) is when
    it leaves that band for the last time after the edge, toward the new bit or back to the old one. A slave
    that never enters the band after the edge has none, and closest says how near it came."""
    n = len(time)
    if not (n >= 2 and len(clock) == n and len(master) == n and len(slave) == n):
        raise MetaError("a master run's waveforms are missing or of unequal length")
    if not all(math.isfinite(v) for wave in (time, clock, master, slave) for v in wave):
        raise MetaError("a master run's waveform holds a value that is not finite")
    if not math.isfinite(difference):
        raise MetaError("the slave's balance is not finite")
    rises = [at for at, direction in crossings(time, clock, vdd / 2, start) if direction > 0]
    if len(rises) != 1:
        raise MetaError(f"CLK rises {len(rises)} times through half VDD after {start * 1e9:.3g} ns, not once")
    clock_at = rises[0]
    dm = [sense * value for value in master]
    ds = [sense * (value - difference) for value in slave]
    limit = RESOLVED * vdd
    if not (abs(dm[-1]) > limit and abs(ds[-1]) > limit and dm[-1] * ds[-1] > 0):
        raise MetaError(f"the first stage has not resolved by {time[-1] * 1e9:.3g} ns "
                        f"(master {dm[-1]:.3g} V, slave {ds[-1]:.3g} V)")
    first = next(i for i, t in enumerate(time) if t >= clock_at)
    if ds[first] > -0.5 * vdd:
        raise MetaError("the first slave does not hold the old bit, half of VDD from its balance, at the CLK edge")
    captured = ds[-1] > 0
    after = ds[first:]
    result = {"captured": captured, "clock": clock_at, "end": time[-1], "tcq": None, "t_m": None,
              "closest": max(after) + 0.5 * vdd}
    if captured:
        rising = [at for at, direction in crossings(time, ds, 0.5 * vdd, clock_at) if direction > 0]
        result["tcq"] = rising[-1] - clock_at
    elif result["closest"] > 0:
        falling = [at for at, direction in crossings(time, ds, -0.5 * vdd, clock_at) if direction < 0]
        result["tcq"] = falling[-1] - clock_at
    # The master's resolution time: its last outward crossing of half VDD after the edge. A run far from
    # balance never comes back inside it and has none.
    level = 0.5 * vdd if captured else -0.5 * vdd
    outward = 1 if captured else -1
    out = [at for at, direction in crossings(time, dm, level, clock_at) if direction == outward]
    if out:
        result["t_m"] = out[-1] - clock_at
    return result


# BALANCE MODEL
# Near balance the master leaves its separatrix as exp(t / tau), so its resolution time t_m falls on one line in
# ln |offset - balance|, with the same intercept on both sides (checked on arden_sync2_1 at slow from 1e-16 to
# 1e-11 s, where the two sides agree within 0.5 ps). Every run that came near balance, taken or not, places
# the balance point. The first slave's resolution comes from the runs of each side on which it enters its band.
def useful(runs):
    """Runs that came near balance: the master resolved at least one tau after the CLK edge (set by edge())."""
    return [r for r in runs if r["t_m"] is not None and r.get("near", True)]


def bracket(runs):
    """The balance lies after every run that kept the old bit and before every run that took the new one."""
    kept = [r["offset"] for r in runs if not r["captured"]]
    taken = [r["offset"] for r in runs if r["captured"]]
    low, high = (max(kept) if kept else -math.inf), (min(taken) if taken else math.inf)
    if low >= high:
        raise MetaError(f"a run at {low * 1e12:.6g} ps kept the old bit after one at {high * 1e12:.6g} ps "
                        "took the new one")
    return low, high


def solve(columns, ys):
    """Least squares of ys on the given columns, by the normal equations; coefficients and residuals."""
    n = len(columns)
    matrix = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(n)] for i in range(n)]
    vector = [sum(a * y for a, y in zip(columns[i], ys)) for i in range(n)]
    for i in range(n):
        pivot = max(range(i, n), key=lambda r: abs(matrix[r][i]))
        if abs(matrix[pivot][i]) < 1e-300:
            raise MetaError("the fit's runs do not separate its terms")
        matrix[i], matrix[pivot] = matrix[pivot], matrix[i]
        vector[i], vector[pivot] = vector[pivot], vector[i]
        for r in range(n):
            if r != i:
                factor = matrix[r][i] / matrix[i][i]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[i])]
                vector[r] -= factor * vector[i]
    coefficients = [vector[i] / matrix[i][i] for i in range(n)]
    residuals = [y - sum(c * col[k] for c, col in zip(coefficients, columns)) for k, y in enumerate(ys)]
    return coefficients, residuals


def model_error(runs, balance, tau=None):
    """Least squares of t_m = a + d [kept] - tau ln|offset - balance|: d lets the side that kept the old bit
    resolve from its own intercept (arden_rstsync_1's sides differ; arden_sync2_1's agree within 0.5 ps), and
    is fitted only when each side has a run and five runs or more are given. tau is fitted unless given."""
    xs = [math.log(abs(r["offset"] - balance)) for r in runs]
    ys = [r["t_m"] for r in runs]
    sides = {r["captured"] for r in runs}
    columns = [[1.0] * len(runs)]
    if len(sides) == 2 and len(runs) >= 5:
        columns.append([0.0 if r["captured"] else 1.0 for r in runs])
    if tau is None:
        columns.append(xs)
        coefficients, errors = solve(columns, ys)
        tau = -coefficients[-1]
    else:
        coefficients, errors = solve(columns, [y + tau * x for x, y in zip(xs, ys)])
    intercept = coefficients[0]
    return sum(e * e for e in errors), intercept, tau, max(abs(e) for e in errors)


def candidates(low, high, runs):
    """Trial balance points inside the bracket: even shares of it, and points dense in ln of the distance to
    each end. Each point appears once, since twins on either side of the best point would hide one side of it
    from the golden section (R33)."""
    offsets = [r["offset"] for r in runs]
    span = max(offsets) - min(offsets) if len(offsets) > 1 else 0.0
    far = max(span, 100e-12)
    low = low if math.isfinite(low) else min(offsets) - far
    high = high if math.isfinite(high) else max(offsets) + far
    width = high - low
    found = [low + width * k / GRID_SHARES for k in range(1, GRID_SHARES)]
    for k in range(1, 4 * GRID_DECADES):
        share = 10.0 ** (-k / 4) / 2
        found += [low + width * share, high - width * share]
    grid = []
    for b in sorted(found):
        if low < b < high and all(b != o for o in offsets) and (not grid or b - grid[-1] > width * 1e-9):
            grid.append(b)
    return grid


def locate(runs, tau0, prior=None, far=MASTER_FAR):
    """Balance estimate from the runs so far: None while too few runs have come near it. Runs further than
    far from the estimate are left out once two others remain, as t_m bends there. tau is fitted from
    FREE_TAU runs on; with fewer it is the other edge's, or the first slave's for the first edge."""
    near = useful(runs)
    low, high = bracket(runs)
    if not near:
        return None
    if len(near) == 1:
        if prior is None:
            return None
        r = near[0]
        # prior: the intercept and tau of the other edge's fit, for the same master loop
        distance = math.exp((prior[0] - r["t_m"]) / prior[1])
        guess = r["offset"] - distance if r["captured"] else r["offset"] + distance
        return min(max(guess, low), high)
    estimate = None
    for _ in range(3):
        if estimate is not None:
            close = [r for r in near if abs(r["offset"] - estimate) <= far]
            if len(close) < 2 or len(close) == len(near):
                break
            near = close
        estimate = best_fit(near, low, high, runs, None if len(near) >= FREE_TAU else (prior[1] if prior else tau0))
    return estimate


def best_fit(near, low, high, runs, tau):
    grid = sorted(candidates(low, high, runs))
    errors = [model_error(near, b, tau)[0] for b in grid]
    i = errors.index(min(errors))
    # golden section between the neighbours of the best grid point
    a, c = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        if c - a <= 1e-20:
            break
        x1, x2 = c - ratio * (c - a), a + ratio * (c - a)
        if model_error(near, x1, tau)[0] < model_error(near, x2, tau)[0]:
            c = x2
        else:
            a = x1
    return (a + c) / 2


def side_distance(run, estimate):
    return run["offset"] - estimate if run["captured"] else estimate - run["offset"]


def settled(runs, estimate, doubt, side):
    """Runs of one side (True: taken) within TCQ_FAR of balance on which the first slave resolved, at least
    SETTLED times the estimate's last change from it, so that their distance is known to a tenth or better;
    nearest first."""
    return sorted((r for r in runs if r["captured"] == side and r["tcq"] is not None and r["t_m"] is not None
                   and SETTLED * doubt <= side_distance(r, estimate) <= TCQ_FAR),
                  key=lambda r: side_distance(r, estimate))


def resolving_sides(runs, estimate):
    """The taken side always; the kept side where the first slave entered its band in a run near balance."""
    kept = any(not r["captured"] and r["tcq"] is not None and estimate - r["offset"] <= TCQ_FAR for r in runs)
    return (True, False) if kept else (True,)


def kept_probe(runs, estimate, doubt, taken):
    """The kept run that shows whether the first slave enters its band on the kept side: settled, and at most a
    factor e further from balance than the settled taken run nearest it, so that the master hovered about as
    long. None while there is none."""
    if not taken:
        return None
    probes = [r for r in runs if not r["captured"] and r["t_m"] is not None
              and SETTLED * doubt <= estimate - r["offset"] <= math.e * taken[0]["distance"]]
    return max(probes, key=lambda r: r["closest"]) if probes else None


def partner(points):
    """The settled run nearest balance that lies a factor e or more further than the nearest one."""
    return next((p for p in points[1:] if p["distance"] >= math.e * points[0]["distance"]), None) if points else None


def follow_holds(points, tau, tolerance=FOLLOW_RISE):
    """True when the run nearest balance has a partner (partner()) and the first slave's delay after the master
    has risen from the partner's by at most tolerance tau. The delay falls near balance wherever the master's
    long hover lets the slave's stacks pull it toward its own balance, and a fall keeps T0 taken from the
    nearest run on the safe side; a rise would not."""
    other = partner(points)
    return other is not None and points[0]["delay"] - other["delay"] <= tolerance * tau


def side_points(runs, estimate, doubt, side):
    return [{"distance": side_distance(r, estimate), "tcq": r["tcq"], "delay": r["tcq"] - r["t_m"]}
            for r in settled(runs, estimate, doubt, side)]


def done(runs, estimate, doubt, tau0):
    """Enough runs: the master's fit holds, and on each side where the first slave resolves, its delay after
    the master has settled in the two settled runs nearest balance."""
    if estimate is None:
        return False
    try:
        master = fit_master(runs, estimate)
    except MetaError:
        return False
    sides = resolving_sides(runs, estimate)
    if False not in sides and kept_probe(runs, estimate, doubt, side_points(runs, estimate, doubt, True)) is None:
        return False
    return all(follow_holds(side_points(runs, estimate, doubt, side), master["tau"]) for side in sides)


def next_offset(runs, estimate, doubt, tau0, step=BRACKET, nearest=NEAREST):
    """Where to run next, or None when done. Until a run has come near balance the search steps out from the
    last run. After that it approaches balance from the taken side, a little further than the estimate's last
    change; once that change allows, it places settled runs on each resolving side, a factor e squared nearer
    than the nearest until the slave's delay after the master settles, or further than the furthest until the
    master's runs span enough, inside TCQ_FAR, so that no two runs repeat a distance."""
    if estimate is None:
        low, high = bracket(runs)
        if math.isfinite(low) and math.isfinite(high):
            return (low + high) / 2
        last = runs[-1]
        size = step * 2 ** sum(1 for r in runs if r not in useful(runs))
        return last["offset"] - size if last["captured"] else last["offset"] + size
    if done(runs, estimate, doubt, tau0):
        return None
    floor = max(SETTLED * doubt, nearest)
    if floor * math.e ** 2 > TCQ_FAR:
        return estimate + max(doubt, nearest)
    try:
        tau = fit_master(runs, estimate)["tau"]
    except MetaError:
        tau = tau0
    for side in resolving_sides(runs, estimate):
        sign = 1 if side else -1
        points = side_points(runs, estimate, doubt, side)
        if not points:
            # a kept side resolves only near balance: start where a run of it first entered the band
            entered = [side_distance(r, estimate) for r in runs if r["captured"] == side and r["tcq"] is not None
                       and 0 < side_distance(r, estimate) <= TCQ_FAR]
            target = min([TCQ_FAR / 2] + entered)
            if target >= floor:
                return estimate + sign * target
            return estimate + max(doubt, nearest)
        if follow_holds(points, tau):
            continue
        other = partner(points)
        farther = points[0]["distance"] * math.e ** 2
        # a kept run further out may not enter the band at all, so the kept side takes its partner nearer in
        if other is None and side and farther <= TCQ_FAR:
            return estimate + sign * farther
        closer = points[0]["distance"] / math.e ** 2
        if closer < floor <= points[0]["distance"] / (1.01 * math.e):
            closer = floor
        if closer >= floor:
            return estimate + sign * closer
        if floor > nearest:
            return estimate + max(doubt, nearest)
        if other is not None:
            raise MetaError(f"the first slave's delay after the master rises by "
                            f"{(points[0]['delay'] - other['delay']) * 1e12:.1f} ps from the run "
                            f"{other['distance']:.3g} s to the run {points[0]['distance']:.3g} s from balance")
        raise MetaError(f"the {'taken' if side else 'kept'} side has one settled run on which the first slave "
                        f"resolves, {points[0]['distance']:.3g} s from balance, and no room for a second")
    points = side_points(runs, estimate, doubt, True)
    if False not in resolving_sides(runs, estimate) and kept_probe(runs, estimate, doubt, points) is None:
        return estimate - points[0]["distance"]
    # the sides hold, so the master's fit is what is left: widen its span nearer balance, then further out,
    # then fill its widest gap
    closer = points[0]["distance"] / math.e ** 2
    if closer >= floor:
        return estimate + closer
    farther = points[-1]["distance"] * math.e ** 2
    if farther <= TCQ_FAR:
        return estimate + farther
    distances = sorted(abs(r["offset"] - estimate) for r in useful(runs)
                       if floor <= abs(r["offset"] - estimate) <= MASTER_FAR)
    gaps = [(b / a, a, b) for a, b in zip(distances, distances[1:])]
    if gaps and max(gaps)[0] > math.e ** 2:
        _, a, b = max(gaps)
        return estimate + math.sqrt(a * b)
    if distances and distances[-1] * math.e ** 2 <= MASTER_FAR:
        return estimate + distances[-1] * math.e ** 2
    if floor > nearest:
        return estimate + max(doubt, nearest)
    # the balance is known past the nearest run, and another run at a distance already taken would not change
    # the fit
    try:
        fit_master(runs, estimate)
    except MetaError as err:
        raise MetaError(f"with the runs near balance settled, {err}") from None
    return estimate + max(doubt, nearest)


# SLOPE FIT
def line(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MetaError("the fit's offsets are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - intercept - slope * x) for x, y in zip(xs, ys))
    return slope, intercept, residual


def fit_master(runs, balance, far=MASTER_FAR, min_points=MIN_POINTS, min_rise=MIN_RISE,
               max_residual=MAX_RESIDUAL):
    """The master's tau from t_m = a - tau ln|offset - balance| over the runs within far of balance. Fails
    unless min_points runs lie there, t_m rises monotonically toward balance on each side over min_rise tau,
    and no run leaves the line by more than max_residual tau."""
    points = []
    for r in useful(runs):
        distance = abs(r["offset"] - balance)
        if distance == 0:
            raise MetaError("a run lies on the balance point itself")
        if not math.isfinite(r["t_m"]):
            raise MetaError("a resolution time is not finite")
        if distance <= far:
            points.append((distance, r["t_m"], r["captured"]))
    if len(points) < min_points:
        raise MetaError(f"only {len(points)} runs within {far:g} s of balance came near it, fewer than {min_points}")
    for side in (True, False):
        ordered = sorted((d, t) for d, t, c in points if c == side)
        if any(b[1] >= a[1] for a, b in zip(ordered, ordered[1:])):
            raise MetaError("the resolution time does not rise monotonically toward the balance point")
    xs = [math.log(d) for d, _, _ in points]
    near = [r for r in useful(runs) if abs(r["offset"] - balance) <= far]
    _, intercept, tau, residual = model_error(near, balance)
    if tau <= 0:
        raise MetaError("the resolution time does not rise toward the balance point")
    rise = (max(xs) - min(xs))
    if residual > max_residual * tau:
        raise MetaError(f"the resolution time is not linear in ln(offset): residual {residual / tau:.3g} tau "
                        f"against at most {max_residual:g}")
    if rise < min_rise:
        raise MetaError(f"the runs near balance span only {rise:.2f} tau, fewer than {min_rise:g}")
    return {"tau": tau, "a": intercept, "residual": residual / tau, "points": len(points), "rise": rise}


def fit_side(points, tau, tolerance=FOLLOW_RISE):
    """The first slave's resolution on one side of balance, from the settled runs (side_points, nearest first).
    Near balance the slave leaves its band a delay after the master resolves that does not grow as the master
    hovers longer, so its resolution time is at most c - tau ln(distance) with the master's tau and c from the
    run nearest balance. Fails unless that run has a partner (partner()) from whose delay its own has risen by
    at most tolerance tau, and the resolution time rises monotonically toward balance."""
    if len(points) < 2:
        raise MetaError(f"only {len(points)} settled runs on the side, fewer than 2")
    if any(not (math.isfinite(p["tcq"]) and math.isfinite(p["delay"])) for p in points):
        raise MetaError("a resolution time of the first slave is not finite")
    if any(b["tcq"] >= a["tcq"] for a, b in zip(points, points[1:])):
        raise MetaError("the first slave's resolution time does not rise monotonically toward the balance point")
    first, other = points[0], partner(points)
    if other is None:
        raise MetaError(f"no settled run lies a factor e or more further from balance than the nearest, "
                        f"{first['distance']:.3g} s")
    moved = first["delay"] - other["delay"]
    if moved > tolerance * tau:
        raise MetaError(f"the first slave's delay after the master rises {moved * 1e12:+.1f} ps toward balance "
                        f"between the runs {other['distance']:.3g} s and {first['distance']:.3g} s from it, more "
                        f"than {tolerance:g} of tau ({tau * 1e12:.1f} ps)")
    return {"c": first["tcq"] + tau * math.log(first["distance"]), "delay": first["delay"], "moved": moved,
            "points": len(points), "nearest": first["distance"]}


def window_t0(cs, tau):
    """Width of data time, over the sides of balance on which the first slave resolves, in which it is still
    within half of VDD of its balance t after the CLK edge: T0 exp(-t / tau), with T0 the sum of exp(c / tau)
    over those sides."""
    return sum(math.exp(c / tau) for c in cs)


# SECOND STAGE
def follow(time, deviation, second, vdd, sign):
    """Delay from the first slave's resolution to tm1's half-VDD crossing in the slave run. The slave counts as
    resolved when its node pair has moved half of VDD from its balance: its balance may lie either side of half
    VDD, so a crossing of s1 alone would not mark the same point in each sample. sign is the way the slave
    leaves balance, and tm1 follows it the same way."""
    if not (len(time) == len(deviation) == len(second) and len(time) >= 2):
        raise MetaError("the slave run's waveforms are missing or of unequal length")
    s_cross = [at for at, d in crossings(time, [sign * v for v in deviation], vdd / 2, 2e-12) if d > 0]
    if not s_cross:
        raise MetaError(f"the first slave does not move half of VDD in the {time[-1] * 1e9:.3g} ns of its run")
    t_cross = [at for at, d in crossings(time, second, vdd / 2, 2e-12) if d == sign]
    if t_cross:
        # tm1 may cross before the slave has resolved, where it sits near half VDD itself (seed 26 of
        # arden_rstsync_1 at slow, 222 ps before); the setup is then taken as zero, not as a gain for the slave
        return max(t_cross[-1] - s_cross[0], 0.0)
    if sign * (second[0] - vdd / 2) > 0 and sign * (second[-1] - vdd / 2) > 0:
        # tm1 sits so near half VDD at the balance point that the 0.5 mV split already puts it on the new
        # side: the second stage reads the new value as soon as the slave leaves balance (seed 34 of
        # arden_sync2_1 at typ)
        return 0.0
    raise MetaError(f"tm1 does not cross half VDD in the {time[-1] * 1e9:.3g} ns of the slave run")


# THE SAMPLE
class Sample:
    def __init__(self, spice, cell, vdd, pre=PRE_CYCLE):
        self.spice, self.cell, self.vdd, self.transients = spice, cell, vdd, 0
        self.step = STEP
        self.spec = CELLS[cell]
        self.nodes = self.spec["nodes"]
        self.max_transients = MAX_TRANSIENTS
        if not (math.isfinite(pre) and pre >= 0):
            raise MetaError(f"the earlier CLK cycle is {pre!r} s, not zero or a positive time")
        self.pre = pre
        self.data_edge = LEAD
        self.difference = 0.0       # the first slave's pair at its balance point, from slave_balance

    def params(self, **values):
        for name, value in values.items():
            self.spice.command(f"alterparam {name}={value!r}")
        self.spice.command("reset")

    def transient(self, flag, stop):
        if self.transients == self.max_transients:
            raise MetaError(f"the sample needs more than {self.max_transients} transients")
        self.transients += 1
        if flag:
            self.spice.command(f"stop when v({flag}) > 0.5")
        self.spice.command(f"tran {self.step!r} {stop!r}")
        if flag:
            self.spice.command("delete all")

    def waves(self, *names):
        return [self.spice.vector(name) for name in names]

    def pairs(self):
        time, clock, m, mb, s, sb = self.waves("time", "CLK", *self.nodes["master"], *self.nodes["slave"])
        return time, clock, [a - b for a, b in zip(m, mb)], [a - b for a, b in zip(s, sb)]

    # MASTER
    def master_params(self, edge, offset, fall=None):
        """A master run: the data edge, the capturing CLK edge offset after it, and one CLK cycle of self.pre
        before that edge, so that the first slave's stacks start where a running clock leaves them. fall is
        the CLK fall after the capturing edge; without it CLK stays high."""
        old = 0 if edge == "rise" else 1
        if self.pre and self.data_edge + offset - self.pre < CLOCK_RAMP:
            # a search that strays far below its guess moves the data edge later; only relative times matter
            self.place(offset)
        clock = self.data_edge + offset
        if self.pre:
            pulse = dict(pon=1, prise=clock - self.pre, pfall=clock - self.pre / 2)
        else:
            pulse = dict(pon=0, prise=clock / 3, pfall=2 * clock / 3)
        if pulse["prise"] < CLOCK_RAMP or clock - pulse["pfall"] < CLOCK_RAMP:
            raise MetaError(f"an offset of {offset * 1e12:.6g} ps leaves no room for the earlier CLK cycle")
        return dict(dedge=self.data_edge, off=offset, clkon=1, cfall=1.0 if fall is None else clock + fall,
                    dold=old, dnew=1 - old, dback=1.0, hold1=1, hold2=1, release=RELEASE,
                    f1=old * self.vdd, f2=(1 - old) * self.vdd, **pulse)

    def master(self, edge, offset):
        settings = self.master_params(edge, offset)
        self.params(**settings)
        clock = self.data_edge + offset
        self.transient("mflag", clock + AFTER_EDGE)
        time, clock_wave, dm, ds = self.pairs()
        result = read_master(time, clock_wave, dm, ds, self.vdd, 1 if edge == "rise" else -1, self.difference,
                             start=settings["pfall"] + CLOCK_RAMP)
        result["offset"] = offset
        return result

    def place(self, guess):
        """The data edge for a search about guess: the earlier CLK cycle starts near START."""
        self.data_edge = max(self.pre + START - guess, LEAD)
        return self.data_edge

    def edge(self, edge, guess, tau0, prior=None, report=None):
        runs, estimate, doubt = [], None, None
        data_edge = self.place(guess)
        offset = guess
        while offset is not None:
            runs.append(self.master(edge, offset))
            runs[-1]["near"] = runs[-1]["t_m"] is not None and runs[-1]["t_m"] >= tau0
            if report:
                r = runs[-1]
                report(f"   {edge} offset {offset * 1e12:.6f} ps: {'taken' if r['captured'] else 'kept'}, t_m "
                       f"{'-' if r['t_m'] is None else '%.2f ps' % (r['t_m'] * 1e12)}, first slave "
                       f"{'-' if r['tcq'] is None else '%.2f ps' % (r['tcq'] * 1e12)}"
                       + ("" if r["captured"] else f", closest {r['closest']:+.3f} V"))
            previous, estimate = estimate, locate(runs, tau0, prior)
            if estimate is not None:
                nearest = min(abs(r["offset"] - estimate) for r in useful(runs))
                doubt = abs(estimate - previous) if previous is not None else FIRST_DOUBT * nearest
            offset = next_offset(runs, estimate, doubt, tau0)
        master = fit_master(runs, estimate)
        sides = {}
        for side in resolving_sides(runs, estimate):
            sides["taken" if side else "kept"] = fit_side(side_points(runs, estimate, doubt, side), master["tau"])
        probe = kept_probe(runs, estimate, doubt, side_points(runs, estimate, doubt, True))
        return {"balance": estimate, "runs": runs, "master": master, "sides": sides,
                "windows": {name: math.exp(fit["c"] / master["tau"]) for name, fit in sides.items()},
                "closest": None if probe is None else probe["closest"], "data_edge": data_edge,
                "t0": window_t0([fit["c"] for fit in sides.values()], master["tau"])}

    # SLAVE
    def slave_balance(self):
        """The first slave's balance point with CLK low, and which way tm1 must move when the slave leaves it:
        with the slave on its balance the second stage already reads one value, and only a late resolution
        toward the other one has to reach the second master before CLK rises."""
        data = self.spec["slave"][self.spec["data"]]
        self.params(clkon=0, pon=0, dold=data, dnew=data, hold1=1, hold2=0, release=1.0)
        lo, hi = 0.0, self.vdd
        found = None
        for step in (SWEEP_COARSE, SWEEP_FINE):
            self.spice.command(f"dc vf1 {lo!r} {hi!r} {step!r}")
            sweep, current, other, second = self.waves("v-sweep", "vf1#branch", self.nodes["slave"][1],
                                                          self.nodes["second"])
            # as in latch_tau.py: the forcing source's current crosses zero upward only at the balance point
            found = balance_point(sweep, current, other)
            lo, hi = found[0] - 4 * step, found[0] + 4 * step
        # With both slave nodes held on the balance point, tm1 may sit near half VDD (0.567 V of 1.2 V in seed 34
        # of arden_sync2_1 at typ), so the side it reads is taken from an operating point held there, not from
        # the sweep, which holds s1 alone.
        self.params(hold1=1, hold2=1, f1=found[0], f2=found[1])
        self.spice.command("op")
        held = self.waves(self.nodes["second"])[0][0]
        self.difference = found[0] - found[1]
        self.params(sdiff=self.difference)
        return found, (1 if held < self.vdd / 2 else -1)

    def slave_params(self, balance, sign):
        """The slave run's start: both slave nodes held half of SLAVE_SPLIT either side of the balance point
        through one CLK pulse, and released after it with CLK low, toward the value that tm1 does not hold."""
        data = self.spec["slave"][self.spec["data"]]
        split = sign * SLAVE_SPLIT / 2
        pulse = dict(pon=1 if self.pre else 0, prise=SLAVE_PULSE[0], pfall=SLAVE_PULSE[1])
        return dict(clkon=1, cfall=1.0, dold=data, dnew=data, dback=1.0, hold1=1, hold2=1, release=SLAVE_RELEASE,
                    f1=balance[0] + split, f2=balance[1] - split, **pulse)

    def slave(self, balance, sign):
        """One transient in two parts. For SLAVE_PHASE after its release, CLK is low and the first slave
        diverges from its balance point toward the value that tm1 does not hold yet: its tau, and the delay
        from its resolution to tm1's half-VDD crossing through the open gate. Then the reference: each data edge
        (for the reset synchroniser, the release after a short reset) 0.8 ns ahead of its CLK edge, which gives
        where the master's node pair crosses zero after each data edge and the delay from CLK to cn."""
        data = self.spec["slave"][self.spec["data"]]
        end = SLAVE_RELEASE + SLAVE_PHASE
        ref = {name: end + at for name, at in REFERENCE.items()}
        if data == 0:
            # data rises into the master, CLK takes it, CLK falls and data falls into the master
            rising, falling = ref["data"], ref["back"]
            edges = dict(dedge=ref["data"], dback=ref["back"], cfall=ref["fall"], stop=ref["stop"])
        else:
            # the data pin is RESET_B: a reset pulse, then the release that the master takes
            rising, falling = ref["data"] + RESET_PULSE, None
            edges = dict(dedge=ref["data"], dback=rising, cfall=1.0, stop=rising + ref["fall"] - ref["data"])
        settings = self.slave_params(balance, sign)
        settings.update(off=rising + ref["rise"] - ref["data"] - edges["dedge"], dedge=edges["dedge"],
                        cfall=edges["cfall"], dnew=1 - data, dback=edges["dback"])
        self.params(**settings)
        self.transient(None, edges["stop"])
        time, clock, dm, _ = self.pairs()
        s, sb, second, cn = self.waves(*self.nodes["slave"], self.nodes["second"], self.nodes["cn"])

        # SLAVE PART
        part = [i for i, t in enumerate(time) if SLAVE_RELEASE <= t <= end]
        t_slave = [time[i] for i in part]
        difference = balance[0] - balance[1]
        deviation = [s[i] - sb[i] - difference for i in part]
        try:
            fit = fit_tau(t_slave, deviation, SLAVE_LOW, SLAVE_HIGH)
        except TauError as err:
            raise MetaError(f"slave divergence: {err}") from None
        fit["follow"] = follow(t_slave, deviation, [second[i] for i in part], self.vdd, sign)

        # REFERENCE PART
        clock_at = [at for at, d in crossings(time, clock, self.vdd / 2, end) if d > 0]
        cn_at = [at for at, d in crossings(time, cn, self.vdd / 2, end) if d < 0]
        if not clock_at or not cn_at:
            raise MetaError("CLK or cn does not switch in the reference")
        delay = cn_at[0] - clock_at[0]
        guesses = {}
        for edge, after in (("rise", rising), ("fall", falling)):
            if edge not in self.spec["edges"]:
                continue
            sense = 1 if edge == "rise" else -1
            before = next(sense * v for t, v in zip(time, dm) if t >= after - DATA_RAMP / 2)
            if before > -RESOLVED * self.vdd:
                raise MetaError(f"the master does not hold the old bit before the data {edge} in the reference")
            found = [at for at, d in crossings(time, [sense * v for v in dm], 0.0, after) if d > 0]
            if not found:
                raise MetaError(f"the master does not take the {edge} of the data in the reference")
            # The write stops before cn reaches half VDD: a lag of 0.65 of that delay put the guess within 2 ps
            # of balance on arden_sync2_1 at typ and slow, both edges (seed 1), against 19 to 26 ps for a lag of 1.
            guesses[edge] = found[0] - after - LAG * delay
        fit["guesses"], fit["cn"] = guesses, delay
        return fit


def measure(spice, cell, vdd, report=print, max_transients=MAX_TRANSIENTS, pre=PRE_CYCLE):
    """Every figure of one sample, in seconds."""
    sample = Sample(spice, cell, vdd, pre)
    sample.max_transients = max_transients
    balance, sign = sample.slave_balance()
    slave = sample.slave(balance, sign)
    guesses, cn = slave["guesses"], slave["cn"]
    # At the typical corner a 5 ps step (an eighth of tau) left t_m 1.5 ps (3.8 % of tau) off its line within
    # 1e-14 s of balance. A twelfth of tau moved tau by 0.1 % and T0 by 0.5 % against a 32nd on the nominal cells
    # at typ. The slave's tau sets the step for the rest of the sample.
    sample.step = min(STEP, STEP_SHARE * slave["tau"])
    # The second stage's setup is taken as the delay from the first slave's resolution to tm1's half-VDD
    # crossing: the second master must have passed the new value to tm1 by the CLK edge. That leaves out the
    # gate's closing delay after CLK, which helps, and the loop's settling after tm1 crosses, which hurts; a
    # bisection of the CLK edge (benches/meta_setup.py) found the first the larger in each cell and corner, so
    # the figure errs long (doc/mismatch.rst). The delay less CLK to cn, tried first, read 39 ps short for
    # arden_rstsync_1 at typ.
    setup = slave["follow"]
    report(f"slave balance {balance[0]:.5f} V / {balance[1]:.5f} V, tau {slave['tau'] * 1e12:.2f} ps; tm1 "
           f"{slave['follow'] * 1e12:.1f} ps after s1, CLK to cn {cn * 1e12:.1f} ps, setup {setup * 1e12:.1f} ps")
    edges, prior = {}, None
    for edge in sample.spec["edges"]:
        found = sample.edge(edge, guesses[edge], slave["tau"], prior, report)
        prior = (found["master"]["a"], found["master"]["tau"])
        edges[edge] = found
        sides = "; ".join(f"{name} side window {found['windows'][name]:.4g} s, delay {fit['delay'] * 1e12:.2f} ps "
                          f"(moved {fit['moved'] * 1e12:+.2f} ps) over {fit['points']} runs"
                          for name, fit in found["sides"].items())
        if "kept" not in found["sides"]:
            closest = found["closest"]
            sides += ("; kept side: no settled run" if closest is None else
                      f"; kept side never within half of VDD of the slave's balance ({-closest:.3f} V short)")
        report(f"{edge}: guess {guesses[edge] * 1e12:.3f} ps, balance {found['balance'] * 1e12:.6f} ps; master tau "
               f"{found['master']['tau'] * 1e12:.2f} ps over {found['master']['points']} runs, residual "
               f"{found['master']['residual']:.4f} tau, {found['master']['rise']:.2f} tau; first slave: {sides}; "
               f"T0 {found['t0']:.4g} s")
    report(f"transients {sample.transients}")
    return {"slave": slave, "setup": setup, "edges": edges, "transients": sample.transients,
            "difference": sample.difference, "sample": sample}


# FIGURES
FIGURES = ("tau_ps", "tau_master_ps", "tau_slave_ps", "setup_ps", "t0_ps", "fail_fraction", "mtbf_years")


def figures(found, f_clk, f_data, with_mtbf=True):
    """The printed figures of one sample: the worse data edge's, by failure fraction."""
    slave, setup = found["slave"]["tau"], found["setup"]
    worst = None
    for edge, fit in found["edges"].items():
        fraction = fail_fraction(fit["t0"], fit["master"]["tau"], slave, setup, f_clk)
        if worst is None or fraction > worst[0]:
            worst = (fraction, edge, fit)
    fraction, edge, fit = worst
    out = {"tau_ps": max(max(f["master"]["tau"] for f in found["edges"].values()), slave) * 1e12,
           "tau_master_ps": fit["master"]["tau"] * 1e12, "tau_slave_ps": slave * 1e12,
           "setup_ps": setup * 1e12, "t0_ps": fit["t0"] * 1e12, "fail_fraction": fraction}
    if with_mtbf:
        out["mtbf_years"] = mtbf_years(fraction, f_data)
    return out, edge


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meta", description="first-stage metastability of one sample")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--f-clk", type=float, default=float(os.environ.get("SIGNOFF_F_CLK", "nan")))
    parser.add_argument("--f-data", type=float, default=float(os.environ.get("SIGNOFF_F_DATA", "nan")))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--max-transients", type=int, default=MAX_TRANSIENTS,
                        help="for comparisons outside the spec rows only; the rows run with the default")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--pre-cycle", type=float,
                        help="the CLK cycle before the capturing edge in s, 0 for none; for comparisons outside "
                             "the spec rows only, which take it from PRE_CYCLES by corner")
    args = parser.parse_args(argv)
    from arden.spice.shared import Shared

    def report(line):
        print(line, file=sys.stderr, flush=True)

    # the MTBF is of a data slice; the reset synchroniser's releases have no rate of their own
    with_mtbf = CELLS[args.cell]["data"] == "D"
    names = [n for n in FIGURES if with_mtbf or n != "mtbf_years"]
    for name, value in (("header", args.header), ("netlist", args.netlist)):
        if not value or not Path(value).is_file():
            report(f"meta: FAILED: no {name} file {value!r}")
            return 1
    for name, value in (("vdd", args.vdd), ("f_clk", args.f_clk), ("f_data", args.f_data)):
        if not math.isfinite(value) or value <= 0:
            report(f"meta: FAILED: {name} is {value}, not a positive number")
            return 1
    pre = args.pre_cycle if args.pre_cycle is not None else PRE_CYCLES.get(args.corner)
    if pre is None:
        report(f"meta: FAILED: no earlier CLK cycle for corner {args.corner!r}; give --pre-cycle")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        (out / "deck.sp").write_text(deck(args.header, args.netlist, args.cell, args.vdd))
        spice = Shared(out / "ngspice.log")
        spice.load(out / "deck.sp")
        found = measure(spice, args.cell, args.vdd, report, args.max_transients, pre)
        values, edge = figures(found, args.f_clk, args.f_data, with_mtbf)
    except SpiceError as err:
        report(f"meta: FAILED: simulation: {err}")
        return 1
    except (MetaError, FailureError) as err:
        # A measure that cannot be made is printed as failed, so every row on this bench fails.
        report(f"meta: no fit: {err}")
        for name in names:
            print(f"{name} = failed")
        return 0
    report(f"worse data edge: {edge}")
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    for side in ("taken", "kept"):
        print(f"t0_{side}_ps = {found['edges'][edge]['windows'].get(side, 0.0) * 1e12:.6g}")
    print(f"transients = {found['transients']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
