import pytest

from arden.timing.compare import CompareError, at, read


def test_missing_result_fails(tmp_path):
    with pytest.raises(CompareError, match="no characterisation"):
        read(tmp_path, "t_inv", "typ_1p20V_25C")


def test_garbled_result_fails(tmp_path):
    (tmp_path / "t_inv").mkdir()
    (tmp_path / "t_inv/typ_1p20V_25C.json").write_text("{")
    with pytest.raises(CompareError, match="garbled"):
        read(tmp_path, "t_inv", "typ_1p20V_25C")


def test_point_off_the_grid_fails():
    result = {"cell": "t_inv", "slews_ns": [0.06], "loads_pf": [0.004],
              "arcs": [{"tables": {"cell_rise": [[0.05]]}}]}
    assert at(result, "cell_rise", 0.06, 0.004) == 0.05
    with pytest.raises(CompareError, match="no grid point"):
        at(result, "cell_rise", 0.15, 0.004)


def test_loop_tau_is_read_once(tmp_path):
    from arden.timing.compare import read_tau
    (tmp_path / "t_ff_master_typ_1p20V_25C.txt").write_text("t_ff m1/m2 at typ\ntau_ps = 51.0\n")
    assert read_tau(tmp_path, "t_ff", "master", "typ_1p20V_25C") == 51.0


@pytest.mark.parametrize("text", ["", "tau_ps = 51.0\ntau_ps = 52.0\n", "tau_ps = fifty\n"])
def test_missing_doubled_or_garbled_tau_fails(tmp_path, text):
    from arden.timing.compare import read_tau
    (tmp_path / "t_ff_master_typ_1p20V_25C.txt").write_text(text)
    with pytest.raises(CompareError):
        read_tau(tmp_path, "t_ff", "master", "typ_1p20V_25C")
    with pytest.raises(CompareError, match="no loop tau"):
        read_tau(tmp_path, "t_ff", "slave", "typ_1p20V_25C")
