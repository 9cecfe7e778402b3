import math
from pathlib import Path

import pytest

from arden.spice.measure import MeasureError
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
latch_tau = load_bench("latch_tau")
TauError = latch_tau.TauError

STEP = 0.5e-12


def growth(tau, stop=1.5e-9, start=2e-3, bend=0.0):
    time = [i * STEP for i in range(int(stop / STEP))]
    return time, [start * math.exp(t / tau + bend * (t / tau) ** 2) for t in time]


# FIT
@pytest.mark.parametrize("tau", [20e-12, 63e-12, 130e-12])
def test_exponential_gives_its_tau_back(tau):
    time, wave = growth(tau)
    assert latch_tau.fit_tau(time, wave)["tau"] == pytest.approx(tau, rel=0.02)


def test_falling_divergence_is_fitted_on_its_size():
    time, wave = growth(63e-12)
    assert latch_tau.fit_tau(time, [-value for value in wave])["tau"] == pytest.approx(63e-12, rel=0.02)


def test_flat_waveform_fails():
    time = [i * STEP for i in range(3000)]
    with pytest.raises(TauError, match="less than a decade"):
        latch_tau.fit_tau(time, [5e-3] * len(time))


def test_non_monotonic_waveform_fails():
    time, wave = growth(63e-12)
    wobble = [value * (1 + 0.5 * math.sin(t / 10e-12)) for t, value in zip(time, wave)]
    with pytest.raises(TauError, match="not monotonic"):
        latch_tau.fit_tau(time, wobble)


def test_sign_change_in_the_window_fails():
    time, wave = growth(63e-12)
    middle = next(i for i, value in enumerate(wave) if value > 50e-3)
    wave[middle] = -wave[middle]
    with pytest.raises(TauError, match="changes sign"):
        latch_tau.fit_tau(time, wave)


def test_growth_just_short_of_the_window_end_fails():
    time, wave = growth(63e-12)
    capped = [min(value, 0.1999) for value in wave]
    with pytest.raises(TauError, match="less than a decade"):
        latch_tau.fit_tau(time, capped)
    capped = [min(value, 0.2001) for value in wave]
    assert latch_tau.fit_tau(time, capped)["tau"] == pytest.approx(63e-12, rel=0.02)


def test_window_of_less_than_a_decade_fails():
    time, wave = growth(63e-12)
    with pytest.raises(TauError, match="less than a decade"):
        latch_tau.fit_tau(time, wave, low=10e-3, high=99e-3)
    assert latch_tau.fit_tau(time, wave, low=10e-3, high=100e-3)["tau"] == pytest.approx(63e-12, rel=0.02)


def test_start_inside_the_window_fails():
    time, wave = growth(63e-12, start=10e-3)
    with pytest.raises(TauError, match="starts at"):
        latch_tau.fit_tau(time, wave)
    time, wave = growth(63e-12, start=9.99e-3)
    assert latch_tau.fit_tau(time, wave)["tau"] == pytest.approx(63e-12, rel=0.02)


def geometric(count):
    ratio = (0.2 / 10.5e-3) ** (1 / (count - 1.5))
    wave = [10.5e-3 * ratio ** j for j in range(-3, count + 3)]
    return [j * 1e-12 for j in range(len(wave))], wave


def test_too_few_points_fail():
    points = latch_tau.MIN_POINTS
    assert latch_tau.fit_tau(*geometric(points))["points"] == points
    with pytest.raises(TauError, match="fewer than"):
        latch_tau.fit_tau(*geometric(points - 1))


def test_poor_fit_just_past_the_residual_limit_fails():
    time, wave = growth(63e-12, bend=0.05)
    residual = latch_tau.fit_tau(time, wave, max_residual=1.0)["residual"]
    assert latch_tau.fit_tau(time, wave, max_residual=residual * 1.01)
    with pytest.raises(TauError, match="not exponential"):
        latch_tau.fit_tau(time, wave, max_residual=residual * 0.99)


def test_straight_ramp_is_not_exponential():
    time = [i * STEP for i in range(3000)]
    ramp = [2e-3 + t * 0.2 / 1e-9 for t in time]
    with pytest.raises(TauError, match="not exponential"):
        latch_tau.fit_tau(time, ramp)


# BALANCE POINT
def test_balance_point_is_the_upward_crossing():
    levels = [0.0, 0.3, 0.6, 0.9, 1.2]
    currents = [1e-9, -4e-5, 2e-5, 3e-5, -1e-9]
    seconds = [1.2, 1.1, 0.5, 0.1, 0.0]
    first, second = latch_tau.balance_point(levels, currents, seconds)
    assert first == pytest.approx(0.5)
    assert second == pytest.approx(0.7)


@pytest.mark.parametrize("currents", [[-1e-5] * 5, [-1e-5, 1e-5, -1e-5, 1e-5, -1e-5]])
def test_no_single_balance_point_fails(currents):
    with pytest.raises(TauError, match="balance points"):
        latch_tau.balance_point([0.0, 0.3, 0.6, 0.9, 1.2], currents, [0.0] * 5)


# NGSPICE OUTPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        latch_tau.read_balance(tmp_path / "sweep.txt", "xdut.m2")
    with pytest.raises(MeasureError, match="no simulation output"):
        latch_tau.read_divergence(tmp_path / "divergence.txt", "xdut.m1", "xdut.m2", (0.6, 0.6))


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "divergence.txt"
    path.write_text(" time v(xdut.m1) v(xdut.m2)\n 0 0.602 0.6\n 1e-12 0.6 nonsense\n")
    with pytest.raises(MeasureError, match="not numeric"):
        latch_tau.read_divergence(path, "xdut.m1", "xdut.m2", (0.6, 0.6))
    path.write_text(" time v(xdut.m1)\n 0 0.602\n")
    with pytest.raises(MeasureError, match="lacks"):
        latch_tau.read_divergence(path, "xdut.m1", "xdut.m2", (0.6, 0.6))


def test_ngspice_failure_fails_the_run(tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt t_latch A B VDD VSS\nx1 A B VSS VSS no_such_model w=0.42u l=0.13u\n.ends\n")
    code = latch_tau.main([str(netlist), "t_latch", "xdut.a", "xdut.b", "--pins", "A=1", "--outputs", "B",
                           "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "run")])
    assert code == 1
    assert "FAILED: ngspice failed" in capsys.readouterr().err


def test_port_without_a_level_fails(tmp_path, capsys):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".subckt t_latch CLK A B VDD VSS\n.ends\n")
    code = latch_tau.main([str(netlist), "t_latch", "xdut.a", "xdut.b", "--outputs", "A", "B",
                           "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "run")])
    assert code == 1
    assert "port CLK" in capsys.readouterr().err
