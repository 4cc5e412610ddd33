"""Layers, template shapes and the writer that the hand drawings of this folder share."""

import klayout.db as db

HEIGHT = 5040

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def template(width):
    """Rails, implants, well and boundary of a cell of this width in nm."""
    return {
        "Metal2": [(0, 390, width, 630), (0, 4410, width, 4650)],
        "pSD": [(0, 270, width, 630), (0, 1840, width, 2200), (0, 270, 180, 2200), (width - 180, 270, width, 2200),
                (180, 2980, width - 180, 4410)],
        "NWell": [(0, 2410, width, HEIGHT)],
        "prBoundary": [(0, 0, width, HEIGHT)],
        "Metal1.pin": [(0, -150, width, 150), (0, 4890, width, 5190)],
        "Metal2.pin": [(0, 390, width, 630), (0, 4410, width, 4650)],
    }


def supply_labels(width):
    return [("Metal1.text", "VSS", width // 2, 0), ("Metal1.text", "VDD", width // 2, HEIGHT),
            ("Metal2.text", "VSUB", width // 2, 510), ("Metal2.text", "VNW", width // 2, 4530)]


def build(path, name, width, boxes, signals, access):
    """Write the drawing: its own boxes and the template's, signal Metal1 drawn again on Metal1.pin,
    and a label on each signal's access point."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def add(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))

    for layer, found in list(boxes.items()) + list(template(width).items()):
        for box in found:
            add(layer, box)
    for found in signals.values():
        for box in found:
            add("Metal1", box)
            add("Metal1.pin", box)

    labels = supply_labels(width) + [("Metal1.text", net, x, y) for net, (x, y) in access.items()]
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(path)
