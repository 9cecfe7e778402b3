import math
from pathlib import Path

import pytest

from arden.spice.measure import MeasureError
from arden.spice.run import Corner
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
tcq_slope = load_bench("tcq_slope")
TauError = tcq_slope.TauError

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SETTLED = 180e-12


def bent(tau, knee=2e-12, deltas=tcq_slope.DELTAS, floor=0.0):
    return list(deltas), [SETTLED + tau * math.log(1 + knee / (delta + floor)) for delta in deltas]


def geometric(count, span, tau=44e-12):
    deltas = [1e-15 * math.exp(span * i / (count - 1)) for i in range(count)]
    return deltas, [SETTLED - tau * math.log(delta / 1e-12) for delta in deltas]


# SLOPE FIT
@pytest.mark.parametrize("tau", [20e-12, 44e-12, 90e-12])
def test_known_tau_comes_back(tau):
    assert tcq_slope.fit_slope(*bent(tau))["tau"] == pytest.approx(tau, rel=0.02)


def test_window_stops_where_the_curve_bends():
    fit = tcq_slope.fit_slope(*bent(44e-12))
    assert fit["last"] < 2e-12
    assert fit["rise"] >= 3 * fit["tau"]


def test_window_leaves_out_a_flattened_foot():
    deltas, tcqs = bent(66e-12, knee=1e-9, floor=0.3e-15)
    fit = tcq_slope.fit_slope(deltas, tcqs)
    assert fit["first"] > deltas[0]
    assert fit["tau"] == pytest.approx(66e-12, rel=0.02)


def test_flat_curve_fails():
    with pytest.raises(TauError, match="does not rise"):
        tcq_slope.fit_slope(list(tcq_slope.DELTAS), [SETTLED] * len(tcq_slope.DELTAS))


def test_non_monotonic_curve_fails():
    deltas, tcqs = bent(44e-12)
    tcqs[2] = tcqs[3] - 1e-12
    with pytest.raises(TauError, match="not monotonic"):
        tcq_slope.fit_slope(deltas, tcqs)


def test_rise_just_short_of_three_tau_fails():
    points = tcq_slope.MIN_POINTS
    with pytest.raises(TauError, match="fewer than 3"):
        tcq_slope.fit_slope(*geometric(points, 2.99))
    assert tcq_slope.fit_slope(*geometric(points, 3.01))["tau"] == pytest.approx(44e-12, rel=1e-6)


def test_residual_just_past_its_limit_fails():
    deltas, tcqs = bent(44e-12, knee=20e-12, deltas=[1e-12 * 2.5 ** i for i in range(tcq_slope.MIN_POINTS)])
    fit = tcq_slope.fit_slope(deltas, tcqs, max_residual=1.0)
    assert fit["points"] == tcq_slope.MIN_POINTS
    share = fit["residual"] / fit["tau"]
    assert tcq_slope.fit_slope(deltas, tcqs, max_residual=share * 1.01)
    with pytest.raises(TauError, match="not linear"):
        tcq_slope.fit_slope(deltas, tcqs, max_residual=share * 0.99)


def test_too_few_offsets_fail():
    points = tcq_slope.MIN_POINTS
    assert tcq_slope.fit_slope(*geometric(points, 3.5))
    deltas, tcqs = geometric(points, 3.5)
    with pytest.raises(TauError, match="fewer than"):
        tcq_slope.fit_slope(deltas[:-1], tcqs[:-1])


def test_missed_capture_in_the_sweep_fails():
    deltas, tcqs = bent(44e-12)
    tcqs[0] = None
    with pytest.raises(TauError, match="did not capture"):
        tcq_slope.fit_slope(deltas, tcqs)


# AGREEMENT
@pytest.mark.parametrize("ratio, passes", [(0.801, True), (0.799, False), (1.199, True), (1.201, False)])
def test_agreement_limit(ratio, passes):
    if passes:
        assert tcq_slope.agreement(ratio * 50e-12, 50e-12) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(TauError, match="beyond 20%"):
            tcq_slope.agreement(ratio * 50e-12, 50e-12)


# BISECTION
def test_bisection_closes_on_the_step():
    low, high = tcq_slope.bisect(lambda offset: offset > 0.3, 0.0, 1.0, resolution=1e-6)
    assert low <= 0.3 < high
    assert high - low <= 1e-6


def test_bisection_past_its_step_count_fails():
    assert tcq_slope.bisect(lambda offset: offset > 0.3, 0.0, 1.0, resolution=1e-3, max_steps=10)
    with pytest.raises(TauError, match="in 9 steps"):
        tcq_slope.bisect(lambda offset: offset > 0.3, 0.0, 1.0, resolution=1e-3, max_steps=9)


