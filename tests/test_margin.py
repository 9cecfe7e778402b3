import math
import re
from pathlib import Path

import pytest

from arden.spice.measure import MeasureError
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
margin = load_bench("margin")
MarginError = margin.MarginError

LATCH = CASES / "jamb_latch.spice"
WEAK = CASES / "jamb_latch_weak.spice"
DESCRIPTION = CASES / "jamb_latch.toml"
COLD_SLOW = ["--processes", "sf", "--voltages", "1.08", "--temperatures", "-40"]
TWO = ["--processes", "tt", "sf", "--voltages", "1.08", "--temperatures", "-40"]
VDD = 1.08
SF = margin.Condition("sf", 1.08, -40.0)
TT = margin.Condition("tt", 1.2, 25.0)


def rows_for(threshold, window=margin.WINDOW, steps=margin.STEPS, vdd=VDD):
    """Trial rows of a latch that flips at and above the threshold factor."""
    def row(factor):
        flipped = factor >= threshold
        end = (0.0, vdd) if flipped else (0.7 * vdd, 0.05 * vdd)
        return [factor, vdd, 0.0, *end, margin.STOP_NS * 1e-9, 0]

    low, high = window
    rows = [row(high), row(low)]
    for _ in range(steps):
        middle = float(f"{math.sqrt(low * high):.6g}")
        rows.append(row(middle))
        if middle >= threshold:
            high = middle
        else:
            low = middle
    return rows


def bisection(number, operation):
    return margin.search(number, operation, margin.WINDOW)


def one_decision(number, operation):
    return margin.decision(number, operation, margin.LIMIT)


def run(tmp_path, netlist, *options):
    return margin.main([str(netlist), str(DESCRIPTION), "--out", str(tmp_path / "run"), *options])


# BISECTION REPLAY
@pytest.mark.parametrize("threshold", [0.3, 0.61, 1.0, 1.7])
def test_replay_finds_the_threshold(threshold):
    least = margin.least_factor("write_1", rows_for(threshold), VDD)
    assert least >= threshold
    assert least == pytest.approx(threshold, rel=3e-3)


def test_margin_just_either_side_of_the_limit():
    for share, below in ((1.01, False), (0.99, True)):
        least = margin.least_factor("write_1", rows_for(1 / (margin.LIMIT * share)), VDD)
        _, failing = margin.report([("write_1", SF, 1 / least)])
        assert bool(failing) == below


@pytest.mark.parametrize("threshold, state", [(0.1, "flips"), (3.0, "holds")])
def test_outcome_that_never_changes_fails(threshold, state):
    with pytest.raises(MarginError, match=f"{state} at both window edges.*never changes"):
        margin.least_factor("write_1", rows_for(threshold), VDD)


def test_threshold_just_inside_the_window_edges_is_found():
    low, high = margin.WINDOW
    assert margin.least_factor("reset", rows_for(high * 0.999), VDD) == pytest.approx(high, rel=1e-9)
    assert margin.least_factor("reset", rows_for(low * 1.002), VDD) < low * 1.01


def test_undecided_end_fails():
    rows = rows_for(0.6)
    rows[4][3:5] = [0.3 * VDD, 0.5 * VDD]
    with pytest.raises(MeasureError, match="undecided"):
        margin.least_factor("write_1", rows, VDD)


def test_latch_not_in_its_start_state_fails():
    rows = rows_for(0.6)
    rows[3][1:3] = [0.05, VDD]
    with pytest.raises(MeasureError, match="does not start from its state"):
        margin.least_factor("write_1", rows, VDD)


def test_short_transient_fails():
    rows = rows_for(0.6)
    rows[2][5] = 1.2e-9
    with pytest.raises(MeasureError, match="stops at"):
        margin.least_factor("write_1", rows, VDD)


def test_trials_off_the_bisection_fail():
    rows = rows_for(0.6)
    rows[5][0] *= 1.01
    with pytest.raises(MeasureError, match="bisection trial ran at"):
        margin.least_factor("write_1", rows, VDD)
    with pytest.raises(MeasureError, match="trials, not"):
        margin.least_factor("write_1", rows_for(0.6)[:-1], VDD)


# DECISION REPLAY
DECIDED = 1 / margin.LIMIT


def decision_row(flipped, factor=DECIDED, vdd=VDD):
    end = (0.0, vdd) if flipped else (0.7 * vdd, 0.05 * vdd)
    return [factor, vdd, 0.0, *end, margin.STOP_NS * 1e-9, 0]


