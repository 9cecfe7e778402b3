import ast
import math
import operator
import re
import shutil
import threading

from ..spice.measure import MeasureError, crossing, grid, integral, read_table, transition
from ..spice.run import CONTROL, SpiceError, header, run_ngspice
from .logic import when_of

CONSTRAINT_SLEWS_NS = (0.02, 0.15, 0.6)
EDGE_WINDOW = 0.05e-9        # half width of a search around the table's first point, plus the slope terms
SLOPE = 0.35                 # largest change of setup, hold, recovery or removal per second of ramp
PULSE_SLOPE = 0.8            # the same for a pulse width
INTERIOR_WINDOW = 0.05e-9    # half width of a search around the sum of the row's and column's changes
NOMINAL_BEYOND = 0.3e-9      # offset past a narrowed window's passing end that times the check
RESOLUTION = 3e-12           # width of the last bracket of a constraint search
SETTLED = 0.1                # share of VDD within which Q counts as at its rail
FAST_NS = 0.02               # slew of the edges that only set the state
SETTLE_NS = 1.0


def constraint_slews(spec):
    return tuple(getattr(spec, "constraint_slews", None) or CONSTRAINT_SLEWS_NS)


def ramp(slew_ns):
    return slew_ns / 0.6


class Stimulus:
    """Piecewise-linear sources whose corner times and levels are expressions of deck parameters.

    The deck declares the parameters once (lines). Every run then sets each source to its points at that
    run's values with alter (placed), which takes effect without a reset: a reset reads the netlist and the
    kit's model library again, about 0.1 CPU-seconds an extracted synchroniser, a third of a search run."""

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

    def placed(self, values, free=None):
        """ngspice lines that set every source to its points at values, which override the deck's own
        parameters and must give vdd. free maps a parameter to the ngspice expression that holds it at run
        time (the bisection's offset); a source that depends on it is built as a vector in the control script."""
        values = {**self.params, **values}
        free = dict(free or {})
        for name, expr in list(free.items()):
            try:
                values[name] = float(expr)
                del free[name]
            except ValueError:
                pass
        lines = []
        for pin, points in self.sources.items():
            found = [evaluate(expr, values, free) for point in points for expr in point]
            name = f"@v{pin}[pwl]".lower()
            if all(isinstance(value, float) for value in found):
                lines.append(f"alter {name} = [ {' '.join(f'{value:.12g}' for value in found)} ]")
                continue
            vector = f"pwl_{pin}".lower()
            lines.append(f"let {vector} = vector({len(found)})")
            lines += [f"let {vector}[{k}] = {value if isinstance(value, str) else format(value, '.12g')}"
                      for k, value in enumerate(found)]
            lines.append(f"alter {name} = {vector}")
        return lines


# PARAMETER EXPRESSIONS
SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}
OPERATORS = {ast.Add: (operator.add, "+"), ast.Sub: (operator.sub, "-"), ast.Mult: (operator.mul, "*"),
             ast.Div: (operator.truediv, "/")}


