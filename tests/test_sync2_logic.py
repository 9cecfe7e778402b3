import importlib.util
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import pytest

from arden.spice.measure import MeasureError, read_table
from arden.spice.run import CONTROL, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/schematic/arden_sync2_1.spice"
ONE_STACK = ROOT / "tests/cases/sync2_one_stack.py"
SHARE = 0.1

# STIMULUS
# CLK rises at 2 + 4k ns and falls at 4 + 4k ns. RESET_B is released with CLK high at 3 ns, pulsed
# inside one low phase (28.5 to 29.5 ns) and one high phase (38.5 to 39.5 ns), and pulsed from a high
# phase into a low one (63 to 65 ns). D falls at 11 and 47 ns and rises at 19 and 55 ns.
CLOCK = "vclk CLK 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)"
RESET = ("vreset RESET_B 0 pwl(0 0 3n 0 3.05n {vdd} 28.5n {vdd} 28.55n 0 29.5n 0 29.55n {vdd} "
         "38.5n {vdd} 38.55n 0 39.5n 0 39.55n {vdd} 63n {vdd} 63.05n 0 65n 0 65.05n {vdd} 72n {vdd})")
DATA = ("vd D 0 pwl(0 {vdd} 11n {vdd} 11.05n 0 19n 0 19.05n {vdd} 47n {vdd} 47.05n 0 55n 0 55.05n {vdd} "
        "72n {vdd})")
STOP_NS = 72

# Q over each window, in ns: low from power-up and through each reset until just before the second CLK
# rise after its release, otherwise D two rises back, given a nanosecond to settle after each rise and half of one after each reset.
WINDOWS = [
    (0.0, 9.95, 0),     # held from the operating point, released at 3 ns; rises at 6 and 10 ns
    (11.0, 17.95, 1),   # D high, taken at 6 ns
    (19.0, 25.95, 0),   # D low since 11 ns, a 0 written at 14 ns
    (27.0, 28.45, 1),   # D high again since 19 ns
    (29.05, 33.95, 0),  # reset inside a low phase, released before the rise at 30 ns
    (35.0, 38.45, 1),
    (39.05, 45.95, 0),  # reset inside a high phase, released before the rise at 42 ns
    (47.0, 53.95, 1),
    (55.0, 61.95, 0),   # D low since 47 ns
    (63.55, 69.95, 0),  # reset from a high phase into a low one, released before the rise at 66 ns
    (71.0, 72.0, 1),
]


def deck(netlist, cell):
    return "\n".join([
        f"* {cell} logic run",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".temp 25",
        ".param vdd=1.2",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        CLOCK, RESET, DATA,
        "cload Q 0 5f",
        f"xdut CLK D RESET_B Q VDD VSS {cell}",
        ".control"] + CONTROL + [
        f"tran 10p {STOP_NS}n",
        "wrdata logic.txt v(Q)",
        ".endc", ".end", ""])


def misses(path, vdd=1.2):
    wave = read_table(path, ["time", "v(q)"])
    time, q = wave["time"], wave["v(q)"]
    if time[-1] < STOP_NS * 1e-9 * 0.999:
        raise MeasureError(f"{path.name} ends at {time[-1] * 1e9:.3g} ns, short of {STOP_NS} ns")
    found = []
    for start, stop, level in WINDOWS:
        inside = [v / vdd for t, v in zip(time, q) if start * 1e-9 <= t <= stop * 1e-9]
        if not inside:
            raise MeasureError(f"{path.name} holds no point between {start} and {stop} ns")
        worst = max(inside) if level == 0 else min(inside)
        if (level == 0 and worst > SHARE) or (level == 1 and worst < 1 - SHARE):
            found.append(f"Q reaches {worst:.3f} of VDD between {start} and {stop} ns, where it should be {level}")
    return found


def netlist_of(path, folder):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    schematic = module.schematic()
    ihp_hdl21.compile(schematic)
    out = folder / f"{module.NAME}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as stream:
        h.netlist(schematic, stream, fmt="spice")
    return out, module.NAME


# RUNS
def test_sync2_follows_d_and_clears_in_both_phases(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST}; build it with python -m arden.build cells/sync2.py --schematic-only"
    run_ngspice(tmp_path / "run", deck(NETLIST, "arden_sync2_1"))
    assert misses(tmp_path / "run/logic.txt") == []


def test_one_write_stack_never_writes_a_zero(tmp_path):
    netlist, cell = netlist_of(ONE_STACK, tmp_path / "netlist")
    run_ngspice(tmp_path / "run", deck(netlist, cell))
    found = misses(tmp_path / "run/logic.txt")
    assert any("between 19.0 and 25.95 ns" in line for line in found), found


# READER
def write_wave(path, points):
    path.write_text("time v(q)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in points))


def follow(level_at):
    return [(i * 1e-11, level_at(i * 1e-2)) for i in range(STOP_NS * 100 + 1)]


def ideal(t_ns):
    for start, stop, level in WINDOWS:
        if start - 1e-6 <= t_ns <= stop + 1e-6:
            return 1.2 * level
    return 0.6


def test_reader_passes_the_ideal_wave(tmp_path):
    write_wave(tmp_path / "logic.txt", follow(ideal))
    assert misses(tmp_path / "logic.txt") == []


@pytest.mark.parametrize("offset, count", [(0.1199, 0), (0.1201, 1)])
def test_reader_limit_on_a_low_window(tmp_path, offset, count):
    write_wave(tmp_path / "logic.txt", follow(lambda t: ideal(t) + (offset if 20 < t < 21 else 0)))
    assert len(misses(tmp_path / "logic.txt")) == count


@pytest.mark.parametrize("offset, count", [(0.1199, 0), (0.1201, 1)])
def test_reader_limit_on_a_high_window(tmp_path, offset, count):
    write_wave(tmp_path / "logic.txt", follow(lambda t: ideal(t) - (offset if 12 < t < 13 else 0)))
    assert len(misses(tmp_path / "logic.txt")) == count


def test_reader_fails_on_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        misses(tmp_path / "absent.txt")
    write_wave(tmp_path / "short.txt", follow(ideal)[:3000])
    with pytest.raises(MeasureError, match="ends at"):
        misses(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("time v(q)\n0 0\n1e-11 zero\n")
    with pytest.raises(MeasureError, match="not numeric"):
        misses(tmp_path / "garbled.txt")
