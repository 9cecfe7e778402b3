from .canvas import DrawError
from .route import Terminal


def gate_terminals(slots, shapes, g):
    """Gate contacts the router may place on any allowed track; one off the tracks gets a stub to the nearest."""
    tracks = [round(g.t.track_y(k) * 1000) for k in range(1, g.t.tracks)]
    terminals = []
    for slot, (_, _, pins) in zip(slots, shapes):
        for net, dx, ys, _ in pins:
            x = slot.x + dx
            if len(ys) == 1 and ys[0] not in tracks:
                y = ys[0]
                track = min(tracks, key=lambda v: abs(v - y))
                half, tall = g.cnt // 2, g.cnt // 2 + g.m1_end
                box = (x - half, min(y - tall, track - half), x + half, max(y + tall, track + half))
                terminals.append(Terminal(net, x, box, (y,)))
            else:
                terminals.append(Terminal(net, x, None, tuple(ys)))
    return terminals


def draw_gates(canvas, slots, shapes, heights, g):
    """Poly and gate contacts, with each contact at the height that the router chose for it."""
    index = 0
    for slot, (_, _, pins) in zip(slots, shapes):
        chosen = heights[index:index + len(pins)]
        index += len(pins)
        if len(pins) == 2 and pins[0][1] == pins[1][1] == 0 and chosen[1] - chosen[0] < g.pad + g.poly_space:
            raise DrawError(f"split gate at x = {slot.x / 1000:.3f}: contacts {chosen} are too close")
        for x1, y1, x2, y2, _ in g.slot_poly(slot, pins, chosen):
            canvas.nm_box("GatPoly.drawing", (slot.x + x1, y1, slot.x + x2, y2))
        for (net, dx, _, _), y in zip(pins, chosen):
            x = slot.x + dx
            canvas.nm_box("Cont.drawing", (x - g.cnt // 2, y - g.cnt // 2, x + g.cnt // 2, y + g.cnt // 2))
