import subprocess
import sys
from pathlib import Path

import pytest

from arden.layout.draw import DrawError, draw_cell
from arden.layout.rules import kit_rules
from arden.layout.stick import Device
from arden.layout.template import build_template

ROOT = Path(__file__).resolve().parent.parent


def test_marker_layer_is_not_in_the_kit_map():
    assert build_template().marker_layer not in kit_rules().used_layers()


def test_inverter_fits_three_sites_with_marker():
    devices = [Device("mn", "n", "Y", "A", "VSS", 0.74), Device("mp", "p", "Y", "A", "VDD", 1.0)]
    canvas, width = draw_cell("t_inv", devices, ["A", "Y"], {"spine": {"Y": 2}})
    assert width == pytest.approx(1.44)
    marker = canvas.layout.layer(*build_template().marker_layer)
    assert canvas.cell.shapes(marker).size() == 2


def test_crossing_metal_is_refused():
    devices = [Device("mn", "n", "Y", "A", "VSS", 0.74), Device("mp", "p", "Y", "A", "VDD", 1.0)]
    with pytest.raises(DrawError, match="runs over another net"):
        draw_cell("t_inv", devices, ["A", "Y"], {"spine": {"Y": 1}})


def test_pmos_too_wide_is_refused():
    devices = [Device("mn", "n", "Y", "A", "VSS", 0.74), Device("mp", "p", "Y", "A", "VDD", 1.2)]
    with pytest.raises(DrawError, match="PMOS width"):
        draw_cell("t_inv", devices, ["A", "Y"], {"spine": {"Y": 2}})


@pytest.mark.parametrize("case,cell", [("bad_device.py", "bad_device"), ("syntax_error.py", "syntax_error")])
def test_bad_cell_file_fails_the_build(tmp_path, case, cell):
    run = subprocess.run([sys.executable, "-m", "arden.build", str(ROOT / "tests/cases" / case), "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert f"cell {cell}" in run.stderr


def spaced_canvas(gap):
    from arden.layout.canvas import Canvas
    rules = kit_rules()
    canvas = Canvas("t_space", rules)
    canvas.m1("A", 0.1, 1.0, 0.6, 1.3)
    canvas.m1("B", round(0.6 + gap, 6), 1.0, 1.2, 1.3)
    return canvas, rules


def test_metal_space_at_the_rule_passes():
    from arden.layout.checks import check_metal
    canvas, rules = spaced_canvas(kit_rules()("M1.b"))
    check_metal(canvas, rules, 1.44, build_template())


def test_metal_space_one_grid_step_under_the_rule_fails():
    from arden.layout.checks import check_metal
    rules = kit_rules()
    canvas, rules = spaced_canvas(round(rules("M1.b") - rules.grid, 6))
    with pytest.raises(DrawError, match="closer than M1.b"):
        check_metal(canvas, rules, 1.44, build_template())


def test_metal_one_grid_step_inside_the_side_margin_fails():
    from arden.layout.canvas import Canvas
    from arden.layout.checks import check_metal
    rules = kit_rules()
    template = build_template()
    canvas = Canvas("t_side", rules)
    canvas.m1("A", round(template.metal_side - rules.grid, 6), 1.0, 0.6, 1.2)
    with pytest.raises(DrawError, match="cell side"):
        check_metal(canvas, rules, 1.44, template)


# GENERATOR CASES
def active_strips(canvas, low, high):
    layer = canvas.layer("Activ.drawing")
    import klayout.db as db
    region = db.Region(canvas.cell.begin_shapes_rec(layer)).merged()
    return [p for p in region.each() if low <= p.bbox().center().y / 1000 <= high]


def test_nand_beside_an_inverter_breaks_the_diffusion():
    devices = [
        Device("na", "n", "Y", "A", "x", 0.42), Device("nb", "n", "x", "B", "VSS", 0.42),
        Device("pa", "p", "Y", "A", "VDD", 0.42), Device("pb", "p", "Y", "B", "VDD", 0.42),
        Device("ni", "n", "Z", "Y", "VSS", 0.42), Device("pi", "p", "Z", "Y", "VDD", 0.42),
    ]
    # the NAND's NMOS stack ends on Y, which the inverter's diffusion does not carry
    hints = {"columns": [("nb", "pb"), ("na", "pa"), ("ni", "pi")]}
    canvas, width = draw_cell("t_nand_inv", devices, ["A", "Z"], hints)
    template = build_template()
    assert len(active_strips(canvas, 0, template.well_edge)) == 2


def test_transmission_gate_pair_is_one_split_column():
    devices = [Device("n", "n", "Z", "C", "D", 0.42), Device("p", "p", "Z", "CB", "D", 0.42)]
    canvas, width = draw_cell("t_tg", devices, ["D", "Z"], {"sites": 4})
    import klayout.db as db
    contacts = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Cont.drawing")))
    poly = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("GatPoly.drawing"))).merged()
    on_poly = contacts & poly
    assert on_poly.count() == 2
    assert poly.count() == 2
    assert len({c.bbox().center().x for c in on_poly.each()}) == 1


