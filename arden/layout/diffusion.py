from .canvas import DrawError


# DRAWING STEPS
def draw_diffusion(canvas, slots, rows, regions, g):
    by_side = {}
    for region in regions:
        if region.left is not None:
            by_side[(region.kind, region.left, "right")] = region
        if region.right is not None:
            by_side[(region.kind, region.right, "left")] = region
    half = g.gate // 2
    for kind in ("n", "p"):
        present, _ = rows[kind]
        for i, device in present:
            w = g.width(device)
            x = slots[i].x
            edges = []
            for side, sign in (("left", -1), ("right", 1)):
                region = by_side[(kind, i, side)]
                other = region.left if side == "left" else region.right
                if other is None:
                    reach = g.contacted_end if region.contacted else g.extension
                else:
                    neighbour = slots[other].device(kind)
                    gap = abs(slots[other].x - x) - g.gate
                    if g.width(neighbour) >= w:
                        reach = gap + half
                    else:
                        # The wider device steps down Act.c past its gate and Gat.d short of its neighbour's. The
                        # contacts sit at the rail side, inside the narrower part, so the step may pass beside them.
                        reach = g.extension
                        if reach > gap - g.poly_active:
                            raise DrawError(f"{device.name}: no room to step the active down to {neighbour.name}")
                edges.append(x + sign * (half + reach))
            low, high = (g.n_bottom, g.n_bottom + w) if kind == "n" else (g.p_top - w, g.p_top)
            canvas.nm_box("Activ.drawing", (edges[0], low, edges[1], high))


def draw_marker(canvas, slots, rows, regions, g, t):
    """Source side of each device on the project's own layer, for the DMOS4 deck."""
    by_side = {}
    for region in regions:
        for i, side in ((region.left, "right"), (region.right, "left")):
            if i is not None:
                by_side[(region.kind, i, side)] = region
    half = g.gate // 2
    for kind in ("n", "p"):
        for i, device in rows[kind][0]:
            w = g.width(device)
            low, high = (g.n_bottom, g.n_bottom + w) if kind == "n" else (g.p_top - w, g.p_top)
            x = slots[i].x
            if by_side[(kind, i, "left")].net == device.source:
                box = (x - half - g.cnt_gate, low, x - half, high)
            else:
                box = (x + half, low, x + half + g.cnt_gate, high)
            canvas.nm_box(t.marker_layer, box)
