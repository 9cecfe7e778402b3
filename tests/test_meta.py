"""The metastability bench's search, fits and failure arithmetic, on stand-in runs (no ngspice)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import meta  # noqa: E402
import meta_failure  # noqa: E402

PS = 1e-12
TAU = 73 * PS
FOLLOW = 180 * PS
BALANCE = 329.371 * PS
A = 1014 * PS + TAU * math.log(1e-16)   # t_m of 1014 ps at 1e-16 s from balance, as arden_sync2_1 at slow


# STAND-IN MASTER RUNS
class Model(meta.Sample):
    """t_m = A - tau ln|offset - balance| on both sides; on the taken side the first slave resolves
    follow(t_m) after the master, and on the kept side it never enters its band. step quantises the offset as an
    absolute time would be in ngspice's 6 significant digits."""

    def __init__(self, step=0.0, bend=None, tau=TAU, follow=None, balance=BALANCE, kept_band=None):
        self.transients, self.step, self.bend, self.tau = 0, step, bend, tau
        self.max_transients, self.pre = meta.MAX_TRANSIENTS, meta.PRE_CYCLE
        self.follow = follow or (lambda t_m: FOLLOW)
        self.balance = balance
        self.kept_band = kept_band      # a kept run this near balance leaves the slave in its band

    def master(self, edge, offset):
        self.transient(None, 0.0)
        at = round(offset / self.step) * self.step if self.step else offset
        distance = abs(at - self.balance)
        if distance == 0:
            distance = 1e-25
        t_m = A - self.tau * math.log(distance)
        if self.bend:
            t_m = self.bend(distance, t_m)
        captured = at > self.balance
        enters = captured or (self.kept_band is not None and distance <= self.kept_band)
        return {"captured": captured, "offset": offset, "t_m": t_m if t_m > 20 * PS else None,
                "tcq": t_m + self.follow(t_m) if enters else None,
                "closest": None if captured else (0.05 if enters else -0.3), "clock": 0.0, "end": 1e-9}

    def transient(self, flag, stop):
        if self.transients == self.max_transients:
            raise meta.MetaError(f"the sample needs more than {self.max_transients} transients")
        self.transients += 1


def test_search_finds_the_balance_and_tau():
    found = Model().edge("rise", BALANCE - 2 * PS, 77 * PS)
    assert found["balance"] == pytest.approx(BALANCE, abs=1e-17)
    assert found["master"]["tau"] == pytest.approx(TAU, rel=1e-3)
    # one side resolves: T0 is exp(c / tau) with c = A + FOLLOW, and the kept side was probed near balance. The
    # nearest run's distance is known to a tenth or better, and to 2 % here.
    assert found["t0"] == pytest.approx(math.exp((A + FOLLOW) / TAU), rel=0.03)
    assert list(found["sides"]) == ["taken"] and found["closest"] == -0.3


def test_a_delay_that_falls_near_balance_is_taken_from_the_nearest_run():
    # the slave's delay after the master falls by 30 ps per 100 ps of hover, as in arden_sync2_1 slow sample 7
    found = Model(follow=lambda t_m: FOLLOW - 0.3 * t_m).edge("rise", BALANCE - 2 * PS, 77 * PS)
    taken = found["sides"]["taken"]
    assert taken["moved"] < 0
    nearest = taken["nearest"]
    t_m = A - TAU * math.log(nearest)
    assert found["t0"] == pytest.approx(math.exp((t_m + FOLLOW - 0.3 * t_m + TAU * math.log(nearest)) / TAU),
                                        rel=0.03)


def test_a_kept_side_that_resolves_near_balance_adds_its_window():
    # as in a transmission-gate flip-flop, whose slave follows its master while CLK is high: kept runs within
    # 2e-13 s of balance leave the first slave in its band
    found = Model(kept_band=2e-13).edge("rise", BALANCE - 2 * PS, 77 * PS)
    assert set(found["sides"]) == {"taken", "kept"}
    window = math.exp((A + FOLLOW) / TAU)
    assert found["windows"]["kept"] == pytest.approx(window, rel=0.03)
    assert found["t0"] == pytest.approx(2 * window, rel=0.03)


