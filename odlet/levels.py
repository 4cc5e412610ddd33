"""Heights of a cell's Metal1 levels and of the contacts in its rows, in steps of 10 nm."""

from . import rules
from .rules import grid


class ModelError(RuntimeError):
    pass


def g(value):
    return grid(value)


R = {name: g(value) for name, value in rules.KIT_RULES.items() if not name.startswith("LU")}
WIRE = R["M1.a"]                       # 16
SPACE = R["M1.b"]                      # 18
HALF = SPACE // 2
WIDE = 2 * g(rules.rule("V1.a") / 2 + rules.rule("V1.c"))     # 0.22 um, so the Via1 centres on the grid
LANDING_HALF = 15                      # half of V1.a plus V1.c1, on the grid
EDGE = g(rules.EDGE_METAL_MARGIN)      # 9
MARGIN = g(rules.DEVICE_MARGIN)        # 36
# pad strip poly keeps Gat.d, and its Cont Cnt.e, from the ring side Activ at the cell edge
POLY_MARGIN = g(rules.SIDE_WIDTH / 2) + max(g(rules.rule("Gat.d")), g(rules.rule("Cnt.e")) - g(rules.rule("Cnt.d")))
SITE = g(rules.SITE_WIDTH)             # 48
PITCH = g(rules.M2_PITCH)
OFFSET = g(rules.M2_OFFSET)
PAD = g(rules.PAD_SIZE)                # 30
PAD_HALF = PAD // 2
CONT = R["Cnt.a"]
PAD_METAL_HALF = {"nmos": CONT // 2, "pmos": CONT // 2 + R["M1.c1"]}
ISLAND = max(-(-round(rules.rule("M1.d") / rules.GRID_UM ** 2) // (g(rules.OUTER_P_ISLAND[1]) - g(rules.OUTER_P_ISLAND[0]))),
             R["V1.a"] + 2 * R["V1.c1"])

Y = {
    "vss": (g(rules.VSS_RAIL[0]), g(rules.VSS_RAIL[1])),
    "vdd": (g(rules.VDD_RAIL[0]), g(rules.VDD_RAIL[1])),
    "nmos_top": g(rules.NMOS_ACTIV[1]),
    "pmos_bottom": g(rules.PMOS_ACTIV[0]),
    "nmos_pad": (g(rules.NMOS_PAD[0]), g(rules.NMOS_PAD[1])),
    "npad_metal": (g(rules.NMOS_PAD[0]) + g(rules.NMOS_PAD[1]) - CONT) // 2 - R["M1.c1"],
    "pmos_pad": (g(rules.PMOS_PAD[0]), g(rules.PMOS_PAD[1])),
}

# pad Metal1 heights: the NMOS pad's Metal1 has its endcaps up and down, the PMOS pad's sideways
PAD_METAL_Y = {"nmos": (sum(Y["nmos_pad"]) // 2 - CONT // 2 - R["M1.c1"], sum(Y["nmos_pad"]) // 2 + CONT // 2 + R["M1.c1"]),
               "pmos": (sum(Y["pmos_pad"]) // 2 - CONT // 2, sum(Y["pmos_pad"]) // 2 + CONT // 2)}


def placed_contacts(kind, wide):
    """Cont positions across a diffusion finger, centred where the Metal1 keeps M1.b from the pad
    Metal1 of its row and otherwise moved away from the pad strip, or None where no room is left."""
    cont, space, enclosure = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    y0, y1 = activ_y(kind, wide)
    count = max(1, (y1 - y0 - 2 * enclosure + space) // (cont + space))
    span = count * cont + (count - 1) * space
    start = y0 + (y1 - y0 - span) // 2
    if kind == "pmos":
        start = max(start, PAD_METAL_Y["pmos"][1] + SPACE + R["M1.c1"])
    else:
        start = min(start, PAD_METAL_Y["nmos"][0] - SPACE - R["M1.c1"] - span)
    if start < y0 + enclosure or start + span > y1 - enclosure:
        return None
    return [(start + i * (cont + space), start + i * (cont + space) + cont) for i in range(count)]


def least_contacted(kind):
    least = R["Cnt.a"] + 2 * R["Cnt.c"]
    return next(wide for wide in range(least, 2 * g(rules.MAX_FINGER[kind]))
                if placed_contacts(kind, wide) is not None)


def contact_rows(kind, wide):
    rows = placed_contacts(kind, wide)
    if rows is None:
        raise ModelError(f"a {kind.upper()} finger of {wide / 100:.2f} um has no room for its Cont M1.b from "
                         f"the pad Metal1; the least such finger is {least_contacted(kind) / 100:.2f} um")
    return rows


def activ_y(kind, wide):
    if kind == "nmos":
        return Y["nmos_top"] - wide, Y["nmos_top"]
    return Y["pmos_bottom"], Y["pmos_bottom"] + wide


def contact_metal_y(kind, wide):
    conts = contact_rows(kind, wide)
    return conts[0][0] - R["M1.c1"], conts[-1][1] + R["M1.c1"]


def node_width(items, index):
    """Finger width under a diffusion node: the narrower gate beside it."""
    widths = [items[j].width for j in (index - 1, index + 1)
              if 0 <= j < len(items) and items[j].kind == "gate"]
    return g(min(widths)) if widths else g(items[index].width)


ROW_LEVEL = {"nmos": "nrow", "pmos": "prow"}
PAD_LEVEL = {"nmos": "npad", "pmos": "ppad"}
FAR_LEVEL = {"nmos": "nlane", "pmos": "ptop"}
MIDDLE = ("mid1", "mid2", "mid3")
STACK = ("nrow", "npad") + MIDDLE + ("ppad", "prow")
RAISED = "nnear"


def levels(nmos_items, pmos_items):
    """Metal1 levels as (name, y0, y1), bottom to top.

    The stack runs from the NMOS contact level to the PMOS one, each level M1.b
    from the next.  The lane under the NMOS row and the top line over the PMOS
    row lie closer than M1.b to the contact levels, so the model keeps them apart
    sideways, and a contact raised over the lane has a height of its own.
    """
    n_metal = [contact_metal_y("nmos", node_width(nmos_items, i))
               for i, item in enumerate(nmos_items) if item.kind == "diff" and item.contacted]
    p_metal = [contact_metal_y("pmos", node_width(pmos_items, i))
               for i, item in enumerate(pmos_items) if item.kind == "diff" and item.contacted]
    nrow = (min(y0 for y0, _ in n_metal), max(y1 for _, y1 in n_metal))
    prow_bottom = min(y0 for y0, _ in p_metal)
    prow = (prow_bottom, prow_bottom + WIRE)
    npad, ppad = PAD_METAL_Y["nmos"], PAD_METAL_Y["pmos"]
    stack = [("nrow",) + nrow, ("npad",) + npad]
    bottom = npad[1] + SPACE
    for name in MIDDLE:
        stack.append((name, bottom, bottom + WIRE))
        bottom += WIRE + SPACE
    stack += [("ppad",) + ppad, ("prow",) + prow]
    for (low, _, top), (high, bottom_above, _) in zip(stack, stack[1:]):
        if bottom_above - top < SPACE:
            raise ModelError(f"Metal1 levels {low} and {high} are {bottom_above - top} apart, under M1.b")
    p_top = max(y1 for _, y1 in p_metal)
    if g(rules.OUTER_N_ISLAND[0]) - p_top < SPACE or nrow[0] - g(rules.OUTER_P_ISLAND[1]) < SPACE:
        raise ModelError("device contacts come closer than M1.b to the band islands")

    # passages
    lane = (g(rules.LANE[0]), g(rules.LANE[1]))
    top = (g(rules.TOP_LINE[0]), g(rules.TOP_LINE[1]))
    _, raised, _ = near_contact("nmos")
    _, lowered, _ = near_contact("pmos")
    if raised[1] > Y["nmos_top"] - R["Cnt.c"] or npad[0] - raised[1] < SPACE:
        raise ModelError("a raised NMOS contact leaves its Activ or comes closer than M1.b to the pads")
    if lane[0] - g(rules.OUTER_P_ISLAND[1]) < SPACE or raised[0] - lane[1] < SPACE:
        raise ModelError("the lane comes closer than M1.b to the p+ islands or to a raised contact")
    if g(rules.OUTER_N_ISLAND[0]) - top[1] < SPACE or top[0] - lowered[1] < SPACE:
        raise ModelError("the top line comes closer than M1.b to the n+ islands or to a lowered contact")
    if lowered[0] < Y["pmos_bottom"] + R["Cnt.c"] or lowered[0] - ppad[1] < SPACE:
        raise ModelError("a lowered PMOS contact leaves its Activ or comes closer than M1.b to the pads")
    table = stack + [("nlane",) + lane, (RAISED,) + raised, ("ptop",) + top]
    return sorted(table, key=lambda level: (level[1], level[2]))


def near_contact(kind):
    """One Cont at the end of the Activ next to the pad strip, its Metal1 y span and its Metal1 endcap
    to each side.

    The Activ of both rows is anchored at its edge next to the pad strip, so the
    position does not depend on the finger width.  The Metal1 is exactly as tall as
    the Cont, with its endcaps sideways, so that it keeps M1.b from the pad Metal1
    and from the far line and may run along the row at its own height.
    """
    if kind == "nmos":
        top = Y["npad_metal"] - SPACE
        cont = (top - CONT, top)
    else:
        cont = (Y["pmos_bottom"] + R["Cnt.c"], Y["pmos_bottom"] + R["Cnt.c"] + CONT)
    return cont, cont, R["M1.c1"]


def far_contact(kind, wide):
    """One Cont at the end of the Activ away from the pad strip, and its Metal1 edge towards the pads."""
    y0, y1 = activ_y(kind, wide)
    if kind == "pmos":
        cont = (y1 - R["Cnt.c"] - CONT, y1 - R["Cnt.c"])
        return cont, cont[0] - R["M1.c1"]
    cont = (y0 + R["Cnt.c"], y0 + R["Cnt.c"] + CONT)
    return cont, cont[1] + R["M1.c1"]


def two_heights(kind, wide, table):
    """A supply contact of this finger width may stand at the far end of its Activ with the
    row level's line passing between it and the pad strip, M1.b from both."""
    level = {name: (y0, y1) for name, y0, y1 in table}
    _, edge = far_contact(kind, wide)
    if kind == "pmos":
        line, pads = level["prow"], level["ppad"]
        room = (pads[1] + SPACE, edge - SPACE)
    else:
        line, pads = level["nrow"], level["npad"]
        room = (edge + SPACE, pads[0] - SPACE)
    return room[1] - room[0] >= WIRE and room[0] <= line[0] and line[1] <= room[1]


def access_tracks(table):
    """The access track that a crossing between two neighbouring levels of the stack covers with its
    Via1 landing, if any."""
    tracks = {}
    stack = [level for level in table if level[0] in STACK]
    for (lower, y0, _), (upper, _, y1) in zip(stack, stack[1:]):
        for k in rules.ACCESS_TRACKS:
            y = g(rules.track_y(k))
            if y0 <= y - LANDING_HALF and y + LANDING_HALF <= y1:
                tracks[lower, upper] = k
                break
    return tracks
