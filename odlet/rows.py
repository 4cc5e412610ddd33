"""Transistor rows of a cell: fingers, the orders the model may give them, and diffusion sharing."""

from dataclasses import dataclass

from . import folding, levels, rules

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
BULK = {"nmos": "VSUB", "pmos": "VNW"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: float
    length: float

    def flipped(self):
        return Finger(self.device, self.gate, self.right, self.left, self.width, self.length)

    def shape(self):
        return (self.gate, self.width, self.length, tuple(sorted((self.left, self.right))))


@dataclass
class Item:
    """One place in a row: a diffusion node or a gate."""
    kind: str                  # "diff" or "gate"
    net: str
    contacted: bool = True
    width: float = 0.0
    length: float = 0.0
    new_island: bool = False   # a diffusion node that starts an Activ piece

    def key(self):
        return (self.kind, self.net, self.contacted, self.width, self.length, self.new_island)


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
        try:
            widths = contacted_fingers(width, kind)
        except RowError as error:
            raise RowError(f"{device.name}: {error}") from None
        for copy in range(multiplier):
            for index, finger in enumerate(widths):
                result.append(Finger(f"{device.name}.{copy}.{index}", device.gate,
                                     device.source, device.drain, finger, length))
    return result


def contacted_fingers(width, kind):
    """Fingers of a device width, each wide enough to hold its Cont M1.b from the pad Metal1 of its
    row, which is more than the least finger of folding."""
    fingers = folding.fold(width, kind)
    least = levels.least_contacted(kind) * rules.GRID_UM
    if min(fingers) < least - 1e-9:
        raise RowError(f"{width:g} um folds into fingers of {min(fingers):g} um, under the least {kind.upper()} "
                       f"finger of {least:g} um whose Cont keeps M1.b from the pad Metal1")
    return fingers


def terminal_counts(subckt):
    """How many device terminals each net has in the whole cell, gates included."""
    counts = {}
    for device in subckt.devices:
        for net in (device.drain, device.gate, device.source):
            counts[net] = counts.get(net, 0) + 1
    return counts


def chain(sequence, counts, ports):
    """Items of a row whose fingers stand in this order and orientation.

    Facing terminals of the same net share diffusion, anything else is a break.
    A shared node carries no contact where its net has no terminal besides the
    two that meet there and is not a port.
    """
    items = []
    previous = None
    for finger in sequence:
        shared = previous is not None and finger.left == previous
        if shared:
            node = items[-1]
            node.width = min(node.width, finger.width)
            alone = counts.get(finger.left, 0) == 2 and finger.left not in ports
            node.contacted = not alone
        else:
            items.append(Item("diff", finger.left, True, finger.width, new_island=True))
        items.append(Item("gate", finger.gate, width=finger.width, length=finger.length))
        items.append(Item("diff", finger.right, True, finger.width))
        previous = finger.right
    return items


def breaks(items):
    return sum(1 for item in items if item.new_island) - 1


def signature(items):
    return tuple(item.key() for item in items)


def copies_of(fingers, ports):
    """Copies of one series stack, which may be exchanged as wholes.

    A copy is a pair of fingers joined by an inner node of their own (a net that
    is no port, supply or gate and touches only those two).  Two copies are alike
    where renaming one's inner node gives the other's shapes.  Returns the inner
    nodes of each kind of copy, in the order of the fingers, for kinds with more
    than one copy.
    """
    touching = inner_nodes(fingers, ports)
    kinds = {}
    for net, indices in touching.items():
        if len(indices) != 2:
            continue
        others = {other for index in indices for other in (fingers[index].left, fingers[index].right)} - {net}
        if others & set(touching):
            continue
        shape = tuple(sorted(renamed(fingers[index], net, "").shape() for index in indices))
        kinds.setdefault(shape, []).append((min(indices), net))
    return [[net for _, net in sorted(group)] for _, group in sorted(kinds.items()) if len(group) > 1]


def inner_nodes(fingers, ports, gates=None):
    """The fingers that touch each net of the row that is no port, supply or gate: the inner nodes of
    series stacks."""
    gates = {f.gate for f in fingers} if gates is None else gates
    touching = {}
    for index, finger in enumerate(fingers):
        for net in {finger.left, finger.right}:
            if net not in ports and net not in rules.NETS and net not in gates:
                touching.setdefault(net, []).append(index)
    return touching


def renamed(finger, old, new):
    return Finger(finger.device, finger.gate, new if finger.left == old else finger.left,
                  new if finger.right == old else finger.right, finger.width, finger.length)


def canonical(items, groups):
    """Items with the inner nodes of alike copies renamed in the order in which they first appear."""
    names = {}
    for group in groups:
        seen = [item.net for item in items if item.kind == "diff" and item.net in group]
        order = list(dict.fromkeys(seen))
        names.update({net: group[position] for position, net in enumerate(order)})
    if not names:
        return items
    return [Item(item.kind, names.get(item.net, item.net), item.contacted, item.width, item.length, item.new_island)
            for item in items]


def orders(fingers, counts, ports, fits, identical=True, bound=None):
    """Every distinct row of these fingers in any order and orientation that `fits` accepts.

    `fits(items)` is a lower bound test on a finished row, and `bound(items,
    remaining)` one on a row begun with `remaining` fingers still to come.
    Fingers of the same shape are interchangeable, so only the first unused
    one of a shape is tried, and copies of one series stack are interchangeable
    as wholes, so a copy is begun only after the copy before it; rows are told
    apart by their items with the copies' inner nodes renamed in order.  With
    `identical` false every permutation is kept, which only the tests of these
    symmetries want.
    """
    found = {}
    groups = copies_of(fingers, ports) if identical else []
    copy_of = {}
    for group in groups:
        for position, net in enumerate(group):
            for index, finger in enumerate(fingers):
                if net in (finger.left, finger.right):
                    copy_of[index] = (tuple(group), position)

    def begun(group, position, used):
        """True where some finger of the copy before this one is placed already."""
        return position == 0 or any(copy_of.get(index) == (group, position - 1) for index in used)

    def extend(sequence, used):
        if len(sequence) == len(fingers):
            items = chain(sequence, counts, ports)
            if fits(items):
                key = signature(canonical(items, groups)) if identical else (signature(items), tuple(sequence))
                found.setdefault(key, (sequence, items))
            return
        if bound is not None and sequence and not bound(chain(sequence, counts, ports), len(fingers) - len(sequence)):
            return
        tried = set()
        for index, finger in enumerate(fingers):
            if index in used or (identical and finger.shape() in tried):
                continue
            if index in copy_of and not begun(*copy_of[index], used):
                continue
            tried.add(finger.shape())
            for oriented in (finger, finger.flipped()):
                if oriented.left == oriented.right and oriented is not finger:
                    continue
                extend(sequence + [oriented], used | {index})

    extend([], frozenset())
    keys = sorted(found) if identical else sorted(found, key=repr)
    return [found[key] for key in keys]


def mirrored(sequence):
    return [finger.flipped() for finger in reversed(sequence)]
