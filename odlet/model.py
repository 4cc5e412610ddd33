"""Constraint model of a cell's placement and Metal1 routing, solved with CP-SAT.

All lengths are integers in steps of 10 nm.  Every shape has a height fixed
by the template and left and right edges that are linear in the model's
variables, so each spacing rule becomes a pair of linear constraints with
one Boolean for the side.
"""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import rules
from .rules import grid

SEED = 1
WORK_LIMIT = 20.0   # CP-SAT deterministic time, per width tried


class ModelError(RuntimeError):
    pass


def g(value):
    return grid(value)


# template heights in grid steps
Y = {
    "vss": (g(rules.VSS_RAIL[0]), g(rules.VSS_RAIL[1])),
    "vdd": (g(rules.VDD_RAIL[0]), g(rules.VDD_RAIL[1])),
    "nmos_top": g(rules.NMOS_ACTIV[1]),
    "pmos_bottom": g(rules.PMOS_ACTIV[0]),
    "nmos_pad": (g(rules.NMOS_PAD[0]), g(rules.NMOS_PAD[1])),
    "pmos_pad": (g(rules.PMOS_PAD[0]), g(rules.PMOS_PAD[1])),
}

R = {name: g(value) for name, value in rules.KIT_RULES.items() if not name.startswith(("LU",))}
COLUMN_HALF = 11          # Metal1 net column, 0.22 um wide, for a Via1 with V1.c on both sides
LANDING_HALF = 15         # Via1 landing height on a column: half of V1.a plus V1.c1
JOG_HALF = 8              # horizontal Metal1 jogs are M1.a tall


@dataclass
class Rect:
    layer: str
    net: str
    y0: int
    y1: int
    left: object          # linear expression of model variables, or int
    right: object
    role: str = ""


@dataclass
class Solution:
    name: str
    sites: int
    width: int
    values: dict
    rects: list
    order: dict
    tracks: dict
    proof: str
    wall: float = 0.0
    extra: dict = field(default_factory=dict)


