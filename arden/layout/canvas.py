from collections import defaultdict

import klayout.db as db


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
        self.metal2 = defaultdict(list)    # net -> Metal2 boxes in um

    def layer(self, name):
        number, datatype = self.rules.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layer(layer) if isinstance(layer, str) else self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def nm_box(self, layer, box):
        self.box(layer, *(v / 1000 for v in box))

    def m1(self, net, x1, y1, x2, y2):
        self.box("Metal1.drawing", x1, y1, x2, y2)
        self.metal[net].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def m2(self, net, x1, y1, x2, y2):
        self.box("Metal2.drawing", x1, y1, x2, y2)
        self.metal2[net].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, net, x, y):
        self.cell.shapes(self.layer("Metal1.text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
