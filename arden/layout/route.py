import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

M1, M2, VIA = 0, 1, 2            # VIA marks a via with its landings on both layers
PASSES = 60

# SETTINGS TRIED IN TURN
# Metal2 cost per nm against Metal1, via cost in nm of Metal1, and the rise of the congestion penalty per pass.
# The first that converges is kept, so a cell routes the same way on every run.
SETTINGS = [(2.5, 600, 1.6), (2.0, 400, 1.6), (4.0, 1000, 1.3), (1.5, 400, 1.3)]


class RouteError(Exception):
    def __init__(self, message, shared=()):
        super().__init__(message)
        self.shared = list(shared)      # x in nm of each grid node left shared, an entry a node and setting


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int                 # column centre, nm
    box: tuple             # Metal1 already drawn for it (x1, y1, x2, y2), nm; None for a gate contact
    heights: tuple = ()    # allowed centre heights of a gate contact, nm
    access: bool = False   # a pin's via landing on a Metal2 track, free on both layers


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)          # (column, track, layer)
    edges: set = field(default_factory=set)          # pairs of nodes
    pads: dict = field(default_factory=dict)         # gate terminal -> node
    m1: list = field(default_factory=list)
    m2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    trunk: tuple = None                              # the piece that carries the pin label
    landings: list = field(default_factory=list)     # a pin's nodes for the block router's vias


