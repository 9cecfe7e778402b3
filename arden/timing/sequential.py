import re

from ..spice.measure import MeasureError, crossing, grid, integral, read_table, transition
from ..spice.run import CONTROL, SpiceError, header
from .logic import when_of

CONSTRAINT_SLEWS_NS = (0.02, 0.15, 0.6)
STEPS = 11                   # bisection steps of a constraint search
SETTLED = 0.1                # share of VDD within which Q counts as at its rail
FAST_NS = 0.02               # slew of the edges that only set the state
SETTLE_NS = 1.0


def ramp(slew_ns):
    return slew_ns / 0.6


class Stimulus:
    """Piecewise-linear sources whose corner times and levels are deck parameters or numbers."""

    def __init__(self):
        self.params = {}
        self.sources = {}

    def param(self, name, value):
        self.params[name] = value

    def source(self, pin, points):
        self.sources[pin] = points

    def lines(self):
        lines = [f".param {name}={value:.6g}" for name, value in self.params.items()]
        for pin, points in self.sources.items():
            text = " ".join(f"{{{t}}} {{{v}}}" for t, v in points)
            lines.append(f"v{pin} {pin} 0 pwl({text})")
        return lines


def step_source(start_level, edges):
    """PWL points for a level that starts at start_level and moves at each (time, ramp, level) edge.
    Times and ramps are expressions in seconds, levels are expressions in volts."""
    points = [("0", start_level)]
    for time, ramp_expr, level in edges:
        previous = points[-1][1]
        points += [(time, previous), (f"({time})+({ramp_expr})", level)]
    return points


def pulse_source(rest, active):
    """A pulse from rest to active that starts at t2 and is off wide at half swing. One narrower than its ramp
    turns back before it reaches the active level."""
    rise = "min(off,rc)"
    level = f"({rest})+(({active})-({rest}))*{rise}/rc"
    return [("0", rest), ("t2", rest), (f"t2+{rise}", level), (f"t2+max(off,{rise})+1e-14", level),
            (f"t2+max(off,{rise})+{rise}+2e-14", rest)]


# STIMULUS TIMELINE
# The first CLK edge at 0.2 ns sets Q, the clock falls at 0.7 ns and the measured events start at T2.
FIRST, FALL, SET = 0.2e-9, 0.7e-9, 0.9e-9


