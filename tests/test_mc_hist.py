"""The Monte Carlo histogram: values read from sample logs, failed samples counted apart, bad input refused."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mc_hist  # noqa: E402


def samples(tmp_path, lines):
    for i, line in enumerate(lines, start=1):
        folder = tmp_path / f"typ_sample_{i}"
        folder.mkdir()
        (folder / "command.log").write_text(f"slave balance 0.5 V\n{line}\nother_ps = 3\n")
    return tmp_path


def test_values_and_failed_samples(tmp_path):
    values, failed = mc_hist.read_values(samples(tmp_path, ["tau_ps = 71.5", "tau_ps = failed", "tau_ps = 73"]),
                                         "tau_ps")
    assert sorted(values) == [71.5, 73.0] and failed == 1


@pytest.mark.parametrize("line, message", [("tau_ps = 7x", "not a number"), ("tau_ps = nan", "not finite"),
                                           ("other = 1", "0 times")])
def test_garbled_or_missing_values_fail(tmp_path, line, message):
    with pytest.raises(mc_hist.HistError, match=message):
        mc_hist.read_values(samples(tmp_path, ["tau_ps = 71", line]), "tau_ps")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(mc_hist.HistError, match="no sample folders"):
        mc_hist.read_values(tmp_path, "tau_ps")


@pytest.mark.parametrize("values", [[71.0, 72.0, 73.9], [73.9, 72.0, 71.0]])
def test_bins_in_either_order(values):
    # 72.0 lies on an edge and goes to the bin above it
    assert [(low, n) for low, _, n in mc_hist.bins(values, 1.0)] == [(71.0, 1), (72.0, 1), (73.0, 1)]


def test_a_bin_of_zero_fails():
    with pytest.raises(mc_hist.HistError, match="above zero"):
        mc_hist.bins([1.0], 0.0)
