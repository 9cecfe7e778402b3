import argparse
import math
import os
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arden.spice.measure import MeasureError  # noqa: E402
from arden.spice.run import CONTROL, SpiceError, run_ngspice  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VOLTAGES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 25.0, 125.0)

LIMIT = 1.2
WINDOW = (0.25, 2.0)        # width factors, times the drawn width
STEPS = 10                  # geometric bisection steps inside the window
FADE_NS = 0.1               # the start forcing is let go over this time, except on kept nodes
START_NS = 0.3              # the pins leave their hold levels
EDGE_NS = 0.05
WRITE_NS = 2.0              # the pins stay at the operation's levels
RELEASE_NS = 0.7            # the pins are back at hold and the latch regenerates
STOP_NS = START_NS + EDGE_NS + WRITE_NS + EDGE_NS + RELEASE_NS
STEP_NS = 0.01
MAX_STEP_NS = 0.2
FORCE_SIEMENS = 0.01
METHODS = ("gear", "trap")  # integration methods tried in turn by each trial until its transient ends
TIMESTEP = re.compile(r"timestep too small", re.I)
SETTLED = 0.1               # share of VDD within which a latch node counts as at its rail
FACTOR_TOLERANCE = 1e-4
LEAST_WIDTH = 0.15e-6       # the kit's least MOS width; the model's currents stop scaling below it
SUPPLIES = ("VDD", "VSS")
DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}V_{self.temp:g}C".replace(".", "p").replace("-", "m")

    def __str__(self):
        return f"{self.process} {self.vdd:g} V {self.temp:g} C"


@dataclass
class Operation:
    name: str
    low: str
    high: str
    pins: dict
    hold: dict
    start: dict
    scale: list
    keep: list = field(default_factory=list)     # upstream nodes held at their start levels through the write
    devices: list = field(default_factory=list)   # (ngspice device, drawn width in m)


