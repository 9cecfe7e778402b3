import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arden.cells import cell_modules  # noqa: E402
from arden.spice.measure import MeasureError, read_table  # noqa: E402
from arden.spice.run import CONTROL, SpiceError, read_corners, run_ngspice, subckt_ports  # noqa: E402

LIMIT = 10e-9
CORNER = "typ_1p20V_25C"
SUPPLIES = ("VDD", "VSS")
CLOCK, DATA, RESET, OUTPUT = "CLK", "D", "RESET_B", "Q"
RISES = 3     # a two-stage synchroniser takes D to Q in two
SLEW = 50e-12
GAP = 2e-9
# A node that a clock or reset edge leaves floating recovers by subthreshold conduction, so the current it
# couples into a gate pin falls only as 1/t: about 1 nA after 40 ns, some tens of pA after 1 us.
DWELL = 1e-6
STEP = 10e-12
MAX_STEP = 100e-9
SAMPLE_TOLERANCE = 1e-12
SHARE = 0.1


class PinCurrentError(Exception):
    pass


@dataclass(frozen=True)
class State:
    levels: tuple
    stored: int | None = None

    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.levels)
        return levels if self.stored is None else f"stored {self.stored}, {levels}"


@dataclass(frozen=True)
class Dwell:
    state: State
    end: float
    output: int | None


@dataclass
class Result:
    cell: str
    netlist: Path
    states: int
    pin: str
    state: State
    current: float

    @property
    def passed(self):
        return abs(self.current) <= LIMIT


# NETLIST PORTS
def netlist_ports(netlist, cell):
    if not Path(netlist).is_file():
        raise PinCurrentError(f"no netlist {netlist}")
    try:
        return subckt_ports(netlist, cell)
    except SpiceError as err:
        raise PinCurrentError(str(err)) from None


# PIN DIRECTIONS
def directions(cell, inputs=None, outputs=None):
    if inputs or outputs:
        if not inputs:
            raise PinCurrentError(f"{cell}: --outputs given without --inputs")
        return list(inputs), list(outputs or [])
    modules = cell_modules()
    if cell not in modules:
        raise PinCurrentError(f"no cell {cell} in cells/; give --inputs and --outputs for a netlist of "
                              "another cell")
    module = modules[cell]
    pins = getattr(module, "DIRECTIONS", None)
    if not pins:
        raise PinCurrentError(f"cell {cell} names no pin directions")
    unknown = sorted(pin for pin, kind in pins.items() if kind not in ("INPUT", "OUTPUT"))
    if unknown:
        raise PinCurrentError(f"cell {cell}: pins {unknown} are neither INPUT nor OUTPUT")
    return ([pin for pin in module.PORTS if pins.get(pin) == "INPUT"],
            [pin for pin in module.PORTS if pins.get(pin) == "OUTPUT"])


def check_ports(cell, ports, inputs, outputs):
    named = list(inputs) + list(outputs)
    missing = [pin for pin in named + list(SUPPLIES) if pin not in ports]
    if missing:
        raise PinCurrentError(f"{cell}: the netlist lacks ports {missing}")
    stray = [port for port in ports if port not in named and port not in SUPPLIES]
    if stray:
        raise PinCurrentError(f"{cell}: ports {stray} are neither inputs nor outputs")
    if len(set(named)) != len(named):
        raise PinCurrentError(f"{cell}: a pin is listed twice in {named}")


# STIMULUS
class Stimulus:
    def __init__(self, inputs):
        self.time = GAP
        self.waves = {pin: [(0.0, 0)] for pin in inputs}
        self.dwells = []

    def set(self, pin, level):
        wave = self.waves[pin]
        if wave[-1][1] != level:
            if wave[-1][0] < self.time:
                wave.append((self.time, 1 - level))
            wave.append((self.time + SLEW, level))
            self.time += GAP

    def load(self, clock):
        self.set(CLOCK, 0)
        for rise in range(RISES):
            self.set(CLOCK, 1)
            if rise < RISES - 1 or clock == 0:
                self.set(CLOCK, 0)

    def dwell(self, state, output=None):
        self.time += DWELL
        for wave in self.waves.values():
            wave.append((self.time, wave[-1][1]))
        self.dwells.append(Dwell(state, self.time, output))


