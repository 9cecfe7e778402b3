from .canvas import DrawError


class Geometry:
    """Rule values in nm, and the shapes that one slot puts in the gap between the rows."""

    def __init__(self, rules, t):
        nm = lambda value: round(value * 1000)
        self.rules, self.t = rules, t
        self.gate = nm(rules("Gat.a"))
        self.cnt = nm(rules("Cnt.a"))
        self.cnt_gate = nm(rules("Cnt.f"))
        self.cnt_active = nm(rules("Cnt.c"))
        self.cnt_poly = nm(rules("Cnt.d"))
        self.cnt_space = nm(rules("Cnt.b"))
        self.poly_space = nm(rules("Gat.b"))
        self.endcap = nm(rules("Gat.c"))
        self.poly_active = nm(rules("Gat.d"))
        self.gate_cnt_active = nm(rules("Cnt.e"))
        self.active_space = nm(rules("Act.b"))
        self.extension = nm(rules("Act.c"))
        self.m1_end = nm(rules("M1.c1"))
        self.m1_space = nm(rules("M1.b"))
        self.pad = self.cnt + 2 * self.cnt_poly
        self.n_bottom, self.n_top = nm(t.nmos_bottom), nm(t.nmos_top)
        self.p_bottom, self.p_top = nm(t.pmos_bottom), nm(t.pmos_top)
        self.gate_y = nm(t.track_y(t.gate_track))
        self.side = nm(t.active_side)
        self.metal_side = nm(t.metal_side)
        self.contacted_end = self.cnt_gate + self.cnt + self.cnt_active
        pad_metal = self.cnt // 2 + self.m1_end
        self.n_strap_top = nm(t.track_y(t.gate_track - 1)) - pad_metal - self.m1_space
        self.p_strap_bottom = nm(t.track_y(t.gate_track + 1)) + pad_metal + self.m1_space

    def width(self, device):
        w = round(self.rules.check_width(device.width, "Act.a") * 1000)
        if w > self.n_top - self.n_bottom:
            kind = "NMOS" if device.kind == "n" else "PMOS"
            raise DrawError(f"{kind} width {device.width} of {device.name} exceeds the row")
        return w

    # GATE CONTACTS OF ONE SLOT
    def contact_range(self, n_reach, p_reach):
        """Lowest and highest contact centre between the rows: Cnt.e and Gat.d from the active on either side."""
        pad = self.pad // 2
        low = n_reach + max(self.gate_cnt_active + self.cnt // 2, self.poly_active + pad)
        high = p_reach - max(self.gate_cnt_active + self.cnt // 2, self.poly_active + pad)
        return low, high

    def tracks_in(self, low, high):
        return [y for y in (round(self.t.track_y(k) * 1000) for k in range(1, self.t.tracks)) if low <= y <= high]

    def slot_pins(self, slot, n_reach, p_reach):
        """Gate contacts of a slot as (net, dx, allowed centre heights, role)."""
        n, p = slot.nmos, slot.pmos
        low, high = self.contact_range(n_reach, p_reach)
        shared = self.tracks_in(low, high) or [self.gate_y]
        if n and p and n.gate == p.gate:
            return [(n.gate, 0, shared, "both")]
        if n and not p:
            return [(n.gate, 0, shared, "n")]
        if p and not n:
            return [(p.gate, 0, shared, "p")]

        # SPLIT GATE
        # The two contacts stack in the column when a pad and a poly space fit between them, else they stagger
        lift = self.pad + self.poly_space
        lower = [y for y in self.tracks_in(low, high) if y + lift <= high]
        upper = [y for y in self.tracks_in(low, high) if y - lift >= low]
        if lower and upper and lower[0] + lift <= upper[-1]:
            middle = (lower[0] + upper[-1]) / 2
            lower = [y for y in lower if y + lift / 2 <= middle + 1] or lower[:1]
            upper = [y for y in upper if y - lift / 2 >= middle - 1] or upper[-1:]
            return [(n.gate, 0, lower, "n"), (p.gate, 0, upper, "p")]
        shift = self.gate // 2 + self.poly_space + self.pad // 2
        return [(n.gate, -shift, [low], "n"), (p.gate, shift, [high], "p")]

    def slot_poly(self, slot, pins, heights):
        """Poly of a slot, relative to its centre, with each contact at the height given for it."""
        half, pad = self.gate // 2, self.pad // 2
        n_low = self.n_bottom - self.endcap
        p_high = self.p_top + self.endcap
        poly = []
        for (net, dx, _, role), y in zip(pins, heights):
            poly.append((dx - pad, y - pad, dx + pad, y + pad, net))
            if role == "both":
                poly.append((-half, n_low, half, p_high, net))
            elif dx == 0:
                poly.append((-half, n_low, half, y + pad, net) if role == "n" else (-half, y - pad, half, p_high, net))
            elif role == "n":
                # staggered: the stripe stops under the far pad and a bar reaches across to its own
                join = y - pad + self.gate
                poly += [(-half, n_low, half, join, net), (dx, y - pad, half, join, net)]
            else:
                join = y + pad - self.gate
                poly += [(-half, join, half, p_high, net), (-half, join, dx, y + pad, net)]
        return poly

    def slot_shapes(self, slot, n_reach, p_reach):
        """Poly and Metal1 that a slot may take for any allowed contact height, for spacing its neighbours."""
        pins = self.slot_pins(slot, n_reach, p_reach)
        poly, metal = [], []
        for choice in ([min(ys) for _, _, ys, _ in pins], [max(ys) for _, _, ys, _ in pins]):
            poly += self.slot_poly(slot, pins, choice)
        for net, dx, ys, _ in pins:
            metal.append((dx - self.cnt // 2, min(ys) - self.cnt // 2 - self.m1_end,
                          dx + self.cnt // 2, max(ys) + self.cnt // 2 + self.m1_end, net))
        return poly, metal, pins
