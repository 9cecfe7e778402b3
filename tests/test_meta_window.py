import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import meta_window  # noqa: E402

PS = 1e-12
VDD = 1.08
BALANCE = 281e-12
OLD_END, NEW_END = 3.169e-13, 3.918e-13     # the nominal arden_sync2_1 at slow, 1.0 ns


def stand_in(old_end=OLD_END, new_end=NEW_END, times=1):
    """The first slave's deviation at each reading: old below old_end, new above new_end, linear between."""
    calls = []

    def classify(offset):
        calls.append(offset)
        distance = offset - BALANCE
        if distance <= old_end:
            value = -VDD
        elif distance >= new_end:
            value = VDD
        else:
            value = -VDD / 2 + VDD * (distance - old_end) / (new_end - old_end)
        return [value] * times
    return classify, calls


# BISECTION
def test_both_ends_are_found_to_the_resolution():
    classify, calls = stand_in()
    ends, runs = meta_window.window(classify, BALANCE, VDD, [0.8e-9])
    old, new = ends[0]
    assert abs(old - OLD_END) < meta_window.RESOLUTION and abs(new - NEW_END) < meta_window.RESOLUTION
    assert runs == len(calls) <= meta_window.MAX_RUNS


def test_a_run_count_past_the_bound_fails():
    classify, _ = stand_in()
    with pytest.raises(meta_window.WindowError, match="more than 10 runs"):
        meta_window.window(classify, BALANCE, VDD, [0.8e-9], max_runs=10)


def test_a_slave_that_is_not_new_far_from_balance_fails():
    classify, _ = stand_in(new_end=2e-11)
    with pytest.raises(meta_window.WindowError, match="has not taken the new bit"):
        meta_window.window(classify, BALANCE, VDD, [0.8e-9])


def test_a_band_that_reaches_balance_fails():
    classify, _ = stand_in(old_end=0.0)
    with pytest.raises(meta_window.WindowError, match="reaches the balance point"):
        meta_window.window(classify, BALANCE, VDD, [0.8e-9])


def test_a_classification_out_of_order_fails():
    # the old bit again further from balance than a run in the band: the taken side is not monotonic
    classify, _ = stand_in()

    def folded(offset):
        distance = offset - BALANCE
        return [-VDD] if 1e-12 < distance < 1e-11 else classify(offset)
    with pytest.raises(meta_window.WindowError, match="not in the band"):
        meta_window.window(folded, BALANCE, VDD, [0.8e-9])


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_reading_that_is_not_finite_fails(value):
    with pytest.raises(meta_window.WindowError, match="finite"):
        meta_window.window(lambda offset: [value], BALANCE, VDD, [0.8e-9])


def test_a_run_without_every_reading_fails():
    classify, _ = stand_in(times=1)
    with pytest.raises(meta_window.WindowError, match="every reading"):
        meta_window.window(classify, BALANCE, VDD, [0.8e-9, 1.0e-9])


def test_interpolation_past_the_run_fails():
    assert meta_window.interpolate([0, 1e-9], [0.0, 1.0], 0.25e-9) == pytest.approx(0.25)
    with pytest.raises(meta_window.WindowError, match="before its reading"):
        meta_window.interpolate([0, 1e-9], [0.0, 1.0], 1.1e-9)


@pytest.mark.parametrize("deviation, ok", [(-0.541, True), (-0.539, False)])
def test_a_kept_run_just_inside_and_past_half_of_vdd(deviation, ok):
    if ok:
        assert meta_window.kept_holds(deviation, VDD, 1e-14) == deviation
    else:
        with pytest.raises(meta_window.WindowError, match="kept side"):
            meta_window.kept_holds(deviation, VDD, 1e-14)


def test_a_kept_run_that_is_not_finite_fails():
    with pytest.raises(meta_window.WindowError, match="finite"):
        meta_window.kept_holds(float("nan"), VDD, 1e-14)


# THE BENCH'S WINDOW
def test_the_bench_window_by_hand():
    # T0 13.52 ns, master 71.73 ps, slave 74.03 ps, setup 176.7 ps, period 1 ns: the nominal run at slow
    expected = 13.52e-9 * math.exp(-500 / 71.73 - (500 - 176.7) / 74.03)
    assert meta_window.bench_window(13.52e-9, 71.73 * PS, 74.03 * PS, 176.7 * PS, 1e-9) == pytest.approx(
        expected, rel=1e-9, abs=0)
    # the two taus swapped give another window
    assert meta_window.bench_window(13.52e-9, 74.03 * PS, 71.73 * PS, 176.7 * PS, 1e-9) != pytest.approx(
        expected, rel=1e-3, abs=0)


def test_a_setup_past_half_the_period_fails():
    with pytest.raises(meta_window.WindowError, match="no time"):
        meta_window.bench_window(13.52e-9, 71.73 * PS, 74.03 * PS, 501 * PS, 1e-9)


# THE BAND
@pytest.mark.parametrize("ratio, ok", [(1.399, False), (1.401, True), (2.799, True), (2.801, False)])
def test_the_band_just_inside_and_past_each_end(ratio, ok):
    if ok:
        assert meta_window.judge(ratio) == ratio
    else:
        with pytest.raises(meta_window.WindowError, match="outside"):
            meta_window.judge(ratio)


@pytest.mark.parametrize("planted", [2.0, 0.5])
def test_a_bench_window_doubled_or_halved_fails(planted):
    # the nominal run at 1.0 ns: bench 1.611e-13 s against 7.48e-14 s by brute force
    assert meta_window.judge(1.611e-13 / 7.48e-14) == pytest.approx(2.154, rel=1e-3)
    with pytest.raises(meta_window.WindowError, match="outside"):
        meta_window.judge(planted * 1.611e-13 / 7.48e-14)


@pytest.mark.parametrize("ratio", [float("nan"), 0.0, -2.0])
def test_a_ratio_that_is_not_a_positive_number_fails(ratio):
    with pytest.raises(meta_window.WindowError, match="not a positive number"):
        meta_window.judge(ratio)


# THE SLAVE'S TAU
def test_the_slave_tau_from_two_readings():
    late = 7.484e-14 * math.exp(-200 / 74.0)
    assert meta_window.slave_tau(7.484e-14, late, 200 * PS) == pytest.approx(74.0 * PS, rel=1e-9)


def test_readings_in_the_wrong_order_fail():
    with pytest.raises(meta_window.WindowError, match="do not fall"):
        meta_window.slave_tau(1e-15, 7.484e-14, 200 * PS)


@pytest.mark.parametrize("share, ok", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_agreement_just_inside_and_past_its_share(share, ok):
    if ok:
        meta_window.agree(74.0 * (1 + share), 74.0)
    else:
        with pytest.raises(meta_window.WindowError, match="more than 5%"):
            meta_window.agree(74.0 * (1 + share), 74.0)


def test_the_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* not a cell\nr1 a b\n")
    assert meta_window.main([str(netlist), "--out", str(tmp_path / "out")]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_the_command_fails_without_its_netlist(tmp_path, capsys):
    assert meta_window.main([str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