def test_a_delay_that_rises_toward_balance_fails():
    with pytest.raises(meta.MetaError, match="delay after the master rises"):
        Model(follow=lambda t_m: FOLLOW + 0.3 * t_m).edge("rise", BALANCE - 2 * PS, 77 * PS)


def test_a_balance_just_above_a_former_twin_is_found():
    # R33: the old grid held low + w k/40 and high - w (1 - k/40) as twins; the golden section between the
    # neighbours of one twin could only look below it
    low, high = 300 * PS, 340 * PS
    twin = low + (high - low) * 13 / 40
    bounds = [{"offset": low}, {"offset": high}]
    grid = meta.candidates(low, high, bounds)
    assert all(b - a > (high - low) * 1e-9 for a, b in zip(grid, grid[1:]))
    above = min(b for b in grid if b > twin * (1 + 1e-12))
    balance = twin + 0.3 * (above - twin)
    runs = [{"offset": balance + s * d, "captured": s > 0, "t_m": A - TAU * math.log(d), "near": True}
            for s, d in ((1, 1e-13), (1, 1e-14), (-1, 3e-15))]
    assert meta.best_fit(runs, low, high, runs, TAU) == pytest.approx(balance, abs=1e-3 * (above - twin))


def test_a_search_with_its_balance_just_above_a_former_twin():
    balance = BALANCE + 1e-16
    found = Model(balance=balance).edge("rise", balance - 2 * PS, 77 * PS)
    assert found["balance"] == pytest.approx(balance, abs=1e-17)
    assert found["master"]["tau"] == pytest.approx(TAU, rel=1e-3)


@pytest.mark.parametrize("count, free", [(4, False), (5, True)])
def test_tau_is_fitted_with_the_balance_from_five_runs(monkeypatch, count, free):
    seen = []
    monkeypatch.setattr(meta, "best_fit", lambda near, low, high, runs, tau: seen.append(tau) or BALANCE)
    runs = [{"offset": BALANCE + d, "captured": True, "near": True, "t_m": A - TAU * math.log(d)}
            for d in (1e-12, 1e-13, 1e-14, 1e-15, 1e-16)[:count]]
    meta.locate(runs, 77 * PS)
    assert (seen[-1] is None) == free


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:R8_offset_step: with offsets in 10 fs steps the "
                   "search's runs land 1 fs to 31 fs from balance and it returns tau 1.4 % high and T0 5 % low "
                   "instead of failing")
def test_offsets_below_the_step_fail():
    # an offset that moves in 10 fs steps cannot come nearer balance than 10 fs (R8)
    with pytest.raises(meta.MetaError):
        Model(step=1e-14).edge("rise", BALANCE - 2 * PS, 77 * PS)


def test_offsets_in_steps_coarser_than_the_search_fail():
    # 100 fs steps: the runs near balance repeat, and the search ends on its transient limit
    with pytest.raises(meta.MetaError):
        Model(step=1e-13).edge("rise", BALANCE - 2 * PS, 77 * PS)


def test_the_offset_reaches_ngspice_in_full():
    # the cause of R8: a value written with 6 significant digits. The bench writes every parameter with repr.
    class Spice:
        def __init__(self):
            self.commands = []

        def command(self, text):
            self.commands.append(text)

    spice = Spice()
    sample = meta.Sample(spice, "arden_sync2_1", 1.2)
    offset = 329.37157898123456e-12
    sample.params(off=offset)
    assert float(spice.commands[0].split("=", 1)[1]) == offset
    assert spice.commands[-1] == "reset"


