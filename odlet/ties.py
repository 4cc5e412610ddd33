from typing import NamedTuple

import klayout.db as db
import numpy as np

from . import rules

GRID = 10
KINDS = (("p+", "LU.d1"), ("n+", "LU.d"))


class TieError(ValueError):
    pass


class Tie(NamedTuple):
    kind: str
    rule: str
    distance: int         # nm
    x: int
    y: int


def tie_activ(shapes):
    """Substrate ties are Activ in pSD outside NWell, and NWell ties are Activ in NWell without pSD."""
    activ, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    return {"p+": ((activ & psd) - nwell).merged(), "n+": ((activ & nwell) - psd).merged()}


def covered(region, origin, columns, rows):
    """Pixels of the 10 nm grid that the region covers whole, indexed [row][column] from the origin."""
    pixels = np.zeros((rows, columns), dtype=bool)
    step = db.Vector(GRID, GRID)
    for polygon in region.merged().each():
        edges = list(polygon.each_edge())
        if all(edge.x1 % GRID == 0 and edge.y1 % GRID == 0 and (edge.dx() == 0 or edge.dy() == 0)
               for edge in edges):
            # rectilinear on the grid, so the trapezoids are whole pixels
            for piece in polygon.decompose_trapezoids():
                box = piece.bbox()
                pixels[(box.bottom - origin.y) // GRID:(box.top - origin.y) // GRID,
                       (box.left - origin.x) // GRID:(box.right - origin.x) // GRID] = True
            continue
        box = polygon.bbox()
        left, bottom = (box.left - origin.x) // GRID, (box.bottom - origin.y) // GRID
        right, top = -(-(box.right - origin.x) // GRID), -(-(box.top - origin.y) // GRID)
        areas = db.Region(polygon).rasterize(origin + db.Vector(left * GRID, bottom * GRID), step, step,
                                             right - left, top - bottom)
        pixels[bottom:top, left:right] |= np.array(areas) > GRID * GRID - 0.5
    return pixels


def reach(tie, conts):
    """Grid steps from the nearest Cont to every grid point of the tie, -1 where no Cont reaches."""
    box = tie.bbox()
    left, bottom = box.left // GRID * GRID, box.bottom // GRID * GRID
    columns, rows = -(-(box.right - left) // GRID), -(-(box.top - bottom) // GRID)
    origin = db.Point(left, bottom)
    pixels = np.pad(covered(tie, origin, columns, rows), 1)
    under = np.pad(covered(conts & tie, origin, columns, rows), 1) & pixels

    # grid points and the grid edges between them that lie on a covered pixel
    def corners(grid):
        return grid[:-1, :-1] | grid[:-1, 1:] | grid[1:, :-1] | grid[1:, 1:]

    points = corners(pixels)
    east = (pixels[:-1, 1:] | pixels[1:, 1:]).ravel()
    north = (pixels[1:, :-1] | pixels[1:, 1:]).ravel()
    width = columns + 1

    # breadth first from the points under a Cont
    steps = np.full(points.size, -1, dtype=np.int64)
    slot = np.zeros(points.size, dtype=np.int64)
    front = np.flatnonzero(corners(under))
    steps[front] = 0
    step = 0
    while front.size:
        step += 1
        near = np.concatenate((front[east[front]] + 1, front[east[front - 1]] - 1,
                               front[north[front]] + width, front[north[front - width]] - width))
        near = near[steps[near] < 0]

        # one copy of each point, the one written last into its slot
        order = np.arange(near.size)
        slot[near] = order
        front = near[slot[near] == order]
        steps[front] = step
    return steps.reshape(points.shape), points, east.reshape(points.shape), north.reshape(points.shape), origin


def farthest(tie, conts, kind):
    """Distance in nm and place of the tie's point farthest from a Cont, along the tie.

    The distance is the Manhattan length of the shortest path along the lines of the
    10 nm grid inside the tie, and the far point can lie halfway along a grid edge.
    A Manhattan path is never shorter than the Euclidean one inside the Activ.
    """
    if tie.is_empty():
        raise TieError(f"no {kind} tie Activ")
    if (conts & tie).is_empty():
        raise TieError(f"no Cont on the {kind} tie")
    steps, points, east, north, origin = reach(tie, conts)
    lost = points & (steps < 0)
    if lost.any():
        row, column = np.argwhere(lost)[0]
        x, y = origin.x + column * GRID, origin.y + row * GRID
        raise TieError(f"{kind} tie Activ at {x / 1000:.3f} {y / 1000:.3f} reaches no Cont")

    # in half steps, grid points first, then the middle of each grid edge
    at_points = np.where(points, 2 * steps, -1)
    across = np.full(points.shape, -1, dtype=np.int64)
    upward = np.full(points.shape, -1, dtype=np.int64)
    across[:, :-1] = np.where(east[:, :-1], steps[:, :-1] + steps[:, 1:] + 1, -1)
    upward[:-1, :] = np.where(north[:-1, :], steps[:-1, :] + steps[1:, :] + 1, -1)
    halves, row, column, dx, dy = -1, 0, 0, 0, 0
    for grid, shift_x, shift_y in ((at_points, 0, 0), (across, 1, 0), (upward, 0, 1)):
        best = grid.argmax()
        if grid.flat[best] > halves:
            halves, dx, dy = grid.flat[best], shift_x, shift_y
            row, column = np.unravel_index(best, grid.shape)
    if halves < 0:
        raise TieError(f"{kind} tie Activ is narrower than the {GRID} nm grid")
    x = origin.x + column * GRID + dx * GRID // 2
    y = origin.y + row * GRID + dy * GRID // 2
    return int(halves) * GRID // 2, int(x), int(y)


def farthest_ties(shapes):
    """The p+ and n+ tie, each with its distance and place farthest from a Cont of the cell."""
    ties = tie_activ(shapes)
    found = []
    for kind, rule in KINDS:
        distance, x, y = farthest(ties[kind], shapes["Cont"], kind)
        found.append(Tie(kind, rule, distance, x, y))
    return found


def tie_rules(shapes):
    """LU.d for NWell ties and LU.d1 for substrate ties, at the far point of each."""
    found = []
    for tie in farthest_ties(shapes):
        if tie.distance > round(rules.rule(tie.rule) * 1000):
            found.append((tie.rule, db.Box(tie.x, tie.y, tie.x, tie.y)))
    return found