def contact_rows(y0, y1):
    """Cont positions across a diffusion finger of height y1 - y0, centred."""
    cont, space, enclosure = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    count = max(1, (y1 - y0 - 2 * enclosure + space) // (cont + space))
    span = count * cont + (count - 1) * space
    start = y0 + (y1 - y0 - span) // 2
    return [(start + i * (cont + space), start + i * (cont + space) + cont) for i in range(count)]


class CellModel:
    """Builds the model for one width in sites."""

    def __init__(self, name, rows, pins):
        self.name = name
        self.rows = rows            # {"nmos": [Item], "pmos": [Item]}
        self.pins = pins            # signal pins, in order

    def lower_bound_sites(self):
        best = 0
        for items in self.rows.values():
            length = 2 * g(rules.DEVICE_MARGIN)
            for item in items:
                if item.kind == "gate":
                    length += g(item.length) + 2 * R["Cnt.f"]
                elif item.contacted:
                    length += R["Cnt.a"]
                if item.kind == "diff" and item.new_island:
                    length += 2 * R["Cnt.c"] + R["Act.b"]
            length -= R["Act.b"]
            best = max(best, -(-length // g(rules.SITE_WIDTH)))
        return max(1, best)

    def build(self, sites):
        model = cp_model.CpModel()
        width = sites * g(rules.SITE_WIDTH)
        margin = g(rules.DEVICE_MARGIN)
        edge = g(rules.EDGE_METAL_MARGIN)
        rects = []
        variables = {}
        terminals = {}      # net -> list of (rect, jog y0, jog y1)

        def var(name, low, high):
            v = model.NewIntVar(low, high, name)
            variables[name] = v
            return v

        # rows
        for kind, items in self.rows.items():
            nmos = kind == "nmos"
            previous = None
            for index, item in enumerate(items):
                x = var(f"{kind}.{index}.x", 0, width)
                if item.kind == "diff":
                    if item.new_island:
                        active_left = var(f"{kind}.{index}.act", margin, width)
                        if previous is not None:
                            model.Add(active_left >= variables[f"{kind}.{index - 1}.act_right"] + R["Act.b"])
                        model.Add(x >= active_left + R["Cnt.c"])
                    else:
                        model.Add(x >= previous + g(items[index - 1].length) + R["Cnt.f"])
                    is_last = index + 1 == len(items) or items[index + 1].new_island
                    if is_last:
                        act_right = var(f"{kind}.{index}.act_right", 0, width - margin)
                        model.Add(act_right == x + R["Cnt.a"] + R["Cnt.c"])
                    wide = g(self.finger_width(items, index))
                    ay0, ay1 = self.activ_y(nmos, wide)
                    conts = contact_rows(ay0, ay1)
                    y0, y1 = conts[0][0] - R["M1.c1"], conts[-1][1] + R["M1.c1"]
                    if item.net in rules.NETS:
                        if nmos:
                            y0 = Y["vss"][0]
                        else:
                            y1 = Y["vdd"][1]
                    rect = Rect("Metal1", item.net, y0, y1, x, x + R["Cnt.a"], f"{kind}.{index}.cont")
                    rects.append(rect)
                    if item.net not in rules.NETS:
                        middle = (conts[0][0] + conts[-1][1]) // 2
                        terminals.setdefault(item.net, []).append((rect, middle - JOG_HALF, middle + JOG_HALF))
                else:
                    model.Add(x >= previous + R["Cnt.a"] + R["Cnt.f"])
                    pad_centre = var(f"{kind}.{index}.pad", 0, width)
                    half = g(rules.PAD_SIZE) // 2
                    model.Add(pad_centre - half <= x)
                    model.Add(pad_centre + half >= x + g(item.length))
                    pad = Y["nmos_pad"] if nmos else Y["pmos_pad"]
                    rects.append(Rect("GatPoly", item.net, pad[0], pad[1], pad_centre - half,
                                      pad_centre + half, f"{kind}.{index}.pad"))
                    ay0, ay1 = self.activ_y(nmos, g(item.width))
                    if nmos:
                        line = (ay0 - R["Gat.c"], pad[0])
                    else:
                        line = (pad[1], ay1 + R["Gat.c"])
                    rects.append(Rect("GatPoly", item.net, line[0], line[1], x, x + g(item.length),
                                      f"{kind}.{index}.gate"))
                    cy = (pad[0] + pad[1]) // 2
                    m1 = Rect("Metal1", item.net, cy - R["Cnt.a"] // 2, cy + R["Cnt.a"] // 2,
                              pad_centre - R["Cnt.a"] // 2 - R["M1.c1"],
                              pad_centre + R["Cnt.a"] // 2 + R["M1.c1"], f"{kind}.{index}.padm1")
                    rects.append(m1)
                    terminals.setdefault(item.net, []).append((m1, m1.y0, m1.y1))
                previous = x

        # net columns on Metal2 tracks, with a jog from each terminal
        tracks = {}
        pitch = g(rules.M2_PITCH)
        offset = g(rules.M2_OFFSET)
        for net, ends in sorted(terminals.items()):
            k = var(f"track.{net}", 0, sites - 1)
            tracks[net] = k
            centre = offset + pitch * k
            model.Add(centre - COLUMN_HALF >= edge)
            model.Add(centre + COLUMN_HALF <= width - edge)
            y0 = min(j0 for _, j0, _ in ends)
            y1 = max(j1 for _, _, j1 in ends)
            y0, y1 = self.reach_access(y0, y1)
            rects.append(Rect("Metal1", net, y0, y1, centre - COLUMN_HALF, centre + COLUMN_HALF, f"column.{net}"))
            for index, (rect, j0, j1) in enumerate(ends):
                left = var(f"jog.{net}.{index}.l", 0, width)
                right = var(f"jog.{net}.{index}.r", 0, width)
                model.AddMinEquality(left, [rect.left, centre - COLUMN_HALF])
                model.AddMaxEquality(right, [rect.right, centre + COLUMN_HALF])
                rects.append(Rect("Metal1", net, j0, j1, left, right, f"jog.{net}.{index}"))

        # one contacted island on each outer band at least
        area = round(rules.rule("M1.d") / rules.GRID_UM ** 2)
        height = g(rules.OUTER_P_ISLAND[1]) - g(rules.OUTER_P_ISLAND[0])
        least = max(-(-area // height), R["V1.a"] + 2 * R["V1.c1"])
        for net, band in (("VSUB", rules.OUTER_P_ISLAND), ("VNW", rules.OUTER_N_ISLAND)):
            left = var(f"island.{net}.l", edge, width - edge)
            right = var(f"island.{net}.r", edge, width - edge)
            model.Add(right - left >= least)
            rects.append(Rect("Metal1", net, g(band[0]), g(band[1]), left, right, f"island.{net}"))

        # signal metal keeps clear of the cell edges
        for rect in rects:
            if rect.layer == "Metal1" and rect.net not in rules.NETS:
                model.Add(rect.left >= edge)
                model.Add(rect.right <= width - edge)
            if rect.layer == "GatPoly":
                model.Add(rect.left >= margin)
                model.Add(rect.right <= width - margin)

        self.spacing(model, rects)

        # shortest Metal1, then everything packed to the left so that ties break the same way
        length = sum(r.right - r.left for r in rects if r.layer == "Metal1" and r.role.startswith("jog"))
        packing = sum(v for name, v in variables.items() if not name.startswith(("jog.", "island.")))
        model.Minimize(length * 100 * width + packing)
        return model, variables, rects, tracks, width

    def spacing(self, model, rects):
        space = {"Metal1": R["M1.b"], "GatPoly": R["Gat.b"]}
        for i, a in enumerate(rects):
            for b in rects[i + 1:]:
                if a.layer != b.layer:
                    continue
                gap = space[a.layer]
                y_gap = max(a.y0, b.y0) - min(a.y1, b.y1)
                if y_gap >= gap or (a.net == b.net and a.net in rules.NETS):
                    continue
                left_of = model.NewBoolVar("")
                right_of = model.NewBoolVar("")
                model.Add(a.right + gap <= b.left).OnlyEnforceIf(left_of)
                model.Add(b.right + gap <= a.left).OnlyEnforceIf(right_of)
                choices = [left_of, right_of]
                if a.net == b.net and y_gap <= 0:
                    touching = model.NewBoolVar("")
                    model.Add(a.left <= b.right).OnlyEnforceIf(touching)
                    model.Add(b.left <= a.right).OnlyEnforceIf(touching)
                    choices.append(touching)
                model.AddBoolOr(choices)

    def finger_width(self, items, index):
        widths = [items[j].width for j in (index - 1, index + 1)
                  if 0 <= j < len(items) and items[j].kind == "gate"]
        return max(widths) if widths else items[index].width

    def activ_y(self, nmos, wide):
        if nmos:
            return Y["nmos_top"] - wide, Y["nmos_top"]
        return Y["pmos_bottom"], Y["pmos_bottom"] + wide

    def reach_access(self, y0, y1):
        tracks = [g(rules.track_y(k)) for k in rules.ACCESS_TRACKS]
        if any(y0 <= t - LANDING_HALF and t + LANDING_HALF <= y1 for t in tracks):
            return y0, y1
        centre = (y0 + y1) // 2
        nearest = min(tracks, key=lambda t: abs(t - centre))
        return min(y0, nearest - LANDING_HALF), max(y1, nearest + LANDING_HALF)


STATUS = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible",
          cp_model.INFEASIBLE: "infeasible", cp_model.MODEL_INVALID: "invalid",
          cp_model.UNKNOWN: "unknown"}


def run(cell, sites, work_limit=WORK_LIMIT):
    model, variables, rects, tracks, width = cell.build(sites)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = work_limit
    status = solver.Solve(model)
    return STATUS[status], solver, variables, rects, tracks, width


def solve(cell, work_limit=WORK_LIMIT, max_sites=64):
    """Least width in sites, with CP-SAT's proof that one site less has no solution."""
    sites = cell.lower_bound_sites()
    tried = {}
    while sites <= max_sites:
        status, solver, variables, rects, tracks, width = run(cell, sites, work_limit)
        tried[sites] = status
        if status in ("unknown", "invalid"):
            raise ModelError(f"{cell.name}: CP-SAT gave {status} at {sites} sites "
                             f"(work limit {work_limit})")
        if status in ("optimal", "feasible"):
            if status != "optimal":
                raise ModelError(f"{cell.name}: CP-SAT hit the work limit before proving the shortest "
                                 f"Metal1 at {sites} sites")
            break
        sites += 1
    else:
        raise ModelError(f"{cell.name}: no solution up to {max_sites} sites")
    if sites > 1 and sites - 1 not in tried:
        below, *_ = run(cell, sites - 1, work_limit)
        tried[sites - 1] = below
    if sites > 1 and tried[sites - 1] != "infeasible":
        raise ModelError(f"{cell.name}: no proof that {sites - 1} sites have no solution "
                         f"({tried[sites - 1]})")
    values = {name: solver.Value(v) for name, v in variables.items()}
    solved = []
    for r in rects:
        solved.append(Rect(r.layer, r.net, r.y0, r.y1, value_of(solver, r.left),
                           value_of(solver, r.right), r.role))
    track_values = {net: solver.Value(k) for net, k in tracks.items()}
    proof = f"{sites - 1} sites: {tried.get(sites - 1, 'none')}" if sites > 1 else "one site"
    return Solution(cell.name, sites, width, values, solved, {}, track_values, proof,
                    solver.WallTime(), {"tried": tried})


def value_of(solver, expression):
    if isinstance(expression, int):
        return expression
    return solver.Value(expression)