def test_a_curve_that_falls_back_fails():
    # within 1 fs of balance t_m falls back, as a collapsed fit would make it
    def back(distance, t_m):
        return t_m if distance > 1e-15 else A - TAU * math.log(1e-15) - (1e-15 / distance)
    runs = [{"offset": BALANCE + s * d, "captured": s > 0, "t_m": back(d, A - TAU * math.log(d)), "near": True}
            for s, d in ((1, 1e-12), (1, 1e-13), (-1, 1e-14), (1, 1e-16))]
    with pytest.raises(meta.MetaError, match="monotonic"):
        meta.fit_master(runs, BALANCE)


def test_a_bending_curve_fails():
    # t_m bends away from its line at the far end, by 40 ps (0.55 tau)
    runs = [{"offset": BALANCE + d, "captured": True, "t_m": A - TAU * math.log(d), "near": True}
            for d in (8e-12, 1e-12, 1e-13, 1e-14)]
    runs[0]["t_m"] += 40 * PS
    with pytest.raises(meta.MetaError, match="not linear"):
        meta.fit_master(runs, BALANCE)


def pattern_runs(share):
    # residuals of exactly +-share tau: the pattern +, -, -, + is orthogonal to a line through four equally
    # spaced points
    distances = [1e-12 * math.exp(-k) for k in range(4)]
    signs = (1, -1, -1, 1)
    return [{"offset": BALANCE + d, "captured": True, "near": True,
             "t_m": A - TAU * math.log(d) + s * share * TAU} for d, s in zip(distances, signs)]


def test_residual_just_inside_the_limit_passes():
    fit = meta.fit_master(pattern_runs(0.029), BALANCE)
    assert fit["residual"] == pytest.approx(0.029, rel=1e-6)


def test_residual_just_past_the_limit_fails():
    with pytest.raises(meta.MetaError, match="not linear"):
        meta.fit_master(pattern_runs(0.031), BALANCE)


def test_fewer_than_three_tau_fails():
    runs = [{"offset": BALANCE + d, "captured": True, "near": True, "t_m": A - TAU * math.log(d)}
            for d in (1e-13, 6e-14, 3e-14, 5.5e-15)]
    assert math.log(1e-13 / 5.5e-15) < 3
    with pytest.raises(meta.MetaError, match="span only"):
        meta.fit_master(runs, BALANCE)


def test_just_over_three_tau_passes():
    runs = [{"offset": BALANCE + d, "captured": True, "near": True, "t_m": A - TAU * math.log(d)}
            for d in (1e-13, 6e-14, 3e-14, 4.9e-15)]
    assert math.log(1e-13 / 4.9e-15) > 3
    assert meta.fit_master(runs, BALANCE)["rise"] > 3


@pytest.mark.parametrize("count, ok", [(4, True), (3, False)])
def test_four_runs_near_balance_are_needed(count, ok):
    runs = [{"offset": BALANCE + d, "captured": True, "near": True, "t_m": A - TAU * math.log(d)}
            for d in (1e-12, 1e-13, 1e-14, 1e-15)[:count]]
    if ok:
        assert meta.fit_master(runs, BALANCE)["points"] == 4
    else:
        with pytest.raises(meta.MetaError, match="fewer than 4"):
            meta.fit_master(runs, BALANCE)


def side(delays, distances=(1e-14, 1e-13, 1e-12)):
    """Settled taken runs, nearest first, with the slave's delay after the master given per run."""
    points = []
    for d, delay in zip(distances, delays):
        t_m = A - TAU * math.log(d)
        points.append({"distance": d, "tcq": t_m + delay, "delay": delay})
    return points


@pytest.mark.parametrize("rise, ok", [(0.099, True), (0.101, False), (-0.9, True)])
def test_the_slave_delay_may_not_rise_toward_balance(rise, ok):
    # the nearest run's delay against its partner's, a factor 10 further: a rise just inside and just past
    # 0.1 tau, and a large fall
    points = side([FOLLOW + rise * TAU, FOLLOW, FOLLOW])
    if ok:
        fit = meta.fit_side(points, TAU)
        assert fit["c"] == pytest.approx(A + FOLLOW + rise * TAU)
        assert meta.follow_holds(points, TAU)
    else:
        with pytest.raises(meta.MetaError, match="rises"):
            meta.fit_side(points, TAU)
        assert not meta.follow_holds(points, TAU)


