import math
from collections import defaultdict

from .canvas import DrawError
from .route import Terminal


def contact_stack(rules, low, high, from_top=False):
    """Centres of the contacts that fit in an active span of low..high, packed against the rail side."""
    size, space, enclosure = rules("Cnt.a"), rules("Cnt.b"), rules("Cnt.c")
    room = high - low - 2 * enclosure
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        raise DrawError(f"active of {high - low:.3f} um takes no contact")
    if from_top:
        return [rules.snap(high - enclosure - size / 2 - i * (size + space)) for i in range(count)][::-1]
    return [rules.snap(low + enclosure + size / 2 + i * (size + space)) for i in range(count)]


def centred_stack(rules, low, high):
    size, space, enclosure = rules("Cnt.a"), rules("Cnt.b"), rules("Cnt.c")
    count = int(math.floor((high - low - 2 * enclosure + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    first = low + enclosure + (high - low - 2 * enclosure - used) / 2 + size / 2
    return [rules.snap(first + i * (size + space)) for i in range(count)]


def place_contacts(slots, regions, g):
    half = g.gate // 2
    offset = half + g.cnt_gate + g.cnt // 2
    for region in regions:
        if region.left is None:
            region.x = slots[region.right].x - offset
        elif region.right is None:
            region.x = slots[region.left].x + offset
        elif region.right == region.left + 1:
            region.x = (slots[region.left].x + slots[region.right].x) // 2
            region.x -= region.x % 5
        else:
            region.x = slots[region.left].x + offset


def draw_contacts(canvas, slots, regions, g, rules):
    terminals, fixed = [], defaultdict(list)
    for region in regions:
        if not region.contacted:
            continue
        sides = [slots[i].device(region.kind) for i in (region.left, region.right) if i is not None]
        w = min(g.width(d) for d in sides)
        if region.kind == "n":
            centres = contact_stack(rules, g.n_bottom / 1000, (g.n_bottom + w) / 1000)
        else:
            centres = contact_stack(rules, (g.p_top - w) / 1000, g.p_top / 1000, from_top=True)
        centres = [round(c * 1000) for c in centres]

        # a strap stops short of a gate contact on the track next to the gap, which keeps that track open
        edge = g.cnt // 2 + g.m1_end
        if region.kind == "n":
            centres = [c for c in centres if c + edge <= g.n_strap_top] or centres[:1]
        else:
            centres = [c for c in centres if c - edge >= g.p_strap_bottom] or centres[-1:]
        x = region.x
        for y in centres:
            canvas.nm_box("Cont.drawing", (x - g.cnt // 2, y - g.cnt // 2, x + g.cnt // 2, y + g.cnt // 2))
        box = (x - g.cnt // 2, centres[0] - g.cnt // 2 - g.m1_end, x + g.cnt // 2, centres[-1] + g.cnt // 2 + g.m1_end)
        if region.net == "VSS":
            fixed["VSS"].append((box[0], 0, box[2], box[3]))
        elif region.net == "VDD":
            fixed["VDD"].append((box[0], box[1], box[2], round(g.t.height * 1000)))
        else:
            terminals.append(Terminal(region.net, x, box, ()))
    return terminals, fixed