def evaluate(expr, values, free=None):
    """The value of a deck expression (numbers with SPICE scale letters, parameters, + - * /, min and max)
    as a float; or, where it names a parameter of free, an ngspice expression in its place (min and max
    written with abs, which the control language has)."""
    free = free or {}
    text = re.sub(r"(?<=[0-9.])([fpnu])(?![A-Za-z0-9_])", lambda m: SCALE[m.group(1)], str(expr))
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise SpiceError(f"cannot read the stimulus expression {expr!r}") from None

    def show(value):
        return value if isinstance(value, str) else f"({value:.12g})"

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id in free:
                return f"({free[node.id]})"
            if node.id not in values:
                raise SpiceError(f"the stimulus expression {expr!r} names {node.id}, which has no value")
            return float(values[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            sign = -1.0 if isinstance(node.op, ast.USub) else 1.0
            return sign * value if isinstance(value, float) else f"({'-' if sign < 0 else ''}{value})"
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = walk(node.left), walk(node.right)
            function, symbol = OPERATORS[type(node.op)]
            if isinstance(left, float) and isinstance(right, float):
                return function(left, right)
            return f"({show(left)}{symbol}{show(right)})"
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("min", "max")
                and len(node.args) == 2 and not node.keywords):
            a, b = (walk(arg) for arg in node.args)
            if isinstance(a, float) and isinstance(b, float):
                return min(a, b) if node.func.id == "min" else max(a, b)
            sign = "-" if node.func.id == "min" else "+"
            return f"(({show(a)}+{show(b)}{sign}abs({show(a)}-{show(b)}))/2)"
        raise SpiceError(f"cannot evaluate the stimulus expression {expr!r}")

    return walk(tree)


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
# A cell of two stages takes one more edge for each, PERIOD later. Its jamb master takes about 0.45 ns to be
# written at the slow corner, so D moves ADVANCE before the next edge, and a hold search's edge comes LEAD later
# than the flip-flop's, after D took its first value at SET.
FIRST, FALL, SET = 0.2e-9, 0.7e-9, 0.9e-9
PERIOD, ADVANCE, LEAD = 1.0e-9, 0.9e-9, 0.5e-9


class Sequential:
    def __init__(self, spec, corner):
        self.spec, self.corner = spec, corner
        roles = spec.sequential
        self.clock, self.clear, self.output = roles["clock"], roles["clear"], roles["output"]
        self.data = roles.get("data")         # None where the first stage's D is tied to 1 inside the cell
        self.stages = roles.get("stages", 1)
        self.vdd = corner.vdd
        self.lead = LEAD if self.stages > 1 else 0.0
        self.tail = 0.8e-9 if self.stages == 1 else 1.4e-9   # after a constraint's edge: twice the probe's delay
        self.window = (0.3e-9, 0.5e-9) if self.stages == 1 else (0.7e-9, 0.9e-9)   # offsets searched, before and after
        self.lock, self.nodesets = threading.Lock(), {}
        self.shift = (self.stages - 1) * PERIOD
        self.t2_clock = 1.5e-9 + (ADVANCE - 0.6e-9 + 2 * PERIOD) * (self.stages - 1)
        self.t2_clear = 1.5e-9 + self.shift

        # A two-stage cell's constraints are judged on the first stage's copy of its bit, probe, because in
        # use the second stage has the whole next cycle to take it
        self.judged = f"v(xdut.{roles['probe']})" if self.stages > 1 else f"v({self.output})"

    def preset_edges(self, hold_high=False):
        """CLK edges that fill every stage, the last left high when hold_high."""
        fast = f"{ramp(FAST_NS)}n"
        edges = []
        for k in range(self.stages):
            edges.append((f"{FIRST + k * PERIOD:.6g}", fast, "vdd"))
            if not (hold_high and k == self.stages - 1):
                edges.append((f"{FALL + k * PERIOD:.6g}", fast, "0"))
        return edges

    def advance_edges(self):
        """CLK edges after the data moves that carry it up to the last stage, before the measured edge."""
        fast = f"{ramp(FAST_NS)}n"
        edges = []
        for k in range(self.stages - 1):
            start = SET + self.shift + ADVANCE + k * PERIOD
            edges += [(f"{start:.6g}", fast, "vdd"), (f"{start + 0.5e-9:.6g}", fast, "0")]
        return edges

    # STARTING GUESS
    # The operating point that starts a transient of an extracted synchroniser took some 260 Newton iterations
    # through gmin stepping, as many as the rest of a search run, and it held whichever value the iterations
    # found. Each run now starts from a .nodeset of every net, the guess, for the value that the run's own
    # preset edges then write into every stage: for 0 the operating point with RESET_B low, which has one
    # solution; for 1 the end of a transient that clocks a 1 through every stage and settles for 3 ns. The
    # operating point then takes about a dozen iterations, and nothing toggles before the measured events.
    # The preset edges stay: they give each run the same recent clock edges as before.
    def guess(self, folder, stored):
        """.nodeset lines for every stage holding stored, run once for the cell at this corner."""
        with self.lock:
            if stored not in self.nodesets:
                self.nodesets[stored] = self._stored_guess(folder / f"guess{stored}", stored)
        return self.nodesets[stored]

    def _stored_guess(self, folder, stored):
        """Every net's voltage with CLK low and each stage holding stored."""
        lines = header(self.spec, self.corner, f"every stage holding {stored}")
        fast = f"{ramp(FAST_NS)}n"
        if stored:
            edges = []
            for k in range(self.stages):
                edges += [(f"{FIRST + k * PERIOD:.6g}", fast, "vdd"), (f"{FALL + k * PERIOD:.6g}", fast, "0")]
            end = FALL + (self.stages - 1) * PERIOD + 3e-9
            s = Stimulus()
            s.source(self.clock, step_source("0", edges))
            s.source(self.clear, [("0", "vdd")])
            if self.data:
                s.source(self.data, [("0", "vdd")])
            lines += s.lines() + [".control"] + CONTROL
            # the step ceiling is given, since a start time would set it to a fiftieth of the span kept
            lines += [f"tran 10p {end:.6g} {end - 0.05e-9:.6g} 20p", "wrdata guess.txt all"]
        else:
            lines += [f"v{pin} {pin} 0 0" for pin in (self.clock, self.data, self.clear) if pin]
            lines += [".control"] + CONTROL + ["op", "wrdata guess.txt all"]
        run_ngspice(folder, "\n".join(lines + [".endc", ".end", ""]))
        found = nodeset_lines(folder / "guess.txt", [self.clock, self.data, self.clear, "VDD", "VSS"])
        check_stored(found, self.output, stored, self.vdd, folder)
        return found

    # CLOCK TO Q
    def clock_job(self, folder, start):
        """CLK to Q for each slew and load, Q rising and falling, and the same edges with Q still, of the kinds
        whose Q starts at start (a deck for each, so that each starts from its own guess). Without a D pin,
        RESET_B held low through the preset edges gives the 0 that the next edges replace by 1."""
        s = Stimulus()
        s.param("t2", self.t2_clock)
        s.param("rc", ramp(0.02) * 1e-9)
        s.param("t3", self.t2_clock + 1.5e-9)
        s.param("d0", 0)
        s.param("d1", 1)
        s.param("load", 1e-15)
        vdd = "vdd"
        s.source(self.clock, step_source("0", self.preset_edges() + self.advance_edges() + [("t2", "rc", vdd),
                                                                                            ("t3", "rc", "0")]))
        setter = self.data or self.clear
        s.source(setter, step_source("d0*vdd", [(f"{SET + self.shift:.6g}", f"{ramp(FAST_NS)}n", "d1*vdd")]))
        if self.data:
            s.source(self.clear, [("0", vdd)])
            kinds = (("rise", 0, 1), ("fall", 1, 0), ("still_low", 0, 0), ("still_high", 1, 1))
        else:
            kinds = (("rise", 0, 1), ("still_high", 1, 1))
        kinds = [kind for kind in kinds if kind[1] == start]
        runs, control = [], []
        for kind, d0, d1 in kinds:
            for i, slew in enumerate(self.spec.slews):
                loads = self.spec.loads if kind in ("rise", "fall") else self.spec.loads[:1]
                for j, load in enumerate(loads):
                    rc = ramp(slew) * 1e-9
                    t3 = self.t2_clock + rc + (SETTLE_NS + self.spec.settle_ns_per_pf * load) * 1e-9
                    # only a still Q needs the falling clock edge after t3
                    stop = t3 if kind in ("rise", "fall") else t3 + rc + 0.5e-9
                    name = f"clk_{kind}_{i}_{j}.txt"
                    control += s.placed({"rc": rc, "t3": t3, "d0": d0, "d1": d1, "vdd": self.vdd})
                    control += [f"alter cload = {load * 1e-12:.6g}",
                                f"tran {max(rc / 20, 0.5e-12):.4g} {stop:.6g} 0 {max(min(rc / 20, 5e-12), 0.5e-12):.4g}",
                                f"wrdata {name} v({self.clock}) v({self.output}) i(vvdd) i(v{self.clock})"]
                    runs.append((kind, i, j, slew, load, rc, t3, name))
        lines = header(self.spec, self.corner, "CLK to Q") + s.lines() + [f"cload {self.output} 0 {{load}}"]
        lines += self.guess(folder.parent, start)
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
        t2 = self.t2_clock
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
        s.param("t2", self.t2_clear)
        s.param("rr", ramp(0.02) * 1e-9)
        s.param("t3", self.t2_clear + 1.5e-9)
        s.param("load", 1e-15)
        fast = f"{ramp(FAST_NS)}n"
        s.source(self.clock, step_source("0", self.preset_edges(hold_high=bool(clock_level))))
        if self.data:
            s.source(self.data, step_source("vdd", [(f"{SET + self.shift:.6g}", fast, f"{data_level}*vdd")]))
        s.source(self.clear, step_source("vdd", [("t2", "rr", "0"), ("t3", "rr", "vdd")]))
        runs, control = [], []
        for i, slew in enumerate(self.spec.slews):
            for j, load in enumerate(self.spec.loads):
                rr = ramp(slew) * 1e-9
                t3 = self.t2_clear + rr + (SETTLE_NS + self.spec.settle_ns_per_pf * load) * 1e-9
                stop = t3 + rr + 0.5e-9
                name = f"clear_{clock_level}{data_level}_{i}_{j}.txt"
                control += s.placed({"rr": rr, "t3": t3, "vdd": self.vdd})
                control += [f"alter cload = {load * 1e-12:.6g}",
                            f"tran {max(rr / 20, 0.5e-12):.4g} {stop:.6g} 0 {max(min(rr / 20, 5e-12), 0.5e-12):.4g}",
                            f"wrdata {name} v({self.clear}) v({self.output}) i(vvdd) i(v{self.clear})"]
                runs.append((i, j, slew, load, rr, t3, name))
        lines = header(self.spec, self.corner, "RESET_B to Q") + s.lines() + [f"cload {self.output} 0 {{load}}"]
        lines += self.guess(folder.parent, 1)
        lines += [".control"] + CONTROL + control + [".endc", ".end", ""]

        def collect():
            return [self.measure_clear(folder / name, i, j, t3) for i, j, slew, load, rr, t3, name in runs]

        return "\n".join(lines), collect

    def measure_clear(self, path, i, j, t3):
        names = [f"v({self.clear})", f"v({self.output})", "i(vvdd)", f"i(v{self.clear})"]
        data = read_table(path, ["time"] + names)
        time, clear, q, supply, drive = (data[n] for n in ["time"] + names)
        vdd, t2 = self.vdd, self.t2_clear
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
        """Bisections for the points of a constraint table, inside ngspice (see search_control), in rounds
        that run ngspice themselves, so it returns no deck of its own."""
        s = Stimulus()
        fast = f"{ramp(FAST_NS)}n"
        s.param("off", 0)
        s.param("rc", ramp(0.02) * 1e-9)
        s.param("rd", ramp(0.02) * 1e-9)
        s.param("t2", 3e-9)
        tc50 = "(t2+rc/2)"
        preset = [(f"{FIRST:.6g}", fast, "vdd"), (f"{FALL:.6g}", fast, "0"), ("t2", "rc", "vdd")]
        if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall") and not self.data:
            raise SpiceError(f"{self.spec.name} has no data pin for {kind}")
        if kind in ("setup_rise", "setup_fall"):
            d0 = 0 if kind == "setup_rise" else 1
            s.source(self.clock, step_source("0", preset))
            s.source(self.data, step_source(f"{d0}*vdd", [(f"{tc50}-off-rd/2", "rd", f"{1 - d0}*vdd")]))
            s.source(self.clear, [("0", "vdd")])
            target, capture, stored = 1 - d0, True, d0
        elif kind in ("hold_rise", "hold_fall"):
            # Q starts at the other value, so the edge must move it while D leaves after the edge
            d0 = 0 if kind == "hold_rise" else 1
            s.source(self.clock, step_source("0", preset))
            s.source(self.data, step_source(f"{1 - d0}*vdd", [(f"{SET:.6g}", fast, f"{d0}*vdd"),
                                                               (f"{tc50}+off-rd/2", "rd", f"{1 - d0}*vdd")]))
            s.source(self.clear, [("0", "vdd")])
            target, capture, stored = d0, True, 1 - d0
        elif kind in ("recovery", "removal"):
            moment = f"{tc50}-off-rd/2" if kind == "recovery" else f"{tc50}+off-rd/2"
            s.source(self.clock, step_source("0", preset))
            if self.data:
                s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(moment, "rd", "vdd")]))
            target, capture = (1, True) if kind == "recovery" else (0, False)
            stored = 0
        elif kind == "mpw_high":
            s.source(self.clock, pulse_source("0", "vdd"))
            if self.data:
                s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(f"{FIRST:.6g}", fast, "vdd")]))
            target, capture, stored = 1, None, 0
        elif kind == "mpw_low":
            s.source(self.clock, pulse_source("vdd", "0"))
            if self.data:
                s.source(self.data, [("0", "vdd")])
            s.source(self.clear, step_source("0", [(f"{FIRST:.6g}", fast, "vdd")]))
            target, capture, stored = 1, None, 0
        elif kind == "mpw_clear":
            s.source(self.clock, step_source("0", self.preset_edges()))
            if self.data:
                s.source(self.data, [("0", "vdd")])
            s.source(self.clear, pulse_source("vdd", "0"))
            target, capture, stored = 0, None, 1
        else:
            raise SpiceError(f"no stimulus for constraint {kind}")

        pulse = kind.startswith("mpw")
        before = kind.startswith("setup") or kind == "recovery"
        slews = constraint_slews(self.spec)
        rows = len(slews)
        columns = 1 if pulse else len(slews)
        ramps = lambda i, j: (ramp(slews[i]) * 1e-9, ramp(FAST_NS if pulse else slews[j]) * 1e-9)
        head = header(self.spec, self.corner, kind) + s.lines() + self.guess(folder.parent, stored)

        def full_window(i, j):
            rc, rd = ramps(i, j)
            if pulse:
                return 0.002e-9, 0.6e-9 + rc
            return -(self.window[0] + (rc + rd) / 2), self.window[1] + (rc + rd) / 2

        def deck(windows):
            control = []
            for (i, j), (low, high) in windows.items():
                rc, rd = ramps(i, j)

                # The nominal clock-to-Q of a capture comes from well past the window's passing end, because a
                # narrowed window's end may lie where the capture is already slow. Only a setup or recovery
                # lengthens its preamble for it; a hold takes the whole window's end, which costs nothing, since
                # 0.3 ns past a narrowed end still moved a hold of arden_dfrq_1 by 5.5 ps at slow.
                nominal = min(full_window(i, j)[1], high + NOMINAL_BEYOND) if before else full_window(i, j)[1]
                t2 = 1.0e-9 + (nominal if before else -low) + rd
                if kind.startswith("hold"):
                    t2 += self.lead
                if kind == "mpw_clear":
                    t2 += self.shift
                tc50 = t2 + rc / 2
                stop = tc50 + self.tail + rc + (0.0 if before else max(high + rd, 0.0))
                # a clearing pulse must clear every stage
                also = (f"v({self.output})",) if kind == "mpw_clear" and self.stages > 1 else ()

                # the clock-to-Q that times the check depends on the clock's ramp, so a row shares its first
                # point's
                check = checks.get((i, 0)) if j else None
                values = {"rc": rc, "rd": rd, "t2": t2, "vdd": self.vdd}
                place = lambda offset, values=values: s.placed(values, {"off": offset})
                control += search_control(f"{kind} {i} {j}", place, low, high, stop,
                                          self.judged, tc50, target * self.vdd, self.vdd, capture, also, nominal,
                                          check)
            return "\n".join(head + [".control"] + CONTROL + control + [".endc", ".end", ""])

        checks = {}

        def run(name, windows, strict):
            if not windows:
                return {}
            run_ngspice(folder / name, deck(windows))
            log = (folder / name / "ngspice.log").read_text()
            checks.update(parse_checks(log, kind))
            found = parse_search(log, kind, list(windows), strict)
            return {p: None if v is None else v * 1e-9 for p, v in found.items()}

        def collect():
            if folder.exists():
                shutil.rmtree(folder)
            found = search_rounds(rows, columns, full_window, ramps, pulse, run)
            return {"kind": kind, "values": {p: v * 1e9 for p, v in found.items()}}

        return None, collect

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
            control += s.placed({"cl": level, "vdd": self.vdd}) + ["tran 5p 5n 0 10p",
                        f"wrdata data_{level}.txt i(v{self.data})"]
        lines = header(self.spec, self.corner, "D capacitance") + s.lines() + self.guess(folder.parent, 0)
        lines += [".control"] + CONTROL + control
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
        """Every state of the pins and Q. Preset edges fill every stage with q; a cell without a D pin gets its
        0 by a reset released after them (cr low)."""
        s = Stimulus()
        fast = f"{ramp(FAST_NS)}n"
        for name, value in (("q", 0), ("cf", 0), ("df", 0), ("rf", 1), ("cr", 1)):
            s.param(name, value)
        # Nanosecond steps pass over short clock phases, so the preset cycles here are 2 ns long
        start = 0.6e-9 if self.stages == 1 else 1.6e-9
        clock_edges = []
        for k in range(self.stages - 1):
            clock_edges += [(f"{start + k * 2e-9:.6g}", fast, "vdd"), (f"{start + 1e-9 + k * 2e-9:.6g}", fast, "0")]
        last = start + (self.stages - 1) * 2e-9
        clock_edges += [(f"{last:.6g}", fast, "vdd"), (f"{last + 0.4e-9:.6g}", fast, "cf*vdd")]
        release = "vdd" if self.data else "cr*vdd"
        s.source(self.clear, step_source("0", [("0.3n", fast, release), (f"{last + 0.9e-9:.6g}", fast, "rf*vdd")]))
        if self.data:
            s.source(self.data, step_source("q*vdd", [(f"{last + 0.6e-9:.6g}", fast, "df*vdd")]))
        s.source(self.clock, step_source("0", clock_edges))
        states, control = [], []
        inputs = [pin for pin in (self.clock, self.data, self.clear) if pin]
        for clear in (0, 1):
            for clock in (0, 1):
                for data in ((0, 1) if self.data else (0,)):
                    for q in ((0,) if clear == 0 else (0, 1)):
                        state = {self.clock: clock, self.data: data, self.clear: clear, self.output: q}
                        state.pop(None, None)
                        name = f"leak_{len(states)}.txt"
                        control += s.placed({"q": q, "cf": clock, "df": data, "rf": clear, "cr": int(q == 1),
                                             "vdd": self.vdd})
                        control += ["tran 10n 2u",
                                    f"wrdata {name} v({self.output}) i(vvdd) "
                                    + " ".join(f"i(v{pin})" for pin in inputs)]
                        states.append((state, name))
        # Gear integration, because trapezoidal steps of nanoseconds ring in the supply currents
        lines = header(self.spec, self.corner, "leakage") + s.lines() + self.guess(folder.parent, 0)
        lines += [".option method=gear"]
        lines += [".control"] + CONTROL + control
        lines += [".endc", ".end", ""]

        def collect():
            found = []
            for state, name in states:
                names = [f"v({self.output})", "i(vvdd)"] + [f"i(v{pin})" for pin in inputs]
                data = read_table(folder / name, names)
                q = data[f"v({self.output})"][-1]
                if abs(q - state[self.output] * self.vdd) > SETTLED * self.vdd:
                    raise MeasureError(f"{name}: Q is {q:.3g} V in state {state}")
                power = -data["i(vvdd)"][-1] * self.vdd
                for pin in inputs:
                    power -= data[f"i(v{pin})"][-1] * state[pin] * self.vdd
                if power < 0:
                    raise MeasureError(f"{name}: the sources deliver {power:.3g} W in state {state}")
                found.append({"when": when_of(state), "power_pw": power * 1e12})
            return found

        return "\n".join(lines), collect


