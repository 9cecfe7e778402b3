import copy
import re

import pytest

from arden.spice.measure import MeasureError
from arden.spice.run import CONTROL, Corner, SpiceError, run_ngspice
from arden.timing.liberty import LibertyError, library, parse
from arden.timing.verilog import module_text
from arden.timing.sequential import (INTERIOR_WINDOW, RESOLUTION, Stimulus, assemble, evaluate, nodeset_lines,
                                     parse_search, search_control, search_rounds, step_source, steps_for)

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


# SEARCH IN NGSPICE
def step_at(threshold, source="vq", points="0 0 1n 0 1.01n"):
    """Lines that place a stand-in source for one run: after points, it steps to 1.2 V when the run's offset
    is at least threshold."""
    def place(offset):
        return [f"let lv_{source} = 1.2*(({offset}) >= {threshold})",
                f"alter @{source}[pwl] = [ {points} $&lv_{source} ]"]
    return place


def search_deck(threshold, low, high, capture=None, second=None):
    """Q steps to 1.2 V at 1 ns when the offset is at least threshold: a stand-in for a flip-flop. A second
    output, judged as well, steps when the offset is at least second."""
    lines = ["* stand-in for a constraint search", "vq q 0 pwl(0 0 1n 0 1.01n 0)", "rq q 0 1k",
             "vr r 0 pwl(0 0 1n 0 1.01n 0)", "rr r 0 1k", ".control"] + CONTROL
    also = ("v(r)",) if second is not None else ()
    first, other = step_at(threshold), step_at(second if second is not None else threshold, "vr")
    place = lambda offset: first(offset) + other(offset)
    lines += search_control("case 0 0", place, low, high, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, capture, also)
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("capture", [None, True])
@pytest.mark.parametrize("threshold", [-0.29e-9, 0.0, 0.49e-9])
def test_search_finds_a_boundary_inside_the_window(tmp_path, threshold, capture):
    low, high = -0.3e-9, 0.5e-9
    log = run_ngspice(tmp_path / "run", search_deck(threshold, low, high, capture))
    found = parse_search(log, "case", [(0, 0)])[(0, 0)] * 1e-9
    step = (high - low) / 2 ** steps_for(low, high)
    assert threshold <= found <= threshold + 2 * step


@pytest.mark.parametrize("first,second", [(-0.1e-9, 0.2e-9), (0.2e-9, -0.1e-9)])
def test_pulse_search_waits_for_every_output(tmp_path, first, second):
    log = run_ngspice(tmp_path / "run", search_deck(first, -0.3e-9, 0.5e-9, None, second))
    found = parse_search(log, "case", [(0, 0)])[(0, 0)] * 1e-9
    assert max(first, second) <= found <= max(first, second) + 2 * RESOLUTION


@pytest.mark.parametrize("threshold", [-0.31e-9, 0.51e-9])
def test_boundary_just_outside_the_window_fails(tmp_path, threshold):
    log = run_ngspice(tmp_path / "run", search_deck(threshold, -0.3e-9, 0.5e-9))
    with pytest.raises(MeasureError, match="does not change"):
        parse_search(log, "case", [(0, 0)])


@pytest.mark.parametrize("flags,message", [("0 1", "no run failed, some run passed"),
                                           ("1 0", "some run failed, no run passed")])
def test_outcome_that_never_changes_fails(flags, message):
    log = f"SEARCH setup_rise 0 0 {flags} -3e-10 5e-10\n"
    with pytest.raises(MeasureError, match=message):
        parse_search(log, "setup_rise", [(0, 0)])


def test_capture_whose_passing_end_fails_is_refused():
    log = "ENDFAIL setup_rise 0 0\nSEARCH setup_rise 0 0 1 1 -3e-10 5e-10\n"
    with pytest.raises(MeasureError, match="passing end fails"):
        parse_search(log, "setup_rise", [(0, 0)])
    assert parse_search(log, "hold_rise", []) == {}