class Sequential:
    def __init__(self, spec, corner):
        self.spec, self.corner = spec, corner
        roles = spec.sequential
        self.clock, self.data, self.clear, self.output = roles["clock"], roles["data"], roles["clear"], roles["output"]
        self.vdd = corner.vdd

    # CLOCK TO Q
    def clock_job(self, folder):
        """CLK to Q for each slew and load, Q rising and falling, and the same edges with Q still."""
        s = Stimulus()
        s.param("t2", 1.5e-9)
        s.param("rc", ramp(0.02) * 1e-9)
        s.param("t3", 3.0e-9)
        s.param("d0", 0)
        s.param("d1", 1)
        s.param("load", 1e-15)
        vdd = "vdd"
        s.source(self.clock, step_source("0", [(f"{FIRST}", f"{ramp(FAST_NS)}n", vdd), (f"{FALL}", f"{ramp(FAST_NS)}n", "0"),
                                               ("t2", "rc", vdd), ("t3", "rc", "0")]))
        s.source(self.data, step_source("d0*vdd", [(f"{SET}", f"{ramp(FAST_NS)}n", "d1*vdd")]))
        s.source(self.clear, [("0", vdd)])
        runs, control = [], []
        for kind, d0, d1 in (("rise", 0, 1), ("fall", 1, 0), ("still_low", 0, 0), ("still_high", 1, 1)):
            for i, slew in enumerate(self.spec.slews):
                loads = self.spec.loads if kind in ("rise", "fall") else self.spec.loads[:1]
                for j, load in enumerate(loads):
                    rc = ramp(slew) * 1e-9
                    t3 = 1.5e-9 + rc + (SETTLE_NS + self.spec.settle_ns_per_pf * load) * 1e-9
                    stop = t3 + rc + 0.5e-9
                    name = f"clk_{kind}_{i}_{j}.txt"
                    control += [f"alterparam rc={rc:.6g}", f"alterparam t3={t3:.6g}", f"alterparam d0={d0}",
                                f"alterparam d1={d1}", f"alterparam load={load * 1e-12:.6g}", "reset",
                                f"tran {max(rc / 20, 0.5e-12):.4g} {stop:.6g} 0 {max(min(rc / 20, 5e-12), 0.5e-12):.4g}",
                                f"wrdata {name} v({self.clock}) v({self.output}) i(vvdd) i(v{self.clock})"]
                    runs.append((kind, i, j, slew, load, rc, t3, name))
        lines = header(self.spec, self.corner, "CLK to Q") + s.lines() + [f"cload {self.output} 0 {{load}}"]
        lines += [".control"] + CONTROL + control + [".endc", ".end", ""]

        def collect():
            return [self.measure_clock(folder / name, kind, i, j, slew, load, rc, t3)
                    for kind, i, j, slew, load, rc, t3, name in runs]

        return "\n".join(lines), collect

    def measure_clock(self, path, kind, i, j, slew, load, rc, t3):
        names = [f"v({self.clock})", f"v({self.output})", "i(vvdd)", f"i(v{self.clock})"]
        data = read_table(path, ["time"] + names)
        time, clk, q, supply, drive = (data[n] for n in ["time"] + names)
        vdd = self.vdd
        t2 = 1.5e-9
        t_clk = crossing(time, clk, vdd / 2, "rise", t2)
        result = {"kind": kind, "i": i, "j": j}
        power = [-current * vdd for current in supply]
        at = lambda t: power[min(range(len(time)), key=lambda n: abs(time[n] - t))]
        before, after = t2 - 0.02e-9, t3 - 0.02e-9
        energy = integral(time, power, before, after) - at(before) * (t_clk - before) - at(after) * (after - t_clk)
        if kind in ("rise", "fall"):
            t_q = crossing(time, q, vdd / 2, kind, t2)
            result["delay_ns"] = (t_q - t_clk) * 1e9
            result["transition_ns"] = transition(time, q, vdd, kind, t2) * 1e9
            if kind == "rise":
                energy -= load * 1e-12 * vdd * vdd
            target = vdd if kind == "rise" else 0.0
            if abs(q[-1] - target) > SETTLED * vdd:
                raise MeasureError(f"{path.name}: Q ends at {q[-1]:.3g} V, not at its new rail")
        else:
            level = vdd if kind == "still_high" else 0.0
            if max(abs(v - level) for v, t in zip(q, time) if t > t2) > SETTLED * vdd:
                raise MeasureError(f"{path.name}: Q moves on a CLK edge that should leave it still")
            t_fall = crossing(time, clk, vdd / 2, "fall", t3)
            end = time[-1]
            fall_energy = integral(time, power, after, end) - at(after) * (t_fall - after) - power[-1] * (end - t_fall)
            result["rise_energy_pj"] = energy * 1e12
            result["fall_energy_pj"] = fall_energy * 1e12
            charge_rise = -integral(time, drive, before, after)
            charge_fall = integral(time, drive, after, end)
            result["clock_rise_pf"] = charge_rise / vdd * 1e12
            result["clock_fall_pf"] = charge_fall / vdd * 1e12
        result["energy_pj"] = energy * 1e12
        return result

    # RESET_B TO Q
    def clear_job(self, folder, clock_level, data_level):
        s = Stimulus()
        s.param("t2", 1.5e-9)
        s.param("rr", ramp(0.02) * 1e-9)
        s.param("t3", 3.0e-9)
        s.param("load", 1e-15)
        fast = f"{ramp(FAST_NS)}n"
        clock_edges = [(f"{FIRST}", fast, "vdd")] + ([] if clock_level else [(f"{FALL}", fast, "0")])
        s.source(self.clock, step_source("0", clock_edges))
        s.source(self.data, step_source("vdd", [(f"{SET}", fast, f"{data_level}*vdd")]))
        s.source(self.clear, step_source("vdd", [("t2", "rr", "0"), ("t3", "rr", "vdd")]))
        runs, control = [], []
        for i, slew in enumerate(self.spec.slews):
            for j, load in enumerate(self.spec.loads):
                rr = ramp(slew) * 1e-9
                t3 = 1.5e-9 + rr + (SETTLE_NS + self.spec.settle_ns_per_pf * load) * 1e-9
                stop = t3 + rr + 0.5e-9
                name = f"clear_{clock_level}{data_level}_{i}_{j}.txt"
                control += [f"alterparam rr={rr:.6g}", f"alterparam t3={t3:.6g}",
                            f"alterparam load={load * 1e-12:.6g}", "reset",
                            f"tran {max(rr / 20, 0.5e-12):.4g} {stop:.6g} 0 {max(min(rr / 20, 5e-12), 0.5e-12):.4g}",
                            f"wrdata {name} v({self.clear}) v({self.output}) i(vvdd) i(v{self.clear})"]
                runs.append((i, j, slew, load, rr, t3, name))
        lines = header(self.spec, self.corner, "RESET_B to Q") + s.lines() + [f"cload {self.output} 0 {{load}}"]
        lines += [".control"] + CONTROL + control + [".endc", ".end", ""]

        def collect():
            return [self.measure_clear(folder / name, i, j, t3) for i, j, slew, load, rr, t3, name in runs]

        return "\n".join(lines), collect

    def measure_clear(self, path, i, j, t3):
        names = [f"v({self.clear})", f"v({self.output})", "i(vvdd)", f"i(v{self.clear})"]
        data = read_table(path, ["time"] + names)
        time, clear, q, supply, drive = (data[n] for n in ["time"] + names)
        vdd, t2 = self.vdd, 1.5e-9
        if q[min(range(len(time)), key=lambda n: abs(time[n] - t2))] < (1 - SETTLED) * vdd:
            raise MeasureError(f"{path.name}: Q is not 1 before RESET_B falls")
        t_clear = crossing(time, clear, vdd / 2, "fall", t2)
        t_q = crossing(time, q, vdd / 2, "fall", t2)
        power = [-current * vdd for current in supply]
        at = lambda t: power[min(range(len(time)), key=lambda n: abs(time[n] - t))]
        before, after = t2 - 0.02e-9, t3 - 0.02e-9
        energy = integral(time, power, before, after) - at(before) * (t_clear - before) - at(after) * (after - t_clear)
        if max(q[n] for n in range(len(time)) if time[n] > t3) > SETTLED * vdd:
            raise MeasureError(f"{path.name}: Q rises when RESET_B is released")
        return {"i": i, "j": j, "delay_ns": (t_q - t_clear) * 1e9,
                "transition_ns": transition(time, q, vdd, "fall", t2) * 1e9, "energy_pj": energy * 1e12,
                "clear_fall_pf": integral(time, drive, before, after) / vdd * 1e12,
                "clear_rise_pf": -integral(time, drive, after, time[-1]) / vdd * 1e12}

    # CONSTRAINTS
    def constraint_job(self, folder, kind):
        """A bisection for each point of a constraint table, inside ngspice; see search_control."""
        s = Stimulus()
        fast = f"{ramp(FAST_NS)}n"
        s.param("off", 0)
        s.param("rc", ramp(0.02) * 1e-9)
        s.param("rd", ramp(0.02) * 1e-9)
        s.param("t2", 3e-9)
        tc50 = "(t2+rc/2)"
        if kind in ("setup_rise", "setup_fall"):
            d0 = 0 if kind == "setup_rise" else 1
            s.source(self.clock, step_source("0", [(f"{FIRST}", fast, "vdd"), (f"{FALL}", fast, "0"), ("t2", "rc", "vdd")]))
            s.source(self.data, step_source(f"{d0}*vdd", [(f"{tc50}-off-rd/2", "rd", f"{1 - d0}*vdd")]))
            s.source(self.clear, [("0", "vdd")])
            target, capture = 1 - d0, True
        elif kind in ("hold_rise", "hold_fall"):
            # Q starts at the other value, so the edge must move it while D leaves after the edge
            d0 = 0 if kind == "hold_rise" else 1
            s.source(self.clock, step_source("0", [(f"{FIRST}", fast, "vdd"), (f"{FALL}", fast, "0"), ("t2", "rc", "vdd")]))
            s.source(self.data, step_source(f"{1 - d0}*vdd", [(f"{SET}", fast, f"{d0}*vdd"),
                                                               (f"{tc50}+off-rd/2", "rd", f"{1 - d0}*vdd")]))
            s.source(self.clear, [("0", "vdd")])
            target, capture = d0, True
        elif kind in ("recovery", "removal"):
            moment = f"{tc50}-off-rd/2" if kind == "recovery" else f"{tc50}+off-rd/2"
            s.source(self.clock, step_source("0", [(f"{FIRST}", fast, "vdd"), (f"{FALL}", fast, "0"), ("t2", "rc", "vdd")]))
            s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(moment, "rd", "vdd")]))
            target, capture = (1, True) if kind == "recovery" else (0, False)
        elif kind == "mpw_high":
            s.source(self.clock, pulse_source("0", "vdd"))
            s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(f"{FIRST}", fast, "vdd")]))
            target, capture = 1, None
        elif kind == "mpw_low":
            s.source(self.clock, pulse_source("vdd", "0"))
            s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(f"{FIRST}", fast, "vdd")]))
            target, capture = 1, None
        elif kind == "mpw_clear":
            s.source(self.clock, step_source("0", [(f"{FIRST}", fast, "vdd"), (f"{FALL}", fast, "0")]))
            s.source(self.data, [("0", "vdd")])
            s.source(self.clear, pulse_source("vdd", "0"))
            target, capture = 0, None
        else:
            raise SpiceError(f"no stimulus for constraint {kind}")

        pulse = kind.startswith("mpw")
        related = CONSTRAINT_SLEWS_NS
        constrained = (None,) if pulse else CONSTRAINT_SLEWS_NS
        control, points = [], []
        for i, slew_related in enumerate(related):
            for j, slew_constrained in enumerate(constrained):
                rc = ramp(slew_related) * 1e-9
                rd = ramp(slew_constrained or FAST_NS) * 1e-9
                before = kind.startswith("setup") or kind == "recovery"
                if pulse:
                    low, high = 0.002e-9, 0.6e-9 + rc
                else:
                    low, high = -(0.3e-9 + (rc + rd) / 2), 0.5e-9 + (rc + rd) / 2
                t2 = 1.0e-9 + (high if before else -low) + rd
                tc50 = t2 + rc / 2
                stop = tc50 + (0.8e-9 + rc if before else high + rd + 0.8e-9)
                control += search_control(f"{kind} {i} {j}", {"rc": rc, "rd": rd, "t2": t2}, low, high, stop,
                                          f"v({self.output})", tc50, target * self.vdd, self.vdd, capture)
                points.append((i, j))
        lines = header(self.spec, self.corner, kind) + s.lines()
        lines += [".control"] + CONTROL + control + [".endc", ".end", ""]

        def collect():
            log = (folder / "ngspice.log").read_text()
            return {"kind": kind, "values": parse_search(log, kind, points)}

        return "\n".join(lines), collect

    # DATA PIN
    def data_job(self, folder):
        """Charge that D draws for a rise and a fall, with the clock low (input gate open) and high."""
        s = Stimulus()
        fast = f"{ramp(FAST_NS)}n"
        s.param("cl", 0)
        s.param("rd", ramp(0.15) * 1e-9)
        s.source(self.clear, step_source("0", [("0.2n", fast, "vdd")]))
        s.source(self.clock, [("0", "cl*vdd")])
        s.source(self.data, step_source("0", [("1n", "rd", "vdd"), ("3n", "rd", "0")]))
        control = []
        for level in (0, 1):
            control += [f"alterparam cl={level}", "reset", "tran 5p 5n 0 10p",
                        f"wrdata data_{level}.txt i(v{self.data})"]
        lines = header(self.spec, self.corner, "D capacitance") + s.lines() + [".control"] + CONTROL + control
        lines += [".endc", ".end", ""]

        def collect():
            found = []
            for level in (0, 1):
                data = read_table(folder / f"data_{level}.txt", ["time", f"i(v{self.data})"])
                time, drive = data["time"], data[f"i(v{self.data})"]
                rise = -integral(time, drive, 0.9e-9, 2.9e-9) / self.vdd * 1e12
                fall = integral(time, drive, 2.9e-9, 5e-9) / self.vdd * 1e12
                found.append({"rise": rise, "fall": fall})
            return found

        return "\n".join(lines), collect

    # LEAKAGE
    def leakage_job(self, folder):
        s = Stimulus()
        fast = f"{ramp(FAST_NS)}n"
        for name, value in (("q", 0), ("cf", 0), ("df", 0), ("rf", 1)):
            s.param(name, value)
        s.source(self.clear, step_source("0", [("0.3n", fast, "vdd"), ("1.5n", fast, "rf*vdd")]))
        s.source(self.data, step_source("q*vdd", [("1.2n", fast, "df*vdd")]))
        s.source(self.clock, step_source("0", [("0.6n", fast, "vdd"), ("1.0n", fast, "cf*vdd")]))
        states, control = [], []
        for clear in (0, 1):
            for clock in (0, 1):
                for data in (0, 1):
                    for q in ((0,) if clear == 0 else (0, 1)):
                        state = {self.clock: clock, self.data: data, self.clear: clear, self.output: q}
                        name = f"leak_{len(states)}.txt"
                        control += [f"alterparam q={q}", f"alterparam cf={clock}", f"alterparam df={data}",
                                    f"alterparam rf={clear}", "reset", "tran 1n 2u",
                                    f"wrdata {name} v({self.output}) i(vvdd) i(v{self.clock}) i(v{self.data}) "
                                    f"i(v{self.clear})"]
                        states.append((state, name))
        # Gear integration, because trapezoidal steps of a nanosecond ring in the supply currents
        lines = header(self.spec, self.corner, "leakage") + s.lines() + [".option method=gear"]
        lines += [".control"] + CONTROL + control
        lines += [".endc", ".end", ""]

        def collect():
            found = []
            for state, name in states:
                names = [f"v({self.output})", "i(vvdd)", f"i(v{self.clock})", f"i(v{self.data})", f"i(v{self.clear})"]
                data = read_table(folder / name, names)
                q = data[f"v({self.output})"][-1]
                if abs(q - state[self.output] * self.vdd) > SETTLED * self.vdd:
                    raise MeasureError(f"{name}: Q is {q:.3g} V in state {state}")
                power = -data["i(vvdd)"][-1] * self.vdd
                for pin in (self.clock, self.data, self.clear):
                    power -= data[f"i(v{pin})"][-1] * state[pin] * self.vdd
                if power < 0:
                    raise MeasureError(f"{name}: the sources deliver {power:.3g} W in state {state}")
                found.append({"when": when_of(state), "power_pw": power * 1e12})
            return found

        return "\n".join(lines), collect