# NODESET
def nodeset_lines(path, driven):
    """.nodeset lines from the last row of a wrdata of every vector, leaving out the nets that sources drive
    and the nodes inside the kit's device models, whose names carry a '#'."""
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()] if path.is_file() else []
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise MeasureError(f"{path}: no rows of node voltages under their names")
    fixed = {pin.lower() for pin in driven if pin} | {"time"}
    found = []
    for name, value in zip(rows[0], rows[-1]):
        if "#" in name or name.lower() in fixed:
            continue
        try:
            found.append(f".nodeset v({name})={float(value):.9g}")
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value!r} is not a number") from None
    if not any(line.lower().startswith(".nodeset v(xdut.") for line in found):
        raise MeasureError(f"{path}: no net inside the cell")
    return found


def check_stored(lines, output, stored, vdd, where):
    """A guess must hold stored at the output, within SETTLED of its rail."""
    prefix = f".nodeset v({output.lower()})="
    found = next((line for line in lines if line.lower().startswith(prefix)), None)
    if found is None or abs(float(found.split("=")[-1]) - stored * vdd) > SETTLED * vdd:
        raise MeasureError(f"{where}: the guess of a stored {stored} does not hold it at {output}")


# ROUNDS OF SEARCHES
def search_rounds(rows, columns, full_window, ramps, pulse, run):
    """Constraint values in s for every point of a table. run(name, windows, strict) searches each point
    inside its window and gives None for a point whose result is not inside it (strict False).

    The first point searches the whole window, the first row and column a window around it, and the inner
    points a narrow window around the sum of their row's and column's changes. A point whose result does not
    lie inside its narrowed window is searched again over the whole window."""
    def predicted(i, j):
        rc, rd = ramps(i, j)
        if i and j:
            centre = found[(i, 0)] + found[(0, j)] - found[(0, 0)]
            width = INTERIOR_WINDOW
        else:
            rc0, rd0 = ramps(0, 0)
            centre = found[(0, 0)]
            width = EDGE_WINDOW + (PULSE_SLOPE if pulse else SLOPE) * (abs(rc - rc0) + abs(rd - rd0))
        low, high = full_window(i, j)
        return max(low, centre - width), min(high, centre + width)

    found = run("first", {(0, 0): full_window(0, 0)}, True)
    edges = [(i, j) for i in range(rows) for j in range(columns) if (i == 0) != (j == 0)]
    inner = [(i, j) for i in range(1, rows) for j in range(1, columns)]
    for name, points in (("edges", edges), ("inner", inner)):
        narrow = run(name, {p: predicted(*p) for p in points}, False)
        found.update({p: v for p, v in narrow.items() if v is not None})
        found.update(run(f"{name}_again", {p: full_window(*p) for p, v in narrow.items() if v is None}, True))
    return found