@pytest.mark.parametrize("log,message", [("", "no search result"),
                                         ("SEARCH setup_rise 0 0 1 1 -3e-10 five\n", "not a number"),
                                         ("SEARCH setup_rise 0 0 1 1 5e-10 -3e-10\n", "wrong way"),
                                         ("SEARCH setup_rise 0 0 1 1\n", "no search result")])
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
    # the clock decks split by the value that Q starts at
    start = {"rise": 0, "still_low": 0, "fall": 1, "still_high": 1}
    found = {f"clock{level}": [point for point in clock if start[point["kind"]] == level] for level in (0, 1)}
    found.update({"clear0": clear(first), "clear1": clear(second),
                  "data": [{"rise": 0.008, "fall": 0.008}, {"rise": 0.002, "fall": 0.002}],
                  "leakage": [{"when": "!CLK", "power_pw": 400.0}]})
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


# TWO STAGES
class Sync(Spec):
    name = "t_sync"
    sequential = {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q", "stages": 2, "probe": "md2"}


class ResetSync(Spec):
    name = "t_rstsync"
    inputs = ["CLK", "RESET_B"]
    sequential = {"clock": "CLK", "clear": "RESET_B", "output": "Q", "stages": 2, "probe": "md2"}


def reset_outcomes():
    found = outcomes(0.1, 0.1)
    for key in ("clock0", "clock1"):
        found[key] = [point for point in found[key] if point["kind"] in ("rise", "still_high")]
    for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "data"):
        del found[kind]
    return found


