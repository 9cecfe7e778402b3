import subprocess
import sys
from pathlib import Path

import pytest

from arden.draw import DrawError, draw_cell
from arden.rules import kit_rules
from arden.stick import Device
from arden.template import build_template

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
    with pytest.raises(DrawError, match="Metal1 of"):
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
    from arden.draw import Canvas
    rules = kit_rules()
    canvas = Canvas("t_space", rules)
    canvas.m1("A", 0.2, 1.0, 0.6, 1.2)
    canvas.m1("B", round(0.6 + gap, 6), 1.0, 1.0, 1.2)
    return canvas, rules


def test_metal_space_at_the_rule_passes():
    from arden.draw import check_metal
    canvas, rules = spaced_canvas(kit_rules()("M1.b"))
    check_metal(canvas, rules, 1.44, build_template())


def test_metal_space_one_grid_step_under_the_rule_fails():
    from arden.draw import check_metal
    rules = kit_rules()
    canvas, rules = spaced_canvas(round(rules("M1.b") - rules.grid, 6))
    with pytest.raises(DrawError, match="closer than M1.b"):
        check_metal(canvas, rules, 1.44, build_template())


def test_metal_one_grid_step_inside_the_side_margin_fails():
    from arden.draw import Canvas, check_metal
    rules = kit_rules()
    template = build_template()
    canvas = Canvas("t_side", rules)
    canvas.m1("A", round(template.metal_side - rules.grid, 6), 1.0, 0.6, 1.2)
    with pytest.raises(DrawError, match="cell side"):
        check_metal(canvas, rules, 1.44, template)