# BISECTION IN NGSPICE
def steps_for(low, high):
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION)))


def search_control(label, place, low, high, stop, output, t_clock, target, vdd, capture, also=(), nominal=None,
                   check=None):
    """ngspice lines that bisect the window down to RESOLUTION, after one run of a capture at its passing
    end, nominal (default: high), which times the check. place(offset) gives the lines that set the stimulus
    of one run, offset an ngspice expression (a number or $middle). A capture given check (the time from
    t_clock to the check, from another point's nominal run) skips that run. The nominal run prints CHECK with
    its own.

    Bounds are kept in string variables, which outlive the plot of each transient. A run passes when Q is
    within SETTLED of the target at the end and, for a capture, at the clock edge plus twice the clock-to-Q
    of the passing end; for a hold (capture False), when Q never leaves the target after the edge; for a
    pulse (capture None), at the end alone, and so must each output of also."""
    lines = []
    band = SETTLED * vdd

    # no ceiling on the time step: the sources' corners set the breakpoints, and the outcome is a level
    def run(offset_expr):
        out = place(offset_expr) + [f"tran 10p {stop:.6g} 0 20p", f"meas tran qend find {output} at={stop * 0.999:.6g}"]
        if capture is None:
            judge = f"abs(qend-{target:.6g}) < {band:.6g}"
            for number, other in enumerate(also):
                out.append(f"meas tran qalso{number} find {other} at={stop * 0.999:.6g}")
                judge += f" and abs(qalso{number}-{target:.6g}) < {band:.6g}"
        elif capture:
            out += ["meas tran qcheck find {0} at=$tcheck".format(output)]
            judge = f"abs(qend-{target:.6g}) < {band:.6g} and abs(qcheck-{target:.6g}) < {band:.6g}"
        else:
            out += [f"meas tran qworst max {output} from={t_clock:.6g} to={stop * 0.999:.6g}" if target < vdd / 2
                    else f"meas tran qworst min {output} from={t_clock:.6g} to={stop * 0.999:.6g}"]
            judge = f"abs(qend-{target:.6g}) < {band:.6g} and abs(qworst-{target:.6g}) < {band:.6g}"
        return out, judge

    # PASSING END FIRST FOR A CAPTURE, WHICH GIVES THE NOMINAL CLOCK TO Q
    lines += ["set failed = 0", "set passed = 0"]
    if capture and check is not None:
        lines.append(f"set tcheck = {t_clock + check:.6g}")
    elif capture:
        lines.append(f"set tcheck = {stop * 0.998:.6g}")
        body, judge = run(f"{high if nominal is None else nominal:.6g}")
        cut = body.index(next(line for line in body if line.startswith("meas tran qend"))) + 1
        body = body[:cut] + [f"meas tran tq when {output}={vdd / 2:.6g} cross=last",
                             f"let tcheckv = {t_clock:.6g} + 2*(tq - {t_clock:.6g})",
                             "set tcheck = \"$&tcheckv\""] + body[cut:]
        # a pass there counts for the bracket only where it is the window's own end
        on_bound = nominal is None or nominal == high
        # only a nominal run that captured times the check of the points that share it
        lines += body + [f"if {judge}"] + (["set passed = 1"] if on_bound else []) + [
            f"let checkv = tcheckv - {t_clock:.6g}", f"echo CHECK {label} $&checkv",
            "else", f"echo ENDFAIL {label}", "end"]

    # BISECTION
    # Each bound moves only on a run that failed or passed there, so both flags set means that the
    # result lies between a failing and a passing offset
    lines += [f"set low = {low:.6g}", f"set high = {high:.6g}", f"repeat {steps_for(low, high)}",
              "let middle = ($low + $high) / 2", "set middle = \"$&middle\""]
    body, judge = run("$middle")
    lines += body + [f"if {judge}", "set high = $middle", "set passed = 1", "else", "set low = $middle",
                     "set failed = 1", "end", "end"]
    lines.append(f"echo SEARCH {label} $failed $passed $low $high")
    return lines