def test_two_stages_give_two_state_groups_in_series():
    text = library(CORNER, [assemble(Sync(), CORNER, outcomes(0.1, 0.1))], [])
    cell = parse(text).one("cell", "t_sync")
    groups = {ff.args[0]: ff.attributes for ff in cell.find("ff")}
    assert groups["IQ1"]["next_state"] == "D" and groups["IQ2"]["next_state"] == "IQ1"
    assert {g["clear"] for g in groups.values()} == {"!RESET_B"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ2"


def test_reset_synchroniser_takes_a_one_and_has_no_data_checks():
    result = assemble(ResetSync(), CORNER, reset_outcomes())
    clock = next(arc for arc in result["arcs"] if arc["timing_type"] == "rising_edge")
    assert sorted(clock["tables"]) == ["cell_rise", "rise_power", "rise_transition"]
    cell = parse(library(CORNER, [result], [])).one("cell", "t_rstsync")
    assert cell.one("ff", "IQ1").attributes["next_state"] == "1"
    kinds = {t.attributes["timing_type"] for pin in cell.find("pin") for t in pin.find("timing")}
    assert not kinds & {"setup_rising", "hold_rising"}
    assert {"recovery_rising", "removal_rising", "min_pulse_width"} <= kinds


PORTS = {"t_sync": ["CLK", "D", "RESET_B", "Q"], "t_rstsync": ["CLK", "RESET_B", "Q"]}
DIRECTIONS = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT"}


def test_verilog_of_two_stages_shifts_through_both():
    cell = parse(library(CORNER, [assemble(Sync(), CORNER, outcomes(0.1, 0.1))], [])).one("cell", "t_sync")
    text = module_text(cell, PORTS["t_sync"], DIRECTIONS)
    assert "stage1 <= D;" in text and "stage2 <= stage1;" in text and "assign Q = stage2;" in text
    assert "stage1 <= 1'b0;" in text and "stage2 <= 1'b0;" in text
    assert "$setuphold(posedge CLK, D" in text


def test_verilog_of_the_reset_synchroniser_takes_a_one():
    cell = parse(library(CORNER, [assemble(ResetSync(), CORNER, reset_outcomes())], [])).one("cell", "t_rstsync")
    text = module_text(cell, PORTS["t_rstsync"], DIRECTIONS)
    assert "stage1 <= 1'b1;" in text and "$setuphold" not in text


@pytest.mark.parametrize("old,new,message", [
    ('next_state : "IQ1"', 'next_state : "D"', "one chain"),
    ('function : "IQ2"', 'function : "IQ1"', "does not read the last stage"),
    ('next_state : "D"', 'next_state : "RESET_B & D"', "neither a pin nor 1"),
])
def test_verilog_refuses_a_broken_chain(old, new, message):
    text = library(CORNER, [assemble(Sync(), CORNER, outcomes(0.1, 0.1))], [])
    assert old in text
    cell = parse(text.replace(old, new)).one("cell", "t_sync")
    with pytest.raises(LibertyError, match=message):
        module_text(cell, PORTS["t_sync"], DIRECTIONS)


@pytest.mark.parametrize("width,steps", [(3.0e-12, 1), (6.0e-12, 1), (6.1e-12, 2), (0.8e-9, 9), (2.8e-9, 10)])
def test_search_steps_reach_the_resolution(width, steps):
    assert steps_for(0.0, width) == steps
    assert width / 2 ** steps <= RESOLUTION


# ROUNDS OF SEARCHES
def fake_run(table, calls):
    """A stand-in for the ngspice rounds: each point's true value from table, None outside its window."""
    def run(name, windows, strict):
        calls.append((name, dict(windows)))
        found = {}
        for point, (low, high) in windows.items():
            inside = low < table[point] <= high
            assert inside or not strict, f"{point} outside a whole window"
            found[point] = table[point] if inside else None
        return found
    return run


def ramps(i, j):
    return (0.033e-9, 0.25e-9, 1.0e-9)[i], (0.033e-9, 0.25e-9, 1.0e-9)[j]


def full(i, j):
    return -1e-9, 2e-9


def plane(i, j):
    return 20e-12 + 30e-12 * i + 100e-12 * j


def test_rounds_find_every_point_with_narrow_windows():
    table = {(i, j): plane(i, j) for i in range(3) for j in range(3)}
    calls = []
    found = search_rounds(3, 3, full, ramps, False, fake_run(table, calls))
    assert found == table
    assert [name for name, windows in calls if windows] == ["first", "edges", "inner"]
    inner = dict(calls)["inner"]
    assert all(high - low <= 2 * INTERIOR_WINDOW + 1e-18 for low, high in inner.values())


@pytest.mark.parametrize("offset", [0.049e-9, 0.051e-9, -0.051e-9])
def test_rounds_search_again_where_the_plane_misses(offset):
    table = {(i, j): plane(i, j) for i in range(3) for j in range(3)}
    table[(2, 2)] += offset
    calls = []
    found = search_rounds(3, 3, full, ramps, False, fake_run(table, calls))
    assert found == table
    again = dict(calls).get("inner_again", {})
    assert list(again) == ([] if abs(offset) < INTERIOR_WINDOW else [(2, 2)])


def test_rounds_of_a_pulse_row_use_the_pulse_slope():
    table = {(0, 0): 0.1e-9, (1, 0): 0.2e-9, (2, 0): 0.7e-9}
    calls = []
    assert search_rounds(3, 1, full, ramps, True, fake_run(table, calls)) == table
    assert "edges_again" not in dict(calls) or not dict(calls)["edges_again"]


def test_non_strict_parse_gives_none_for_a_point_outside_its_window():
    log = ("SEARCH setup_rise 0 0 1 1 -3e-10 5e-10\nSEARCH setup_rise 0 1 0 1 -3e-10 -2e-10\n"
           "ENDFAIL setup_rise 1 0\nSEARCH setup_rise 1 0 1 1 -3e-10 5e-10\n")
    found = parse_search(log, "setup_rise", [(0, 0), (0, 1), (1, 0)], strict=False)
    assert found[(0, 0)] == pytest.approx(0.5) and found[(0, 1)] is None and found[(1, 0)] is None
    with pytest.raises(MeasureError, match="point 0,1"):
        parse_search(log, "setup_rise", [(0, 0), (0, 1), (1, 0)])


@pytest.mark.parametrize("threshold,found", [(0.05e-9, True), (0.21e-9, False)])
def test_capture_timed_far_away_still_needs_a_pass_inside_the_window(tmp_path, threshold, found):
    lines = ["* stand-in for a constraint search", "vq q 0 pwl(0 0 1n 0 1.01n 0)", "rq q 0 1k", ".control"] + CONTROL
    lines += search_control("case 0 0", step_at(threshold), 0.0, 0.2e-9, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, True, (),
                            0.5e-9)
    log = run_ngspice(tmp_path / "run", "\n".join(lines + [".endc", ".end", ""]))
    result = parse_search(log, "case", [(0, 0)], strict=False)[(0, 0)]
    assert (result is not None) == found


def test_two_stage_liberty_refuses_a_missing_table_or_point():
    result = assemble(Sync(), CORNER, outcomes(0.1, 0.1))
    broken = copy.deepcopy(result)
    broken["constraints"] = [c for c in broken["constraints"] if c["timing_type"] != "setup_rising"]
    with pytest.raises(LibertyError, match="setup_rising"):
        library(CORNER, [broken], [])
    broken = copy.deepcopy(result)
    broken["arcs"][0]["tables"]["cell_rise"][0][0] = None
    with pytest.raises(LibertyError, match="cell_rise has a missing"):
        library(CORNER, [broken], [])


def test_reset_synchroniser_needs_its_recovery_table():
    result = assemble(ResetSync(), CORNER, reset_outcomes())
    result["constraints"] = [c for c in result["constraints"] if c["timing_type"] != "recovery_rising"]
    with pytest.raises(LibertyError, match="recovery_rising"):
        library(CORNER, [result], [])


def test_verilog_chain_does_not_depend_on_the_order_of_the_state_groups():
    text = library(CORNER, [assemble(Sync(), CORNER, outcomes(0.1, 0.1))], [])
    first = text[text.index("    ff (IQ1, IQ1N)"):text.index("    ff (IQ2, IQ2N)")]
    second = text[text.index("    ff (IQ2, IQ2N)"):text.index("    pin (Q)")]
    swapped = text.replace(first + second, second + first)
    assert swapped != text
    in_order = module_text(parse(text).one("cell", "t_sync"), PORTS["t_sync"], DIRECTIONS)
    reversed_order = module_text(parse(swapped).one("cell", "t_sync"), PORTS["t_sync"], DIRECTIONS)
    assert in_order == reversed_order


# SHARED CHECK TIME
def test_capture_prints_its_check_and_a_given_check_skips_the_nominal_run(tmp_path):
    from arden.timing.sequential import parse_checks
    lines = ["* stand-in for a constraint search", "vq q 0 pwl(0 0 1n 0 1.01n 0)", "rq q 0 1k", ".control"] + CONTROL
    own = search_control("case 0 0", step_at(0.1e-9), 0.0, 0.4e-9, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, True)
    given = search_control("case 0 1", step_at(0.1e-9), 0.0, 0.4e-9, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, True, (), None,
                           1.02e-9)
    log = run_ngspice(tmp_path / "run", "\n".join(lines + own + given + [".endc", ".end", ""]))
    checks = parse_checks(log, "case")
    assert list(checks) == [(0, 0)] and checks[(0, 0)] == pytest.approx(1.02e-9, abs=0.02e-9)
    found = parse_search(log, "case", [(0, 0), (0, 1)])
    assert found[(0, 0)] == pytest.approx(found[(0, 1)]) and 0.1 <= found[(0, 0)] <= 0.1 + 2 * RESOLUTION * 1e9


@pytest.mark.parametrize("log,message", [("CHECK setup_rise 0 0 soon\n", "not a number"),
                                         ("CHECK setup_rise 0 0 -1e-10\n", "out of range"),
                                         ("CHECK setup_rise 0 0 1.1e-08\n", "out of range")])
def test_garbled_or_impossible_check_time_fails(log, message):
    from arden.timing.sequential import parse_checks
    with pytest.raises(MeasureError, match=message):
        parse_checks(log, "setup_rise")


def test_a_nominal_run_that_fails_times_no_check(tmp_path):
    from arden.timing.sequential import parse_checks
    # short of thr, Q rises and falls back, so the nominal run has a clock-to-Q but does not capture
    lines = ["* stand-in for a constraint search", "vq q 0 pwl(0 0 1n 0 1.01n 1.2 1.5n 1.2 1.51n 0)", "rq q 0 1k",
             ".control"]
    place = step_at(0.6e-9, points="0 0 1n 0 1.01n 1.2 1.5n 1.2 1.51n")
    lines += CONTROL + search_control("case 0 0", place, 0.0, 0.4e-9, 3e-9, "v(q)", 0.5e-9, 1.2, 1.2, True, (), 0.5e-9)
    log = run_ngspice(tmp_path / "run", "\n".join(lines + [".endc", ".end", ""]))
    assert "ENDFAIL case 0 0" in log and parse_checks(log, "case") == {}


# STIMULUS SET BY ALTER
def test_expression_takes_parameters_and_scale_letters():
    values = {"t2": 2e-9, "rc": 0.1e-9, "rd": 0.2e-9, "vdd": 1.2}
    assert evaluate("(t2+rc/2)-rd/2", values) == pytest.approx(1.95e-9)
    assert evaluate("(7e-10)+(0.5n)", {}) == pytest.approx(1.2e-9)
    assert evaluate("-d0*vdd", {"d0": 1, "vdd": 1.2}) == pytest.approx(-1.2)


@pytest.mark.parametrize("offset", [0.05e-9, 0.3e-9])
@pytest.mark.parametrize("function", ["min", "max"])
def test_min_and_max_with_the_offset_left_to_ngspice_in_both_orders(offset, function):
    text = evaluate(f"t2+{function}(off,rc)", {"t2": 1e-9, "rc": 0.1e-9}, {"off": "$middle"})
    assert isinstance(text, str) and "$middle" in text
    # the control language's abs and arithmetic, read here as Python
    value = eval(text.replace("$middle", repr(offset)), {"abs": abs})
    expected = 1e-9 + (min if function == "min" else max)(offset, 0.1e-9)
    assert value == pytest.approx(expected)
    assert evaluate(f"{function}(off,rc)", {"rc": 0.1e-9, "off": offset}) == pytest.approx(expected - 1e-9)


@pytest.mark.parametrize("expr,message", [("t2+", "cannot read"), ("t2+late", "names late"),
                                          ("t2**2", "cannot evaluate"), ("abs(t2)", "cannot evaluate")])
def test_garbled_or_unknown_expression_fails(expr, message):
    with pytest.raises(SpiceError, match=message):
        evaluate(expr, {"t2": 1e-9})


def test_placed_source_moves_its_edge_between_runs_without_a_reset(tmp_path):
    s = Stimulus()
    s.param("t2", 1e-9)
    s.param("off", 0)
    s.source("x", step_source("0", [("t2-off", "0.1n", "vdd")]))
    lines = ["* a source set by alter", ".param vdd=1.2"] + s.lines() + ["rx x 0 1k", ".control"] + CONTROL
    for number, middle in enumerate(("0.5e-9", "-0.25e-9")):
        lines += [f'set middle = "{middle}"'] + s.placed({"t2": 2e-9, "vdd": 1.2}, {"off": "$middle"})
        lines += ["tran 10p 4n", f"meas tran t{number} when v(x)=0.6 rise=1"]
    log = run_ngspice(tmp_path / "run", "\n".join(lines + [".endc", ".end", ""]))
    found = dict(re.findall(r"^(t\d)\s*=\s*(\S+)", log, re.M))
    assert float(found["t0"]) == pytest.approx(1.55e-9, abs=2e-12)
    assert float(found["t1"]) == pytest.approx(2.30e-9, abs=2e-12)


# STARTING GUESS
GUESS = (" time q xdut.m1 n.xdut.x0.nsg13_lv_nmos#GP clk vclk#branch\n"
         " 1.0e-09 0.5 0.6 0.1 0.0 1e-6\n"
         " 2.0e-09 1.2 0.0 0.2 0.0 2e-6\n")


def test_guess_takes_the_last_row_and_leaves_out_driven_and_model_nodes(tmp_path):
    path = tmp_path / "guess.txt"
    path.write_text(GUESS)
    assert nodeset_lines(path, ["CLK", "VDD", "VSS", None]) == [".nodeset v(q)=1.2", ".nodeset v(xdut.m1)=0"]


@pytest.mark.parametrize("text,message", [(None, "no rows"), (GUESS.replace(" 0.2 ", " "), "no rows"),
                                          (GUESS.replace("1.2 0.0", "high 0.0"), "not a number"),
                                          (GUESS.replace("xdut.m1", "m1"), "no net inside")])
def test_missing_or_garbled_guess_fails(tmp_path, text, message):
    path = tmp_path / "guess.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        nodeset_lines(path, ["CLK"])


@pytest.mark.parametrize("stored,level,held", [(1, 1.2 * 0.91, True), (1, 1.2 * 0.89, False),
                                               (0, 1.2 * 0.09, True), (0, 1.2 * 0.11, False)])
def test_guess_must_hold_its_value_at_the_output_within_a_tenth_of_vdd(stored, level, held):
    from arden.timing.sequential import check_stored
    lines = [f".nodeset v(Q)={level:.9g}", ".nodeset v(xdut.m1)=0"]
    if held:
        check_stored(lines, "Q", stored, 1.2, "case")
    else:
        with pytest.raises(MeasureError, match="does not hold"):
            check_stored(lines, "Q", stored, 1.2, "case")


def test_guess_without_the_output_fails():
    from arden.timing.sequential import check_stored
    with pytest.raises(MeasureError, match="does not hold"):
        check_stored([".nodeset v(xdut.m1)=0"], "Q", 0, 1.2, "case")