@pytest.mark.parametrize("ratio, ok", [(2.7, False), (2.75, True)])
def test_the_partner_lies_a_factor_e_further(ratio, ok):
    points = side([FOLLOW, FOLLOW], distances=(1e-14, ratio * 1e-14))
    if ok:
        assert meta.fit_side(points, TAU)["points"] == 2
    else:
        with pytest.raises(meta.MetaError, match="factor e"):
            meta.fit_side(points, TAU)


def test_a_resolution_that_falls_toward_balance_fails():
    points = side([FOLLOW, FOLLOW, FOLLOW])
    points[0]["tcq"] = points[1]["tcq"] - 1 * PS
    with pytest.raises(meta.MetaError, match="monotonically"):
        meta.fit_side(points, TAU)


def test_one_settled_run_fails():
    with pytest.raises(meta.MetaError, match="fewer than 2"):
        meta.fit_side(side([FOLLOW]), TAU)


def test_a_side_with_a_value_that_is_not_finite_fails():
    points = side([FOLLOW, FOLLOW])
    points[1]["delay"] = float("nan")
    with pytest.raises(meta.MetaError, match="not finite"):
        meta.fit_side(points, TAU)


@pytest.mark.parametrize("cs", [(1e-9,), (1e-9, 3e-10), (3e-10, 1e-9)])
def test_the_window_sums_the_sides_that_resolve(cs):
    assert meta.window_t0(cs, TAU) == pytest.approx(sum(math.exp(c / TAU) for c in cs))


def test_a_kept_side_that_enters_the_band_is_fitted_too():
    runs = [{"offset": BALANCE + 1e-13, "captured": True, "tcq": 1e-9, "t_m": 5e-10},
            {"offset": BALANCE - 1e-13, "captured": False, "tcq": 9e-10, "t_m": 5e-10}]
    assert meta.resolving_sides(runs, BALANCE) == (True, False)
    runs[1]["tcq"] = None
    assert meta.resolving_sides(runs, BALANCE) == (True,)


# FIGURES: THE LARGER TAU AND THE WORSE EDGE
def found(master_rise, master_fall, slave, t0_rise=1e-9, t0_fall=1e-9):
    return {"slave": {"tau": slave}, "setup": 100 * PS,
            "edges": {"rise": {"master": {"tau": master_rise}, "t0": t0_rise},
                      "fall": {"master": {"tau": master_fall}, "t0": t0_fall}}}


@pytest.mark.parametrize("master, slave", [(70 * PS, 75 * PS), (75 * PS, 70 * PS)])
def test_tau_is_the_larger_of_master_and_slave(master, slave):
    values, _ = meta.figures(found(master, master, slave), 250e6, 25e6)
    assert values["tau_ps"] == pytest.approx(max(master, slave) / PS)


@pytest.mark.parametrize("rise, fall, worse", [(70 * PS, 72 * PS, "fall"), (72 * PS, 70 * PS, "rise")])
def test_the_worse_edge_is_reported(rise, fall, worse):
    values, edge = meta.figures(found(rise, fall, 70 * PS), 250e6, 25e6)
    assert edge == worse
    assert values["tau_master_ps"] == pytest.approx(max(rise, fall) / PS)


@pytest.mark.parametrize("t0_rise, t0_fall, worse", [(1e-9, 3e-9, "fall"), (3e-9, 1e-9, "rise")])
def test_the_worse_window_is_reported(t0_rise, t0_fall, worse):
    values, edge = meta.figures(found(70 * PS, 70 * PS, 70 * PS, t0_rise, t0_fall), 250e6, 25e6)
    assert edge == worse and values["t0_ps"] == pytest.approx(3e-9 / PS)


