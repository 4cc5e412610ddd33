"""Reach of a cell's own band contacts along its ring Activ, against LU.d and LU.d1, in steps of 10 nm.

The farthest tie Activ of a ring is the far edge of its inner band, halfway
between the two paths that lead round the sides to the first and the last
Cont of the outer band.  A path is counted as its horizontal and vertical
runs inside the Activ (a Manhattan path), which is never shorter than the
Euclidean path inside the Activ.
"""

from . import rules
from .levels import EDGE, R, g

LIMIT = {"VSUB": g(rules.rule("LU.d1")), "VNW": g(rules.rule("LU.d"))}

# outer band Cont, centred on its band as geometry.contacts places it
CONT_Y = {net: ((g(band[0]) + g(band[1]) - R["Cnt.a"]) // 2, (g(band[0]) + g(band[1]) + R["Cnt.a"]) // 2)
          for net, band in (("VSUB", rules.OUTER_P_ACTIV), ("VNW", rules.OUTER_N_ACTIV))}

# from the far edge of the inner band to the near edge of an outer Cont
RISE = {"VSUB": g(rules.INNER_P_ACTIV[1]) - CONT_Y["VSUB"][1],
        "VNW": CONT_Y["VNW"][0] - g(rules.INNER_N_ACTIV[0])}

# an island's first Cont starts within this of the island's start: its Metal1 endcap and half a
# Cont pitch, because the Conts are centred on the island, and 10 nm for the rounding to 5 nm
REACH = R["M1.c1"] + (R["Cnt.a"] + R["Cnt.b"]) // 2 + 1

# a path turns down a side no nearer the cell edge than the side's inner edge or the first Cont
SIDE = min(g(rules.SIDE_WIDTH / 2), EDGE + R["M1.c1"])


def budget(net):
    """Greatest width + first Cont start + (width - last Cont end) that keeps the limit."""
    return 2 * (LIMIT[net] - RISE[net] + 2 * SIDE)


def widest(net):
    """Greatest width in grid steps that islands at both cell edges can serve."""
    nearest = EDGE + REACH
    return budget(net) - 2 * nearest
