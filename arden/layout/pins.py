import klayout.db as db

from .canvas import SUPPLIES, DrawError


def place_labels(canvas, ports, t, width, trunks):
    pin = canvas.layer("Metal1.pin")
    for net in list(ports) + ["VDD", "VSS"]:
        boxes = canvas.metal.get(net)
        if not boxes:
            raise DrawError(f"{canvas.cell.name}: port {net} has no metal")
        if net in SUPPLIES:
            y = 0 if net == "VSS" else t.height
            box = (0, y - t.rail_width / 2, width, y + t.rail_width / 2)
        elif trunks.get(net):
            box = tuple(v / 1000 for v in trunks[net])
        else:
            box = max(boxes, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        canvas.cell.shapes(pin).insert(db.DBox(*box))
        canvas.label(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
