# hand drawing of odlet_oai211_1 made outside the solver model, as the width the model must meet
import sys

import klayout.db as db

NAME = "odlet_oai211_1"
WIDTH = 2880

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

# signal metal by net, drawn again on Metal1.pin
SIGNALS = {
    "A1": [
        (250, 1570, 510, 1730),
        (135, 1570, 345, 3250),
        (250, 3090, 510, 3250),
    ],
    "A2": [
        (1110, 1570, 1370, 1730),
        (1160, 1570, 1320, 2460),
        (1080, 2300, 1320, 2665),
        (1080, 2300, 1240, 3250),
        (1030, 3090, 1290, 3250),
    ],
    "B1": [
        (1640, 1520, 1800, 3250),
        (1575, 2375, 1800, 2665),
        (1590, 3090, 1850, 3250),
    ],
    "C1": [
        (2120, 1520, 2280, 3250),
        (2055, 2375, 2280, 2665),
        (2070, 3090, 2330, 3250),
    ],
    "Y": [
        # raised nmos drain and riser
        (890, 1200, 1150, 1360),
        (770, 1200, 930, 2120),
        (690, 1960, 930, 2120),
        (690, 1960, 850, 3610),
        (615, 2375, 850, 2665),
        # pmos drains, joined under the middle VDD contact
        (690, 3450, 1410, 3610),
        (1250, 3450, 1410, 4050),
        (1250, 3450, 2450, 3610),
        (2290, 3450, 2450, 4050),
    ],
}

ACCESS = {"A1": (240, 2520), "Y": (720, 2520), "A2": (1200, 2520), "B1": (1680, 2520), "C1": (2160, 2520)}

BOXES = {
    "Activ": [
        # rings
        (0, 300, WIDTH, 600),
        (0, 1870, WIDTH, 2170),
        (0, 2650, WIDTH, 2950),
        (0, 4440, WIDTH, 4740),
        (0, 300, 150, 2170),
        (WIDTH - 150, 300, WIDTH, 2170),
        (0, 2650, 150, 4740),
        (WIDTH - 150, 2650, WIDTH, 4740),
        # rows
        (360, 930, 2520, 1430),
        (360, 3390, 2520, 4110),
    ],
    "GatPoly": [
        # nmos gates
        # B1 and C1 stand 0.20 apart, not 0.18, because the A2 pad, Y riser and n2 strap
        # to their left need exactly the extra 20 nm in the pad strip.
        (700, 750, 830, 1500),
        (1210, 750, 1340, 1500),
        (1720, 750, 1850, 1500),
        (2050, 750, 2180, 1500),
        # nmos pads
        (230, 1500, 830, 1800),
        (1090, 1500, 1390, 1800),
        (1570, 1500, 1870, 1800),
        (2050, 1500, 2350, 1800),
        # pmos gates
        (700, 3320, 830, 4290),
        (1010, 3320, 1140, 4290),
        (1520, 3320, 1650, 4290),
        (2050, 3320, 2180, 4290),
        # pmos pads, A1 on a bar left of its gate
        (230, 3020, 830, 3320),
        (1010, 3020, 1310, 3320),
        (1520, 3020, 1870, 3320),
        (2050, 3020, 2350, 3320),
    ],
    "Cont": [
        # nmos: n2, Y, n2, VSS
        (430, 1100, 590, 1260),
        (940, 1200, 1100, 1360),
        (1450, 1100, 1610, 1260),
        (2290, 1100, 2450, 1260),
        # pmos: VDD, Y, VDD, Y
        # Both VDD contacts hold one Cont at the top of their finger to clear Y at 3.45 to 3.61,
        # which passes under the middle one and 0.10 beside the left one.
        (430, 3880, 590, 4040),
        (1250, 3500, 1410, 3660),
        (1250, 3840, 1410, 4000),
        (1760, 3880, 1920, 4040),
        (2290, 3500, 2450, 3660),
        (2290, 3840, 2450, 4000),
        # gate pads
        (300, 1570, 460, 1730),
        (1160, 1570, 1320, 1730),
        (1640, 1570, 1800, 1730),
        (2120, 1570, 2280, 1730),
        (300, 3090, 460, 3250),
        (1080, 3090, 1240, 3250),
        (1640, 3090, 1800, 3250),
        (2120, 3090, 2280, 3250),
        # vsub island
        (170, 370, 330, 530),
        (510, 370, 670, 530),
        (850, 370, 1010, 530),
        (1190, 370, 1350, 530),
        (1530, 370, 1690, 530),
        (1870, 370, 2030, 530),
        # vnw islands
        (925, 4510, 1085, 4670),
        (1265, 4510, 1425, 4670),
        (2195, 4510, 2355, 4670),
        (2535, 4510, 2695, 4670),
    ],
    "Metal1": [
        # rails
        (0, -150, WIDTH, 150),
        (0, 4890, WIDTH, 5190),
        # islands
        (90, 330, 2110, 630),
        (770, 4410, 1580, 4710),
        (2100, 4410, 2790, 4710),
        # supply straps
        (2290, -150, 2450, 1310),
        (430, 3830, 590, 5190),
        (1760, 3830, 1920, 5190),
        # n2 lane under the nmos row
        (430, 810, 590, 1310),
        (1450, 810, 1610, 1310),
        (430, 810, 1610, 970),
    ],
    "Via1": [
        (185, 415, 375, 605),
        (595, 415, 785, 605),
        (1005, 415, 1195, 605),
        (1415, 415, 1605, 605),
        (1825, 415, 2015, 605),
        (875, 4435, 1065, 4625),
        (1285, 4435, 1475, 4625),
        (2350, 4435, 2540, 4625),
    ],
    "Metal2": [
        (0, 390, WIDTH, 630),
        (0, 4410, WIDTH, 4650),
    ],
    "pSD": [
        (0, 270, WIDTH, 630),
        (0, 1840, WIDTH, 2200),
        (0, 270, 180, 2200),
        (WIDTH - 180, 270, WIDTH, 2200),
        (180, 2980, WIDTH - 180, 4410),
    ],
    "NWell": [
        (0, 2410, WIDTH, 5040),
    ],
    "prBoundary": [
        (0, 0, WIDTH, 5040),
    ],
    "Metal1.pin": [
        (0, -150, WIDTH, 150),
        (0, 4890, WIDTH, 5190),
    ],
    "Metal2.pin": [
        (0, 390, WIDTH, 630),
        (0, 4410, WIDTH, 4650),
    ],
}

LABELS = [
    ("Metal1.text", "VSS", WIDTH // 2, 0),
    ("Metal1.text", "VDD", WIDTH // 2, 5040),
    ("Metal2.text", "VSUB", WIDTH // 2, 510),
    ("Metal2.text", "VNW", WIDTH // 2, 4530),
]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)

    def add(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))

    for layer, boxes in BOXES.items():
        for box in boxes:
            add(layer, box)
    for net, boxes in SIGNALS.items():
        for box in boxes:
            add("Metal1", box)
            add("Metal1.pin", box)

    labels = LABELS + [("Metal1.text", net, x, y) for net, (x, y) in ACCESS.items()]
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else NAME + ".gds")
