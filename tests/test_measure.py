import pytest

from arden.spice.measure import MeasureError, crossing, integral, read_table, settled, transition

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 0.6, 1.2, 1.2]


def test_crossing_interpolates():
    assert crossing(TIME, RAMP, 0.3, "rise") == pytest.approx(1.5)
    assert crossing(TIME, RAMP[::-1], 0.3, "fall") == pytest.approx(2.5)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="no rise"):
        crossing(TIME, [0.0, 0.1, 0.2, 0.2, 0.2], 0.6, "rise")


def test_wrong_direction_fails():
    with pytest.raises(MeasureError, match="no fall"):
        crossing(TIME, RAMP, 0.6, "fall")


def test_crossing_just_past_the_window_end_fails():
    assert crossing(TIME, RAMP, 0.6, "rise", stop=2.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        crossing(TIME, RAMP, 0.6, "rise", stop=1.999)


def test_crossing_before_the_window_start_is_passed_over():
    with pytest.raises(MeasureError):
        crossing(TIME, RAMP, 0.3, "rise", start=1.6)


def test_transition_of_a_straight_ramp():
    assert transition(TIME, RAMP, 1.2, "rise") == pytest.approx(1.2)
    assert transition(TIME, RAMP[::-1], 1.2, "fall") == pytest.approx(1.2)


def test_integral_of_a_window():
    assert integral(TIME, RAMP) == pytest.approx(0.3 + 0.9 + 1.2)
    assert integral(TIME, RAMP, start=2.0, stop=3.0) == pytest.approx(0.9)


def test_unsettled_output_fails():
    settled(TIME, RAMP, 1.2, 0.024, "Y")
    with pytest.raises(MeasureError, match="not within"):
        settled(TIME, [0, 0, 0.6, 1.1, 1.17], 1.2, 0.024, "Y")


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) v(y)\n 0 0 1.2\n 1e-9 1.2 0\n")
    data = read_table(path, ["time", "v(y)"])
    assert data["v(y)"] == [1.2, 0.0]


@pytest.mark.parametrize("text,message", [
    ("", "no data"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 1\n 1 nan\n", "not finite"),
    (" time v(a)\n 0 1\n 1e-9 x\n", "not numeric"),
    (" time v(a)\n 0 1 2\n", "values for"),
    (" time v(b)\n 0 1\n", "lacks v\\(a\\)"),
])
def test_garbled_output_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path / "w.txt", text), ["time", "v(a)"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no simulation output"):
        read_table(tmp_path / "none.txt", ["time"])


def test_one_point_is_no_waveform():
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, "rise")
