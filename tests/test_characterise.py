import pytest

from arden.spice.measure import MeasureError
from arden.spice.run import SpiceError, read_corners, run_ngspice, subckt_ports
from arden.timing.characterise import (Arc, CellSpec, arc_job, arcs_of, lef_area, measure_point, pin_capacitance,
                                       worst_tables)

LIMITS = """kind = "cells"
kit = "{kit}"
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""


def spec(tmp_path, functions=None, inputs=("A",)):
    return CellSpec("t_cell", tmp_path / "t_cell.spice", list(inputs), ["Y"], functions or {"Y": "!A"}, 1.0)


# CORNERS
def test_corners_of_the_project():
    names = [corner.name for corner in read_corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_wrong_kit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.format(kit="nokit"))
    with pytest.raises(SpiceError, match="nokit"):
        read_corners(path)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="no limits file"):
        read_corners(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(SpiceError, match="garbled"):
        read_corners(path)
    path.write_text(LIMITS.format(kit="ihp-sg13g2").replace('vdd = 1.2\n', ''))
    with pytest.raises(SpiceError, match="garbled"):
        read_corners(path)


# WORST SIDE STATE
def tables(value):
    return {"tables": {"cell_rise": [[value, 1.0], [1.0, 1.0]]}}


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_slowest_side_state_in_either_order(order):
    merged = worst_tables([tables(order[0]), tables(order[1])])
    assert merged["cell_rise"][0][0] == 0.3


def test_unmeasured_point_fails():
    with pytest.raises(SpiceError, match="not measured"):
        worst_tables([tables(None)])


def test_no_side_state_fails():
    with pytest.raises(SpiceError):
        worst_tables([])


@pytest.mark.parametrize("order", [(0.002, 0.003), (0.003, 0.002)])
def test_largest_capacitance_in_either_order(order):
    charges = [("A", {"rise": order[0], "fall": 0.001}), ("A", {"rise": order[1], "fall": 0.001})]
    assert pin_capacitance(charges)["A"]["rise_capacitance"] == 0.003


def test_missing_edge_charge_fails():
    with pytest.raises(SpiceError, match="no fall charge"):
        pin_capacitance([("A", {"rise": 0.002})])


# CELL FILES
def test_missing_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        subckt_ports(tmp_path / "none.spice", "t_cell")
    path = tmp_path / "t.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(SpiceError, match="no subcircuit t_cell"):
        subckt_ports(path, "t_cell")


def test_ports_on_a_continuation_line_are_read(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text(".SUBCKT t_cell\n+ A Y VDD VSS\n+ w=1u\n.ENDS\n")
    assert subckt_ports(path, "t_cell") == ["A", "Y", "VDD", "VSS"]


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "t.lef"
    path.write_text("MACRO t_cell\n  CLASS CORE ;\nEND t_cell\n")
    with pytest.raises(SpiceError, match="no SIZE"):
        lef_area(path, "t_cell")
    path.write_text("MACRO t_cell\n  SIZE 1.440 BY 3.360 ;\nEND t_cell\n")
    assert lef_area(path, "t_cell") == pytest.approx(4.8384)


def test_function_of_an_unknown_pin_fails(tmp_path):
    with pytest.raises(SpiceError, match="not inputs"):
        arcs_of(spec(tmp_path, {"Y": "!(A&B)"}))


def test_nand_arcs(tmp_path):
    arcs = arcs_of(spec(tmp_path, {"Y": "!(A&B)"}, inputs=("A", "B")))
    assert [(arc.related, arc.sense, arc.states) for arc in arcs] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


def test_sequential_arc_is_refused_until_it_has_a_stimulus(tmp_path):
    arc = Arc("Q", "CLK", "rising_edge", "non_unate", ((),))
    with pytest.raises(SpiceError, match="no stimulus"):
        arc_job(spec(tmp_path), None, arc, (), tmp_path)


# NGSPICE
def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_ngspice(tmp_path / "run", "* t\n.end\n")


def test_deck_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_ngspice(tmp_path / "run", "* t\nv1 a 0 1\nx1 a unknown_cell\n.control\nop\n.endc\n.end\n")


# ONE TABLE POINT
def point_file(path, supply, ends=1.2):
    rows = [" time v(a) v(y) i(vvdd) i(va)"]
    for k in range(301):
        t = k * 1e-11
        vin = min(max((t - 0.5e-9) / 0.1e-9, 0.0), 1.0) * 1.2
        vout = 1.2 - min(max((t - 0.6e-9) / 0.2e-9, 0.0), 1.0) * (1.2 - ends)
        rows.append(f" {t:.6e} {vin:.6e} {vout:.6e} {supply(t):.6e} 0")
    path.write_text("\n".join(rows) + "\n")
    return path


ARC = Arc("Y", "A", "combinational", "negative_unate", ((),))


def test_point_delay_and_zero_energy_for_leakage_alone(tmp_path):
    path = point_file(tmp_path / "p.txt", lambda t: -1e-9, ends=0.0)
    point = measure_point(path, ARC, 1.2, "rise", 0.06e-9, 1e-15)
    assert point["output_edge"] == "fall"
    assert point["delay_ns"] == pytest.approx(0.7 - 0.55, abs=1e-4)
    assert point["transition_ns"] == pytest.approx(0.12, abs=1e-4)
    assert point["energy_pj"] == pytest.approx(0.0, abs=1e-9)


def test_point_energy_of_a_charge_pulse(tmp_path):
    pulse = lambda t: -1e-4 if 0.6e-9 <= t < 0.7e-9 else 0.0
    path = point_file(tmp_path / "p.txt", pulse, ends=0.0)
    point = measure_point(path, ARC, 1.2, "rise", 0.06e-9, 1e-15)
    assert point["energy_pj"] == pytest.approx(1.2 * 1e-4 * 0.1e-9 * 1e12, rel=0.05)


def test_point_whose_output_does_not_settle_fails(tmp_path):
    path = point_file(tmp_path / "p.txt", lambda t: 0.0, ends=0.1)
    with pytest.raises(MeasureError, match="not within"):
        measure_point(path, ARC, 1.2, "rise", 0.06e-9, 1e-15)


def test_ignored_netlist_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="ignored"):
        run_ngspice(tmp_path / "run", "* t\nr1 a 0\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
