import bisect
from collections import Counter

from .canvas import Canvas, DrawError
from .checks import check_metal, close_notches
from .columns import place_slots, plan_regions, plan_slots
from .contacts import centred_stack, draw_contacts, place_contacts
from .diffusion import draw_diffusion, draw_marker
from .gates import draw_gates, gate_terminals
from .geometry import Geometry
from .pins import place_labels
from .route import RouteError, Router
from .rules import kit_rules
from .template import build_template

ROUNDS = 6      # widenings tried after the first routing


def plan(devices, ports, hints, rules):
    """Rule geometry, gate columns, diffusion rows and regions of a cell."""
    g = Geometry(rules, build_template(rules))
    slots = plan_slots(devices, hints)
    rows, regions = plan_regions(slots, set(ports))
    return g, slots, rows, regions


def stick_count(devices, ports, hints=None, rules=None):
    """Columns, breaks and the width that compaction gives, before any room for routing."""
    hints = hints or {}
    g, slots, rows, regions = plan(devices, ports, hints, rules or kit_rules())
    t = g.t
    sites, _ = place_slots(slots, rows, regions, g, hints)
    count = {"columns": len(slots), "sites": sites, "area_um2": round(sites * t.site_width * t.height, 4),
             "split": sum(1 for s in slots if s.nmos and s.pmos and s.nmos.gate != s.pmos.gate),
             "unpaired": sum(1 for s in slots if not (s.nmos and s.pmos))}
    for kind, label in (("n", "nmos"), ("p", "pmos")):
        count[f"{label}_gates"] = len(rows[kind][0])
        ends = sum(1 for r in regions if r.kind == kind and r.right is None)
        count[f"{label}_breaks"] = max(ends - 1, 0)
    return count


def lay_out(canvas, slots, rows, regions, g, hints, widening):
    """Place the columns and draw all but the gates and the routes. Gives the width, the gate shapes, the router's
    terminals and the fixed Metal1 in nm by net."""
    t, rules = g.t, g.rules
    sites, shapes = place_slots(slots, rows, regions, g, hints, widening)
    width = sites * t.site_width
    height = t.height
    place_contacts(slots, regions, g)

    # WELLS AND IMPLANT
    canvas.box("NWell.drawing", 0, t.well_edge, width, height + t.well_overhang)
    canvas.box("pSD.drawing", 0, t.well_edge, width, height)
    canvas.box("prBoundary.drawing", 0, 0, width, height)

    draw_diffusion(canvas, slots, rows, regions, g)
    draw_marker(canvas, slots, rows, regions, g, t)
    terminals, fixed = draw_contacts(canvas, slots, regions, g, rules)

    # RAILS
    rail = round(t.rail_width * 500)
    top = round(height * 1000)
    wide = round(width * 1000)
    fixed["VSS"].append((0, -rail, wide, rail))
    fixed["VDD"].append((0, top - rail, wide, top + rail))
    return width, shapes, terminals, fixed


# WIDENING
def widen(widening, columns, shared, step):
    """Add step nm on the left of each gate column whose gap to the column before holds at least two thirds as
    many shared nodes, counted over all router settings, as the most crowded gap. A node past the last column
    counts for the right end."""
    crowd = Counter(bisect.bisect_left(columns, x) for x in shared)
    top = max(crowd.values())
    for j in sorted(crowd):
        if 3 * crowd[j] >= 2 * top:
            widening[j] = widening.get(j, 0) + step


def tried(widening, slots, rounds):
    if not rounds:
        return ""
    names = ["left of " + "/".join(d.name for d in (s.nmos, s.pmos) if d) for s in slots] + ["at the right end"]
    where = [f"{extra / 1000:.2f} um {names[j]}" for j, extra in sorted(widening.items())]
    return f" (after {rounds} widening round{'s' if rounds > 1 else ''}: {', '.join(where)})"