class Router:
    """Negotiated-congestion routing of a cell's nets on a grid of its columns by its Metal1 tracks, on Metal1
    and Metal2. Spacing is kept by letting a node's owner block every node nearer than the rule on its layer."""

    def __init__(self, rules, template, width, terminals, fixed, ports=(), pinned=None, spines=None):
        nm = lambda value: round(value * 1000)
        self.rules = rules
        self.width = nm(width)
        self.tracks = list(range(1, template.tracks))
        self.track_y = {k: nm(template.track_y(k)) for k in self.tracks}
        self.m2_x = [nm(template.metal2_x(j)) for j in range(round(width / template.site_width))]
        self.wire = nm(rules("M1.a"))
        self.space = nm(rules("M1.b"))
        self.side = nm(template.metal_side)
        self.via = nm(rules("V1.a"))
        self.land_long = nm(rules("V1.a") / 2 + rules("V1.c1"))
        self.land_short = nm(rules("V1.a") / 2 + rules("V1.c"))
        self.m2_half = max(nm(rules("Mn.a") / 2), nm(rules("V1.a") / 2 + rules("Mn.c")))
        self.m2_end = nm(rules("V1.a") / 2 + rules("M2.c1"))
        self.m2_space = nm(rules("Mn.b"))
        self.m2_area = rules("Mn.d") * 1e6
        self.pad_x = nm(rules("Cnt.a") / 2)
        self.pad_y = nm(rules("Cnt.a") / 2 + rules("M1.c1"))
        self.terminals = defaultdict(list)
        for terminal in terminals:
            self.terminals[terminal.net].append(terminal)
        self.fixed = fixed
        self.ports = list(ports)
        self.pinned = dict(pinned or {})
        self.spines = dict(spines or {})
        self.routes = {}
        for net in self.ports:
            if net not in self.spines and net in self.terminals:
                for x in self.m2_x:
                    if self.side + self.land_long <= x <= self.width - self.side - self.land_long:
                        self.terminals[net].append(Terminal(net, x, None, tuple(self.track_y.values()), True))
        self._grid()
        for net in self.spines:
            self.routes[net] = self.draw_spine(net)
            for box in self.routes[net].m1:
                self._reserve(net, box)

    # GRID
    def _grid(self):
        xs = {t.x for ts in self.terminals.values() for t in ts}
        xs |= {(box[0] + box[2]) // 2 for boxes in self.fixed.values() for box in boxes if box[2] - box[0] < self.width}
        self.xs = sorted(xs)
        self.column = {x: i for i, x in enumerate(self.xs)}

        # Two nets may not use nodes of one track nearer than these. Via landings put their endcaps along x, so
        # nothing reaches the next track.
        half, land, end = self.wire // 2, self.land_long, self.m2_end
        reach = {(M1, M1): 2 * half + self.space, (M1, VIA): half + land + self.space,
                 (M2, M2): 2 * self.m2_half + self.m2_space, (M2, VIA): self.m2_half + end + self.m2_space,
                 (VIA, VIA): max(2 * land + self.space, 2 * end + self.m2_space)}
        reach[VIA, M1], reach[VIA, M2] = reach[M1, VIA], reach[M2, VIA]
        self.near = {}
        for (a, b), limit in reach.items():
            for i, x in enumerate(self.xs):
                self.near.setdefault((a, i), []).extend(
                    (j, b) for j, other in enumerate(self.xs) if abs(other - x) < limit)

        # RESERVED NODES
        # A node under a drawn box is its net's; a node within spacing of boxes of two nets is nobody's
        drawn = [(net, box) for net, boxes in self.fixed.items() for box in boxes]
        drawn += [(t.net, t.box) for ts in self.terminals.values() for t in ts if t.box is not None]
        self.owner = {}
        for net, box in drawn:
            for node in self.covered(box):
                if self.owner.get(node, net) != net:
                    raise RouteError(f"drawn Metal1 of {net} and {self.owner[node]} meet at {self.point(node)}")
                self.owner[node] = net
        under = set(self.owner)
        for net, box in drawn:
            self._reserve(net, box, under)

    def _reserve(self, net, box, under=()):
        """Every Metal1 node within spacing of a drawn box belongs to its net."""
        for i, x in enumerate(self.xs):
            for k, y in self.track_y.items():
                node = (i, k, M1)
                if node in under:
                    continue
                near_x = box[0] - self.space - self.land_long < x < box[2] + self.space + self.land_long
                near_y = box[1] - self.space - self.pad_y < y < box[3] + self.space + self.pad_y
                if near_x and near_y:
                    self.owner[node] = net if self.owner.get(node, net) == net else None

    def covered(self, box):
        return {(self.column[x], k, M1) for x in self.xs for k, y in self.track_y.items()
                if box[0] <= x <= box[2] and box[1] <= y <= box[3]}

    def neighbours(self, node):
        i, k, layer = node
        if i > 0:
            yield (i - 1, k, layer), abs(self.xs[i] - self.xs[i - 1])
        if i + 1 < len(self.xs):
            yield (i + 1, k, layer), abs(self.xs[i + 1] - self.xs[i])
        if k > self.tracks[0]:
            yield (i, k - 1, layer), self.track_y[k] - self.track_y[k - 1]
        if k < self.tracks[-1]:
            yield (i, k + 1, layer), self.track_y[k + 1] - self.track_y[k]
        yield (i, k, 1 - layer), None

    def blocked_by(self, node):
        """The nodes whose use by another net forbids this one."""
        i, k, layer = node
        return [(j, k, kind) for j, kind in self.near[layer, i]]

    # ONE NET
    def targets(self, net, index):
        terminal = self.terminals[net][index]
        if terminal.box is not None:
            return self.covered(terminal.box)
        return {(self.column[terminal.x], k, M1) for k, y in self.track_y.items() if y in terminal.heights}

    def cost(self, net, node, usage, history, pressure):
        owner = self.owner.get(node, net)
        if owner != net:
            return math.inf
        others = set()
        for other in self.blocked_by(node):
            others |= usage.get(other, set())
        others.discard(net)
        return (1 + history.get(node, 0)) * (1 + pressure * len(others))

    def route_net(self, net, usage, history, pressure):
        """Grow a tree from one terminal to the nearest of the rest. A gate contact joins where the tree first
        meets one of its allowed nodes, and a pin's landing wherever the tree first meets a Metal2 track."""
        terminals = self.terminals[net]
        plain = sorted((i for i, t in enumerate(terminals) if not t.access),
                       key=lambda i: (terminals[i].box is None, terminals[i].x))
        groups = [[i] for i in plain]
        # a pin lands a via on two Metal2 tracks, the second on another track than the first
        access = [i for i, t in enumerate(terminals) if t.access]
        if access:
            groups += [access, access]
        route = Route(net)

        def reached(group, node):
            for i in group:
                if node in self.targets(net, i):
                    if terminals[i].access:
                        route.landings.append(node)
                        route.nodes |= {(node[0], node[1], M2), (node[0], node[1], VIA)}
                    elif terminals[i].box is None:
                        route.pads[i] = node
                    return

        first = groups[0]
        start = set().union(*(self.targets(net, i) for i in first))
        loose = any(terminals[i].box is None for i in first)
        tree = None if loose else set(start)
        if tree:
            route.nodes |= tree
        for group in groups[1:]:
            goal = set().union(*(self.targets(net, i) for i in group))
            goal = {node for node in goal if all(node[0] != used[0] for used in route.landings)}
            strict = any(terminals[i].box is None for i in group)
            landing = any(terminals[i].access for i in group)
            path = self.search(net, tree or start, goal, usage, history, pressure, strict, loose and not tree, landing)
            if path is None:
                raise RouteError(f"net {net} cannot reach its terminal at x = {terminals[group[0]].x / 1000:.3f}")
            if not tree:
                reached(first, path[0])
                tree = set()
            reached(group, path[-1])
            for a, b in zip(path, path[1:]):
                route.edges.add((a, b) if a < b else (b, a))
                if a[2] != b[2]:
                    route.nodes.add((a[0], a[1], VIA))
            tree |= set(path)
            route.nodes |= set(path)
        if not tree:
            node = min(start, key=lambda n: (self.cost(net, n, usage, history, pressure),
                                             abs(n[1] - self.pinned.get(net, 4)), n))
            reached(first, node)
            route.nodes.add(node)
        return route

    def search(self, net, sources, goal, usage, history, pressure, strict=False, strict_start=False, landing=False):
        """Cheapest path from the tree to a goal node. A pin landing pays for its via and Metal2 as a last step,
        which a goal already in the tree pays too."""
        best = {node: 0.0 for node in sources}
        came = {}
        queue = [(0.0, False, node) for node in sources]
        heapq.heapify(queue)
        while queue:
            distance, done, node = heapq.heappop(queue)
            if done:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            if distance > best.get(node, math.inf):
                continue
            if node in goal:
                extra = 0.0
                if landing:
                    price = max(self.cost(net, (node[0], node[1], layer), usage, history, pressure)
                                for layer in (VIA, M2))
                    extra = self.via_cost * price
                if not math.isinf(extra):
                    heapq.heappush(queue, (distance + extra, True, node))
            for following, length in self.neighbours(node):
                # a gate contact or pin landing reached only through a via would be under M1.d
                if length is None and ((strict and following in goal) or (strict_start and node in sources)):
                    continue
                price = self.cost(net, following, usage, history, pressure)
                if length is None:
                    price = max(price, self.cost(net, (node[0], node[1], VIA), usage, history, pressure))
                if math.isinf(price):
                    continue
                step = self.via_cost if length is None else length * (self.m2_cost if following[2] else 1.0)
                total = distance + step * price
                if total < best.get(following, math.inf):
                    best[following] = total
                    came[following] = node
                    heapq.heappush(queue, (total, False, following))
        return None

    # ALL NETS
    def route(self):
        failures, shared = [], []
        for self.m2_cost, self.via_cost, growth in SETTINGS:
            try:
                return self.negotiate(growth)
            except RouteError as err:
                failures.append(str(err))
                shared += err.shared
        raise RouteError("no setting routes the cell: " + " | ".join(failures), shared)

    def negotiate(self, growth):
        nets = [net for net in self.terminals if net not in self.spines]
        nets.sort(key=lambda n: (-(max(t.x for t in self.terminals[n]) - min(t.x for t in self.terminals[n])), n))
        history, pressure = {}, 0.5
        for _ in range(PASSES):
            usage = defaultdict(set)
            routes = {}
            for net in nets:
                routes[net] = self.route_net(net, usage, history, pressure)
                for node in routes[net].nodes:
                    usage[node].add(net)
            shared = self.overused(routes)
            if not shared:
                break
            for node in shared:
                history[node] = history.get(node, 0) + 1
            pressure *= growth
        else:
            self.routes.update(routes)          # the last attempt stays for a picture of the failure
            where = sorted({(self.xs[i] / 1000, k) for i, k, _ in shared})[:6]
            raise RouteError(f"nets still share grid nodes after {PASSES} passes, at (x, track) {where}",
                             sorted(self.xs[i] for i, _, _ in shared))
        self.routes.update(routes)
        for net, route in self.routes.items():
            if net not in self.spines:
                self.draw(route)
        for net, route in self.routes.items():
            if net not in self.spines:
                self._grow_m1(route)
                self._grow_m2(route)
        return self.routes

    def overused(self, routes):
        shared = set()
        for net, route in routes.items():
            for node in route.nodes:
                for other in self.blocked_by(node):
                    for rival, theirs in routes.items():
                        if rival != net and other in theirs.nodes:
                            shared.add(node)
        return shared

    # GEOMETRY
    def point(self, node):
        i, k, _ = node
        return self.xs[i], self.track_y[k]

    def draw(self, route):
        half = self.wire // 2
        for index, terminal in enumerate(self.terminals[route.net]):
            if terminal.access:
                continue
            if terminal.box is not None:
                route.m1.append(terminal.box)
            else:
                x, y = self.point(route.pads[index])
                route.m1.append((x - self.pad_x, y - self.pad_y, x + self.pad_x, y + self.pad_y))
        for a, b in sorted(route.edges):
            (xa, ya), (xb, yb) = self.point(a), self.point(b)
            if a[2] != b[2]:
                route.vias.append((xa - self.via // 2, ya - self.via // 2, xa + self.via // 2, ya + self.via // 2))
                route.m1.append((xa - self.land_long, ya - self.land_short, xa + self.land_long, ya + self.land_short))
                route.m2.append((xa - self.m2_end, ya - self.m2_half, xa + self.m2_end, ya + self.m2_half))
                continue
            if a[2] == M1:
                route.m1.append((min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
            else:
                h = self.m2_half
                if ya == yb:
                    route.m2.append((min(xa, xb) - h, ya - h, max(xa, xb) + h, ya + h))
                else:
                    route.m2.append((xa - h, min(ya, yb) - h, xa + h, max(ya, yb) + h))
        for node in route.landings:
            x, y = self.point(node)
            route.m1.append((x - self.land_long, y - self.land_short, x + self.land_long, y + self.land_short))
            route.trunk = route.trunk or route.m1[-1]
        return route

    def _grow_m1(self, route):
        """Lengthen a small Metal1 piece (a gate contact with a pin landing, say) along its track to M1.d."""
        least = self.rules("M1.d") * 1e6
        nodes = list(route.landings) + list(route.pads.values()) + sorted(n for n in route.nodes if n[2] == M1)
        for piece in _pieces(route.m1):
            boxes = [route.m1[i] for i in piece]
            area = _union_area(boxes)
            if area >= least:
                continue
            grown = False
            for node in nodes:
                x, y = self.point(node)
                if grown or not any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in boxes):
                    continue
                # widen a track piece through the node by grid steps, each side in turn, while it stays clear
                left, right = x - self.land_long, x + self.land_long
                blocked = set()
                while not grown and len(blocked) < 2:
                    for side in ("left", "right"):
                        if side in blocked:
                            continue
                        trial = (left - 5, right) if side == "left" else (left, right + 5)
                        box = (trial[0], y - self.land_short, trial[1], y + self.land_short)
                        if box[0] < self.side or box[2] > self.width - self.side or not self._free(route.net, box):
                            blocked.add(side)
                            continue
                        left, right = trial
                        if _union_area(boxes + [box]) >= least:
                            route.m1.append(box)
                            grown = True
                            break
            if not grown:
                raise RouteError(f"net {route.net} has a Metal1 piece under M1.d with no room to grow")

    def _grow_m2(self, route):
        """Lengthen a small Metal2 piece along x in grid steps, each side in turn, while it stays clear."""
        for piece in _pieces(route.m2):
            boxes = [route.m2[i] for i in piece]
            if _union_area(boxes) >= self.m2_area:
                continue
            low = min(b[1] for b in boxes)
            high = max(b[3] for b in boxes)
            band = [b for b in boxes if b[1] == low] if high - low > 2 * self.m2_half else boxes
            left, right = min(b[0] for b in band), max(b[2] for b in band)
            y1, y2 = min(b[1] for b in band), max(b[3] for b in band)
            blocked, added = set(), None
            while len(blocked) < 2 and added is None:
                for side in ("left", "right"):
                    if side in blocked:
                        continue
                    trial = (left - 5, right) if side == "left" else (left, right + 5)
                    box = (trial[0], y1, trial[1], y2)
                    if box[0] < self.side or box[2] > self.width - self.side or not self._free(route.net, box, "m2"):
                        blocked.add(side)
                        continue
                    left, right = trial
                    if _union_area(boxes + [box]) >= self.m2_area:
                        added = box
                        break
            if added is None:
                raise RouteError(f"net {route.net} has a Metal2 piece under Mn.d with no room to grow")
            route.m2.append(added)

    def draw_spine(self, net):
        """A vertical Metal1 pin on a Metal2 track, joined to each terminal at the terminal's own height."""
        route = Route(net)
        x = self.m2_x[self.spines[net]]
        terminals = self.terminals[net]
        if any(t.box is None for t in terminals):
            raise RouteError(f"spine {net} joins only source and drain terminals")
        low, high = min(t.box[1] for t in terminals), max(t.box[3] for t in terminals)
        route.trunk = (x - self.land_short, low, x + self.land_short, high)
        route.m1.append(route.trunk)
        for t in terminals:
            route.m1 += [t.box, (min(t.box[0], x - self.land_short), t.box[1], max(t.box[2], x + self.land_short), t.box[3])]
        if not self._free(net, route.trunk):
            raise RouteError(f"spine {net} runs over another net's Metal1")
        return route

    def _free(self, net, box, layer="m1"):
        space = self.space if layer == "m1" else self.m2_space
        grown = (box[0] - space, box[1] - space, box[2] + space, box[3] + space)
        for other, route in self.routes.items():
            if other == net:
                continue
            for piece in getattr(route, layer):
                if piece[0] < grown[2] and grown[0] < piece[2] and piece[1] < grown[3] and grown[1] < piece[3]:
                    return False
        if layer == "m2":
            return True
        for other, route in self.routes.items():
            if other == net:
                continue
            for piece in route.m1:
                if piece[0] < grown[2] and grown[0] < piece[2] and piece[1] < grown[3] and grown[1] < piece[3]:
                    return False
        for other, terminals in self.terminals.items():
            for terminal in terminals:
                piece = terminal.box
                if other != net and piece and piece[0] < grown[2] and grown[0] < piece[2] and piece[1] < grown[3] \
                        and grown[1] < piece[3]:
                    return False
        for other, boxes in self.fixed.items():
            for piece in boxes:
                if other != net and piece[0] < grown[2] and grown[0] < piece[2] and piece[1] < grown[3] and grown[1] < piece[3]:
                    return False
        return True

    def height_of(self, terminal):
        if terminal.box is not None:
            return terminal.heights[0]
        route = self.routes[terminal.net]
        index = next(i for i, t in enumerate(self.terminals[terminal.net]) if t is terminal)
        return self.point(route.pads[index])[1]


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _pieces(boxes):
    """Groups of boxes that touch, as lists of indices."""
    groups = []
    for i, box in enumerate(boxes):
        joined = [g for g in groups if any(_touch(box, boxes[j]) for j in g)]
        groups = [g for g in groups if g not in joined] + [[i] + [j for g in joined for j in g]]
    return groups


def _union_area(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged().area()
