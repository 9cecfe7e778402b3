import math

import klayout.db as db

from .canvas import SUPPLIES, DrawError


# NOTCHES
def close_notches(canvas, rules):
    """Fill the gaps under M1.b (Mn.b on Metal2) inside each net's metal, which the decks read as notches."""
    for layer, metal, rule in (("Metal1.drawing", canvas.metal, "M1.b"), ("Metal2.drawing", canvas.metal2, "Mn.b")):
        index = canvas.layer(layer)
        half = math.ceil(rules(rule) * 500)
        canvas.cell.shapes(index).clear()
        for net, boxes in metal.items():
            closed = _merged(boxes).sized(half).sized(-half).merged()
            pieces = []
            for polygon in closed.each():
                for part in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
                    box = part.bbox()
                    pieces.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
                canvas.cell.shapes(index).insert(polygon)
            metal[net] = pieces


# OWN CHECKS
def _merged(boxes):
    region = db.Region()
    for b in boxes:
        region.insert(db.Box(*(round(v * 1000) for v in b)))
    return region.merged()


def check_metal(canvas, rules, width, t):
    """Stop on Metal1 or Metal2 of two nets closer than their spacing, a piece under its least area, or Metal1
    too near a cell side."""
    for layer, metal, space_rule, area_rule in (("Metal1", canvas.metal, "M1.b", "M1.d"),
                                                ("Metal2", canvas.metal2, "Mn.b", "Mn.d")):
        regions = {net: _merged(boxes) for net, boxes in metal.items() if boxes}
        nets = sorted(regions)
        space = round(rules(space_rule) * 1000)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                near = regions[a].sized(space - 1) & regions[b]
                if not near.is_empty():
                    short = "M1.b" if layer == "Metal1" else "Mn.b"
                    box = near.bbox()
                    raise DrawError(f"{canvas.cell.name}: {layer} of {a} and {b} closer than {short} near "
                                    f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
        least = rules(area_rule) * 1e6
        for net, region in regions.items():
            for polygon in region.each():
                if polygon.area() < least - 1e-6 and net not in SUPPLIES:
                    raise DrawError(f"{canvas.cell.name}: {layer} piece of {net} under {area_rule}")
    regions = {net: _merged(boxes) for net, boxes in canvas.metal.items()}
    inner = db.Box(round(t.metal_side * 1000), -10**6, round((width - t.metal_side) * 1000), 10**6)
    rail_band = round((t.rail_width / 2) * 1000)
    height = round(t.height * 1000)
    for net, region in regions.items():
        for polygon in region.each():
            for edge in polygon.each_edge():
                for point in (edge.p1, edge.p2):
                    on_rail = abs(point.y) <= rail_band or abs(point.y - height) <= rail_band
                    if not inner.contains(point) and not on_rail:
                        raise DrawError(f"{canvas.cell.name}: {net} Metal1 within M1.b/2 of a cell side")
