import math
from collections import defaultdict
from dataclasses import dataclass

from .canvas import SUPPLIES, DrawError
from .stick import stick


@dataclass
class Slot:
    nmos: object = None
    pmos: object = None
    x: int = 0

    def device(self, kind):
        return self.nmos if kind == "n" else self.pmos


@dataclass
class Region:
    kind: str
    net: str
    left: object           # slot index of the gate on its left, None at the left end of a strip
    right: object
    contacted: bool = True
    x: int = 0


# SLOTS FROM THE STICK STEP OR A HINT
def plan_slots(devices, hints):
    order = hints.get("columns")
    named = {device.name: device for device in devices}
    if order:
        used = []
        for n_name, p_name in order:
            n = named.get(n_name) if n_name else None
            p = named.get(p_name) if p_name else None
            for name, device, kind in ((n_name, n, "n"), (p_name, p, "p")):
                if name and (device is None or device.kind != kind):
                    raise DrawError(f"column hint names {name}, which is no {kind.upper()}MOS of the cell")
            if not n and not p:
                raise DrawError("column hint holds an empty column")
            used += [name for name in (n_name, p_name) if name]
        missing = set(named) - set(used)
        if missing or len(used) != len(set(used)):
            raise DrawError(f"column hint must name every device once (missing {sorted(missing)})")
        return [Slot(named.get(a) if a else None, named.get(b) if b else None) for a, b in order]
    return [Slot(c.nmos, c.pmos) for c in stick(devices) if c.kind == "gate"]


def orient_row(slots, kind):
    """Left and right net of each device in a row, joining neighbours that share a net."""
    present = [(i, s.device(kind)) for i, s in enumerate(slots) if s.device(kind)]
    sides = {}
    for k, (i, device) in enumerate(present):
        nets = (device.source, device.drain)
        previous = sides[present[k - 1][0]] if k else None
        following = present[k + 1][1] if k + 1 < len(present) else None
        shared = {following.source, following.drain} if following else set()
        if previous and previous[1] in nets:
            left = previous[1]
        elif device.drain in shared and device.source not in shared:
            left = device.source
        elif device.source in shared and device.drain not in shared:
            left = device.drain
        else:
            left = device.source
        sides[i] = (left, device.drain if left == device.source else device.source)
    return present, sides


def plan_regions(slots, ports):
    rows, regions = {}, []
    for kind in ("n", "p"):
        present, sides = orient_row(slots, kind)
        rows[kind] = (present, sides)
        if not present:
            continue
        regions.append(Region(kind, sides[present[0][0]][0], None, present[0][0]))
        for (i, _), (j, _) in zip(present, present[1:]):
            if sides[i][1] == sides[j][0]:
                regions.append(Region(kind, sides[i][1], i, j))
            else:
                regions += [Region(kind, sides[i][1], i, None), Region(kind, sides[j][0], None, j)]
        regions.append(Region(kind, sides[present[-1][0]][1], present[-1][0], None))

    # CONTACTED REGIONS
    uses = defaultdict(int)
    for region in regions:
        uses[region.net] += 1
    for slot in slots:
        for device in (slot.nmos, slot.pmos):
            if device:
                uses[device.gate] += 1
    for region in regions:
        region.contacted = region.net in SUPPLIES or region.net in ports or uses[region.net] > 1
    return rows, regions


# COLUMN POSITIONS
def place_slots(slots, rows, regions, g, hints, widening=None):
    widths = {kind: {i: g.width(d) for i, d in rows[kind][0]} for kind in ("n", "p")}

    def reach(kind, i):
        """The active edge next to slot i: its own device and those sharing diffusion across or beside it."""
        near = [widths[kind].get(i, 0)]
        for region in regions:
            if region.kind == kind and None not in (region.left, region.right) and region.left <= i <= region.right:
                near += [widths[kind][region.left], widths[kind][region.right]]
        return g.n_bottom + max(near) if kind == "n" else g.p_top - max(near)

    shapes = [g.slot_shapes(slot, reach("n", i), reach("p", i)) for i, slot in enumerate(slots)]
    need = defaultdict(int)

    # ROW SPACING
    by_pair = {(r.kind, r.left, r.right): r for r in regions}
    for kind in ("n", "p"):
        present = rows[kind][0]
        for (i, _), (j, _) in zip(present, present[1:]):
            shared = by_pair.get((kind, i, j))
            if shared:
                sd = 2 * g.cnt_gate + g.cnt if shared.contacted else g.poly_space
            else:
                ends = [by_pair[(kind, i, None)], by_pair[(kind, None, j)]]
                sd = sum(g.contacted_end if r.contacted else g.extension for r in ends) + g.active_space
            need[(i, j)] = max(need[(i, j)], g.gate + sd)

    # GATE SHAPES
    for j in range(len(slots)):
        for i in range(max(0, j - 3), j):
            for layer, space in ((0, g.poly_space), (1, g.m1_space)):
                for a in shapes[i][layer]:
                    for b in shapes[j][layer]:
                        if a[4] == b[4] or a[1] >= b[3] + space or b[1] >= a[3] + space:
                            continue
                        need[(i, j)] = max(need[(i, j)], a[2] - b[0] + space)

    # ROOM FOR ROUTING
    # hints["gaps"] names a device and the extra space in um on the left of its column
    for device, extra in hints.get("gaps", {}).items():
        found = [i for i, slot in enumerate(slots) if device in (getattr(slot.nmos, "name", None), getattr(slot.pmos, "name", None))]
        if not found or found[0] == 0:
            raise DrawError(f"gap hint names {device}, which is in no column after the first")
        j = found[0]
        need[(j - 1, j)] = max(need[(j - 1, j)], min(need[(i, j)] for i in range(j) if (i, j) in need) + round(extra * 1000))

    # LEFT TO RIGHT
    margin = 0
    for kind in ("n", "p"):
        for region in regions:
            if region.kind == kind and region.left is None:
                end = g.contacted_end if region.contacted else g.extension
                need[(None, region.right)] = max(need[(None, region.right)], g.side + end + g.gate // 2)
    for i, (poly, metal, _) in enumerate(shapes):
        edge = max([g.poly_space // 2 - a[0] for a in poly] + [g.metal_side - a[0] for a in metal])
        need[(None, i)] = max(need[(None, i)], edge)
    # widening[j] in nm moves column j and every column after it; widening[len(slots)] widens the right end
    widening = widening or {}
    xs = []
    for j in range(len(slots)):
        x = max([need[(None, j)]] + [xs[i] + need[(i, j)] for i in range(j) if (i, j) in need] + [margin])
        x += widening.get(j, 0)
        xs.append(x)
        margin = x + 1

    right = 0
    for region in regions:
        if region.right is None:
            end = g.contacted_end if region.contacted else g.extension
            right = max(right, xs[region.left] + g.gate // 2 + end + g.side)
    for i, (poly, metal, _) in enumerate(shapes):
        right = max([right] + [xs[i] + a[2] + g.poly_space // 2 for a in poly] +
                    [xs[i] + a[2] + g.metal_side for a in metal])
    right += widening.get(len(slots), 0)
    site = round(g.t.site_width * 1000)
    sites = max(math.ceil(right / site), hints.get("sites", 0))
    shift = (sites * site - right) // 2
    shift -= shift % 5
    for slot, x in zip(slots, xs):
        slot.x = x + shift
    return sites, shapes
