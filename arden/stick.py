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
    """Split the diffusion graph into the fewest trails; each trail is one unbroken strip."""
    rank = {net: i for i, net in enumerate(order or [])}
    edges = list(devices)
    adjacency = defaultdict(list)
    for index, device in enumerate(edges):
        adjacency[device.source].append(index)
        adjacency[device.drain].append(index)
    used = set()

    def degree(net):
        return sum(1 for i in adjacency[net] if i not in used)

    def start_net():
        nets = sorted({n for n in adjacency if degree(n)}, key=lambda n: (rank.get(n, len(rank)), n))
        odd = [n for n in nets if degree(n) % 2]
        return (odd or nets)[0] if nets else None

    trails = []
    while True:
        start = start_net()
        if start is None:
            break
        # walk from an odd net until no unused device leaves the current net
        steps = []
        net = start
        while True:
            free = [i for i in adjacency[net] if i not in used]
            if not free:
                break
            free.sort(key=lambda i: -degree(edges[i].drain if net == edges[i].source else edges[i].source))
            index = free[0]
            used.add(index)
            device = edges[index]
            other = device.drain if net == device.source else device.source
            steps.append((device, net, other))
            net = other
        trails.append(steps)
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