# BISECTION IN NGSPICE
def search_control(label, params, low, high, stop, output, t_clock, target, vdd, capture):
    """ngspice lines that check both ends of the window, then bisect it STEPS times.

    Bounds are kept in string variables, which outlive the plot of each transient. A run passes when Q is
    within SETTLED of the target at the end and, for a capture, at the clock edge plus twice the clock-to-Q
    of the passing end; for a hold (capture False), when Q never leaves the target after the edge; for a
    pulse (capture None), at the end alone."""
    lines = [f"alterparam {name}={value:.6g}" for name, value in params.items()]
    band = SETTLED * vdd

    # no ceiling on the time step: the sources' corners set the breakpoints, and the outcome is a level
    def run(offset_expr):
        out = [f"alterparam off={offset_expr}", "reset", f"tran 10p {stop:.6g} 0 20p",
               f"meas tran qend find {output} at={stop * 0.999:.6g}"]
        if capture is None:
            judge = f"abs(qend-{target:.6g}) < {band:.6g}"
        elif capture:
            out += ["meas tran qcheck find {0} at=$tcheck".format(output)]
            judge = f"abs(qend-{target:.6g}) < {band:.6g} and abs(qcheck-{target:.6g}) < {band:.6g}"
        else:
            out += [f"meas tran qworst max {output} from={t_clock:.6g} to={stop * 0.999:.6g}" if target < vdd / 2
                    else f"meas tran qworst min {output} from={t_clock:.6g} to={stop * 0.999:.6g}"]
            judge = f"abs(qend-{target:.6g}) < {band:.6g} and abs(qworst-{target:.6g}) < {band:.6g}"
        return out, judge

    # PASSING END FIRST, WHICH ALSO GIVES THE NOMINAL CLOCK TO Q
    lines.append(f"set tcheck = {stop * 0.998:.6g}")
    body, judge = run(f"{high:.6g}")
    if capture:
        body = body[:4] + [f"meas tran tq when {output}={vdd / 2:.6g} cross=last",
                           f"let tcheckv = {t_clock:.6g} + 2*(tq - {t_clock:.6g})",
                           "set tcheck = \"$&tcheckv\""] + body[4:]
    lines += body + [f"if {judge}", "set passhigh = 1", "else", "set passhigh = 0", "end"]
    body, judge = run(f"{low:.6g}")
    lines += body + [f"if {judge}", "set passlow = 1", "else", "set passlow = 0", "end"]

    # BISECTION
    lines += [f"set low = {low:.6g}", f"set high = {high:.6g}", f"repeat {STEPS}",
              "let middle = ($low + $high) / 2", "set middle = \"$&middle\""]
    body, judge = run("$middle")
    lines += body + [f"if {judge}", "set high = $middle", "else", "set low = $middle", "end", "end"]
    lines.append(f"echo SEARCH {label} $passlow $passhigh $low $high")
    return lines