# NETLIST
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MarginError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path):
    """Ports and instances of every subcircuit, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MarginError(f"{path.name} line {number}: a .subckt inside another or without a name")
            current = {"ports": [w for w in words[2:] if "=" not in w], "instances": {}}
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            bare = [w for w in words[1:] if "=" not in w]
            if len(bare) < 2:
                raise MarginError(f"{path.name} line {number}: instance {words[0]} names no subcircuit")
            current["instances"][keyword] = {"nodes": [n.lower() for n in bare[:-1]], "of": bare[-1].lower(),
                                             "params": {k.lower(): v.strip("'\"") for k, v in params.items()}}
    return subckts


def walk(subckts, cell, path):
    """The subcircuit that holds the last part of a dotted path, and that part."""
    parts = path.lower().split(".")
    where = cell.lower()
    for part in parts[:-1]:
        instance = subckts[where]["instances"].get(part)
        if instance is None or instance["of"] not in subckts:
            raise MarginError(f"{cell} has no subcircuit instance {part} on the way to {path}")
        where = instance["of"]
    return subckts[where], parts[-1]


def find_device(subckts, cell, path):
    block, name = walk(subckts, cell, path)
    instance = block["instances"].get(name)
    if instance is None:
        raise MarginError(f"{cell} has no device {path}")
    if instance["of"] not in DEVICES:
        raise MarginError(f"{path} is a {instance['of']}, not one of {', '.join(DEVICES)}")
    if "w" not in instance["params"]:
        raise MarginError(f"{path} carries no w parameter")
    width = spice_number(instance["params"]["w"])
    if width <= 0:
        raise MarginError(f"{path} has a width of {width:g} m")
    return f"n.xdut.{path.lower()}.{DEVICES[instance['of']]}", width


def check_node(subckts, cell, path):
    block, name = walk(subckts, cell, path)
    nodes = {node for instance in block["instances"].values() for node in instance["nodes"]}
    if name not in nodes:
        raise MarginError(f"{cell} has no node {path}")
    return f"xdut.{path.lower()}"


# DESCRIPTION
def read_description(path, subckts):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise MarginError(f"description {path} garbled: {err}") from None
    unknown = sorted(set(data) - {"cell", "outputs", "operation"})
    if unknown:
        raise MarginError(f"{path.name} has unknown keys {unknown}")
    cell = data.get("cell")
    if not isinstance(cell, str) or cell.lower() not in subckts:
        raise MarginError(f"the netlist holds no subcircuit {cell!r}, the cell of {path.name}")
    ports = subckts[cell.lower()]["ports"]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise MarginError(f"{cell} lacks supply ports {missing}")
    outputs = data.get("outputs", [])
    if not isinstance(outputs, list) or any(pin not in ports for pin in outputs):
        raise MarginError(f"outputs {outputs!r} are not all ports of {cell}")
    entries = data.get("operation")
    if not isinstance(entries, list) or not entries:
        raise MarginError(f"{path.name} describes no [[operation]]")

    operations = []
    for entry in entries:
        operations.append(read_operation(entry, cell, ports, outputs, subckts))
    names = [operation.name for operation in operations]
    if len(set(names)) != len(names):
        raise MarginError(f"{path.name} repeats an operation name")
    return cell, ports, operations


def read_operation(entry, cell, ports, outputs, subckts):
    known = {"name", "nodes", "low", "pins", "hold", "start", "keep", "scale"}
    if not isinstance(entry, dict) or set(entry) - known:
        raise MarginError(f"an operation has keys outside {sorted(known)}: {sorted(set(entry) - known)}")
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise MarginError(f"operation name {name!r} is not a plain word")
    nodes, low = entry.get("nodes"), entry.get("low")
    if not (isinstance(nodes, list) and len(nodes) == 2 and low in nodes and nodes[0] != nodes[1]):
        raise MarginError(f"{name}: nodes must be the two latch nodes and low one of them")
    high = nodes[1] if low == nodes[0] else nodes[0]

    # PIN STATES
    pins, hold = entry.get("pins"), entry.get("hold", {})
    if not isinstance(pins, dict) or not isinstance(hold, dict):
        raise MarginError(f"{name}: pins and hold must be tables of pin levels")
    for table in (pins, hold):
        for pin, level in table.items():
            if pin not in ports or pin in SUPPLIES or pin in outputs:
                raise MarginError(f"{name}: {pin} is not an input port of {cell}")
            if level not in (0, 1) or isinstance(level, bool):
                raise MarginError(f"{name}: level {level!r} of {pin} is not 0 or 1")
    loose = [port for port in ports if port not in SUPPLIES and port not in outputs and port not in pins]
    if loose:
        raise MarginError(f"{name}: ports {loose} have no level and are not outputs")
    if not set(hold) <= set(pins) or all(pins[pin] == level for pin, level in hold.items()):
        raise MarginError(f"{name}: hold must change at least one of the pins")

    # START STATE
    start = {low: 1, high: 0}
    extra = entry.get("start", {})
    if not isinstance(extra, dict):
        raise MarginError(f"{name}: start must be a table of node levels")
    for node, level in extra.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise MarginError(f"{name}: start level {level!r} of {node} is not 0 or 1")
        if start.get(node, level) != level:
            raise MarginError(f"{name}: start gives {node} the level the operation is to write")
        start[node] = level

    # KEPT NODES
    # An upstream latch that holds a level its own inputs would overwrite during the hold phase (a master
    # holding the 0 that only a reset gives it, say) keeps its start level until the pins return to hold
    keep = entry.get("keep", [])
    if not isinstance(keep, list) or len(set(keep)) != len(keep):
        raise MarginError(f"{name}: keep must list nodes, each once")
    for node in keep:
        if node not in extra:
            raise MarginError(f"{name}: kept node {node!r} has no start level")
        if node in nodes:
            raise MarginError(f"{name}: kept node {node} is a node of the latch under test")

    scale = entry.get("scale")
    if not isinstance(scale, list) or not scale or len(set(scale)) != len(scale):
        raise MarginError(f"{name}: scale must list the devices to scale, each once")
    operation = Operation(name, check_node(subckts, cell, low), check_node(subckts, cell, high), pins,
                          {**pins, **hold}, {check_node(subckts, cell, node): level for node, level in start.items()},
                          scale, [check_node(subckts, cell, node) for node in keep])
    operation.devices = [find_device(subckts, cell, device) for device in scale]
    return operation


# DECK
def deck(netlist, cell, ports, operations, condition, plan):
    """The ngspice deck of every operation at one condition; plan(number, operation) gives an operation's
    trials, a bisection or a single decision."""
    vdd = condition.vdd
    on, off = START_NS + EDGE_NS, START_NS + EDGE_NS + WRITE_NS
    lines = [f"* {cell} write and reset margins at {condition}",
             f".lib cornerMOSlv.lib mos_{condition.process}",
             f".include {Path(netlist).resolve()}",
             f".temp {condition.temp:g}",
             # A teraohm shunt on every node: without it the time step collapsed near the threshold width of
             # the weak stand-in at fs 1.08 V 25 C, and a picoampere per volt moves no margin
             f".option method={METHODS[0]} rshunt=1e12",
             f"vvdd VDD 0 {vdd:g}",
             "vvss VSS 0 0",
             f"vfade fade 0 pwl(0 1 {FADE_NS:g}n 0)",
             f"vkeepfade keepfade 0 pwl(0 1 {off:g}n 1 {off + EDGE_NS:g}n 0)",
             f"vramp ramp 0 pwl(0 0 {START_NS:g}n 0 {on:g}n 1 {off:g}n 1 {off + EDGE_NS:g}n 0)"]

    # PINS, FROM HOLD TO THE OPERATION AND BACK
    pins = sorted({pin for operation in operations for pin in operation.pins})
    for pin in pins:
        lines += [f"vhold_{pin} hold_{pin} 0 0", f"von_{pin} on_{pin} 0 0",
                  f"b{pin} {pin} 0 v=v(hold_{pin})+(v(on_{pin})-v(hold_{pin}))*v(ramp)"]

    # START FORCING, LET GO AT THE FADE
    # Each forced node hangs on a conductance to its start level through a top-level source on the node's
    # flattened name, so one parsed circuit serves every operation and a trial never re-parses the kit.
    forced = sorted({node for operation in operations for node in operation.start})
    for index, node in enumerate(forced):
        lines += [f"vforce_{index} force_{index} 0 0", f"vkeep_{index} keep_{index} 0 0",
                  f"vlevel_{index} level_{index} 0 0",
                  f"bforce_{index} 0 {node} i={FORCE_SIEMENS:g}"
                  f"*(v(fade)*v(force_{index})+v(keepfade)*v(keep_{index}))*(v(level_{index})-v({node}))"]
    lines.append(f"xdut {' '.join(ports)} {cell}")

    lines += [".control"] + CONTROL
    for number, operation in enumerate(operations):
        lines += [f"* {operation.name.upper()}"]
        for pin in pins:
            lines += [f"alter vhold_{pin} dc = {operation.hold.get(pin, 0) * vdd:g}",
                      f"alter von_{pin} dc = {operation.pins.get(pin, 0) * vdd:g}"]
        for index, node in enumerate(forced):
            lines += [f"alter vforce_{index} dc = {int(node in operation.start)}",
                      f"alter vkeep_{index} dc = {int(node in operation.keep)}",
                      f"alter vlevel_{index} dc = {operation.start.get(node, 0) * vdd:g}"]
        lines += plan(number, operation)
        lines += [f"alter {device} w = {width:.6g}" for device, width in operation.devices]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operation_window(operation, window):
    """The window, with its lower edge raised where a scaled device would fall below the kit's least width."""
    low, high = window
    low = max(low, LEAST_WIDTH / min(width for _, width in operation.devices))
    if low >= high:
        raise MarginError(f"{operation.name}: a device is narrower than {LEAST_WIDTH * 1e6:g} um at {high:g} "
                          "times its drawn width, so the window holds nothing")
    return low, high


