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
    "pmos_pad": (g(rules.PMOS_PAD[0]), g(rules.PMOS_PAD[1])),
}


def contact_rows(y0, y1):
    """Cont positions across a diffusion finger of height y1 - y0, centred."""
    cont, space, enclosure = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    count = max(1, (y1 - y0 - 2 * enclosure + space) // (cont + space))
    span = count * cont + (count - 1) * space
    start = y0 + (y1 - y0 - span) // 2
    return [(start + i * (cont + space), start + i * (cont + space) + cont) for i in range(count)]


def activ_y(kind, wide):
    if kind == "nmos":
        return Y["nmos_top"] - wide, Y["nmos_top"]
    return Y["pmos_bottom"], Y["pmos_bottom"] + wide


def contact_metal_y(kind, wide):
    conts = contact_rows(*activ_y(kind, wide))
    return conts[0][0] - R["M1.c1"], conts[-1][1] + R["M1.c1"]


def node_width(items, index):
    """Finger width under a diffusion node: the narrower gate beside it."""
    widths = [items[j].width for j in (index - 1, index + 1)
              if 0 <= j < len(items) and items[j].kind == "gate"]
    return g(min(widths)) if widths else g(items[index].width)


def levels(nmos_items, pmos_items):
    """Metal1 levels as (name, y0, y1), bottom to top."""
    n_metal = [contact_metal_y("nmos", node_width(nmos_items, i))
               for i, item in enumerate(nmos_items) if item.kind == "diff" and item.contacted]
    p_metal = [contact_metal_y("pmos", node_width(pmos_items, i))
               for i, item in enumerate(pmos_items) if item.kind == "diff" and item.contacted]
    nrow = (min(y0 for y0, _ in n_metal), max(y1 for _, y1 in n_metal))
    prow_bottom = min(y0 for y0, _ in p_metal)
    prow = (prow_bottom, prow_bottom + WIRE)
    n_centre = sum(Y["nmos_pad"]) // 2
    p_centre = sum(Y["pmos_pad"]) // 2
    npad = (n_centre - CONT // 2 - R["M1.c1"], n_centre + CONT // 2 + R["M1.c1"])
    ppad = (p_centre - CONT // 2, p_centre + CONT // 2)
    table = [("nrow",) + nrow, ("npad",) + npad]
    bottom = npad[1] + SPACE
    for name in ("mid1", "mid2", "mid3"):
        table.append((name, bottom, bottom + WIRE))
        bottom += WIRE + SPACE
    table += [("ppad",) + ppad, ("prow",) + prow]
    for (low, _, top), (high, bottom_above, _) in zip(table, table[1:]):
        if bottom_above - top < SPACE:
            raise ModelError(f"Metal1 levels {low} and {high} are {bottom_above - top} apart, under M1.b")
    p_top = max(y1 for _, y1 in p_metal)
    if g(rules.OUTER_N_ISLAND[0]) - p_top < SPACE or nrow[0] - g(rules.OUTER_P_ISLAND[1]) < SPACE:
        raise ModelError("device contacts come closer than M1.b to the band islands")
    return table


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
    """The access track that a crossing between two levels covers with its Via1 landing, if any."""
    tracks = {}
    for (lower, y0, _), (upper, _, y1) in zip(table, table[1:]):
        for k in rules.ACCESS_TRACKS:
            y = g(rules.track_y(k))
            if y0 <= y - LANDING_HALF and y + LANDING_HALF <= y1:
                tracks[lower, upper] = k
                break
    return tracks
