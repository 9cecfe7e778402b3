from pathlib import Path

import pytest

from arden.spice.measure import MeasureError
from bench_loader import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SYNC2 = ROOT / "build/schematic/arden_sync2_1.spice"
pin_current = load_bench("pin_current")
PinCurrentError = pin_current.PinCurrentError
State = pin_current.State
Dwell = pin_current.Dwell

CLOCKED = (["CLK", "D", "RESET_B"], ["Q"])


# RUNS
def test_old_sync2_drives_its_own_d_pin(tmp_path):
    result = pin_current.pin_current(CASES / "sync2_input_on_pin.spice", "arden_sync2_1", tmp_path / "run")
    levels = dict(result.state.levels)
    assert not result.passed
    assert result.pin == "D" and abs(result.current) > 100e-6
    assert levels["D"] == 1 and levels["RESET_B"] == 0
    assert result.states == 16


def test_sync2_schematic_passes(tmp_path):
    assert SYNC2.is_file(), f"no {SYNC2}; build it with make cells"
    result = pin_current.pin_current(SYNC2, "arden_sync2_1", tmp_path / "run")
    assert result.passed, f"{result.pin} draws {result.current:.3g} A at {result.state.label()}"
    assert result.states == 16


@pytest.mark.parametrize("case, share, passed", [("pin_current_over.spice", 1.05, False),
                                                 ("pin_current_under.spice", 0.95, True)])
def test_pin_just_over_and_just_under_the_bound(tmp_path, case, share, passed):
    result = pin_current.pin_current(CASES / case, "pin_current_leaky_inv", tmp_path / "run",
                                     inputs=["A"], outputs=["Y"])
    assert result.pin == "A" and dict(result.state.levels) == {"A": 1}
    assert abs(result.current) == pytest.approx(share * pin_current.LIMIT, rel=0.01)
    assert result.passed == passed


def test_state_not_reached_fails(tmp_path):
    with pytest.raises(MeasureError, match="not reached"):
        pin_current.pin_current(CASES / "dfrq_stuck_low.spice", "arden_dfrq_1", tmp_path / "run")


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(PinCurrentError, match="no netlist"):
        pin_current.pin_current(tmp_path / "none.spice", "arden_sync2_1", tmp_path / "run")
    assert pin_current.main([str(tmp_path / "none.spice"), "arden_sync2_1", "--out", str(tmp_path)]) == 1
    with pytest.raises(PinCurrentError, match="no cell"):
        pin_current.pin_current(CASES / "pin_current_under.spice", "pin_current_leaky_inv", tmp_path / "run")


# SEQUENCES
@pytest.mark.parametrize("inputs, outputs, count", [(["A"], ["Y"], 2), (["A", "B"], ["Y"], 4),
                                                    (["CLK", "D", "RESET_B"], ["Q"], 16),
                                                    (["CLK", "RESET_B"], ["Q"], 8)])
def test_every_state_is_visited_once(inputs, outputs, count):
    dwells = pin_current.sequence(inputs, outputs).dwells
    assert len(dwells) == count == len({dwell.state for dwell in dwells})


def test_clocked_output_follows_stored_value_and_reset():
    for dwell in pin_current.sequence(*CLOCKED).dwells:
        reset = dict(dwell.state.levels)["RESET_B"]
        assert dwell.output == (dwell.state.stored if reset else 0)


def test_clocked_cell_with_other_inputs_fails():
    with pytest.raises(PinCurrentError, match="no sequence"):
        pin_current.sequence(["CLK", "D", "SE", "RESET_B"], ["Q"])


# JUDGE
LOW = State((("A", 0),))
HIGH = State((("A", 1),))


@pytest.mark.parametrize("readings", [
    [(LOW, {"A": 2e-12, "B": -3e-9}), (HIGH, {"A": -7e-9, "B": 1e-12})],
    [(HIGH, {"A": -7e-9, "B": 1e-12}), (LOW, {"A": 2e-12, "B": -3e-9})],
])
def test_worst_pin_in_either_order(readings):
    assert pin_current.worst(readings) == ("A", HIGH, -7e-9)


# READER
def write_table(path, rows):
    path.write_text("time i(vpin_clk) v(q)\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n"
                                                     for row in rows))


DWELLS = [Dwell(State((("CLK", 0),), 0), 1e-6, 0), Dwell(State((("CLK", 1),), 1), 2e-6, 1)]
ROWS = [(0.0, 0.0, 0.0), (1e-6, 3e-12, 0.0), (1.5e-6, 1e-3, 0.6), (2e-6, -4e-12, 1.2)]


def test_reader_takes_the_end_of_each_dwell(tmp_path):
    write_table(tmp_path / "currents.txt", ROWS)
    readings = pin_current.read_dwells(tmp_path / "currents.txt", ["CLK"], DWELLS, 1.2)
    assert [currents["CLK"] for _, currents in readings] == [3e-12, -4e-12]


def test_reader_fails_on_missing_garbled_and_short_output(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        pin_current.read_dwells(tmp_path / "absent.txt", ["CLK"], DWELLS, 1.2)
    (tmp_path / "garbled.txt").write_text("time i(vpin_clk) v(q)\n0 0 0\n1e-6 3e-12 zero\n")
    with pytest.raises(MeasureError, match="not numeric"):
        pin_current.read_dwells(tmp_path / "garbled.txt", ["CLK"], DWELLS, 1.2)
    write_table(tmp_path / "short.txt", ROWS[:3])
    with pytest.raises(MeasureError, match="short of the last dwell"):
        pin_current.read_dwells(tmp_path / "short.txt", ["CLK"], DWELLS, 1.2)


def test_reader_fails_without_a_point_at_a_dwell_end(tmp_path):
    write_table(tmp_path / "currents.txt", [row for row in ROWS if row[0] != 1e-6])
    with pytest.raises(MeasureError, match="no point at"):
        pin_current.read_dwells(tmp_path / "currents.txt", ["CLK"], DWELLS, 1.2)


def test_reader_fails_on_a_wrong_output_level(tmp_path):
    write_table(tmp_path / "currents.txt", ROWS[:3] + [(2e-6, -4e-12, 0.1)])
    with pytest.raises(MeasureError, match="not reached"):
        pin_current.read_dwells(tmp_path / "currents.txt", ["CLK"], DWELLS, 1.2)