def test_decision_replay_is_the_outcome_at_the_limit():
    assert margin.flips("write_1", [decision_row(True)], VDD, DECIDED)
    assert not margin.flips("write_1", [decision_row(False)], VDD, DECIDED)


@pytest.mark.parametrize("rows, message", [
    ([], "0 trials, not 1"),
    ([decision_row(True)] * 2, "2 trials, not 1"),
    ([decision_row(True, factor=DECIDED * 1.01)], "decision trial ran at factor"),
    ([decision_row(True)[:5] + [1.2e-9, 0]], "stops at"),
    ([[DECIDED, 0.05, VDD, 0.0, VDD, margin.STOP_NS * 1e-9, 0]], "does not start from its state"),
    ([[DECIDED, VDD, 0.0, 0.3 * VDD, 0.5 * VDD, margin.STOP_NS * 1e-9, 0]], "undecided"),
])
def test_decision_that_cannot_be_judged_fails(rows, message):
    with pytest.raises(MeasureError, match=message):
        margin.flips("write_1", rows, VDD, DECIDED)


def test_decision_report_claims_no_margin_figure():
    results = [("write_1", SF, True), ("write_1", TT, True), ("reset", SF, False), ("reset", TT, True)]
    lines, below = margin.decision_report(results)
    assert lines[0].split() == ["write_1", "margin", "at", "least", "1.2", "at", "all", "2", "conditions"]
    assert lines[1].startswith("reset") and "margin below 1.2 at 1 of 2 conditions: sf 1.08 V -40 C" in lines[1]
    assert lines[2].startswith("overall") and "below 1.2 in 1 of 4" in lines[2]
    assert below == [("reset", SF)]
    assert not re.search(r"\d\.\d{3}", "\n".join(lines))


# NGSPICE OUTPUT
def write_trials(path, rows):
    path.write_text("".join(f"TRIAL 0 {' '.join(f'{value:.6g}' for value in row)}\n" for row in rows))


