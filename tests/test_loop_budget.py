from pathlib import Path

import pytest

from arden.spice.measure import MeasureError
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
LATCH = ROOT / "tests/cases/jamb_latch.spice"
budget = load_bench("loop_budget")
STAND_IN = [str(LATCH), "t_jamb", "--loops", "a:b:0", "--pins", "D=0", "RESET_B=1", "--outputs", "Q",
            "--corner", "typ_1p20V_25C"]


# LARGEST LOOP
def test_largest_is_found_in_either_order():
    taus = [("m1/m1b", 63.1), ("s1/s1b", 64.5)]
    assert budget.largest(taus) == ("s1/s1b", 64.5)
    assert budget.largest(list(reversed(taus))) == ("s1/s1b", 64.5)


def test_no_loop_fails():
    with pytest.raises(budget.BudgetError, match="no loop"):
        budget.largest([])


@pytest.mark.parametrize("tau, passed", [(67.9, True), (68.0, True), (68.1, False)])
def test_limit_either_side(tau, passed):
    assert budget.judge([("m1/m1b", 60.0), ("s1/s1b", tau)], 68.0) == ("s1/s1b", tau, passed)


# LOOP NAMES
@pytest.mark.parametrize("text", ["m1:m1b", "m1:m1b:2", "m1::1", "m1:m1b:1:0"])
def test_garbled_loop_fails(text):
    with pytest.raises(budget.BudgetError, match="is not FIRST:SECOND:CLOCK"):
        budget.parse_loop(text)


# RUNS
def test_measure_that_fails_fails_the_budget(tmp_path, monkeypatch, capsys):
    def garbled(*args, **kwargs):
        raise MeasureError("divergence.txt line 3 is garbled")

    monkeypatch.setattr(budget, "latch_tau", garbled)
    assert budget.main(STAND_IN + ["--limit", "100", "--out", str(tmp_path)]) == 1
    assert "FAILED: t_jamb: divergence.txt line 3 is garbled" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = [str(tmp_path / "none.spice")] + STAND_IN[1:] + ["--limit", "100", "--out", str(tmp_path)]
    assert budget.main(arguments) == 1
    assert "FAILED" in capsys.readouterr().err


def test_stand_in_against_budgets_either_side(tmp_path, capsys):
    assert budget.main(STAND_IN + ["--limit", "1000", "--out", str(tmp_path / "wide")]) == 0
    tau = float(capsys.readouterr().out.split("largest a/b ")[1].split(" ps")[0])
    assert 5 < tau < 200
    assert budget.main(STAND_IN + ["--limit", f"{tau - 0.2:.1f}", "--out", str(tmp_path / "tight")]) == 1
    assert "FAILED, over the budget" in capsys.readouterr().out
