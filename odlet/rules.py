"""The odlet rule table for IHP SG13G2.

Every number that the model, the writers and the spacing check use is
here, in um.  Kit rules keep the names of the kit's design rule manual.
The solver works on a grid of 10 nm, so `grid()` rounds each value to
that grid in the safe direction.
"""

import math

KIT = "ihp-sg13g2"
GRID_UM = 0.01

# kit rules used by the model, the writers and the spacing check
KIT_RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space or notch
    "Act.c": 0.23,    # Activ extension beyond GatPoly, where a piece steps between finger widths
    "Act.d": 0.122,   # Activ area (um2)
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Gat.e": 0.09,    # GatPoly area (um2)
    "Cnt.a": 0.16,    # Cont width, exact
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "Cnt.g2": 0.09,   # pSD overlap of Cont on pSD-Activ
    "pSD.a": 0.31,    # pSD width
    "pSD.b": 0.31,    # pSD space
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.i": 0.30,    # pSD enclosure of PFET gate
    "pSD.j": 0.30,    # pSD space to NFET gate
    "NW.a": 0.62,     # NWell width
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to N+Activ
    "NW.e": 0.24,     # NWell enclosure of NWell tie N+Activ
    "NW.f": 0.24,     # NWell space to substrate tie P+Activ
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,     # Metal1 area (um2)
    "M1.e.width": 0.30,  # wider lines than this need M1.e space
    "V1.a": 0.19,     # Via1 width, exact
    "V1.b": 0.22,     # Via1 space
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 endcap enclosure of Via1
    "Vn.a": 0.19,     # Via2 and Via3 width, exact
    "Vn.b": 0.22,     # Via2 and Via3 space
    "Mn.a": 0.20,     # Metal2 to Metal4 width
    "Mn.b": 0.21,     # Metal2 to Metal4 space
    "Mn.c": 0.005,    # Metal2 to Metal4 enclosure of the via below or above
    "Mn.c1": 0.05,    # the same, endcap
    "Mn.d": 0.144,    # Metal2 to Metal4 area (um2)
    "LU.d": 6.0,      # NWell tie Activ beyond Cont
    "LU.d1": 6.0,     # substrate tie Activ beyond Cont
}

# template: heights from the cell's VSS edge, in um
SITE_WIDTH = 0.48
HEIGHT = 5.04
TRACK_PITCH = 0.42
M2_PITCH = 0.48
M2_OFFSET = 0.24
ACCESS_TRACKS = range(3, 10)          # Metal1 tracks that may hold an access point

RAIL_HALF = 0.15                      # VSS and VDD rails, centred on the cell edges
VSS_RAIL = (-0.15, 0.15)
VDD_RAIL = (4.89, 5.19)

OUTER_P_ACTIV = (0.30, 0.60)
OUTER_P_PSD = (0.27, 0.63)
OUTER_P_ISLAND = (0.33, 0.63)
VSUB_RAIL = (0.39, 0.63)

NMOS_ACTIV = (0.93, 1.43)
NMOS_PAD = (1.50, 1.80)
INNER_P_ACTIV = (1.87, 2.17)
INNER_P_PSD = (1.84, 2.20)

NWELL_BOTTOM = 2.41
INNER_N_ACTIV = (2.65, 2.95)
PMOS_PAD = (3.02, 3.32)
PMOS_ACTIV = (3.39, 4.11)
PMOS_PSD = (2.98, 4.41)
OUTER_N_ACTIV = (4.44, 4.74)
OUTER_N_ISLAND = (4.41, 4.71)
VNW_RAIL = (4.41, 4.65)

# passages: a lane under the NMOS row and a top line over the PMOS row, both Metal1
LANE = (0.81, 0.97)
TOP_LINE = (3.88, 4.04)

SIDE_WIDTH = 0.30                     # ring side Activ, centred on each cell edge
P_SIDE = (0.30, 2.17)
N_SIDE = (2.65, 4.74)
DEVICE_MARGIN = 0.36                  # device Activ from the cell edge
EDGE_METAL_MARGIN = 0.09              # signal Metal1 from the cell edge, half of M1.b