def combinational(inputs):
    stimulus = Stimulus(inputs)
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        for pin, level in zip(inputs, vector):
            stimulus.set(pin, level)
        stimulus.dwell(State(tuple(zip(inputs, vector))))
    return stimulus


def clocked(inputs, outputs):
    if OUTPUT not in outputs or RESET not in inputs or set(inputs) - {CLOCK, DATA, RESET}:
        raise PinCurrentError(f"no sequence for a clocked cell with inputs {inputs} and outputs {outputs}; "
                              f"it takes {CLOCK}, {RESET}, {DATA} if any, and output {OUTPUT}")
    order = [pin for pin in (CLOCK, DATA, RESET) if pin in inputs]
    stimulus = Stimulus(inputs)
    for stored in (0, 1):
        for vector in itertools.product((0, 1), repeat=len(order)):
            target = dict(zip(order, vector))

            # LOAD
            if DATA in inputs:
                stimulus.set(DATA, stored)
                stimulus.set(RESET, 1)
                stimulus.load(target[CLOCK])
                stimulus.set(DATA, target[DATA])
            elif stored:
                # A cell without D fills with ones from clock rises and clears with a reset pulse.
                stimulus.set(RESET, 1)
                stimulus.load(target[CLOCK])
            else:
                stimulus.set(CLOCK, target[CLOCK])
                stimulus.set(RESET, 0)

            # HOLD
            stimulus.set(RESET, target[RESET])
            stimulus.dwell(State(tuple(target.items()), stored), stored if target[RESET] else 0)
    return stimulus


def sequence(inputs, outputs):
    return clocked(inputs, outputs) if CLOCK in inputs else combinational(inputs)


# DECK
def source(pin):
    return f"vpin_{pin.lower()}"


def pwl(wave, vdd):
    return " ".join(f"{time * 1e9:.4f}n {level * vdd:g}" for time, level in wave)


def deck(netlist, cell, ports, corner, stimulus, outputs):
    stop = stimulus.time + GAP
    sources = [f"{source(pin)} {pin} 0 pwl({pwl(wave, corner.vdd)})" for pin, wave in stimulus.waves.items()]
    vectors = [f"i({source(pin)})" for pin in stimulus.waves] + [f"v({pin})" for pin in outputs]
    return "\n".join([
        f"* {cell} input pin currents at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0"] + sources + [
        # Trapezoidal integration rings on the schematic netlists, which carry no wiring capacitance, and
        # leaves microamps alternating on a settled pin; gear does not ring.
        ".options method=gear",
        f"xdut {' '.join(ports)} {cell}",
        ".control"] + CONTROL + [
        f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
        f"wrdata currents.txt {' '.join(vectors)}",
        ".endc", ".end", ""])


# READINGS
def sample(time, values, at):
    index = max((i for i, t in enumerate(time) if t <= at + SAMPLE_TOLERANCE), default=None)
    if index is None or at - time[index] > SAMPLE_TOLERANCE:
        raise MeasureError(f"no point at {at * 1e9:.3f} ns, the end of a dwell")
    return values[index]


def read_dwells(path, inputs, dwells, vdd, output=OUTPUT):
    checked = any(dwell.output is not None for dwell in dwells)
    names = ["time"] + [f"i({source(pin)})" for pin in inputs] + ([f"v({output})"] if checked else [])
    wave = read_table(path, names)
    time = wave["time"]
    last = dwells[-1].end
    if time[-1] < last:
        raise MeasureError(f"{Path(path).name} ends at {time[-1] * 1e9:.3f} ns, short of the last dwell "
                           f"at {last * 1e9:.3f} ns")
    readings = []
    for dwell in dwells:
        currents = {pin: sample(time, wave[f"i({source(pin)})"], dwell.end) for pin in inputs}
        if dwell.output is not None:
            level = sample(time, wave[f"v({output})"], dwell.end) / vdd
            if abs(level - dwell.output) > SHARE:
                raise MeasureError(f"{output} reads {level:.3f} of VDD at {dwell.end * 1e9:.3f} ns where "
                                   f"{dwell.state.label()} should give {dwell.output}; "
                                   "the state was not reached")
        readings.append((dwell.state, currents))
    return readings


