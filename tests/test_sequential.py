import copy

import pytest

from arden.spice.measure import MeasureError
from arden.spice.run import CONTROL, Corner, run_ngspice
from arden.timing.liberty import LibertyError, library
from arden.timing.sequential import STEPS, assemble, parse_search, search_control

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


# SEARCH IN NGSPICE
def search_deck(threshold, low, high, capture=None):
    """Q steps to 1.2 V at 1 ns when the offset is at least threshold: a stand-in for a flip-flop."""
    lines = ["* stand-in for a constraint search", f".param off=0 thr={threshold}",
             "vq q 0 pwl(0 0 1n 0 1.01n {(off >= thr) ? 1.2 : 0})", "rq q 0 1k", ".control"] + CONTROL
    lines += search_control("case 0 0", {}, low, high, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, capture)
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("threshold", [-0.29e-9, 0.0, 0.49e-9])
def test_search_finds_a_boundary_inside_the_window(tmp_path, threshold):
    low, high = -0.3e-9, 0.5e-9
    log = run_ngspice(tmp_path / "run", search_deck(threshold, low, high))
    found = parse_search(log, "case", [(0, 0)])[(0, 0)] * 1e-9
    step = (high - low) / 2 ** STEPS
    assert threshold <= found <= threshold + 2 * step


@pytest.mark.parametrize("threshold", [-0.31e-9, 0.51e-9])
def test_boundary_just_outside_the_window_fails(tmp_path, threshold):
    log = run_ngspice(tmp_path / "run", search_deck(threshold, -0.3e-9, 0.5e-9))
    with pytest.raises(MeasureError, match="does not change"):
        parse_search(log, "case", [(0, 0)])


def test_outcome_that_never_changes_fails():
    log = "SEARCH setup_rise 0 0 1 1 -3e-10 5e-10\n"
    with pytest.raises(MeasureError, match="low end passes, high end passes"):
        parse_search(log, "setup_rise", [(0, 0)])


@pytest.mark.parametrize("log,message", [("", "no search result"),
                                         ("SEARCH setup_rise 0 0 0 1 -3e-10 five\n", "not a number"),
                                         ("SEARCH setup_rise 0 0 0 1 5e-10 -3e-10\n", "wrong way"),
                                         ("SEARCH setup_rise 0 0 0 1\n", "no search result")])
def test_garbled_or_empty_search_output_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        parse_search(log, "setup_rise", [(0, 0)])


# SLOWEST CLOCK LEVEL FOR RESET_B TO Q
class Spec:
    name, area = "t_ff", 10.0
    inputs, outputs = ["CLK", "D", "RESET_B"], ["Q"]
    slews, loads = (0.02,), (0.001,)
    sequential = {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q"}


def outcomes(first, second):
    clock = [{"kind": kind, "i": 0, "j": 0, "delay_ns": 0.1, "transition_ns": 0.05, "energy_pj": 0.01}
             for kind in ("rise", "fall")]
    clock += [{"kind": kind, "i": 0, "j": 0, "energy_pj": 0.0, "rise_energy_pj": 0.002, "fall_energy_pj": 0.002,
               "clock_rise_pf": 0.002, "clock_fall_pf": 0.002} for kind in ("still_low", "still_high")]
    clear = lambda delay: [{"i": 0, "j": 0, "delay_ns": delay, "transition_ns": 0.04, "energy_pj": 0.005,
                            "clear_rise_pf": 0.003, "clear_fall_pf": 0.003}]
    found = {"clock": clock, "clear0": clear(first), "clear1": clear(second),
             "data": [{"rise": 0.008, "fall": 0.008}, {"rise": 0.002, "fall": 0.002}],
             "leakage": [{"when": "!CLK", "power_pw": 400.0}]}
    for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal"):
        found[kind] = {"values": {(i, j): 0.01 for i in range(3) for j in range(3)}}
    for kind in ("mpw_high", "mpw_low", "mpw_clear"):
        found[kind] = {"values": {(i, 0): 0.1 for i in range(3)}}
    return found


@pytest.mark.parametrize("order", [(0.12, 0.15), (0.15, 0.12)])
def test_reset_delay_takes_the_slower_clock_level_in_either_order(order):
    result = assemble(Spec(), CORNER, outcomes(*order))
    clear = next(arc for arc in result["arcs"] if arc["timing_type"] == "clear")
    assert clear["tables"]["cell_fall"][0][0] == 0.15


def test_data_capacitance_takes_the_open_input_gate():
    result = assemble(Spec(), CORNER, outcomes(0.1, 0.1))
    assert result["pins"]["D"]["capacitance"] == pytest.approx(0.008)


def test_liberty_refuses_a_flip_flop_without_a_constraint_table():
    result = assemble(Spec(), CORNER, outcomes(0.1, 0.1))
    library(CORNER, [result], [])
    broken = copy.deepcopy(result)
    broken["constraints"] = [c for c in broken["constraints"] if c["timing_type"] != "hold_rising"]
    with pytest.raises(LibertyError, match="hold_rising"):
        library(CORNER, [broken], [])