SEARCH = re.compile(r"^SEARCH (\S+) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
END_FAIL = re.compile(r"^ENDFAIL (\S+) (\d+) (\d+)\s*$", re.M)
CHECK = re.compile(r"^CHECK (\S+) (\d+) (\d+) (\S+)\s*$", re.M)


def parse_checks(log, kind):
    """The time from the clock edge to the check of each point that ran its own nominal capture."""
    found = {}
    for name, i, j, value in CHECK.findall(log):
        if name != kind:
            continue
        try:
            found[(int(i), int(j))] = float(value)
        except ValueError:
            raise MeasureError(f"{kind} point {i},{j}: check time {value!r} is not a number") from None
        if not 0 < found[(int(i), int(j))] < 10e-9:
            raise MeasureError(f"{kind} point {i},{j}: check {value} s after the edge is out of range")
    return found


def parse_search(log, kind, points, strict=True):
    """The passing bound of each point's search in ns. A point whose outcome never changed inside its window,
    or whose capture failed at the passing end, fails; unless strict is False, when its bound is None."""
    unbracketed = {}
    for name, i, j in END_FAIL.findall(log):
        if name == kind:
            unbracketed[(int(i), int(j))] = ("the window's passing end fails, so the clock-to-Q that the check "
                                             "is timed from is not known")
    found = {}
    for name, i, j, failed, passed, low, high in ((m[0], int(m[1]), int(m[2]), m[3], m[4], m[5], m[6])
                                                   for m in SEARCH.findall(log)):
        if name != kind:
            continue
        if (failed, passed) != ("1", "1"):
            unbracketed.setdefault((i, j), f"the outcome does not change inside its window "
                                           f"({'some' if failed == '1' else 'no'} run failed, "
                                           f"{'some' if passed == '1' else 'no'} run passed)")
        try:
            found[(i, j)] = float(high) * 1e9
        except ValueError:
            raise MeasureError(f"{kind} point {i},{j}: bound {high!r} is not a number") from None
        if not float(low) < float(high):
            raise MeasureError(f"{kind} point {i},{j}: the window closed the wrong way")
    missing = [p for p in points if p not in found]
    if missing:
        raise MeasureError(f"{kind}: no search result for points {missing}")
    for (i, j), reason in sorted(unbracketed.items()):
        if strict:
            raise MeasureError(f"{kind} point {i},{j}: {reason}")
        found[(i, j)] = None
    return found


# JOBS AND RESULT
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal",
               "mpw_high", "mpw_low", "mpw_clear")