def test_trials_read_back(tmp_path):
    path = tmp_path / "trials.txt"
    write_trials(path, rows_for(0.6))
    rows = margin.read_trials(path, 1)
    assert margin.least_factor("write_1", rows[0], VDD) == pytest.approx(0.6, rel=3e-3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        margin.read_trials(tmp_path / "trials.txt", 1)


@pytest.mark.parametrize("line, message", [
    ("TRIAL 0 0.5 1.08 0 0 1.08 3.1e-09\n", "garbled"),
    ("TRIAL 0 0.5 1.08 0 nonsense 1.08 3.1e-09 0\n", "not numeric"),
    ("TRIAL 0 0.5 1.08 0 nan 1.08 3.1e-09 0\n", "not finite"),
    ("TRIAL 3 0.5 1.08 0 0 1.08 3.1e-09 0\n", "names operation 3"),
    ("TRIAL 0 0.5 1.08 0 0 1.08 3.1e-09 2\n", "counts 2 retries"),
    ("TRIAL 0 0.5 1.08 0 0 1.08 3.1e-09 0.5\n", "counts 0.5 retries"),
    ("Error: no such vector endlow\n", "garbled"),
])
def test_garbled_output_fails(tmp_path, line, message):
    path = tmp_path / "trials.txt"
    write_trials(path, rows_for(0.6)[:3])
    path.write_text(path.read_text() + line)
    with pytest.raises(MeasureError, match=message):
        margin.read_trials(path, 1)


def stand_in_ngspice(monkeypatch, output=None, log=""):
    """ngspice replaced by a writer of the given trials.txt, or of none. The low-edge run of a decision reads
    a latch that holds at every factor the deck names."""
    def run_ngspice(folder, deck, allowed=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.sp").write_text(deck)
        if "low_edge" in Path(folder).parts:
            factors = [float(factor) for factor in re.findall(r"^echo TRIAL \d+ (\S+) ", deck, re.M)]
            (Path(folder) / "trials.txt").write_text(decision_lines(*[decision_row(False, f) for f in factors]))
            return ""
        if output is not None:
            (Path(folder) / "trials.txt").write_text(output)
        return log

    monkeypatch.setattr(margin, "run_ngspice", run_ngspice)


def decision_lines(*rows):
    return "".join(f"TRIAL {number} {' '.join(f'{value:.9g}' for value in row)}\n" for number, row in enumerate(rows))


GOOD = decision_lines(*[decision_row(True)] * 3)


@pytest.mark.parametrize("output, log, message", [
    (GOOD, "", None),
    (None, "", "no simulation output"),
    (GOOD + "Error: no such vector endlow\n", "", "garbled"),
    (GOOD.replace("TRIAL 2 ", "TRIAL 2 nonsense "), "", "garbled"),
    (decision_lines(*[decision_row(True)] * 2), "", "reset: 0 trials, not 1"),
    (GOOD + decision_lines(decision_row(True)), "", "write_1: 2 trials, not 1"),
    (GOOD, "Timestep too small; time = 5e-10\n", "time-step failures"),
    (decision_lines(decision_row(True), decision_row(False), decision_row(True)), "", "write_0 at sf.*below 1.2"),
])
def test_decision_mode_fails_on_output_it_cannot_judge(tmp_path, capsys, monkeypatch, output, log, message):
    stand_in_ngspice(monkeypatch, output, log)
    report = tmp_path / "report.txt"
    code = run(tmp_path, LATCH, *COLD_SLOW, "--decide", "--report", str(report))
    captured = capsys.readouterr()
    if message is None:
        assert code == 0 and "overall                  margin at least 1.2 in all 3 decisions" in captured.out
    else:
        assert code == 1
        assert re.search(f"FAILED: .*{message}", captured.err)
        assert re.search(f"FAILED: .*{message}", report.read_text())


# RETRIES WITH ANOTHER INTEGRATION METHOD
TIMESTEP_LINE = 'doAnalyses: TRAN:  Timestep too small; time = 5.15497e-10, timestep = 2.5e-22: trouble with node "m1"'


def test_retried_trials_account_for_the_time_step_failures():
    rows = rows_for(0.6)
    rows[1][-1] = 1
    rows[4][-1] = 1
    assert margin.retries_accounted(f"{TIMESTEP_LINE}\nok\n{TIMESTEP_LINE}\n", [rows]) == 2


@pytest.mark.parametrize("failures, retried", [(1, 0), (0, 1), (2, 1)])
def test_time_step_failures_not_matched_by_retries_fail(failures, retried):
    rows = rows_for(0.6)
    for row in rows[:retried]:
        row[-1] = 1
    with pytest.raises(MeasureError, match="time-step failures"):
        margin.retries_accounted("\n".join([TIMESTEP_LINE] * failures), [rows])


def test_transient_short_after_every_method_fails():
    rows = rows_for(0.6)
    rows[3][-1] = 1
    rows[3][5] = 0.5e-9
    assert margin.retries_accounted("\n".join([TIMESTEP_LINE] * 2), [rows]) == 1
    with pytest.raises(MeasureError, match="stops at"):
        margin.least_factor("write_1", rows, VDD)


def test_deck_retries_each_trial_with_the_second_method(tmp_path):
    subckts = margin.read_netlist(LATCH)
    cell, ports, operations = margin.read_description(DESCRIPTION, subckts)
    text = margin.deck(LATCH, cell, ports, operations, SF, bisection)
    trials = len(operations) * 3     # both window edges and the one trial inside the bisection loop
    assert text.count("\noption method=gear\n") == trials
    assert text.count("\noption method=trap\n") == trials
    assert text.count("let retries = retries + 1") == trials


def test_decision_deck_runs_one_trial_per_operation_at_the_limit():
    subckts = margin.read_netlist(LATCH)
    cell, ports, operations = margin.read_description(DESCRIPTION, subckts)
    text = margin.deck(LATCH, cell, ports, operations, SF, one_decision)
    assert text.count("\noption method=gear\n") == len(operations)
    assert text.count("\noption method=trap\n") == len(operations)
    assert "repeat" not in text
    for number, operation in enumerate(operations):
        assert f"echo TRIAL {number} 0.833333333 " in text
        for device, width in operation.devices:
            assert f"let width = 0.833333333 * {width:.6g}\nalter {device} w = $&width" in text


# WORST MARGIN
def test_worst_is_found_in_either_order():
    results = [("write_1", SF, 1.41), ("reset", TT, 1.66), ("write_0", TT, 1.38)]
    assert margin.worst(results) == ("write_0", TT, 1.38)
    assert margin.worst(list(reversed(results))) == ("write_0", TT, 1.38)
    conditions = [("write_1", TT, 1.9), ("write_1", SF, 1.4)]
    assert margin.worst(conditions)[1] == SF
    assert margin.worst(list(reversed(conditions)))[1] == SF


def test_report_names_each_operation_and_the_limit():
    lines, below = margin.report([("write_1", TT, 1.9), ("write_1", SF, 1.19), ("reset", SF, 1.21)])
    assert lines[0].startswith("write_1") and "1.190 at sf 1.08 V -40 C" in lines[0]
    assert "reset" in lines[1] and "1.210" in lines[1]
    assert "write_1" in lines[-1] and lines[-1].startswith("overall")
    assert below == [("write_1", SF, 1.19)]


# DESCRIPTION AND NETLIST
def description(tmp_path, text):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    return path


def original():
    return DESCRIPTION.read_text()


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "absent.spice", *COLD_SLOW) == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_description_fails(tmp_path):
    with pytest.raises(MarginError, match="no description"):
        margin.read_description(tmp_path / "absent.toml", margin.read_netlist(LATCH))


@pytest.mark.parametrize("old, new, message", [
    ('"xmw1", "xmd1"', '"xmw1", "xmd9"', "no device xmd9"),
    ('"xmr"', '"xpq.xmr"', "no subcircuit instance xpq"),
    ('nodes = ["a", "b"]\nlow = "a"', 'nodes = ["a", "c"]\nlow = "a"', "no node c"),
    ('cell = "t_jamb"', 'cell = "t_latch"', "no subcircuit 't_latch'"),
    ("pins = {CLK = 1, D = 1, RESET_B = 1}", "pins = {CLK = 1, D = 1}", "RESET_B.*no level"),
    ("pins = {CLK = 1, D = 1, RESET_B = 1}", "pins = {CLK = 1, D = 1, RESET_B = 1, CLR = 0}", "CLR is not an input"),
    ("pins = {CLK = 1, D = 1, RESET_B = 1}", "pins = {CLK = 1, D = 2, RESET_B = 1}", "level 2 of D"),
    ("hold = {CLK = 0}", "hold = {CLK = 1}", "hold must change"),
    ('low = "a"', 'low = "q"', "nodes must be the two latch nodes"),
    ("[[operation]]", "[[operations]]", "unknown keys \\['operations'\\]"),
    ('name = "reset"', 'name = "reset"\nstate = 1', "keys outside"),
    ('name = "reset"', 'name = "reset"\nkeep = ["c"]', "kept node 'c' has no start level"),
    ('name = "reset"', 'name = "reset"\nstart = {a = 0}\nkeep = ["a"]', "kept node a is a node of the latch"),
    ('name = "reset"', 'name = "reset"\nstart = {a = 0}\nkeep = "a"', "keep must list nodes"),
])
def test_description_faults_fail(tmp_path, old, new, message):
    text = original().replace(old, new, 1)
    assert text != original()
    with pytest.raises(MarginError, match=message):
        margin.read_description(description(tmp_path, text), margin.read_netlist(LATCH))


def test_garbled_description_fails(tmp_path):
    with pytest.raises(MarginError, match="garbled"):
        margin.read_description(description(tmp_path, original() + "\n[[operation\n"),
                                margin.read_netlist(LATCH))


def test_devices_and_nodes_resolve_through_the_hierarchy():
    subckts = margin.read_netlist(CASES / "jamb_pair.spice")
    assert margin.find_device(subckts, "t_jamb_pair", "xsecond.xmw1") == ("n.xdut.xsecond.xmw1.nsg13_lv_nmos",
                                                                          pytest.approx(1.5e-6))
    assert margin.check_node(subckts, "t_jamb_pair", "xfirst.a") == "xdut.xfirst.a"
    with pytest.raises(MarginError, match="no device xfirst.xmw9"):
        margin.find_device(subckts, "t_jamb_pair", "xfirst.xmw9")
    with pytest.raises(MarginError, match="no subcircuit instance xthird"):
        margin.find_device(subckts, "t_jamb_pair", "xthird.xmw1")


def test_window_below_the_least_width_is_raised():
    subckts = margin.read_netlist(LATCH)
    _, _, operations = margin.read_description(DESCRIPTION, subckts)
    reset = operations[2]
    assert margin.operation_window(reset, (0.1, 2.0)) == (pytest.approx(0.15), 2.0)
    with pytest.raises(MarginError, match="holds nothing"):
        margin.operation_window(reset, (0.05, 0.1))


def with_reset_width(tmp_path, width_nm):
    path = tmp_path / f"jamb_latch_reset_{width_nm}.spice"
    path.write_text(re.sub(r"(^xmr\n(?:\+.*\n){2}\+ w=)'1000n'", rf"\g<1>'{width_nm}n'", LATCH.read_text(),
                           flags=re.M))
    assert path.read_text() != LATCH.read_text()
    return path


def test_decision_below_the_least_width_fails(tmp_path, capsys):
    _, _, operations = margin.read_description(DESCRIPTION, margin.read_netlist(LATCH))
    assert margin.decision_factor(operations[2], margin.LIMIT) == pytest.approx(1 / margin.LIMIT)
    with pytest.raises(MarginError, match="reset: a device of 1 um is narrower than 0.15 um at 1/8"):
        margin.decision_factor(operations[2], 8.0)
    assert run(tmp_path, with_reset_width(tmp_path, 170), *COLD_SLOW, "--decide") == 1
    assert "reset: a device of 0.17 um is narrower than 0.15 um at 1/1.2" in capsys.readouterr().err


def test_window_has_no_use_in_decision_mode(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, LATCH, *COLD_SLOW, "--decide", "--window", "0.5", "2")
    assert "--decide runs none" in capsys.readouterr().err


# NGSPICE RUNS
def test_stand_in_passes(tmp_path, capsys):
    assert run(tmp_path, LATCH, *TWO, "--report", str(tmp_path / "report.txt")) == 0
    out = capsys.readouterr().out
    assert re.search(r"^overall\s+worst margin 1\.\d+ at sf 1\.08 V -40 C", out, re.M)
    assert "6 searches" in out
    assert (tmp_path / "report.txt").read_text() == out


def test_weak_write_stack_fails(tmp_path, capsys):
    assert run(tmp_path, WEAK, *TWO, "--report", str(tmp_path / "report.txt")) == 1
    captured = capsys.readouterr()
    assert re.search(r"^write_0\s+worst margin 1\.0\d+ at sf", captured.out, re.M)
    assert "FAILED: write_0 at sf 1.08 V -40 C" in captured.err
    assert "write_1 at" not in captured.err
    assert "FAILED: write_0 at sf 1.08 V -40 C" in (tmp_path / "report.txt").read_text()


def test_window_whose_outcome_never_changes_fails(tmp_path, capsys):
    assert run(tmp_path, LATCH, *COLD_SLOW, "--window", "0.95", "1.0") == 1
    assert "never changes in the window" in capsys.readouterr().err


def test_ngspice_failure_fails_the_run(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(LATCH.read_text().replace(".ENDS", "xbad\n+ a b VDD VDD\n+ no_such_pmos\n.ENDS"))
    assert run(tmp_path, broken, *COLD_SLOW) == 1
    assert "ngspice failed" in capsys.readouterr().err


def with_write_width(tmp_path, width_nm):
    text = LATCH.read_text()
    for device in ("xmw1", "xmd1"):
        text = re.sub(rf"(^{device}\n(?:\+.*\n){{2}}\+ w=)'1500n'", rf"\g<1>'{width_nm:.1f}n'", text, flags=re.M)
    path = tmp_path / f"jamb_latch_{width_nm:.0f}.spice"
    path.write_text(text)
    return path


def either_side_of_the_limit(tmp_path):
    """write_1 alone, and stand-ins whose write_1 margin is 1 % above and 1 % below the limit."""
    only = description(tmp_path, "[[operation]]".join(original().split("[[operation]]")[:2]))
    results = margin.check(LATCH, only, [SF], tmp_path / "once")
    least_nm = 1500 / results[0][2]
    netlists = [(share, with_write_width(tmp_path, margin.LIMIT * least_nm * share)) for share in (1.01, 0.99)]
    return only, netlists


def test_drawn_width_just_either_side_of_the_limit(tmp_path):
    only, netlists = either_side_of_the_limit(tmp_path)
    for share, netlist in netlists:
        found = margin.check(netlist, only, [SF], tmp_path / f"run{share}")
        _, below = margin.report(found)
        assert found[0][2] == pytest.approx(margin.LIMIT * share, rel=5e-3)
        assert (not below) == (share > 1)


def test_decision_at_drawn_width_just_either_side_of_the_limit(tmp_path):
    only, netlists = either_side_of_the_limit(tmp_path)
    for share, netlist in netlists:
        found = margin.decide(netlist, only, [SF], tmp_path / f"decide{share}")
        assert found == [("write_1", SF, share > 1)]


def test_decision_agrees_with_the_bisection_on_the_stand_ins(tmp_path):
    for netlist, failing in ((LATCH, []), (WEAK, ["write_0"])):
        searched = margin.check(netlist, DESCRIPTION, [SF], tmp_path / f"search_{netlist.stem}")
        decided = margin.decide(netlist, DESCRIPTION, [SF], tmp_path / f"decide_{netlist.stem}")
        assert [name for name, _, found in searched if found < margin.LIMIT] == failing
        assert [name for name, _, flipped in decided if not flipped] == failing


def test_scale_list_of_devices_the_write_does_not_need_fails_in_decision_mode(tmp_path):
    # write_1 scales the write_0 stack, so it flips at every width, the low window edge included
    description = tmp_path / "wrong_scale.toml"
    description.write_text(DESCRIPTION.read_text().replace('scale = ["xmw1", "xmd1"]', 'scale = ["xmw2", "xmd2"]'))
    with pytest.raises(MarginError, match="write_1 flip the latch at the low edge of the window at sf 1.08 V -40 C"):
        margin.decide(LATCH, description, [SF], tmp_path / "run")


def test_weak_write_stack_fails_in_decision_mode(tmp_path, capsys):
    assert run(tmp_path, WEAK, *COLD_SLOW, "--decide", "--report", str(tmp_path / "report.txt")) == 1
    captured = capsys.readouterr()
    assert re.search(r"^write_0\s+margin below 1\.2 at 1 of 1 conditions: sf 1\.08 V -40 C$", captured.out, re.M)
    assert re.search(r"^write_1\s+margin at least 1\.2 at all 1 conditions$", captured.out, re.M)
    assert "3 decisions, ngspice cpu" in captured.out
    assert captured.err == "margin: FAILED: write_0 at sf 1.08 V -40 C: margin below 1.2\n"
    assert (tmp_path / "report.txt").read_text() == captured.out + captured.err


# KEPT UPSTREAM NODES
RSTSYNC = ROOT / "build/schematic/arden_rstsync_1.spice"
RSTSYNC_DESCRIPTION = ROOT / "benches/margin/arden_rstsync_1.toml"


def rstsync_operation(tmp_path, name, drop_keep=False):
    parts = RSTSYNC_DESCRIPTION.read_text().split("[[operation]]")
    chosen = [part for part in parts[1:] if f'name = "{name}"' in part]
    assert len(chosen) == 1
    text = chosen[0]
    if drop_keep:
        assert "keep = " in text
        text = re.sub(r"^keep = .*\n", "", text, flags=re.M)
    tmp_path.mkdir()
    return description(tmp_path, parts[0] + "[[operation]]" + text)


def test_kept_master_lets_the_reset_synchroniser_slave_write_a_0(tmp_path, capsys):
    """With RESET_B high the first master writes a 1 whenever CLK is low, so without its nodes kept the
    slave's 0-write starts from a master that holds a 1 and never flips."""
    assert RSTSYNC.is_file(), f"no {RSTSYNC}; build it with make cells"
    kept = margin.check(RSTSYNC, rstsync_operation(tmp_path / "kept", "s1_write_0"), [TT], tmp_path / "a")
    assert kept[0][2] > margin.LIMIT
    with pytest.raises(MarginError, match="never changes in the window"):
        margin.check(RSTSYNC, rstsync_operation(tmp_path / "loose", "s1_write_0", drop_keep=True), [TT],
                     tmp_path / "b")


def test_kept_nodes_are_forced_until_the_pins_return_to_hold():
    subckts = margin.read_netlist(RSTSYNC)
    cell, ports, operations = margin.read_description(RSTSYNC_DESCRIPTION, subckts)
    text = margin.deck(RSTSYNC, cell, ports, operations, TT, bisection)
    off = margin.START_NS + margin.EDGE_NS + margin.WRITE_NS
    assert f"vkeepfade keepfade 0 pwl(0 1 {off:g}n 1 {off + margin.EDGE_NS:g}n 0)" in text
    kept = [operation for operation in operations if operation.keep]
    assert [operation.name for operation in kept] == ["s1_write_0"]
    assert kept[0].keep == ["xdut.m1", "xdut.m1b"]
    section = text.split("* S1_WRITE_0\n")[1].split("* ")[0]
    forced = sorted({node for operation in operations for node in operation.start})
    for index, node in enumerate(forced):
        assert f"alter vkeep_{index} dc = {int(node in kept[0].keep)}" in section