SEARCH = re.compile(r"^SEARCH (\S+) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def parse_search(log, kind, points):
    """The passing bound of each point's search; a point whose outcome never changed fails."""
    found = {}
    for name, i, j, low_ok, high_ok, low, high in ((m[0], int(m[1]), int(m[2]), m[3], m[4], m[5], m[6])
                                                    for m in SEARCH.findall(log)):
        if name != kind:
            continue
        if (low_ok, high_ok) != ("0", "1"):
            raise MeasureError(f"{kind} point {i},{j}: the outcome does not change inside its window "
                               f"(low end {'passes' if low_ok == '1' else 'fails'}, "
                               f"high end {'passes' if high_ok == '1' else 'fails'})")
        try:
            found[(i, j)] = float(high) * 1e9
        except ValueError:
            raise MeasureError(f"{kind} point {i},{j}: bound {high!r} is not a number") from None
        if not float(low) < float(high):
            raise MeasureError(f"{kind} point {i},{j}: the window closed the wrong way")
    missing = [p for p in points if p not in found]
    if missing:
        raise MeasureError(f"{kind}: no search result for points {missing}")
    return found


# JOBS AND RESULT
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal",
               "mpw_high", "mpw_low", "mpw_clear")


def jobs(spec, corner, base):
    """(key, folder, maker) for every ngspice run of a flip-flop at one corner."""
    seq = Sequential(spec, corner)
    found = [("clock", base / "clock", seq.clock_job), ("data", base / "data", seq.data_job),
             ("leakage", base / "leakage", seq.leakage_job)]
    for level in (0, 1):
        found.append((f"clear{level}", base / f"clear{level}",
                      lambda folder, level=level: seq.clear_job(folder, level, 1)))
    for kind in CONSTRAINTS:
        found.append((kind, base / kind, lambda folder, kind=kind: seq.constraint_job(folder, kind)))
    return found