def trial(number, operation, factor):
    """One transient at factor times the drawn widths, its row appended to trials.txt."""

    # Width goes straight onto the kit's device: alterparam would re-parse the kit's subcircuit for every
    # device at each trial. The diffusion areas keep their drawn values, which only their leakage sees.
    lines = []
    for device, width in operation.devices:
        lines += [f"let width = {factor} * {width:.6g}", f"alter {device} w = $&width"]

    # A transient whose time step collapses before the stop time is run again with the next method; the
    # count of such retries goes with the trial, and the log's time-step failures must match it
    run = [f"tran {STEP_NS:g}n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n", "let last = length(time) - 1",
           "let stop = time[last]"]
    lines += [f"option method={METHODS[0]}", "let retries = 0"] + run
    for method in METHODS[1:]:
        lines += [f"if stop < {STOP_NS * (1 - 1e-3) * 1e-9:.6g}", f"option method={method}",
                  "let retries = retries + 1"] + run + ["end"]
    lines += [f"meas tran startlow find v({operation.low}) at={START_NS:g}n",
              f"meas tran starthigh find v({operation.high}) at={START_NS:g}n",
              f"let endlow = v({operation.low})[last]", f"let endhigh = v({operation.high})[last]",
              f"echo TRIAL {number} {factor} $&startlow $&starthigh $&endlow $&endhigh $&stop $&retries"
              " >> trials.txt"]
    return lines


