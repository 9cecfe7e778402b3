import math

import hdl21 as h
from hdl21.prefix import n

LENGTH = 130 * n
FINGER_NM = 1070     # the active row height; a wider device is split into equal parallel instances
GRID_NM = 10
SUPPLIES = ("VDD", "VSS")


class SchematicError(Exception):
    pass


class Cell:
    """One cell's Hdl21 module, built a device at a time. SPICE and netgen ignore case, so a net that differs
    from a port only in case is the port, and a repeated instance name replaces the first device."""

    def __init__(self, name, inputs, outputs):
        self.module = h.Module(name=name)
        self.nets = {}
        self.instances = set()
        self.ports = {}
        for port, kind in [(p, h.Input) for p in inputs] + [(p, h.Output) for p in outputs] + \
                [(p, h.Inout) for p in SUPPLIES]:
            if port.lower() in self.ports:
                raise SchematicError(f"{name}: port {port} is named twice")
            self.ports[port.lower()] = port
            self.nets[port] = self.module.add(kind(name=port))

    def net(self, name):
        if name in self.nets:
            return self.nets[name]
        port = self.ports.get(name.lower())
        if port is not None:
            raise SchematicError(f"{self.module.name}: internal net {name} is port {port} to SPICE and netgen")
        clash = [other for other in self.nets if other.lower() == name.lower()]
        if clash:
            raise SchematicError(f"{self.module.name}: net {name} is net {clash[0]} to SPICE and netgen")
        self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    # DEVICES
    def device(self, name, kind, width, drain, gate, source):
        count = math.ceil(width / FINGER_NM)
        each = round(width / count / GRID_NM) * GRID_NM
        maker = h.Nmos if kind == "n" else h.Pmos
        bulk = "VSS" if kind == "n" else "VDD"
        for i in range(count):
            label = name if count == 1 else f"{name}_{i + 1}"
            if label.lower() in self.instances:
                raise SchematicError(f"{self.module.name}: instance name {label} is used twice")
            self.instances.add(label.lower())
            instance = maker(w=each * n, l=LENGTH, family=h.MosFamily.CORE)(
                d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(bulk))
            self.module.add(instance, name=label)

    def inverter(self, name, a, y, wn, wp):
        self.device(f"n{name}", "n", wn, y, a, "VSS")
        self.device(f"p{name}", "p", wp, y, a, "VDD")

    def nand2(self, name, a, b, y, wn, wp):
        self.device(f"n{name}a", "n", wn, y, a, f"{y}x")
        self.device(f"n{name}b", "n", wn, f"{y}x", b, "VSS")
        self.device(f"p{name}a", "p", wp, y, a, "VDD")
        self.device(f"p{name}b", "p", wp, y, b, "VDD")