# WAVEFORMS
def test_unequal_waveforms_fail():
    with pytest.raises(meta.MetaError, match="missing or of unequal length"):
        meta.read_master([0, 1e-9], [0, 1.2], [0.0], [0, 0], 1.2, 1)


def test_a_garbled_waveform_fails():
    time = [0, 1e-10, 2e-10, 3e-10]
    clock = [0, 0, 1.2, 1.2]
    with pytest.raises(meta.MetaError, match="not finite"):
        meta.read_master(time, clock, [-1.2, -1.2, float("nan"), 1.2], [-1.2, -1.2, 1.2, 1.2], 1.2, 1)


def test_an_unresolved_run_fails():
    time = [0, 1e-10, 2e-10, 3e-10]
    clock = [0, 0, 1.2, 1.2]
    with pytest.raises(meta.MetaError, match="not resolved"):
        meta.read_master(time, clock, [-1.2, -1.2, 0.01, 0.02], [-1.2, -1.2, -1.1, -1.0], 1.2, 1)


def test_a_taken_run_reads_clock_to_q():
    time = [0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    clock = [0, 0, 1.2, 1.2, 1.2, 1.2]
    master = [-1.2, -1.2, 0.2, 1.0, 1.2, 1.2]
    slave = [-1.2, -1.2, -1.2, 0.0, 1.2, 1.2]
    r = meta.read_master(time, clock, master, slave, 1.2, 1)
    assert r["captured"] and r["tcq"] == pytest.approx(3.5e-10 - 1.5e-10)


# SECOND STAGE
TIME = [k * 1e-11 for k in range(6)]
DEVIATION = [0.0005, 0.01, 0.1, 0.5, 0.9, 1.1]       # the slave passes 0.6 V (half of 1.2) at 32.5 ps


@pytest.mark.parametrize("sign", [1, -1])
def test_tm1_delay_after_the_slave(sign):
    tm1 = [0.6 - sign * 0.5, 0.6 - sign * 0.5, 0.6 - sign * 0.5, 0.6 - sign * 0.4, 0.6 + sign * 0.2, 0.6 + sign * 0.5]
    assert meta.follow(TIME, [sign * d for d in DEVIATION], tm1, 1.2, sign) == pytest.approx(
        (30 + 10 * 0.4 / 0.6 - 32.5) * 1e-12)


def test_tm1_crossing_before_the_slave_counts_as_zero():
    assert meta.follow(TIME, DEVIATION, [0.5, 0.7, 0.9, 1.1, 1.2, 1.2], 1.2, 1) == 0.0


def test_tm1_already_on_the_new_side():
    assert meta.follow(TIME, DEVIATION, [0.62, 0.65, 0.8, 1.1, 1.2, 1.2], 1.2, 1) == 0.0


def test_tm1_that_never_follows_fails():
    with pytest.raises(meta.MetaError, match="tm1 does not cross"):
        meta.follow(TIME, DEVIATION, [0.1] * 6, 1.2, 1)


def test_a_slave_that_never_resolves_fails():
    with pytest.raises(meta.MetaError, match="does not move half"):
        meta.follow(TIME, [0.001] * 6, [0.1] * 6, 1.2, 1)


# FAILURE FRACTION AND MTBF, BY HAND
def test_fail_fraction_by_hand():
    # T0 2 ns, f_clk 250 MHz: t_high 2 ns on the master's 40 ps, 2 - 0.1 ns on the slave's 50 ps
    expected = 2e-9 * 250e6 * math.exp(-2000 / 40 - 1900 / 50)
    assert meta_failure.fail_fraction(2e-9, 40 * PS, 50 * PS, 100 * PS, 250e6) == pytest.approx(expected, rel=1e-12)
    # the two taus swapped give another figure: each tau belongs to its own phase
    swapped = meta_failure.fail_fraction(2e-9, 50 * PS, 40 * PS, 100 * PS, 250e6)
    assert swapped / expected == pytest.approx(math.exp(2000 / 40 + 1900 / 50 - 2000 / 50 - 1900 / 40))


def test_mtbf_at_the_limit():
    # 1.58e-21 per transition at 25 MHz is 8e5 years, the slice's row
    assert meta_failure.mtbf_years(1.58e-21, 25e6) == pytest.approx(8.02e5, rel=2e-3)


def test_a_setup_longer_than_the_low_phase_fails():
    with pytest.raises(meta_failure.FailureError, match="no time"):
        meta_failure.fail_fraction(1e-9, 40 * PS, 40 * PS, 2.1e-9, 250e6)


def test_garbled_and_missing_figures_fail(tmp_path):
    with pytest.raises(meta_failure.FailureError, match="no figures file"):
        meta_failure.read_figures(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("t0_ps = 12x\ntau_master_ps = 70\n")
    with pytest.raises(meta_failure.FailureError, match="not a number"):
        meta_failure.read_figures(bad)
    short = tmp_path / "short.txt"
    short.write_text("t0_ps = 12\ntau_master_ps = 70\n")
    with pytest.raises(meta_failure.FailureError, match="lacks"):
        meta_failure.read_figures(short)


def test_the_command_fails_without_its_inputs(tmp_path, capsys):
    assert meta.main(["arden_sync2_1", "--header", str(tmp_path / "none.spice"), "--netlist",
                      str(tmp_path / "none.spice"), "--vdd", "1.2", "--f-clk", "250e6", "--f-data", "25e6",
                      "--out", str(tmp_path)]) == 1


# THE TRANSIENT BOUND: counted from the capturing edge (R31)
class Waves:
    """ngspice as the bench drives it, with one master run's waveforms: CLK pulses once a cycle before the
    capturing edge, the master takes the new bit resolve after it, and the first slave 100 ps later."""

    def __init__(self, resolve, vdd=1.08):
        self.resolve, self.vdd, self.commands, self.stop = resolve, vdd, [], None
        self.values = {}

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alterparam"):
            name, value = text.split(" ", 1)[1].split("=", 1)
            self.values[name] = float(value)
        if text.startswith("tran"):
            self.stop = float(text.split()[2])

    def vector(self, name):
        clock = self.values["dedge"] + self.values["off"]
        steps = int(self.stop / 1e-12)
        time = [k * self.stop / steps for k in range(steps + 1)]

        def ramp(t, at, size):
            return size * min(max((t - at) / 20e-12 + 0.5, 0.0), 1.0)
        if name == "time":
            return time
        if name == "CLK":
            return [self.vdd * (ramp(t, self.values["prise"], 1) - ramp(t, self.values["pfall"], 1) + ramp(t, clock, 1))
                    for t in time]
        delay = self.resolve + (100e-12 if name.startswith("xdut.s") else 0.0)
        sign = -1 if name.endswith("b") else 1
        return [0.6 + sign * (-0.5 + ramp(t, clock + delay, 1.0)) for t in time]


@pytest.mark.parametrize("pre", [1e-9, 4e-9])
@pytest.mark.parametrize("late, ok", [(-10e-12, True), (10e-12, False)])
def test_a_run_resolves_just_inside_and_past_its_bound(pre, late, ok):
    spice = Waves(meta.AFTER_EDGE - 100e-12 + late)
    sample = meta.Sample(spice, "arden_sync2_1", 1.08, pre)
    sample.place(300e-12)
    clock = sample.data_edge + 300e-12
    if ok:
        assert sample.master("rise", 300e-12)["captured"]
    else:
        with pytest.raises(meta.MetaError, match="has not resolved"):
            sample.master("rise", 300e-12)
    assert spice.stop == pytest.approx(clock + meta.AFTER_EDGE, abs=1e-15)


@pytest.mark.parametrize("pre", [-1e-9, float("nan")])
def test_an_earlier_cycle_that_is_not_a_time_fails(pre):
    with pytest.raises(meta.MetaError, match="earlier CLK cycle"):
        meta.Sample(None, "arden_sync2_1", 1.08, pre)


# READING A RUN WITH ITS EARLIER CYCLE
PULSED_TIME = [k * 1e-10 for k in range(12)]
PULSED_CLOCK = [0, 1.08, 1.08, 0, 0, 0, 1.08, 1.08, 1.08, 1.08, 1.08, 1.08]     # earlier pulse, capturing edge at 0.55 ns


def pulsed(slave_at_edge=-1.0, kept_peak=None, difference=0.0):
    master = [-1.0] * 6 + [-0.2, 0.3, 1.0, 1.0, 1.0, 1.0]
    slave = [-1.0] * 5 + [slave_at_edge, slave_at_edge, -0.5, 0.2, 1.0, 1.0, 1.0]
    if kept_peak is not None:
        master = [-1.0] * 6 + [-0.2, -0.6, -1.0, -1.0, -1.0, -1.0]
        slave = [-1.0] * 6 + [-1.0, kept_peak, -1.0, -1.0, -1.0, -1.0]
    return PULSED_TIME, PULSED_CLOCK, master, [v + difference for v in slave]


def test_the_capturing_edge_is_the_one_after_the_earlier_pulse():
    time, clock, master, slave = pulsed()
    assert meta.read_master(time, clock, master, slave, 1.08, 1, start=0.35e-9)["clock"] == pytest.approx(0.55e-9)
    with pytest.raises(meta.MetaError, match="rises 2 times"):
        meta.read_master(time, clock, master, slave, 1.08, 1)


@pytest.mark.parametrize("level, ok", [(-0.541, True), (-0.539, False)])
def test_the_slave_holds_the_old_bit_at_the_edge_just_inside_and_past_half_of_vdd(level, ok):
    time, clock, master, slave = pulsed(slave_at_edge=level)
    if ok:
        assert meta.read_master(time, clock, master, slave, 1.08, 1, start=0.35e-9)["captured"]
    else:
        with pytest.raises(meta.MetaError, match="does not hold the old bit"):
            meta.read_master(time, clock, master, slave, 1.08, 1, start=0.35e-9)


@pytest.mark.parametrize("peak, enters", [(-0.53, True), (-0.55, False)])
def test_a_kept_run_that_enters_the_band_just_inside_and_past_it(peak, enters):
    # the slave pair's balance lies 0.02 V off zero; the band is half of VDD (0.54 V) from it
    time, clock, master, slave = pulsed(kept_peak=peak, difference=0.02)
    r = meta.read_master(time, clock, master, slave, 1.08, 1, difference=0.02, start=0.35e-9)
    assert not r["captured"] and r["closest"] == pytest.approx(peak + 0.54)
    assert (r["tcq"] is not None) == enters


def test_a_balance_that_is_not_finite_fails():
    time, clock, master, slave = pulsed()
    with pytest.raises(meta.MetaError, match="balance is not finite"):
        meta.read_master(time, clock, master, slave, 1.08, 1, difference=float("nan"), start=0.35e-9)


@pytest.mark.parametrize("factor, found", [(2.7, True), (2.75, False)])
def test_the_kept_probe_lies_at_most_a_factor_e_further_than_the_nearest_taken_run(factor, found):
    taken = [{"distance": 1e-14}]
    runs = [{"offset": BALANCE - factor * 1e-14, "captured": False, "t_m": 5e-10, "closest": -0.4}]
    assert (meta.kept_probe(runs, BALANCE, 1e-17, taken) is not None) == found


@pytest.mark.parametrize("closest", [(-0.4, -0.3), (-0.3, -0.4)])
def test_the_kept_probe_is_the_one_that_came_nearest_the_band(closest):
    runs = [{"offset": BALANCE - d, "captured": False, "t_m": 5e-10, "closest": c}
            for d, c in zip((1e-14, 2e-14), closest)]
    assert meta.kept_probe(runs, BALANCE, 1e-17, [{"distance": 1e-14}])["closest"] == -0.3