def test_push_out_offset_is_found():
    tau, knee, balance, reference = 44e-12, 5e-12, 30e-12, SETTLED

    def tcq_at(offset):
        return None if offset <= balance else reference + tau * math.log(1 + knee / (offset - balance))

    expected = balance + knee / (math.exp(0.1 * reference / tau) - 1)
    found = tcq_slope.push_out_offset(tcq_at, reference)
    assert found == pytest.approx(expected, abs=tcq_slope.PUSH_RESOLUTION)


@pytest.mark.parametrize("tcq", [SETTLED, None])
def test_push_out_that_never_changes_fails(tcq):
    with pytest.raises(TauError, match="never changes"):
        tcq_slope.push_out_offset(lambda offset: tcq, SETTLED)


# DECK
def deck(offset, edge="rise"):
    ports = tcq_slope.ports_of(CASES / "tcq_flop.spice", "t_flop", "CLK", "D", "Q", {"RESET_B": 1}, [])
    return tcq_slope.tcq_deck(CASES / "tcq_flop.spice", "t_flop", ports, TYP, ("CLK", "D", "Q"),
                              {"RESET_B": 1}, edge, offset)


def test_offset_is_its_own_parameter_on_the_clock_edge():
    offset = 1.1075126230716704e-10
    lines = deck(offset).splitlines()
    assert f".param offset={offset!r}" in lines
    clock = next(line for line in lines if line.startswith("vCLK "))
    data = next(line for line in lines if line.startswith("vD "))
    assert "{data+offset-cramp/2} 0 {data+offset+cramp/2} {vdd}" in clock
    assert "offset" not in data
    assert "{data-dramp/2}" in data


def test_an_attosecond_of_offset_reaches_the_deck():
    offset = 1.1075126230716704e-10
    first, second = deck(offset).splitlines(), deck(offset + 1e-17).splitlines()
    changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert len(first) == len(second)
    assert changed == [(f".param offset={offset!r}", f".param offset={offset + 1e-17!r}")]


def test_port_without_a_role_fails():
    with pytest.raises(TauError, match="port RESET_B"):
        tcq_slope.ports_of(CASES / "tcq_flop.spice", "t_flop", "CLK", "D", "Q", {}, [])


def test_inner_output_node_is_read_unloaded():
    ports = tcq_slope.ports_of(CASES / "tcq_flop.spice", "t_flop", "CLK", "D", "xdut.s1", {"RESET_B": 1}, ["Q"])
    lines = tcq_slope.tcq_deck(CASES / "tcq_flop.spice", "t_flop", ports, TYP, ("CLK", "D", "xdut.s1"),
                               {"RESET_B": 1}, "rise", 1e-10).splitlines()
    assert not any(line.startswith("cload") for line in lines)
    assert "wrdata tcq.txt v(CLK) v(xdut.s1)" in lines


def test_inner_output_node_leaves_the_port_unnamed():
    with pytest.raises(TauError, match="port Q"):
        tcq_slope.ports_of(CASES / "tcq_flop.spice", "t_flop", "CLK", "D", "xdut.s1", {"RESET_B": 1}, [])


# NGSPICE OUTPUT
def test_last_crossing_after_a_glitch_is_clock_to_q():
    result = tcq_slope.read_run(CASES / "tcq_glitch.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)
    assert result["captured"] and result["settled"]
    assert result["tcq"] == pytest.approx(225e-12)


def test_unresolved_output_has_no_clock_to_q():
    result = tcq_slope.read_run(CASES / "tcq_unresolved.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)
    assert not result["settled"]
    assert result["tcq"] is None


def test_output_just_off_its_rail_is_not_settled():
    inside = tcq_slope.read_run(CASES / "tcq_end_just_settled.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)
    outside = tcq_slope.read_run(CASES / "tcq_end_just_unsettled.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)
    assert inside["settled"] and inside["tcq"] is not None
    assert outside["captured"] and not outside["settled"] and outside["tcq"] is None


def test_old_bit_just_lost_at_the_clock_edge_fails():
    assert tcq_slope.read_run(CASES / "tcq_old_bit_just_held.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)["settled"]
    with pytest.raises(TauError, match="old bit"):
        tcq_slope.read_run(CASES / "tcq_old_bit_just_lost.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        tcq_slope.read_run(tmp_path / "tcq.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)


def test_garbled_output_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        tcq_slope.read_run(CASES / "tcq_garbled.txt", "CLK", "Q", 1.2, "rise", 1.0e-9)
    with pytest.raises(MeasureError, match="lacks"):
        tcq_slope.read_run(CASES / "tcq_garbled.txt", "CLK", "Q_N", 1.2, "rise", 1.0e-9)


def test_ngspice_failure_fails_the_run(tmp_path, capsys):
    code = tcq_slope.main(["tau", str(CASES / "tcq_broken.spice"), "t_flop", "--edge", "rise",
                           "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "run")])
    assert code == 1
    assert "FAILED: ngspice failed" in capsys.readouterr().err