# fingers
MIN_FINGER = 0.30                     # Cnt.a plus two Cnt.c
MAX_FINGER = {"nmos": 0.50, "pmos": 0.72}
GATE_LENGTH = 0.13
PAD_SIZE = 0.30                       # GatPoly pad: Cnt.a plus two Cnt.d

# cells wider than this contact each inner band through islands
INNER_CONTACT_SITES = 16
INNER_CONTACT_PITCH = 12.0

# tap
TAP_SITES = 2
TAP_VSUB_COLUMN = 0.24                # via stack x centres, one Metal2 track each
TAP_VNW_COLUMN = 0.72
STACK_LANDING = (0.20, 0.72)          # Metal3 and Metal4 pads, x by y, clear of the cell edges by half of Mn.b

# block: VDD and VSS Metal4 straps wide enough for two cuts in each via stack (Mn.d)
POWER_STRAP_WIDTH = 0.80

# supplies seen by the rings
NETS = {"VDD": "power", "VSS": "ground", "VNW": "nwell", "VSUB": "substrate"}

# kit layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 4),
}


def rule(name):
    return KIT_RULES[name]


def grid(value_um, up=True):
    """Round a length in um to the 10 nm grid, up for minima and down for maxima."""
    steps = value_um / GRID_UM
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return int(steps)


def check_kit(name):
    if name != KIT:
        raise ValueError(f"odlet supports only {KIT}, not {name}")
    return name


