"""Second method for the static margin check: the first master's reset of arden_sync2_1 at its worst condition.

benches/margin.py finds the least reset width by transient bisection with the loop closed. Here we break the
loop at the gates of the inverter that drives m1, sweep that gate in DC and count the loop's fixed points, where
the broken-loop output m1b equals the swept gate. Three fixed points mean the latch still holds its old state,
one means only the reset state is left. The least width factor with one fixed point is the static threshold,
found without any transient, and the two methods must agree.
"""
import re
from pathlib import Path

import pytest

from arden.spice.run import run_ngspice
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/schematic/arden_sync2_1.spice"
DESCRIPTION = ROOT / "benches/margin/arden_sync2_1.toml"
margin = load_bench("margin")

WORST = margin.Condition("sf", 1.08, -40.0)        # worst condition of m1_reset in the full run
FACTORS = [round(0.50 + 0.01 * step, 3) for step in range(31)]
SWEEP_STEP = 0.004                                 # volts


# BROKEN LOOP
def body(text, cell):
    """The instances of the cell's subcircuit, one line each, for use at the top level."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {cell}\b[^\n]*\n(.*?)^\.ends", text, re.S | re.I | re.M)
    if not match:
        raise AssertionError(f"no subcircuit {cell}")
    return [line for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]


def break_loop(lines, devices, node, gate):
    """Connect the gate of each named device to a new node instead of the loop node."""
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() in devices:
            assert words[2] == node, f"{words[0]} has gate {words[2]}, not {node}"
            words[2] = gate
        out.append(" ".join(words))
    return out


def dc_deck(lines, condition, factors, reset_width):
    vdd = condition.vdd
    deck = [f"* arden_sync2_1 m1 reset by broken-loop DC at {condition}",
            f".lib cornerMOSlv.lib mos_{condition.process}",
            f".temp {condition.temp:g}",
            f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
            # PINS AT THE RESET OPERATION'S LEVELS: CLK high, D high, RESET_B low
            f"vclk CLK 0 {vdd:g}", f"vd D 0 {vdd:g}", "vrb RESET_B 0 0",
            "vx vx 0 0"] + lines
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for number, factor in enumerate(factors):
        deck += [f"alter n.xnm1r.nsg13_lv_nmos w = {factor * reset_width:.6g}",
                 f"dc vx 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata dc_{number}.txt v(m1b)"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def fixed_points(path):
    """Sign changes of m1b minus the swept gate along the sweep."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
    assert len(rows) > 100, f"{path.name}: {len(rows)} points"
    error = [m1b - vx for vx, m1b in rows]
    return sum(1 for a, b in zip(error, error[1:]) if (a < 0) != (b < 0))


def static_threshold(folder, condition):
    lines = break_loop(body(NETLIST.read_text(), "arden_sync2_1"), {"xnm1", "xpm1"}, "m1b", "vx")
    _, reset_width = margin.find_device(margin.read_netlist(NETLIST), "arden_sync2_1", "xnm1r")
    run_ngspice(folder, dc_deck(lines, condition, FACTORS, reset_width))
    counts = [fixed_points(Path(folder) / f"dc_{number}.txt") for number in range(len(FACTORS))]
    assert set(counts) <= {1, 3}, counts
    assert counts[0] == 3 and counts[-1] == 1, "the threshold is outside the factors swept"
    flips = [factor for factor, count in zip(FACTORS, counts) if count == 1]
    holds = [factor for factor, count in zip(FACTORS, counts) if count == 3]
    assert max(holds) < min(flips), "the fixed-point count does not change once"
    return min(flips)


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), f"no {NETLIST}; build it with make cells"
    return NETLIST


def test_broken_loop_dc_agrees_with_transient_bisection(netlist, tmp_path):
    static = static_threshold(tmp_path / "dc", WORST)
    text = DESCRIPTION.read_text()
    parts = text.split("[[operation]]")
    only = tmp_path / "m1_reset.toml"
    only.write_text(parts[0] + "".join("[[operation]]" + part for part in parts[1:] if '"m1_reset"' in part))
    results = margin.check(netlist, only, [WORST], tmp_path / "transient")
    assert [name for name, _, _ in results] == ["m1_reset"]
    transient = 1 / results[0][2]
    print(f"m1_reset at {WORST}: DC threshold factor {static:.3f}, transient {transient:.3f}")
    # The transient holds the reset for 2 ns, so it may need a little more width than the static threshold;
    # a factor of 2 or a wrong sense would be far outside this band
    assert static * 0.97 <= transient <= static * 1.10
