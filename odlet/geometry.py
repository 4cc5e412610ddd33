"""Shapes of a cell in nm: the template's rails, bands and wells around the solved devices and routes."""

from dataclasses import dataclass, field

import klayout.db as db

from . import lef, rules
from .levels import (CONT, FAR_LEVEL, R, Y, activ_y, contact_metal_y, contact_rows, far_contact, g, near_contact,
                     node_width)


def nm(value_um):
    return round(value_um * 1000)


@dataclass
class Shape:
    layer: str
    box: tuple            # x0, y0, x1, y1 in nm
    net: str = ""


@dataclass
class Cell:
    name: str
    width: int            # nm
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)    # (layer, text, x, y)
    pins: dict = field(default_factory=dict)      # net -> direction

    def add(self, layer, x0, y0, x1, y1, net=""):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        self.shapes.append(Shape(layer, (x0, y0, x1, y1), net))


def template(cell, sides=True):
    """Rails, bands, sides, wells and the boundary of a row cell."""
    w = cell.width
    h = nm(rules.HEIGHT)
    cell.add("Metal1", 0, nm(rules.VSS_RAIL[0]), w, nm(rules.VSS_RAIL[1]), "VSS")
    cell.add("Metal1", 0, nm(rules.VDD_RAIL[0]), w, nm(rules.VDD_RAIL[1]), "VDD")
    cell.add("Metal2", 0, nm(rules.VSUB_RAIL[0]), w, nm(rules.VSUB_RAIL[1]), "VSUB")
    cell.add("Metal2", 0, nm(rules.VNW_RAIL[0]), w, nm(rules.VNW_RAIL[1]), "VNW")
    cell.add("NWell", 0, nm(rules.NWELL_BOTTOM), w, h)
    cell.add("prBoundary", 0, 0, w, h)
    if sides:
        for band in (rules.OUTER_P_ACTIV, rules.INNER_P_ACTIV, rules.OUTER_N_ACTIV, rules.INNER_N_ACTIV):
            cell.add("Activ", 0, nm(band[0]), w, nm(band[1]))
        for band in (rules.OUTER_P_PSD, rules.INNER_P_PSD):
            cell.add("pSD", 0, nm(band[0]), w, nm(band[1]))
        half = nm(rules.SIDE_WIDTH) // 2
        enclose = nm(rules.rule("pSD.c1"))
        for x0, x1 in ((0, half), (w - half, w)):
            cell.add("Activ", x0, nm(rules.P_SIDE[0]), x1, nm(rules.P_SIDE[1]))
            cell.add("Activ", x0, nm(rules.N_SIDE[0]), x1, nm(rules.N_SIDE[1]))
        for x0, x1 in ((0, half + enclose), (w - half - enclose, w)):
            cell.add("pSD", x0, nm(rules.OUTER_P_PSD[0]), x1, nm(rules.INNER_P_PSD[1]))


def free_spans(low, high, blocked):
    spans = []
    cursor = low
    for start, end in sorted(blocked):
        if start > cursor:
            spans.append((cursor, min(start, high)))
        cursor = max(cursor, end)
    if cursor < high:
        spans.append((cursor, high))
    return [(a, b) for a, b in spans if b > a]


def islands(cell, metal, band, island, rail, net, low, high):
    """Contacted Metal1 islands on an outer band, with Via1 to its Metal2 rail, in every free span."""
    space = nm(rules.rule("M1.b"))
    blocked = []
    for shape in metal:
        x0, y0, x1, y1 = shape.box
        if shape.net != net and min(y1, nm(island[1])) - max(y0, nm(island[0])) > -space:
            blocked.append((x0 - space, x1 + space))
    least = nm(rules.rule("M1.d")) * 1000 // (nm(island[1]) - nm(island[0]))
    least = max(least, nm(rules.rule("V1.a")) + 2 * nm(rules.rule("V1.c1")))
    made = 0
    for start, end in free_spans(low, high, blocked):
        if end - start < least:
            continue
        cell.add("Metal1", start, nm(island[0]), end, nm(island[1]), net)
        contacts(cell, start, end, band, nm(rules.rule("M1.c1")))
        vias(cell, start, end, rail, island)
        made += 1
    return made