def vertical_budget(table=None):
    """Recompute the template's vertical spacings; return a list of (rule, needed, got)."""
    t = dict(globals()) if table is None else table
    rows = [
        ("M1.b", rule("M1.b"), t["OUTER_P_ISLAND"][0] - t["VSS_RAIL"][1]),
        ("Act.b", rule("Act.b"), t["NMOS_ACTIV"][0] - t["OUTER_P_ACTIV"][1]),
        ("pSD.j", rule("pSD.j"), t["NMOS_ACTIV"][0] - t["OUTER_P_PSD"][1]),
        ("Gat.d", rule("Gat.d"), t["NMOS_PAD"][0] - t["NMOS_ACTIV"][1]),
        ("Cnt.e", rule("Cnt.e"), (sum(t["NMOS_PAD"]) - rule("Cnt.a")) / 2 - t["NMOS_ACTIV"][1]),
        ("Gat.d", rule("Gat.d"), t["INNER_P_ACTIV"][0] - t["NMOS_PAD"][1]),
        ("Cnt.e", rule("Cnt.e"), t["INNER_P_ACTIV"][0] - (sum(t["NMOS_PAD"]) + rule("Cnt.a")) / 2),
        ("pSD.d", rule("pSD.d"), t["INNER_P_PSD"][0] - t["NMOS_ACTIV"][1]),
        ("pSD.c1", rule("pSD.c1"), t["INNER_P_ACTIV"][0] - t["INNER_P_PSD"][0]),
        ("NW.f", rule("NW.f"), t["NWELL_BOTTOM"] - t["INNER_P_ACTIV"][1]),
        ("NW.e", rule("NW.e"), t["INNER_N_ACTIV"][0] - t["NWELL_BOTTOM"]),
        ("pSD.d1", rule("pSD.d1"), t["PMOS_PSD"][0] - t["INNER_N_ACTIV"][1]),
        ("Gat.d", rule("Gat.d"), t["PMOS_PAD"][0] - t["INNER_N_ACTIV"][1]),
        ("Cnt.e", rule("Cnt.e"), (sum(t["PMOS_PAD"]) - rule("Cnt.a")) / 2 - t["INNER_N_ACTIV"][1]),
        ("Gat.d", rule("Gat.d"), t["PMOS_ACTIV"][0] - t["PMOS_PAD"][1]),
        ("Cnt.e", rule("Cnt.e"), t["PMOS_ACTIV"][0] - (sum(t["PMOS_PAD"]) + rule("Cnt.a")) / 2),
        ("pSD.i", rule("pSD.i"), t["PMOS_PSD"][1] - t["PMOS_ACTIV"][1]),
        ("pSD.c", rule("pSD.c"), t["PMOS_ACTIV"][0] - t["PMOS_PSD"][0]),
        ("Act.b", rule("Act.b"), t["OUTER_N_ACTIV"][0] - t["PMOS_ACTIV"][1]),
        ("pSD.d1", rule("pSD.d1"), t["OUTER_N_ACTIV"][0] - t["PMOS_PSD"][1]),
        ("NW.e", rule("NW.e"), t["HEIGHT"] - t["OUTER_N_ACTIV"][1]),
        ("M1.b", rule("M1.b"), t["VDD_RAIL"][0] - t["OUTER_N_ISLAND"][1]),
        # the lane under a contact raised to the top of the NMOS Activ, and the top line over one
        # lowered to the bottom of the PMOS Activ, each one Cont with its Metal1 endcap
        ("M1.b", rule("M1.b"), t["LANE"][0] - t["OUTER_P_ISLAND"][1]),
        ("M1.b", rule("M1.b"), t["NMOS_ACTIV"][1] - rule("Cnt.c") - rule("Cnt.a") - rule("M1.c1") - t["LANE"][1]),
        ("M1.b", rule("M1.b"), t["TOP_LINE"][0] - (t["PMOS_ACTIV"][0] + rule("Cnt.c") + rule("Cnt.a")
                                                   + rule("M1.c1"))),
        ("M1.b", rule("M1.b"), t["OUTER_N_ISLAND"][0] - t["TOP_LINE"][1]),
        ("Gat.d", rule("Gat.d"), t["NMOS_ACTIV"][0] - rule("Gat.c") - t["OUTER_P_ACTIV"][1]),
        ("Gat.d", rule("Gat.d"), t["OUTER_N_ACTIV"][0] - t["PMOS_ACTIV"][1] - rule("Gat.c")),
        ("Cnt.c", rule("Cnt.c"), (t["OUTER_P_ACTIV"][1] - t["OUTER_P_ACTIV"][0] - rule("Cnt.a")) / 2),
        ("Cnt.c", rule("Cnt.c"), (t["OUTER_N_ACTIV"][1] - t["OUTER_N_ACTIV"][0] - rule("Cnt.a")) / 2),
        # a 0.30 um Metal2 landing on a shared rail between two rows' VSUB or VNW rails
        ("Mn.b", rule("Mn.b"), (2 * t["VSUB_RAIL"][0] - 0.30) / 2),
        ("Mn.b", rule("Mn.b"), (2 * (t["HEIGHT"] - t["VNW_RAIL"][1]) - 0.30) / 2),
        # Metal2 and Metal3 landing of a via stack from a power strap down to a rail
        ("Mn.d", rule("Mn.d"), strap_landing(t["POWER_STRAP_WIDTH"])),
    ]
    return rows


def strap_landing(width):
    """Area of the Metal2 or Metal3 landing under a strap: its cuts keep Mn.c1 from the strap's edges."""
    pitch = rule("Vn.a") + rule("Vn.b")
    cuts = int((width - 2 * rule("Mn.c1") + rule("Vn.b")) / pitch + 1e-9)
    if cuts < 1:
        return 0.0
    across = cuts * rule("Vn.a") + (cuts - 1) * rule("Vn.b") + 2 * rule("Mn.c")
    return round(across * (rule("Vn.a") + 2 * rule("Mn.c1")), 6)


def budget_faults(table=None):
    return [(name, need, got) for name, need, got in vertical_budget(table)
            if got < need - 1e-9]


def track_y(k):
    return round(k * TRACK_PITCH, 4)


def m2_track_x(k):
    return round(M2_OFFSET + k * M2_PITCH, 4)