def search(number, operation, window):
    """Both window edges, then STEPS geometric bisection steps.
    The bounds live in string variables, which outlive the plot of each transient."""
    low, high = operation_window(operation, window)
    lines = trial(number, operation, f"{high:.6g}") + trial(number, operation, f"{low:.6g}")
    lines += [f"set low = {low:.6g}", f"set high = {high:.6g}", f"repeat {STEPS}",
              "let middle = sqrt($low * $high)", "set middle = \"$&middle\""]
    lines += trial(number, operation, "$middle")
    lines += ["if endlow < endhigh", "set high = $middle", "else", "set low = $middle", "end", "end"]
    return lines


def decision_factor(operation, limit):
    """The width factor of the decision trial, 1 / limit, where every scaled device stays judgeable."""
    if not limit > 0:
        raise MarginError(f"limit {limit:g} is not above zero")
    factor = 1 / limit
    narrowest = min(width for _, width in operation.devices)
    if factor * narrowest < LEAST_WIDTH:
        raise MarginError(f"{operation.name}: a device of {narrowest * 1e6:g} um is narrower than "
                          f"{LEAST_WIDTH * 1e6:g} um at 1/{limit:g} of its drawn width, so the margin cannot "
                          "be judged")
    return factor


def decision(number, operation, limit):
    """One trial at 1 / limit times the drawn widths."""
    return trial(number, operation, f"{decision_factor(operation, limit):.9g}")


