import bisect
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from arden.layout import draw
from arden.layout.columns import place_slots
from arden.layout.draw import DrawError, draw_cell
from arden.layout.route import RouteError, Router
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


# WIDENING
def latch():
    """A transmission-gate latch, which does not route at its compacted six sites."""
    devices = [Device("ni", "n", "x", "C", "D", 0.42), Device("pi", "p", "x", "CB", "D", 0.42),
               Device("nf", "n", "Q", "x", "VSS", 0.42), Device("pf", "p", "Q", "x", "VDD", 0.42),
               Device("nb", "n", "y", "Q", "VSS", 0.42), Device("pb", "p", "y", "Q", "VDD", 0.42),
               Device("nk", "n", "x", "CB", "y", 0.42), Device("pk", "p", "x", "C", "y", 0.42)]
    return devices, ["D", "C", "CB", "Q"]


def test_congested_latch_routes_only_when_widened(monkeypatch):
    devices, ports = latch()
    assert draw.stick_count(devices, ports)["sites"] == 6
    with monkeypatch.context() as patch:
        patch.setattr(draw, "ROUNDS", 0)
        with pytest.raises(DrawError, match="nets still share grid nodes") as failed:
            draw_cell("t_latch", devices, ports)
    assert "widening" not in str(failed.value)
    canvas, width = draw_cell("t_latch", devices, ports)
    assert width == pytest.approx(7 * 0.48)


@pytest.fixture
def placements(monkeypatch):
    """Column positions in nm of every placement that draw_cell makes."""
    placed = []

    def place(slots, *args):
        sites, shapes = place_slots(slots, *args)
        placed.append([slot.x for slot in slots])
        return sites, shapes

    monkeypatch.setattr(draw, "place_slots", place)
    return placed


def gaps(columns):
    return [b - a for a, b in zip(columns, columns[1:])]


def test_widening_lands_where_nets_share_nodes(monkeypatch, placements):
    errors = []

    class Spy(Router):
        def route(self):
            try:
                return super().route()
            except RouteError as err:
                errors.append(err)
                raise

    monkeypatch.setattr(draw, "Router", Spy)
    draw_cell("t_latch", *latch())
    assert len(placements) == 2 and len(errors) == 1
    before, after = placements
    crowd = Counter(bisect.bisect_left(before, x) for x in errors[0].shared)
    crowded = max(crowd, key=crowd.get)
    assert 0 < crowded < len(before)
    grown = [b - a for a, b in zip(gaps(before), gaps(after))]
    assert grown == [480 if j + 1 == crowded else 0 for j in range(len(grown))]


def test_widening_starts_from_the_gap_hint(placements):
    # the hint opens the gap left of nf/pf, which is not enough, so the next round keeps it and widens left of nb/pb
    canvas, width = draw_cell("t_latch", *latch(), {"gaps": {"nf": 0.48}})
    assert len(placements) == 2
    hinted, widened = map(gaps, placements)
    assert hinted[2] > hinted[1] == hinted[0]
    assert [b - a for a, b in zip(hinted, widened)] == [0, 480, 0]
    assert width == pytest.approx(8 * 0.48)


def test_widening_takes_the_crowded_gaps_and_the_right_end():
    widening = {1: 480}
    # three nodes left of the first column, three in the first gap, one in the second and three past the last
    draw.widen(widening, [1000, 2000, 3000], [500, 600, 700, 1500, 1500, 1500, 2500, 3200, 3300, 3400], 480)
    assert widening == {0: 480, 1: 960, 3: 480}


def test_unroutable_cell_stops_after_the_round_bound(monkeypatch):
    # the split gate's contacts clash inside their own column, where no gap between columns reaches
    widths = []

    class Counted(Router):
        def route(self):
            widths.append(self.width)
            return super().route()

    monkeypatch.setattr(draw, "Router", Counted)
    devices = [Device("n", "n", "c", "b", "VSS", 0.42), Device("p", "p", "a", "f", "f", 0.42)]
    with pytest.raises(DrawError, match=r"nets still share grid nodes after 60 passes, .* "
                                        r"\(after 6 widening rounds: 2\.88 um left of n/p\)$"):
        draw_cell("t_clash", devices, ["a", "c"])
    assert len(widths) == draw.ROUNDS + 1 == 7
    assert widths == sorted(widths) and widths[-1] > widths[0]