def spread(start, end, size, space, enclosure):
    room = end - start - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + enclosure + (room - span) // 2
    first -= first % 5
    return [first + i * (size + space) for i in range(count)]


def contacts(cell, start, end, band, enclosure):
    size = nm(rules.rule("Cnt.a"))
    y0 = (nm(band[0]) + nm(band[1]) - size) // 2
    for x in spread(start, end, size, nm(rules.rule("Cnt.b")), enclosure):
        cell.add("Cont", x, y0, x + size, y0 + size)


def vias(cell, start, end, rail, island):
    size = nm(rules.rule("V1.a"))
    r0, r1 = nm(rail[0]), nm(rail[1])
    i0, i1 = nm(island[0]), nm(island[1])
    low = max(r0, i0) + nm(rules.rule("V1.c"))
    high = min(r1, i1) - nm(rules.rule("V1.c"))
    y0 = (low + high - size) // 2
    y0 -= y0 % 5
    for x in spread(start, end, size, nm(rules.rule("V1.b")), nm(rules.rule("V1.c1"))):
        cell.add("Via1", x, y0, x + size, y0 + size)


def activ_pieces(items, values, kind, first, last, start, end):
    """Activ of one piece in nm as (x0, x1, finger width): one box where its fingers are of one
    width, otherwise one box a finger.  Where two neighbouring widths differ, the wider finger's
    Activ runs Act.c past its gate, so every gate has diffusion of its own width on both sides."""
    step = 10
    gates = [j for j in range(first, last + 1) if items[j].kind == "gate"]
    widths = [g(items[j].width) for j in gates]
    if len(set(widths)) == 1:
        return [(start * step, end * step, widths[0])]
    edges = [start * step]
    for (left, wide_left), (right, wide_right) in zip(zip(gates, widths), zip(gates[1:], widths[1:])):
        left_end = values[f"{kind}.{left}.x"] + g(items[left].length)
        right_start = values[f"{kind}.{right}.x"]
        if right_start - left_end < R["Act.c"] and wide_left != wide_right:
            raise ValueError(f"gates of {wide_left / 100:.2f} and {wide_right / 100:.2f} um stand closer "
                             "than Act.c across their node")
        if wide_left > wide_right:
            edges.append((left_end + R["Act.c"]) * step)
        elif wide_left < wide_right:
            edges.append((right_start - R["Act.c"]) * step)
        else:
            edges.append((left_end + right_start) * step // 2)
    edges.append(end * step)
    return [(edges[i], edges[i + 1], widths[i]) for i in range(len(gates))]


def logic_cell(solution):
    """Shapes of a solved logic cell."""
    step = 10
    cell = Cell(solution.name, solution.width * step)
    template(cell)
    w = cell.width
    values = solution.values
    level_y = {name: (y0, y1) for name, y0, y1 in solution.levels}
    metal = []

    def metal1(x0, y0, x1, y1, net):
        shape = Shape("Metal1", (x0 * step, y0 * step, x1 * step, y1 * step), net)
        cell.shapes.append(shape)
        metal.append(shape)

    # devices
    for kind, items in solution.orders.items():
        for index, item in enumerate(items):
            x = values[f"{kind}.{index}.x"]
            if item.kind == "diff":
                wide = node_width(items, index)
                if item.new_island:
                    last = index + 1
                    while last + 1 < len(items) and not items[last + 1].new_island:
                        last += 1
                    start = values[f"{kind}.{index}.act"]
                    end = values[f"{kind}.{last}.act_end"]
                    for x0, x1, wide_gate in activ_pieces(items, values, kind, index, last, start, end):
                        ay0, ay1 = activ_y(kind, wide_gate)
                        cell.add("Activ", x0, ay0 * step, x1, ay1 * step)
                if not item.contacted:
                    continue
                if values.get(f"{kind}.{index}.top"):
                    # one Cont at the far end of the Activ, so that a line passes between it and the pads
                    (c0, c1), edge = far_contact(kind, wide)
                    cell.add("Cont", x * step, c0 * step, (x + CONT) * step, c1 * step)
                    if item.net == "VDD":
                        m0, m1 = edge, Y["vdd"][1]
                    else:
                        m0, m1 = edge, c1 + R["M1.c1"]
                    metal1(x, m0, x + CONT, m1, item.net)
                    continue
                if values.get(f"{kind}.{index}.near"):
                    # one Cont at the end of the Activ next to the pads, so that a far line passes it
                    (c0, c1), (m0, m1), side = near_contact(kind)
                    cell.add("Cont", x * step, c0 * step, (x + CONT) * step, c1 * step)
                    metal1(x - side, m0, x + CONT + side, m1, item.net)
                    continue
                for c0, c1 in contact_rows(kind, wide):
                    cell.add("Cont", x * step, c0 * step, (x + CONT) * step, c1 * step)
                m0, m1 = contact_metal_y(kind, wide)
                if item.net == "VSS":
                    m0 = Y["vss"][0]
                elif item.net == "VDD":
                    m1 = Y["vdd"][1]
                if values.get(f"{kind}.{index}.far"):
                    line = level_y[FAR_LEVEL[kind]]
                    m0, m1 = min(m0, line[0]), max(m1, line[1])
                metal1(x, m0, x + CONT, m1, item.net)
            else:
                ay0, ay1 = activ_y(kind, g(item.width))
                length = g(item.length)
                pad = values[f"{kind}.{index}.pad"]
                if kind == "nmos":
                    strip = Y["nmos_pad"]
                    line = (ay0 - R["Gat.c"], strip[0])
                else:
                    strip = Y["pmos_pad"]
                    line = (strip[1], ay1 + R["Gat.c"])
                cell.add("GatPoly", x * step, line[0] * step, (x + length) * step, line[1] * step, item.net)
                bar = (values[f"{kind}.{index}.bar_l"], values[f"{kind}.{index}.bar_r"])
                cell.add("GatPoly", bar[0] * step, strip[0] * step, bar[1] * step, strip[1] * step, item.net)
                if values.get(f"{kind}.{index}.has_pad", 1):
                    centre = (strip[0] + strip[1]) // 2
                    cell.add("Cont", (pad - CONT // 2) * step, (centre - CONT // 2) * step,
                             (pad + CONT // 2) * step, (centre + CONT // 2) * step)
        if kind == "pmos":
            inset = nm(rules.SIDE_WIDTH) // 2 + nm(rules.rule("pSD.d1"))
            cell.add("pSD", inset, nm(rules.PMOS_PSD[0]), w - inset, nm(rules.PMOS_PSD[1]))

    # metal1 as solved
    for level, net, left, right, _ in solution.segments:
        y0, y1 = level_y[level]
        metal1(left, y0, right, y1, net)
    for lower, upper, net, left, right, _ in solution.crossings:
        metal1(left, level_y[lower][0], right, level_y[upper][1], net)

    # band islands
    edge = nm(rules.EDGE_METAL_MARGIN)
    made_p = islands(cell, metal, rules.OUTER_P_ACTIV, rules.OUTER_P_ISLAND, rules.VSUB_RAIL, "VSUB", edge, w - edge)
    made_n = islands(cell, metal, rules.OUTER_N_ACTIV, rules.OUTER_N_ISLAND, rules.VNW_RAIL, "VNW", edge, w - edge)
    if not made_p or not made_n:
        raise ValueError(f"{cell.name}: no room for a band island (p+ {made_p}, n+ {made_n})")

    # pins
    pins = solution.pins
    for net in pins:
        if net not in solution.access:
            raise ValueError(f"{cell.name}: pin {net} has no access point")
        for shape in metal:
            if shape.net == net:
                cell.add("Metal1.pin", *shape.box, net)
        x, y = solution.access[net]
        cell.labels.append(("Metal1.text", net, x * step, y * step))
        cell.pins[net] = "output" if net in lef.OUTPUTS else "input"
    supply_pins(cell)
    return cell


def access_point(x_centre, y_track, shapes, net):
    """True where the Via1 landing of an access point lies inside the net's Metal1."""
    half_x = nm(rules.rule("V1.a")) // 2 + nm(rules.rule("V1.c"))
    half_y = nm(rules.rule("V1.a")) // 2 + nm(rules.rule("V1.c1"))
    region = db.Region()
    for shape in shapes:
        if shape.layer == "Metal1" and shape.net == net:
            region.insert(db.Box(*shape.box))
    landing = db.Region(db.Box(x_centre - half_x, y_track - half_y, x_centre + half_x, y_track + half_y))
    return (landing - region).is_empty()


def supply_pins(cell):
    w = cell.width
    for net, layer, band in (("VSS", "Metal1", rules.VSS_RAIL), ("VDD", "Metal1", rules.VDD_RAIL),
                             ("VSUB", "Metal2", rules.VSUB_RAIL), ("VNW", "Metal2", rules.VNW_RAIL)):
        y0, y1 = nm(band[0]), nm(band[1])
        cell.add(f"{layer}.pin", 0, y0, w, y1, net)
        cell.labels.append((f"{layer}.text", net, w // 2, (y0 + y1) // 2))
        cell.pins[net] = "inout"


def tap_cell(name="odlet_tap"):
    """Tie Activ for VSUB and VNW and via stacks to Metal4, with nothing across its side edges.

    The ties stop Act.b and NW.e inside both edges, because one cell ends rows on
    both sides and is never mirrored in x.  The neighbour's half sides close its own
    rings, and the tap gives them the pSD and NWell that they need past the edge.
    """
    cell = Cell(name, rules.TAP_SITES * nm(rules.SITE_WIDTH))
    template(cell, sides=False)
    w = cell.width
    p_inset = nm(rules.rule("Act.b"))
    n_inset = nm(rules.rule("NW.e"))
    cell.add("Activ", p_inset, nm(rules.OUTER_P_ACTIV[0]), w - p_inset, nm(rules.INNER_P_ACTIV[1]))
    cell.add("pSD", 0, nm(rules.OUTER_P_PSD[0]), w, nm(rules.INNER_P_PSD[1]))
    cell.add("Activ", n_inset, nm(rules.INNER_N_ACTIV[0]), w - n_inset, nm(rules.OUTER_N_ACTIV[1]))

    # islands over the outer bands, with Via1 to the rails
    edge = nm(rules.EDGE_METAL_MARGIN)
    cell.add("Metal1", edge, nm(rules.OUTER_P_ISLAND[0]), w - edge, nm(rules.OUTER_P_ISLAND[1]), "VSUB")
    vias(cell, edge, w - edge, rules.VSUB_RAIL, rules.OUTER_P_ISLAND)
    cell.add("Metal1", edge, nm(rules.OUTER_N_ISLAND[0]), w - edge, nm(rules.OUTER_N_ISLAND[1]), "VNW")
    vias(cell, edge, w - edge, rules.VNW_RAIL, rules.OUTER_N_ISLAND)

    # one contact column up each tie, from the outer band inwards
    size = nm(rules.rule("Cnt.a"))
    x0 = (w - size) // 2
    for net, band, island, inner_edge in (("VSUB", rules.OUTER_P_ACTIV, rules.OUTER_P_ISLAND, rules.INNER_P_ACTIV[1]),
                                          ("VNW", rules.OUTER_N_ACTIV, rules.OUTER_N_ISLAND, rules.INNER_N_ACTIV[0])):
        ys = contact_column(band, inner_edge)
        for y in ys:
            cell.add("Cont", x0, y, x0 + size, y + size)
        end = nm(rules.rule("M1.c1"))
        if nm(inner_edge) > nm(island[1]):
            y0, y1 = nm(island[0]), max(ys) + size + end
        else:
            y0, y1 = min(ys) - end, nm(island[1])
        cell.add("Metal1", x0 - end, y0, x0 + size + end, y1, net)

    for net, column, rail in (("VSUB", rules.TAP_VSUB_COLUMN, rules.VSUB_RAIL),
                              ("VNW", rules.TAP_VNW_COLUMN, rules.VNW_RAIL)):
        stack(cell, net, nm(column), rail)
    supply_pins(cell)
    return cell


def contact_column(band, inner_edge):
    """Cont y positions from the middle of an outer band towards the tie's inner edge, at Cnt.b."""
    size = nm(rules.rule("Cnt.a"))
    pitch = size + nm(rules.rule("Cnt.b"))
    enclose = nm(rules.rule("Cnt.c"))
    first = (nm(band[0]) + nm(band[1]) - size) // 2
    if nm(inner_edge) > first:
        return list(range(first, nm(inner_edge) - enclose - size + 1, pitch))
    return list(range(first, nm(inner_edge) + enclose - 1, -pitch))


def fill_cell(name="odlet_fill_1"):
    """One site of solid tie Activ at both ring heights, because two half sides would leave an
    Act.b gap and a pSD slot; pSD stops at the cell edges, where the neighbours' pSD continues."""
    cell = Cell(name, nm(rules.SITE_WIDTH))
    template(cell, sides=False)
    w = cell.width
    cell.add("Activ", 0, nm(rules.OUTER_P_ACTIV[0]), w, nm(rules.INNER_P_ACTIV[1]))
    cell.add("pSD", 0, nm(rules.OUTER_P_PSD[0]), w, nm(rules.INNER_P_PSD[1]))
    cell.add("Activ", 0, nm(rules.INNER_N_ACTIV[0]), w, nm(rules.OUTER_N_ACTIV[1]))

    # one island on each outer band, as wide as M1.d allows between the neighbours' islands
    edge = nm(rules.EDGE_METAL_MARGIN)
    for net, band, island, rail in (("VSUB", rules.OUTER_P_ACTIV, rules.OUTER_P_ISLAND, rules.VSUB_RAIL),
                                    ("VNW", rules.OUTER_N_ACTIV, rules.OUTER_N_ISLAND, rules.VNW_RAIL)):
        cell.add("Metal1", edge, nm(island[0]), w - edge, nm(island[1]), net)
        contacts(cell, edge, w - edge, band, nm(rules.rule("M1.c1")))
        vias(cell, edge, w - edge, rail, island)
    supply_pins(cell)
    return cell


def stack(cell, net, x, rail):
    """Via2 and Via3 from a Metal2 rail up to a Metal4 pad centred on the rail."""
    size = nm(rules.rule("Vn.a"))
    enclose = nm(rules.rule("Mn.c"))
    r0, r1 = nm(rail[0]), nm(rail[1])
    y0 = (r0 + r1 - size) // 2
    y0 -= y0 % 5
    if y0 < r0 + enclose or y0 + size > r1 - enclose:
        raise ValueError("via stack does not fit its rail")
    half_w = nm(rules.STACK_LANDING[0]) // 2
    half_h = nm(rules.STACK_LANDING[1]) // 2
    cy = y0 + size // 2
    for via in ("Via2", "Via3"):
        cell.add(via, x - size // 2, y0, x + size // 2 + size % 2, y0 + size)
    for metal in ("Metal3", "Metal4"):
        cell.add(metal, x - half_w, cy - half_h, x + half_w, cy + half_h, net)
    cell.add("Metal4.pin", x - half_w, cy - half_h, x + half_w, cy + half_h, net)
    cell.labels.append(("Metal4.text", net, x, cy))
