from collections import defaultdict
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str              # "n" or "p"
    drain: str
    gate: str
    source: str
    width: float
    length: float = 0.13


@dataclass
class Column:
    kind: str              # "sd", "gate" or "break"
    nmos: object = None    # a net name for sd, a Device for gate
    pmos: object = None


# EULER TRAILS
def euler_trails(devices, order=None):
    """Split the diffusion graph into the fewest trails; each trail is one unbroken strip.

    Each connected part needs one trail for every two nets of odd degree (one trail if none is odd). The odd
    nets are joined in pairs by virtual devices, one Euler path is walked, and it is cut at the virtual ones.
    """
    rank = {net: i for i, net in enumerate(order or [])}
    edges = list(devices)

    def key(net):
        return (rank.get(net, len(rank)), net)

    adjacency = defaultdict(list)
    for index, device in enumerate(edges):
        adjacency[device.source].append(index)
        adjacency[device.drain].append(index)

    # CONNECTED PARTS
    parts, seen = [], set()
    for net in sorted(adjacency, key=key):
        if net in seen:
            continue
        stack, part = [net], []
        seen.add(net)
        while stack:
            here = stack.pop()
            part.append(here)
            for i in adjacency[here]:
                other = edges[i].drain if edges[i].source == here else edges[i].source
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        parts.append(sorted(part, key=key))

    trails = []
    for part in parts:
        odd = [net for net in part if len(adjacency[net]) % 2]
        ends = [(a, b) for a, b in zip(odd[2::2], odd[3::2])]
        links = {}                                  # virtual edge index -> (net, net)
        graph = {net: list(adjacency[net]) for net in part}
        for a, b in ends:
            index = len(edges) + len(links)
            links[index] = (a, b)
            graph[a].append(index)
            graph[b].append(index)

        def far(index, net):
            if index in links:
                a, b = links[index]
                return b if net == a else a
            device = edges[index]
            return device.drain if net == device.source else device.source

        # HIERHOLZER WALK
        used = set()
        stack = [(odd[0] if odd else part[0], None)]
        path = []
        while stack:
            net, via = stack[-1]
            free = [i for i in graph[net] if i not in used]
            if free:
                free.sort(key=lambda i: (i in links, key(far(i, net))))
                used.add(free[0])
                stack.append((far(free[0], net), free[0]))
            else:
                path.append(stack.pop())
        path.reverse()

        trail = []
        for (net, _), (to_net, via) in zip(path, path[1:]):
            if via in links:
                if trail:
                    trails.append(trail)
                trail = []
                continue
            trail.append((edges[via], net, to_net))
        if trail:
            trails.append(trail)
    return trails


def strip(trails):
    """Sequence of sd nets and devices, with a break between trails."""
    items = []
    for number, trail in enumerate(trails):
        if number:
            items.append(("break", None))
        items.append(("sd", trail[0][1]))
        for device, _, to_net in trail:
            items.append(("gate", device))
            items.append(("sd", to_net))
    return items


# PAIRING
def pair_order(nmos, pmos):
    """Order the PMOS devices to follow the NMOS gate sequence where their gate nets agree."""
    left = list(pmos)
    ordered = []
    for device in nmos:
        match = next((p for p in left if p.gate == device.gate), None)
        if match:
            ordered.append(match)
            left.remove(match)
    return ordered + left


def stick(devices, supplies=("VDD", "VSS")):
    nmos = [d for d in devices if d.kind == "n"]
    pmos = [d for d in devices if d.kind == "p"]
    unknown = [d.name for d in devices if d.kind not in ("n", "p")]
    if unknown:
        raise ValueError(f"devices of unknown kind: {', '.join(unknown)}")
    n_trails = euler_trails(nmos, order=list(supplies)[::-1])
    n_devices = [step[0] for trail in n_trails for step in trail]
    p_trails = euler_trails(pair_order(n_devices, pmos), order=list(supplies))
    n_items = strip(n_trails)
    p_items = strip(p_trails)

    # ALIGN GATES
    columns = []
    i = j = 0
    while i < len(n_items) or j < len(p_items):
        n_item = n_items[i] if i < len(n_items) else None
        p_item = p_items[j] if j < len(p_items) else None
        n_kind = n_item[0] if n_item else None
        p_kind = p_item[0] if p_item else None
        if n_kind == p_kind:
            columns.append(Column(n_kind, n_item[1], p_item[1]))
            i += 1
            j += 1
        elif n_kind in ("sd", "break") and p_kind != n_kind:
            columns.append(Column(n_kind, n_item[1], None))
            i += 1
        elif p_kind in ("sd", "break"):
            columns.append(Column(p_kind, None, p_item[1]))
            j += 1
        elif n_item is None:
            columns.append(Column(p_kind, None, p_item[1]))
            j += 1
        else:
            columns.append(Column(n_kind, n_item[1], None))
            i += 1
    return columns


def breaks(columns):
    return sum(1 for c in columns if c.kind == "break")