def draw_cell(name, devices, ports, hints=None, rules=None):
    rules = rules or kit_rules()
    hints = hints or {}
    g, slots, rows, regions = plan(devices, ports, hints, rules)
    t = g.t

    # ROUTING, WIDENED WHERE IT CANNOT CONVERGE
    widening = {}
    for attempt in range(ROUNDS + 1):
        canvas = Canvas(name, rules)
        width, shapes, terminals, fixed = lay_out(canvas, slots, rows, regions, g, hints, widening)
        gates = gate_terminals(slots, shapes, g)
        try:
            router = Router(rules, t, width, terminals + gates, fixed, ports,
                            pinned=hints.get("tracks"), spines=hints.get("spine"))
            routes = router.route()
            break
        except RouteError as err:
            if not err.shared or attempt == ROUNDS:
                raise DrawError(f"{name}: {err}{tried(widening, slots, attempt)}") from None
            # a step of one site, the Metal2 pitch, lets a widened gap take another Metal2 track
            widen(widening, [slot.x for slot in slots], err.shared, round(t.site_width * 1000))
    draw_gates(canvas, slots, shapes, [router.height_of(gate) for gate in gates], g)
    for net, boxes in fixed.items():
        for box in boxes:
            canvas.m1(net, *(v / 1000 for v in box))
    for net, route in routes.items():
        for box in route.m1:
            canvas.m1(net, *(v / 1000 for v in box))
        for box in route.m2:
            canvas.m2(net, *(v / 1000 for v in box))
        for box in route.vias:
            canvas.nm_box("Via1.drawing", box)
    for port in ports:
        if port not in routes:
            raise DrawError(f"{name}: port {port} has no terminal")

    close_notches(canvas, rules)
    check_metal(canvas, rules, width, t)
    place_labels(canvas, ports, t, width, {net: route.trunk for net, route in routes.items()})
    return canvas, width


def draw_tap(name, rules=None):
    rules = rules or kit_rules()
    t = build_template(rules)
    canvas = Canvas(name, rules)
    width = 2 * t.site_width
    height = t.height
    canvas.box("NWell.drawing", 0, t.well_edge, width, height + t.well_overhang)
    canvas.box("prBoundary.drawing", 0, 0, width, height)
    cnt = rules("Cnt.a")
    centre = width / 2

    # WELL TIE
    # The tie keeps NW.e from a cell side that may end the well
    tie_half = rules.snap(centre - rules("NW.e"))
    low, high = t.pmos_bottom, t.pmos_top
    canvas.box("Activ.drawing", centre - tie_half, low, centre + tie_half, high)
    centres = centred_stack(rules, low, high)
    for y in centres:
        canvas.box("Cont.drawing", centre - cnt / 2, y - cnt / 2, centre + cnt / 2, y + cnt / 2)
    strap = t.rail_width / 2
    canvas.m1("VDD", centre - strap, centres[0] - cnt / 2 - rules("M1.c1"), centre + strap, height)

    # SUBSTRATE TIE
    low, high = t.nmos_bottom, t.nmos_top
    canvas.box("Activ.drawing", centre - tie_half, low, centre + tie_half, high)
    implant = rules("pSD.c1")
    canvas.box("pSD.drawing", centre - tie_half - implant, low - implant,
               centre + tie_half + implant, high + implant)
    centres = centred_stack(rules, low, high)
    for y in centres:
        canvas.box("Cont.drawing", centre - cnt / 2, y - cnt / 2, centre + cnt / 2, y + cnt / 2)
    canvas.m1("VSS", centre - strap, 0, centre + strap, centres[-1] + cnt / 2 + rules("M1.c1"))

    half_rail = t.rail_width / 2
    canvas.m1("VSS", 0, -half_rail, width, half_rail)
    canvas.m1("VDD", 0, height - half_rail, width, height + half_rail)
    check_metal(canvas, rules, width, t)
    place_labels(canvas, [], t, width, {})
    return canvas, width