def constraints_of(roles):
    return CONSTRAINTS if roles.get("data") else CONSTRAINTS[4:]


def jobs(spec, corner, base):
    """(key, folder, maker) for every ngspice run of a flip-flop at one corner."""
    seq = Sequential(spec, corner)
    found = [(f"clock{start}", base / f"clock{start}", lambda folder, start=start: seq.clock_job(folder, start))
             for start in (0, 1)]
    found.append(("leakage", base / "leakage", seq.leakage_job))
    if seq.data:
        found.append(("data", base / "data", seq.data_job))
    for level in (0, 1):
        found.append((f"clear{level}", base / f"clear{level}",
                      lambda folder, level=level: seq.clear_job(folder, level, 1)))
    for kind in constraints_of(spec.sequential):
        found.append((kind, base / kind, lambda folder, kind=kind: seq.constraint_job(folder, kind)))
    return found


def _table(values, rows, columns):
    table = grid(rows, columns)
    for (i, j), value in values.items():
        table[i][j] = value
    return table


def capacitance(charge):
    return {"rise_capacitance": charge["rise"], "fall_capacitance": charge["fall"],
            "capacitance": (charge["rise"] + charge["fall"]) / 2}


def assemble(spec, corner, outcomes):
    roles = spec.sequential
    clock, data, clear, output = roles["clock"], roles.get("data"), roles["clear"], roles["output"]
    size = (len(spec.slews), len(spec.loads))

    # CLOCK TO Q
    tables = {name: grid(*size) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                              "rise_power", "fall_power")}
    passive = {"rise_power": [None] * size[0], "fall_power": [None] * size[0]}
    clock_charge = {"rise": 0.0, "fall": 0.0}
    for point in outcomes["clock0"] + outcomes["clock1"]:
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

    # A cell without a D pin has no CLK to Q fall
    tables = {name: table for name, table in tables.items() if any(v is not None for row in table for v in row)}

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
    n = len(constraint_slews(spec))
    values = {kind: outcomes[kind]["values"] for kind in constraints_of(roles)}
    pulse = lambda kind: [values[kind][(i, 0)] for i in range(n)]
    constraints = []
    if data:
        constraints += [
            {"pin": data, "related": clock, "timing_type": "setup_rising",
             "tables": {"rise_constraint": _table(values["setup_rise"], n, n),
                        "fall_constraint": _table(values["setup_fall"], n, n)}},
            {"pin": data, "related": clock, "timing_type": "hold_rising",
             "tables": {"rise_constraint": _table(values["hold_rise"], n, n),
                        "fall_constraint": _table(values["hold_fall"], n, n)}}]
    constraints += [
        {"pin": clear, "related": clock, "timing_type": "recovery_rising",
         "tables": {"rise_constraint": _table(values["recovery"], n, n)}},
        {"pin": clear, "related": clock, "timing_type": "removal_rising",
         "tables": {"rise_constraint": _table(values["removal"], n, n)}},
        {"pin": clock, "related": clock, "timing_type": "min_pulse_width",
         "tables": {"rise_constraint": pulse("mpw_high"), "fall_constraint": pulse("mpw_low")}},
        {"pin": clear, "related": clear, "timing_type": "min_pulse_width",
         "tables": {"fall_constraint": pulse("mpw_clear")}},
    ]

    pins = {}
    if data:
        pins[data] = capacitance({edge: max(state[edge] for state in outcomes["data"]) for edge in ("rise", "fall")})

    return {"cell": spec.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "area": spec.area, "inputs": spec.inputs, "outputs": spec.outputs,
            "sequential": roles, "slews_ns": list(spec.slews), "loads_pf": list(spec.loads),
            "constraint_slews_ns": list(constraint_slews(spec)), "leakage": outcomes["leakage"],
            "pins": {clock: capacitance(clock_charge), **pins, clear: capacitance(clear_charge)},
            "arcs": [{"pin": output, "related": clock, "timing_type": "rising_edge", "sense": "non_unate",
                      "when": "", "tables": tables},
                     {"pin": output, "related": clear, "timing_type": "clear", "sense": "positive_unate",
                      "when": "", "tables": clear_tables}],
            "constraints": constraints, "passive": {clock: passive}}
