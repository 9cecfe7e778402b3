import math
from collections import defaultdict

import klayout.db as db

from .route import left_edge
from .rules import kit_rules
from .stick import stick
from .template import build_template

SUPPLIES = ("VDD", "VSS")


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, name, rules):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.metal = defaultdict(list)     # net -> Metal1 boxes in um

    def layer(self, name):
        number, datatype = self.rules.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layer(layer) if isinstance(layer, str) else self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def m1(self, net, x1, y1, x2, y2):
        self.box("Metal1.drawing", x1, y1, x2, y2)
        self.metal[net].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, net, x, y):
        self.cell.shapes(self.layer("Metal1.text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def contact_stack(rules, low, high):
    """Centres of contacts that fit in an active span of low..high."""
    size, space, enclosure = rules("Cnt.a"), rules("Cnt.b"), rules("Cnt.c")
    room = high - low - 2 * enclosure
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        raise DrawError(f"active of {high - low:.3f} um takes no contact")
    used = count * size + (count - 1) * space
    first = low + enclosure + (room - used) / 2 + size / 2
    return [rules.snap(first + i * (size + space)) for i in range(count)]


def draw_cell(name, devices, ports, hints=None, rules=None):
    rules = rules or kit_rules()
    t = build_template(rules)
    hints = hints or {}
    columns = stick(devices)
    canvas = Canvas(name, rules)

    # COLUMN POSITIONS
    cnt, cnt_gate, gate_len = rules("Cnt.a"), rules("Cnt.f"), None
    end_sd = rules("Cnt.c") + cnt + cnt_gate
    mid_sd = 2 * cnt_gate + cnt
    if end_sd < rules("Act.c"):
        raise DrawError("end diffusion shorter than Act.c")
    xs = []
    x = 0.0
    for index, column in enumerate(columns):
        if column.kind == "break":
            raise DrawError(f"{name}: diffusion breaks are not drawn yet")
        if column.kind == "gate":
            for device in (column.nmos, column.pmos):
                if device is None:
                    raise DrawError(f"{name}: a gate column without a partner is not drawn yet")
            if column.nmos.gate != column.pmos.gate:
                raise DrawError(f"{name}: split gates are not drawn yet")
            gate_len = rules.check_width(column.nmos.length, "Gat.a")
            xs.append(x + gate_len / 2)
            x += gate_len
        elif index == 0:
            xs.append(x + rules("Cnt.c") + cnt / 2)
            x += end_sd
        elif index == len(columns) - 1:
            xs.append(x + cnt_gate + cnt / 2)
            x += end_sd
        else:
            xs.append(x + mid_sd / 2)
            x += mid_sd
    active_width = x
    sites = math.ceil((active_width + 2 * t.active_side) / t.site_width - 1e-9)
    sites = max(sites, hints.get("sites", 0))
    width = sites * t.site_width
    shift = rules.snap((width - active_width) / 2)
    xs = [rules.snap(v + shift) for v in xs]

    # WELLS AND IMPLANT
    height = t.height
    canvas.box("NWell.drawing", 0, t.well_edge, width, height + t.well_overhang)
    canvas.box("pSD.drawing", 0, t.well_edge, width, height)
    canvas.box("prBoundary.drawing", 0, 0, width, height)

    # ACTIVE
    rows = {}
    for kind in ("n", "p"):
        widths = {rules.check_width(d.width, "Act.a") for d in devices if d.kind == kind}
        if len(widths) != 1:
            raise DrawError(f"{name}: one width per strip is drawn now, found {sorted(widths)}")
        w = widths.pop()
        if kind == "n":
            low, high = t.nmos_bottom, t.nmos_bottom + w
            if high > t.nmos_top + 1e-9:
                raise DrawError(f"{name}: NMOS width {w} exceeds the row")
        else:
            low, high = t.pmos_top - w, t.pmos_top
            if low < t.pmos_bottom - 1e-9:
                raise DrawError(f"{name}: PMOS width {w} exceeds the row")
        rows[kind] = (rules.snap(low), rules.snap(high))
        canvas.box("Activ.drawing", shift, low, shift + active_width, high)

    # GATES
    gate_y = t.track_y(t.gate_track)
    pad = cnt + 2 * rules("Cnt.d")
    gate_spans = defaultdict(list)
    for x, column in zip(xs, columns):
        if column.kind != "gate":
            continue
        half = column.nmos.length / 2
        canvas.box("GatPoly.drawing", x - half, rows["n"][0] - rules("Gat.c"), x + half, rows["p"][1] + rules("Gat.c"))
        canvas.box("GatPoly.drawing", x - pad / 2, gate_y - pad / 2, x + pad / 2, gate_y + pad / 2)
        if gate_y - pad / 2 - rows["n"][1] < rules("Gat.d") or rows["p"][0] - gate_y - pad / 2 < rules("Gat.d"):
            raise DrawError(f"{name}: gate contact pad too close to active (Gat.d)")
        if gate_y - cnt / 2 - rows["n"][1] < rules("Cnt.e") or rows["p"][0] - gate_y - cnt / 2 < rules("Cnt.e"):
            raise DrawError(f"{name}: gate contact too close to active (Cnt.e)")
        canvas.box("Cont.drawing", x - cnt / 2, gate_y - cnt / 2, x + cnt / 2, gate_y + cnt / 2)
        gate_spans[column.nmos.gate].append(x)

    # SOURCE MARKER
    for index, (x, column) in enumerate(zip(xs, columns)):
        if column.kind != "gate":
            continue
        for kind, device in (("n", column.nmos), ("p", column.pmos)):
            left_net = columns[index - 1].nmos if kind == "n" else columns[index - 1].pmos
            half = device.length / 2
            low, high = rows[kind]
            if left_net == device.source:
                canvas.box(t.marker_layer, x - half - mid_sd / 2, low, x - half, high)
            else:
                canvas.box(t.marker_layer, x + half, low, x + half + mid_sd / 2, high)

    # DIFFUSION CONTACTS
    endcap = rules("M1.c1")
    spines = hints.get("spine", {})
    for x, column in zip(xs, columns):
        if column.kind != "sd":
            continue
        for kind, net in (("n", column.nmos), ("p", column.pmos)):
            if net is None:
                continue
            low, high = rows[kind]
            centres = contact_stack(rules, low, high)
            for y in centres:
                canvas.box("Cont.drawing", x - cnt / 2, y - cnt / 2, x + cnt / 2, y + cnt / 2)
            bottom, top = centres[0] - cnt / 2 - endcap, centres[-1] + cnt / 2 + endcap
            if net == "VSS":
                bottom = 0
            if net == "VDD":
                top = height
            canvas.m1(net, x - cnt / 2, bottom, x + cnt / 2, top)
            if net in spines:
                spine_x = t.metal2_x(spines[net])
                canvas.m1(net, min(x - cnt / 2, spine_x), centres[0] - cnt / 2 - endcap,
                          max(x + cnt / 2, spine_x), centres[-1] + cnt / 2 + endcap)

    # SPINES
    # A spine sits on a Metal2 track and is wide enough for a Via1 landing at every Metal1 track it crosses
    via_land = rules("V1.a") + 2 * rules("V1.c1")
    via_side = rules("V1.a") + 2 * rules("V1.c")
    for net, track in spines.items():
        boxes = canvas.metal[net]
        if not boxes:
            raise DrawError(f"{name}: spine for {net}, which has no diffusion")
        spine_x = t.metal2_x(track)
        canvas.m1(net, spine_x - via_side / 2, min(b[1] for b in boxes), spine_x + via_side / 2, max(b[3] for b in boxes))

    # GATE NETS ON THE GATE TRACK
    spans = {}
    for net, xs_gate in gate_spans.items():
        left, right = min(xs_gate), max(xs_gate)
        if net in ports:
            # a pin reaches at least two Metal2 tracks
            tracks = sorted((t.metal2_x(j) for j in range(sites)), key=lambda m: abs(m - (left + right) / 2))
            reach = sorted(tracks[:2] + [left, right])
            left, right = reach[0], reach[-1]
        spans[net] = (left - via_land / 2, right + via_land / 2)
    left_edge(spans, [t.gate_track], spacing=rules("M1.b"))
    for net, (left, right) in spans.items():
        canvas.m1(net, left, gate_y - via_side / 2, right, gate_y + via_side / 2)

    # RAILS
    half_rail = t.rail_width / 2
    canvas.m1("VSS", 0, -half_rail, width, half_rail)
    canvas.m1("VDD", 0, height - half_rail, width, height + half_rail)

    check_metal(canvas, rules, width, t)
    place_labels(canvas, ports, t, width)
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
    centres = contact_stack(rules, low, high)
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
    centres = contact_stack(rules, low, high)
    for y in centres:
        canvas.box("Cont.drawing", centre - cnt / 2, y - cnt / 2, centre + cnt / 2, y + cnt / 2)
    canvas.m1("VSS", centre - strap, 0, centre + strap, centres[-1] + cnt / 2 + rules("M1.c1"))

    half_rail = t.rail_width / 2
    canvas.m1("VSS", 0, -half_rail, width, half_rail)
    canvas.m1("VDD", 0, height - half_rail, width, height + half_rail)
    check_metal(canvas, rules, width, t)
    place_labels(canvas, [], t, width)
    return canvas, width


# OWN CHECKS
def check_metal(canvas, rules, width, t):
    """Stop on Metal1 of two nets closer than M1.b, or metal too near a cell side."""
    regions = {}
    for net, boxes in canvas.metal.items():
        region = db.Region()
        for b in boxes:
            region.insert(db.Box(*(round(v * 1000) for v in b)))
        regions[net] = region.merged()
    nets = sorted(regions)
    space = round(rules("M1.b") * 1000)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if not (regions[a].sized(space - 1) & regions[b]).is_empty():
                raise DrawError(f"{canvas.cell.name}: Metal1 of {a} and {b} closer than M1.b")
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


def place_labels(canvas, ports, t, width):
    pin = canvas.layer("Metal1.pin")
    for net in list(ports) + ["VDD", "VSS"]:
        boxes = canvas.metal.get(net)
        if not boxes:
            raise DrawError(f"{canvas.cell.name}: port {net} has no metal")
        if net in SUPPLIES:
            y = 0 if net == "VSS" else t.height
            box = (0, y - t.rail_width / 2, width, y + t.rail_width / 2)
        else:
            box = max(boxes, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        canvas.cell.shapes(pin).insert(db.DBox(*box))
        canvas.label(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
