"""Transistor rows of a cell: fingers, their order and diffusion sharing."""

from dataclasses import dataclass

from . import folding, rules

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
BULK = {"nmos": "VSUB", "pmos": "VNW"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class RowError(ValueError):
    pass


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: float
    length: float


@dataclass
class Item:
    """One column of a row: a diffusion terminal or a gate."""
    kind: str          # "diff" or "gate"
    net: str
    contacted: bool = True
    width: float = 0.0
    length: float = 0.0
    new_island: bool = False   # a diffusion terminal that starts a new Activ piece


def fingers_of(subckt, kind):
    result = []
    for device in subckt.devices:
        if MODELS.get(device.model) != kind:
            if device.model not in MODELS:
                raise RowError(f"{device.name}: unknown model {device.model}")
            continue
        if device.bulk != BULK[kind]:
            raise RowError(f"{device.name}: bulk {device.bulk}, expected {BULK[kind]}")
        length = round(device.size("l") * 1e6, 4)
        if length < rules.GATE_LENGTH - 1e-9:
            raise RowError(f"{device.name}: l below {rules.GATE_LENGTH} um")
        multiplier = int(device.params.get("m", "1"))
        width = round(device.size("w") * 1e6, 4)
        for copy in range(multiplier):
            for index, finger in enumerate(folding.fold(width, kind)):
                result.append(Finger(f"{device.name}.{copy}.{index}", device.gate,
                                     device.source, device.drain, finger, length))
    return result


def arrange(fingers):
    """Chain the fingers in the given order, flipping each to share diffusion where it can."""
    items = []
    previous = None
    for finger in fingers:
        left, right = finger.left, finger.right
        if previous is not None and right == previous and left != previous:
            left, right = right, left
        shared = previous is not None and left == previous
        if not shared:
            items.append(Item("diff", left, True, finger.width, new_island=True))
        else:
            items[-1].width = min(items[-1].width, finger.width)
        items.append(Item("gate", finger.gate, width=finger.width, length=finger.length))
        items.append(Item("diff", right, True, finger.width))
        previous = right
    return items