# TRIALS
def read_trials(path, count):
    """Trial rows of each operation: factor, both nodes at the start and at the end, the end time and the
    number of retries with another integration method."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulation output {path.name}")
    trials = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 9 or words[0] != "TRIAL":
            raise MeasureError(f"{path.name} line {number} is garbled: {line!r}")
        try:
            operation = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number} holds a value that is not finite")
        if not 0 <= operation < count:
            raise MeasureError(f"{path.name} line {number} names operation {operation} of {count}")
        if values[-1] not in range(len(METHODS)):
            raise MeasureError(f"{path.name} line {number} counts {values[-1]:g} retries of {len(METHODS) - 1}")
        trials[operation].append(values)
    return trials


def outcome(name, row, vdd):
    factor, start_low, start_high, end_low, end_high, stop, _ = row
    band = SETTLED * vdd
    if abs(stop / (STOP_NS * 1e-9) - 1) > 1e-3:
        raise MeasureError(f"{name} at factor {factor:g}: the transient stops at {stop:.4g} s, "
                           f"not {STOP_NS:g} ns")
    if start_low < vdd - band or start_high > band:
        raise MeasureError(f"{name} at factor {factor:g}: the latch does not start from its state "
                           f"({start_low:.3g} V on the node to go low, {start_high:.3g} V on the other)")
    if end_low < band and end_high > vdd - band:
        return True
    if end_low > end_high:
        return False
    raise MeasureError(f"{name} at factor {factor:g}: the latch ends undecided "
                       f"({end_low:.3g} V and {end_high:.3g} V)")


def least_factor(name, rows, vdd, window=WINDOW, steps=STEPS):
    """The least width factor that still flips the latch, replayed from the trials."""
    if len(rows) != steps + 2:
        raise MeasureError(f"{name}: {len(rows)} trials, not {steps + 2}")
    low, high = window
    if not 0 < low < high:
        raise MarginError(f"{name}: window {low:g} to {high:g} is not rising from above zero")
    for row, expected in ((rows[0], high), (rows[1], low)):
        if abs(row[0] / expected - 1) > FACTOR_TOLERANCE:
            raise MeasureError(f"{name}: an edge trial ran at factor {row[0]:g}, not {expected:g}")
    flips_high, flips_low = outcome(name, rows[0], vdd), outcome(name, rows[1], vdd)
    if not flips_high or flips_low:
        state = "flips" if flips_low else "holds"
        raise MarginError(f"{name}: the latch {state} at both window edges, {low:g} and {high:g} times the "
                          "drawn width; the outcome never changes in the window")
    for row in rows[2:]:
        middle = math.sqrt(low * high)
        if abs(row[0] / middle - 1) > FACTOR_TOLERANCE:
            raise MeasureError(f"{name}: a bisection trial ran at factor {row[0]:g}, not {middle:.6g}")
        if outcome(name, row, vdd):
            high = row[0]
        else:
            low = row[0]
    return high


def flips(name, rows, vdd, factor):
    """Whether the latch flips in the one decision trial, replayed from the trials."""
    if len(rows) != 1:
        raise MeasureError(f"{name}: {len(rows)} trials, not 1")
    if abs(rows[0][0] / factor - 1) > FACTOR_TOLERANCE:
        raise MeasureError(f"{name}: the decision trial ran at factor {rows[0][0]:g}, not {factor:.6g}")
    return outcome(name, rows[0], vdd)


# CONDITIONS
def conditions(processes=PROCESSES, voltages=VOLTAGES, temperatures=TEMPERATURES):
    return [Condition(process, vdd, temp) for process in processes for vdd in voltages for temp in temperatures]


def retries_accounted(log, rows):
    """Every time-step failure in the log belongs to a transient that was run again; none is left over."""
    failures = sum(1 for line in log.splitlines() if TIMESTEP.search(line))
    retries = sum(int(row[-1]) for trials in rows for row in trials)
    short = sum(1 for trials in rows for row in trials if abs(row[5] / (STOP_NS * 1e-9) - 1) > 1e-3)
    if failures != retries + short:
        raise MeasureError(f"the log holds {failures} time-step failures, but the trials account for "
                           f"{retries} retries and {short} short transients")
    return retries


def run_condition(netlist, cell, ports, operations, condition, folder, plan, judge):
    log = run_ngspice(folder, deck(netlist, cell, ports, operations, condition, plan), allowed=TIMESTEP)
    rows = read_trials(Path(folder) / "trials.txt", len(operations))
    retries_accounted(log, rows)
    return [judge(operation, trials, condition.vdd) for operation, trials in zip(operations, rows)]


def worst(results):
    """Least margin and its operation and condition; the first of equal margins stands."""
    if not results:
        raise MarginError("no margin was found")
    found = None
    for operation, condition, margin in results:
        if found is None or margin < found[2]:
            found = (operation, condition, margin)
    return found


def simulate(netlist, description, selected, out, plan, judge, workers=None):
    """(operation, condition, judged value) of every operation at every selected condition, with one
    ngspice run for each condition."""
    subckts = read_netlist(netlist)
    cell, ports, operations = read_description(description, subckts)
    if not selected:
        raise MarginError("no condition selected")
    jobs = [(condition, Path(out) / cell / condition.name) for condition in selected]

    def run(job):
        condition, folder = job
        return run_condition(netlist, cell, ports, operations, condition, folder, plan, judge)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        judged = list(pool.map(run, jobs))
    results = []
    for index, operation in enumerate(operations):
        for (condition, _), found in zip(jobs, judged):
            results.append((operation.name, condition, found[index]))
    return results


def check(netlist, description, selected, out, window=WINDOW, workers=None):
    """Margin of every operation at every selected condition, by bisection."""
    def plan(number, operation):
        return search(number, operation, window)

    def judge(operation, rows, vdd):
        return 1 / least_factor(operation.name, rows, vdd, operation_window(operation, window))

    return simulate(netlist, description, selected, out, plan, judge, workers)


def decide(netlist, description, selected, out, limit=LIMIT, workers=None):
    """Whether every operation flips its latch at 1 / limit times its drawn widths, at every selected
    condition."""
    def plan(number, operation):
        return decision(number, operation, limit)

    def judge(operation, rows, vdd):
        return flips(operation.name, rows, vdd, decision_factor(operation, limit))

    if not selected:
        raise MarginError("no condition selected")
    low_edge(netlist, description, selected[0], Path(out) / "low_edge", workers)
    return simulate(netlist, description, selected, out, plan, judge, workers)


def low_edge(netlist, description, condition, out, workers=None):
    """Every operation must hold at the low edge of the search window at one condition. The bisection fails
    a latch that flips there too, which is how a scale list that names devices the write does not depend
    on shows up; one trial per operation keeps that check in the decision."""
    def plan(number, operation):
        return trial(number, operation, f"{operation_window(operation, WINDOW)[0]:.6g}")

    def judge(operation, rows, vdd):
        return flips(operation.name, rows, vdd, float(f"{operation_window(operation, WINDOW)[0]:.6g}"))

    flipped = [name for name, _, flips_there in simulate(netlist, description, [condition], out, plan, judge,
                                                          workers) if flips_there]
    if flipped:
        raise MarginError(f"{', '.join(flipped)} flip the latch at the low edge of the window at {condition}, "
                          "so the scaled devices do not decide the write")


# REPORT
def report(results, limit=LIMIT):
    lines = []
    for name in dict.fromkeys(name for name, _, _ in results):
        operation, condition, margin = worst([result for result in results if result[0] == name])
        lines.append(f"{operation:<24} worst margin {margin:.3f} at {condition}")
    operation, condition, margin = worst(results)
    lines.append(f"{'overall':<24} worst margin {margin:.3f} at {condition}, {operation}")
    below = [result for result in results if result[2] < limit]
    return lines, below


def decision_report(results, limit=LIMIT):
    if not results:
        raise MarginError("no margin was decided")
    lines = []
    for name in dict.fromkeys(name for name, _, _ in results):
        decided = [(condition, flipped) for other, condition, flipped in results if other == name]
        failing = [str(condition) for condition, flipped in decided if not flipped]
        if failing:
            lines.append(f"{name:<24} margin below {limit:g} at {len(failing)} of {len(decided)} conditions: "
                         + ", ".join(failing))
        else:
            lines.append(f"{name:<24} margin at least {limit:g} at all {len(decided)} conditions")
    below = [(name, condition) for name, condition, flipped in results if not flipped]
    if below:
        lines.append(f"{'overall':<24} margin below {limit:g} in {len(below)} of {len(results)} decisions")
    else:
        lines.append(f"{'overall':<24} margin at least {limit:g} in all {len(results)} decisions")
    return lines, below


def main(argv=None):
    parser = argparse.ArgumentParser(prog="margin", description="static write and reset margins of a "
                                     "jamb-latch cell over process, supply and temperature")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("description", type=Path, help="TOML with the cell and its [[operation]] tables")
    parser.add_argument("--processes", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--voltages", nargs="+", type=float, default=list(VOLTAGES))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES))
    parser.add_argument("--window", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help=f"width factors that bound each search (default {WINDOW[0]:g} {WINDOW[1]:g})")
    parser.add_argument("--decide", action="store_true",
                        help="instead of searching, run one trial at 1/LIMIT times the drawn widths, which "
                        "must flip the latch")
    parser.add_argument("--limit", type=float, default=LIMIT)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", type=Path, default=ROOT / "build/margin")
    parser.add_argument("--report", type=Path, help="also write the margins and any failure to this file")
    args = parser.parse_args(argv)
    if args.decide and args.window is not None:
        parser.error("--window bounds a search, and --decide runs none")
    window = tuple(args.window or WINDOW)

    selected = conditions(args.processes, args.voltages, args.temperatures)
    try:
        if args.decide:
            results = decide(args.netlist, args.description, selected, args.out, args.limit, args.workers)
            lines, below = decision_report(results, args.limit)
            failures = [f"margin: FAILED: {operation} at {condition}: margin below {args.limit:g}"
                        for operation, condition in below]
            runs = "decisions"
        else:
            if not 0 < window[0] < window[1]:
                raise MarginError(f"window {window[0]:g} to {window[1]:g} is not rising from above zero")
            results = check(args.netlist, args.description, selected, args.out, window, args.workers)
            lines, below = report(results, args.limit)
            failures = [f"margin: FAILED: {operation} at {condition}: margin {margin:.3f} below {args.limit:g}"
                        for operation, condition, margin in below]
            runs = "searches"
    except (MarginError, SpiceError, MeasureError) as err:
        failures = [f"margin: FAILED: {err}"]
        write_report(args.report, failures)
        print(failures[0], file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"{len(results)} {runs}, ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")
    write_report(args.report, lines + failures)
    print("\n".join(lines))
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


def write_report(path, lines):
    if path is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