# JUDGE
def worst(readings):
    """The pin, state and current of the largest current in size; the first found on a tie."""
    found = None
    for state, currents in readings:
        for pin, current in currents.items():
            if found is None or abs(current) > abs(found[2]):
                found = (pin, state, current)
    if found is None:
        raise PinCurrentError("no current was read")
    return found


# REPORT
def amps(value):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-15:.3g} fA"


def write_report(path, result, readings):
    pins = list(readings[0][1])
    lines = [f"{result.cell} {result.netlist}: input pin currents at the end of each dwell at {CORNER}",
             "  ".join(["state".ljust(40)] + [pin.rjust(10) for pin in pins])]
    lines += ["  ".join([state.label().ljust(40)] + [amps(currents[pin]).rjust(10) for pin in pins])
              for state, currents in readings]
    lines.append(f"worst {result.pin} {amps(result.current)} at {result.state.label()}, limit {amps(LIMIT)}: "
                 f"{'pass' if result.passed else 'FAILED'}")
    Path(path).write_text("\n".join(lines) + "\n")


# CORNER
def typical_corner():
    corners = {corner.name: corner for corner in read_corners()}
    if CORNER not in corners:
        raise PinCurrentError(f"the limits hold no corner {CORNER}")
    return corners[CORNER]


# RUN
def pin_current(netlist, cell, folder, inputs=None, outputs=None, corner=None):
    corner = corner or typical_corner()
    ports = netlist_ports(netlist, cell)
    inputs, outputs = directions(cell, inputs, outputs)
    check_ports(cell, ports, inputs, outputs)
    stimulus = sequence(inputs, outputs)

    folder = Path(folder)
    run_ngspice(folder, deck(netlist, cell, ports, corner, stimulus, outputs))
    readings = read_dwells(folder / "currents.txt", inputs, stimulus.dwells, corner.vdd)

    pin, state, current = worst(readings)
    result = Result(cell, Path(netlist), len(readings), pin, state, current)
    write_report(folder / "report.txt", result, readings)
    return result


def parse_pairs(items):
    pairs = []
    for item in items:
        netlist, _, cell = item.rpartition(":")
        if not netlist or not cell:
            raise PinCurrentError(f"{item!r} is not NETLIST:CELL")
        pairs.append((Path(netlist), cell))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pin_current", description="static current of each input pin in every "
                                     f"input vector, clock phase, reset state and stored value at {CORNER}")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--pairs", nargs="+", default=[], metavar="NETLIST:CELL",
                        help="several netlists in one call, each judged on its cell's pin directions")
    parser.add_argument("--inputs", nargs="+", help="input ports of a netlist that is not one of cells/")
    parser.add_argument("--outputs", nargs="*", help="output ports of that netlist")
    parser.add_argument("--out", type=Path, default=ROOT / "build/pin_current")
    args = parser.parse_args(argv)

    if bool(args.pairs) == bool(args.netlist and args.cell):
        parser.error("give NETLIST CELL or --pairs, not both and not neither")
    if args.pairs and (args.inputs or args.outputs):
        parser.error("--inputs and --outputs go with a single NETLIST CELL")

    failed = False
    try:
        corner = typical_corner()
        pairs = parse_pairs(args.pairs) if args.pairs else [(args.netlist, args.cell)]
    except (PinCurrentError, SpiceError) as err:
        print(f"pin_current: FAILED: {err}", file=sys.stderr)
        return 1
    for netlist, cell in pairs:
        folder = args.out / netlist.parent.name / cell
        try:
            result = pin_current(netlist, cell, folder, args.inputs, args.outputs, corner)
        except (PinCurrentError, SpiceError, MeasureError) as err:
            print(f"pin_current: FAILED: {cell} {netlist}: {err}", file=sys.stderr)
            failed = True
            continue
        verdict = "pass" if result.passed else "FAILED, over the limit"
        print(f"{cell} {netlist}: {result.states} states, worst {result.pin} {amps(abs(result.current))} "
              f"at {result.state.label()}; limit {amps(LIMIT)}: {verdict}")
        failed = failed or not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