def test_mixed_widths_share_a_contacted_region():
    devices = [Device("n1", "n", "Y", "A", "VSS", 0.74), Device("n2", "n", "VSS", "B", "Z", 0.42),
               Device("p1", "p", "Y", "A", "VDD", 0.74), Device("p2", "p", "VDD", "B", "Z", 0.42)]
    canvas, width = draw_cell("t_mixed", devices, ["A", "B", "Y"], {"columns": [("n1", "p1"), ("n2", "p2")]})
    strips = active_strips(canvas, 0, build_template().well_edge)
    assert len(strips) == 1
    assert strips[0].num_points() > 4


def test_hint_that_misses_a_device_fails():
    devices = [Device("mn", "n", "Y", "A", "VSS", 0.74), Device("mp", "p", "Y", "A", "VDD", 1.0)]
    with pytest.raises(DrawError, match="every device once"):
        draw_cell("t_inv", devices, ["A", "Y"], {"columns": [("mn", None)]})
    with pytest.raises(DrawError, match="gap hint"):
        draw_cell("t_inv", devices, ["A", "Y"], {"spine": {"Y": 2}, "gaps": {"nobody": 0.5}})


def test_notch_inside_a_net_is_filled():
    from arden.layout.canvas import Canvas
    from arden.layout.checks import close_notches
    import klayout.db as db
    canvas = Canvas("t_notch", kit_rules())
    canvas.m1("A", 0.2, 1.0, 0.6, 1.2)
    canvas.m1("A", 0.2, 1.0, 0.3, 1.6)
    canvas.m1("A", 0.2, 1.4, 0.6, 1.6)
    close_notches(canvas, kit_rules())
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Metal1.drawing"))).merged()
    assert metal.count() == 1
    assert abs(metal.area() / 1e6 - 0.4 * 0.6) > 1e-9


def test_unpaired_nmos_column_has_no_pmos_gate():
    # a NAND2 whose second NMOS stands alone in its column, beside a shared PMOS region
    devices = [Device("na", "n", "Y", "A", "x", 0.42), Device("nb", "n", "x", "B", "VSS", 0.42),
               Device("pa", "p", "Y", "A", "VDD", 0.42), Device("pb", "p", "Y", "B", "VDD", 0.42)]
    hints = {"columns": [("nb", None), ("na", "pa"), (None, "pb")]}
    canvas, width = draw_cell("t_unpaired", devices, ["A", "B", "Y"], hints)
    import klayout.db as db
    template = build_template()
    poly = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("GatPoly.drawing"))).merged()
    pmos_band = db.Region(db.Box(0, round(template.pmos_bottom * 1000), round(width * 1000),
                                 round(template.pmos_top * 1000)))
    nmos_band = db.Region(db.Box(0, round(template.nmos_bottom * 1000), round(width * 1000),
                                 round(template.nmos_top * 1000)))
    active = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Activ.drawing")))
    assert (poly & active & nmos_band).count() == 2
    assert (poly & active & pmos_band).count() == 2
    assert poly.count() == 3


def test_stick_count_of_a_nand_beside_an_inverter():
    from arden.layout.draw import stick_count
    devices = [
        Device("na", "n", "Y", "A", "x", 0.42), Device("nb", "n", "x", "B", "VSS", 0.42),
        Device("pa", "p", "Y", "A", "VDD", 0.42), Device("pb", "p", "Y", "B", "VDD", 0.42),
        Device("ni", "n", "Z", "Y", "VSS", 0.42), Device("pi", "p", "Z", "Y", "VDD", 0.42),
    ]
    count = stick_count(devices, ["A", "Z"], {"columns": [("nb", "pb"), ("na", "pa"), ("ni", "pi")]})
    assert (count["columns"], count["nmos_breaks"], count["pmos_breaks"], count["split"]) == (3, 1, 0, 0)
    drawn = draw_cell("t_count", devices, ["A", "Z"], {"columns": [("nb", "pb"), ("na", "pa"), ("ni", "pi")]})
    assert count["sites"] <= round(drawn[1] / 0.48)


@pytest.mark.parametrize("height,fails", [(0.45, False), (0.445, True)])
def test_metal_piece_at_and_just_under_the_least_area(height, fails):
    # 0.2 um wide: 0.45 um holds M1.d (0.09 um2) exactly, one grid step less does not
    from arden.layout.canvas import Canvas
    from arden.layout.checks import check_metal
    rules = kit_rules()
    assert rules("M1.d") == pytest.approx(0.09)
    canvas = Canvas("t_area", rules)
    canvas.m1("A", 0.3, 1.0, 0.5, round(1.0 + height, 6))
    if fails:
        with pytest.raises(DrawError, match="under M1.d"):
            check_metal(canvas, rules, 1.44, build_template())
    else:
        check_metal(canvas, rules, 1.44, build_template())