def _table(values, rows, columns):
    table = grid(rows, columns)
    for (i, j), value in values.items():
        table[i][j] = value
    return table


def assemble(spec, corner, outcomes):
    roles = spec.sequential
    clock, data, clear, output = roles["clock"], roles["data"], roles["clear"], roles["output"]
    size = (len(spec.slews), len(spec.loads))

    # CLOCK TO Q
    tables = {name: grid(*size) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                              "rise_power", "fall_power")}
    passive = {"rise_power": [None] * size[0], "fall_power": [None] * size[0]}
    clock_charge = {"rise": 0.0, "fall": 0.0}
    for point in outcomes["clock"]:
        i, j, kind = point["i"], point["j"], point["kind"]
        if kind in ("rise", "fall"):
            tables[f"cell_{kind}"][i][j] = point["delay_ns"]
            tables[f"{kind}_transition"][i][j] = point["transition_ns"]
            tables[f"{kind}_power"][i][j] = point["energy_pj"]
        else:
            for edge in ("rise", "fall"):
                old = passive[f"{edge}_power"][i]
                passive[f"{edge}_power"][i] = max(old, point[f"{edge}_energy_pj"]) if old is not None \
                    else point[f"{edge}_energy_pj"]
                clock_charge[edge] = max(clock_charge[edge], point[f"clock_{edge}_pf"])

    # RESET_B TO Q, SLOWEST CLOCK LEVEL
    clear_tables = {name: grid(*size) for name in ("cell_fall", "fall_transition", "fall_power")}
    clear_charge = {"rise": 0.0, "fall": 0.0}
    for key in ("clear0", "clear1"):
        for point in outcomes[key]:
            i, j = point["i"], point["j"]
            for name, value in (("cell_fall", point["delay_ns"]), ("fall_transition", point["transition_ns"]),
                                ("fall_power", point["energy_pj"])):
                old = clear_tables[name][i][j]
                clear_tables[name][i][j] = value if old is None else max(old, value)
            clear_charge["rise"] = max(clear_charge["rise"], point["clear_rise_pf"])
            clear_charge["fall"] = max(clear_charge["fall"], point["clear_fall_pf"])

    # CONSTRAINTS
    n = len(CONSTRAINT_SLEWS_NS)
    values = {kind: outcomes[kind]["values"] for kind in CONSTRAINTS}
    pulse = lambda kind: [values[kind][(i, 0)] for i in range(n)]
    constraints = [
        {"pin": data, "related": clock, "timing_type": "setup_rising",
         "tables": {"rise_constraint": _table(values["setup_rise"], n, n),
                    "fall_constraint": _table(values["setup_fall"], n, n)}},
        {"pin": data, "related": clock, "timing_type": "hold_rising",
         "tables": {"rise_constraint": _table(values["hold_rise"], n, n),
                    "fall_constraint": _table(values["hold_fall"], n, n)}},
        {"pin": clear, "related": clock, "timing_type": "recovery_rising",
         "tables": {"rise_constraint": _table(values["recovery"], n, n)}},
        {"pin": clear, "related": clock, "timing_type": "removal_rising",
         "tables": {"rise_constraint": _table(values["removal"], n, n)}},
        {"pin": clock, "related": clock, "timing_type": "min_pulse_width",
         "tables": {"rise_constraint": pulse("mpw_high"), "fall_constraint": pulse("mpw_low")}},
        {"pin": clear, "related": clear, "timing_type": "min_pulse_width",
         "tables": {"fall_constraint": pulse("mpw_clear")}},
    ]

    data_charge = {edge: max(state[edge] for state in outcomes["data"]) for edge in ("rise", "fall")}

    def capacitance(charge):
        return {"rise_capacitance": charge["rise"], "fall_capacitance": charge["fall"],
                "capacitance": (charge["rise"] + charge["fall"]) / 2}

    return {"cell": spec.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "area": spec.area, "inputs": spec.inputs, "outputs": spec.outputs,
            "sequential": roles, "slews_ns": list(spec.slews), "loads_pf": list(spec.loads),
            "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS), "leakage": outcomes["leakage"],
            "pins": {clock: capacitance(clock_charge), data: capacitance(data_charge),
                     clear: capacitance(clear_charge)},
            "arcs": [{"pin": output, "related": clock, "timing_type": "rising_edge", "sense": "non_unate",
                      "when": "", "tables": tables},
                     {"pin": output, "related": clear, "timing_type": "clear", "sense": "positive_unate",
                      "when": "", "tables": clear_tables}],
            "constraints": constraints, "passive": {clock: passive}}
