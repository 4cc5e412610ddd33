"""Constraint model of a cell's rows and Metal1, handed to CP-SAT or z3.

Lengths are integers in steps of 10 nm.  The order of the fingers in both
rows is split into subproblems, one for each pair of row orders up to the
mirror image, so that each run places fixed sequences.  Metal1 in the
contact and pad levels of both rows is a left-to-right sequence of
segments; a VDD contact may stand at the top of the PMOS Activ, where a
line of another net passes under it, and the lane and the top line pass
contacts of other nets (odlet/passages.py).  Every input, and any other net
in a gap between pads, crosses the middle of the cell as a path, and the
paths keep one order at every height, so planarity is linear
(odlet/crossing.py).  Connectivity of the nets that join diffusion is a
flow from their first contact.
"""

from dataclasses import dataclass, field
from functools import lru_cache

from . import crossing, description, passages, rings, rows, rules
from .description import Description
from .levels import (CONT, EDGE, FAR_LEVEL, HALF, ISLAND, MARGIN, MIDDLE, OFFSET, PAD_LEVEL, PAD_METAL_HALF,
                     PITCH, RAISED, R, SITE, SPACE, WIDE, WIRE, ModelError, access_tracks, g, levels, near_contact,
                     node_width, two_heights)
from .placement import place_rows, row_length

SEED = 1
WORK_LIMIT = 20.0   # CP-SAT deterministic time of each run
RLIMIT_PER_UNIT = 6_000_000     # z3 resource count granted for one unit of CP-SAT deterministic time


def least_row(kind, items, work_limit=WORK_LIMIT):
    """The least Activ span of one row by CP-SAT on the row constraints alone, to check the forward pass."""
    model = Description()
    variables = {}

    def var(name, low, high):
        variables[name] = model.NewIntVar(low, high, name)
        return variables[name]

    place_rows(model, var, {kind: items}, 64 * SITE)
    first = variables[f"{kind}.0.act"]
    last = variables[f"{kind}.{len(items) - 1}.act_end"]
    model.Minimize(last - first)
    result = description.solve_cpsat(model, work_limit, SEED)
    if result.status != "optimal":
        raise ModelError("the row model has no proven least span")
    return result.value(last - first)


class WidthError(ModelError):
    """No layout up to the width searched."""

    def __init__(self, message, limit):
        super().__init__(message)
        self.limit = limit


@dataclass
class Slot:
    level: str
    kind: str            # "contact", "pad", "free"
    net: object          # fixed net name, or None for a free slot
    index: int           # row item index of a contact or pad
    row: str = ""


@dataclass
class Solution:
    name: str
    sites: int
    width: int
    orders: dict                 # kind -> items
    levels: list
    values: dict
    segments: list               # (level, net, left, right, role)
    crossings: list              # (lower, upper, net, left, right, access track or 0)
    access: dict                 # net -> (x, y) in grid steps
    pins: list
    proof: str
    work: float = 0.0                # CP-SAT deterministic time, or z3's resource count
    wall: float = 0.0
    extra: dict = field(default_factory=dict)


class CellModel:
    """The fingers of a cell and its signal pins; builds one subproblem at a time."""

    def __init__(self, name, fingers, pins, counts, ports, symmetry=True):
        self.name = name
        self.fingers = fingers          # {"nmos": [Finger], "pmos": [Finger]}
        self.pins = pins                # signal pins that need an access point
        self.counts = counts
        self.ports = set(ports)
        self.symmetry = symmetry        # identical fingers and mirror images solved once
        self.ring = False               # bound the reach of the band contacts in the model itself
        gates = {f.gate for kind in fingers for f in fingers[kind]}
        if not gates or gates & set(rules.NETS):
            raise ModelError(f"{name}: the model needs gates, and none on a supply net")
        self.through = {f.gate for f in fingers["nmos"]} & {f.gate for f in fingers["pmos"]}
        self.joining = {net for kind in fingers for f in fingers[kind] for net in (f.left, f.right)}
        self.folded = {net for kind in fingers for net in gates
                       if sum(f.gate == net for f in fingers[kind]) > 1}

        # a series stack at drive k is k copies, so an inner node joins two single fingers
        for kind in fingers:
            touching = {net: {fingers[kind][index].device.rsplit(".", 2)[0] for index in indices}
                        for net, indices in rows.inner_nodes(fingers[kind], self.ports, gates).items()}
            for net, devices in sorted(touching.items()):
                folded = sorted(d for d in devices if sum(f.device.startswith(d + ".") for f in fingers[kind]) > 1)
                if len(devices) == 2 and folded:
                    raise ModelError(f"{name}: {net} joins the folded {' and '.join(folded)} in one series stack; "
                                     "draw a stack at drive k as k copies, each with its own inner node")

        self.orders = {}

        # nets used in one row only never leave it, so they never enter the pad strip
        diffusion = {kind: {net for f in fingers[kind] for net in (f.left, f.right)} for kind in fingers}
        self.row_only = ((diffusion["nmos"] ^ diffusion["pmos"]) - gates - self.ports) - set(rules.NETS)

    def row_orders(self, kind, sites):
        """Row orders whose forward pass fits the width; a row begun is dropped as soon as its last gate
        and the least room of the fingers still to come pass the width."""
        if (kind, sites) not in self.orders:
            self.orders[kind, sites] = self.fitting_orders(kind, sites)
        return self.orders[kind, sites]

    def fitting_orders(self, kind, sites):
        limit = sites * SITE - 2 * MARGIN
        least = R["Gat.b"] + min(g(f.length) for f in self.fingers[kind])
        closing = R["Cnt.f"] + CONT + R["Cnt.c"]

        def bound(items, remaining):
            return row_length(items, last_gate=True) + remaining * least + closing <= limit

        return rows.orders(self.fingers[kind], self.counts, self.ports,
                           lambda items: row_length(items) <= limit, self.symmetry, bound)

    def subproblems(self, sites):
        """Order pairs whose rows fit, one of each mirror pair, best guesses first.

        The paths across the middle never cross, so a pair whose rows admit no
        order of paths that carries every input is left out, as the model would
        refute it.
        """
        nmos = self.row_orders("nmos", sites)
        pmos = self.row_orders("pmos", sites)
        groups = {kind: rows.copies_of(self.fingers[kind], self.ports) if self.symmetry else []
                  for kind in self.fingers}

        def signature(kind, items):
            return rows.signature(rows.canonical(items, groups[kind]))

        def outline(kind, sequence, items):
            """What the pairing needs of one row order, worked out once."""
            back = signature(kind, rows.chain(rows.mirrored(sequence), self.counts, self.ports))
            gates = tuple(item.net for item in items if item.kind == "gate")
            return items, back, signature(kind, items), gates, self.runs(kind, items)

        fits = lru_cache(maxsize=None)(self.crossing_fits)
        chosen = []
        p_outlines = [outline("pmos", *order) for order in pmos]
        for n_items, n_back, n_key, n_gates, n_runs in (outline("nmos", *order) for order in nmos):
            for p_items, p_back, p_key, p_gates, p_runs in p_outlines:
                if not fits(n_gates, p_gates, n_runs, p_runs):
                    continue
                key = (n_key, p_key)
                if self.symmetry and (n_back, p_back) < key:
                    continue
                lone = len({run for run in n_runs + p_runs if run is not None})
                rank = (rows.breaks(n_items) + rows.breaks(p_items), max(row_length(n_items), row_length(p_items)),
                        lone, inversions(n_gates, p_gates), key)
                chosen.append((rank, n_items, p_items))
        chosen.sort(key=lambda entry: entry[0])
        return [(n_items, p_items) for _, n_items, p_items in chosen]

    def runs(self, kind, items):
        """The runs of a row's gates that only a path can join to the other gates of their input; the nets
        that join diffusion have other ways and are left out."""
        return tuple(crossing.lone_runs(items, kind, self.through - self.joining))

    def crossing_fits(self, n_gates, p_gates, n_runs, p_runs):
        """Some order of paths carries every input and reaches every run that only a path can join."""
        return crossing.crossing_order_fits(n_gates, p_gates, self.through, n_runs, p_runs)

    def pair_fits(self, n_items, p_items):
        gates = [tuple(item.net for item in items if item.kind == "gate") for items in (n_items, p_items)]
        return self.crossing_fits(*gates, self.runs("nmos", n_items), self.runs("pmos", p_items))

    def lower_bound_sites(self):
        sites = 1
        while sites < 64:
            if self.row_orders("nmos", sites) and self.row_orders("pmos", sites):
                return sites
            sites += 1
        return sites

    def build(self, sites, nmos_items, pmos_items, objective=None):
        return Subproblem(self, sites, {"nmos": nmos_items, "pmos": pmos_items}, objective)


def inversions(n_gates, p_gates):
    """Pairs of inputs whose first gates stand in opposite orders in the two rows."""
    first = [list(dict.fromkeys(gates)) for gates in (n_gates, p_gates)]
    both = [net for net in first[0] if net in first[1]]
    where = {net: first[1].index(net) for net in both}
    return sum(where[a] > where[b] for position, a in enumerate(both) for b in both[position + 1:])


class Subproblem:
    """One CP-SAT model: both row orders fixed, placement and Metal1 free.

    Metal1 in the rows and pad strips is a sequence of segments in each
    level.  Every input crosses the middle on at least one path from an NMOS
    pad to a PMOS pad of its net, and any other net may cross from a gap
    between NMOS pads to a gap between PMOS pads.  A net with a gate in one
    row only reaches its pad through a free segment that touches it.  A path
    runs straight up through the three middle levels and may jog sideways on
    each, so the order of the paths is the same at every height and
    planarity is linear.
    """

    def __init__(self, cell, sites, items, objective=None):
        self.cell = cell
        self.sites = sites
        self.width = sites * SITE
        self.items = items
        self.model = Description()
        self.variables = {}
        self.booleans = {}
        self.shapes = set()
        self.levels = levels(items["nmos"], items["pmos"])
        self.level_y = {name: (y0, y1) for name, y0, y1 in self.levels}
        self.tracks = access_tracks(self.levels)

        gates = {kind: [item.net for item in row if item.kind == "gate"] for kind, row in items.items()}
        if not cell.pair_fits(items["nmos"], items["pmos"]):
            raise ModelError(f"{cell.name}: no order of paths across the middle carries every input")
        self.input_nets = {net for net in gates["nmos"] if net in cell.through}
        others = set()
        for row in items.values():
            for item in row:
                if item.kind == "diff" and item.contacted and item.net not in rules.NETS:
                    others.add(item.net)
        self.others = sorted(others)
        self.row_only = cell.row_only & others
        self.drop_nets = (cell.folded | others) - set(rules.NETS) - cell.row_only
        self.far_capable = passages.far_capable(items, self.others, self.drop_nets)
        self.near_capable = passages.near_capable(items, self.others, self.drop_nets, self.row_only)

        self.rows()
        self.slots()
        self.ties()
        crossing.build(self)
        passages.build(self)
        self.straps()
        self.flow()
        self.access()
        if objective == "count":
            self.model.Minimize(self.pieces())
        elif objective == "metal":
            self.model.Minimize(sum(self.metal) + sum(right - left for left, right, _ in self.bars))

    def pieces(self):
        """Free segments, ties, optional paths, pads, contacts at the top of the PMOS Activ, pads off their
        gates, far segments and drops: the topology, whose shapes the Metal1 length settles."""
        count = [v["active"] for v in self.slot_list if v["slot"].kind == "free"]
        count += [v["top"] for v in self.slot_list if "top" in v]
        count += [off for _, _, off in self.bars]
        count += [v for v in self.has_pad.values() if not isinstance(v, int)]
        count += [t["active"] for t in self.tie_list]
        count += [p["present"] for p in self.path_list if not isinstance(p["present"], int)]
        count += [far["active"] for far in self.far_segments]
        count += [drop["literal"] for drop in self.drops]
        return sum(count)

    def fix_choices(self, other):
        """Take every Boolean choice of the topology of another solved subproblem of the same orders;
        the stretches and wide landings stay free for the Metal1 length to settle."""
        for name, v in self.booleans.items():
            if name not in self.shapes:
                self.model.Add(v == other.result.value(other.booleans[name]))

    def var(self, name, low, high):
        v = self.model.NewIntVar(low, high, name)
        self.variables[name] = v
        return v

    def bool(self, name, shape=False):
        v = self.model.NewBoolVar(name)
        self.variables[name] = v
        self.booleans[name] = v
        if shape:
            self.shapes.add(name)
        return v

    def height(self, lower, upper):
        return self.level_y[upper][1] - self.level_y[lower][0]

    # rows
    def rows(self):
        placed = place_rows(self.model, self.var, self.items, self.width)
        self.x, self.pad, self.has_pad, self.bars, self.joins = (
            placed.x, placed.pad, placed.has_pad, placed.bars, placed.joins)
        literals = [off for _, _, off in self.bars] + [joined for *_, joined in self.joins]
        literals += [v for v in self.has_pad.values() if not isinstance(v, int)]
        for literal in literals:
            self.booleans[literal.name] = literal

    # segments of the row and pad levels
    def slots(self):
        model = self.model
        width = self.width
        self.level_slots = {}
        self.slot_list = []
        self.bridges = []
        self.touches = []
        self.metal = []
        self.pad_slots = {}
        for name, kind, layout in (("nrow", "nmos", "row"), ("npad", "nmos", "pad"),
                                   ("ppad", "pmos", "pad"), ("prow", "pmos", "row")):
            row = self.items[kind]
            plan = []
            if layout == "row":
                contacts = [i for i, item in enumerate(row) if item.kind == "diff" and item.contacted]
                for position, index in enumerate(contacts):
                    if position:
                        plan.append(Slot(name, "free", None, -1, kind))
                    plan.append(Slot(name, "contact", row[index].net, index, kind))
            else:
                plan.append(Slot(name, "free", None, -1, kind))
                for index, item in enumerate(row):
                    if item.kind == "gate":
                        plan.append(Slot(name, "pad", item.net, index, kind))
                        plan.append(Slot(name, "free", None, -1, kind))
            made = []
            for position, slot in enumerate(plan):
                tag = f"{name}.{position}"
                v = {"slot": slot, "level": name, "position": position, "tag": tag}
                v["left"] = self.var(f"{tag}.l", 0, width)
                v["right"] = self.var(f"{tag}.r", 0, width)
                if slot.kind == "free":
                    v["active"] = self.bool(f"{tag}.on")
                    # a free segment of a pad level may carry the net of a pad beside it, touching it
                    neighbours = {plan[j].net for j in (position - 1, position + 1) if 0 <= j < len(plan)}
                    if layout == "pad":
                        neighbours -= set(self.others)
                    v["net"] = {net: self.bool(f"{tag}.{net}") if net not in neighbours | self.row_only else 0
                                for net in self.others}
                    model.Add(sum(v["net"].values()) == v["active"])
                    model.Add(v["right"] >= v["left"] + WIRE).OnlyEnforceIf(v["active"])
                    model.Add(v["left"] >= EDGE).OnlyEnforceIf(v["active"])
                    model.Add(v["right"] <= width - EDGE).OnlyEnforceIf(v["active"])
                    model.Add(v["right"] == v["left"]).OnlyEnforceIf(v["active"].Not())
                else:
                    v["active"] = 1
                    v["net"] = {net: int(net == slot.net) for net in self.others}
                    model.Add(v["left"] >= EDGE)
                    model.Add(v["right"] <= width - EDGE)
                    if slot.kind == "contact" and (kind, slot.index) in self.near_capable:
                        # raised or lowered under a far line, with its Metal1 endcaps sideways
                        v["near"] = self.bool(f"{kind}.{slot.index}.near")
                        x = self.x[kind, slot.index]
                        side = near_contact(kind)[2]
                        anchor = (x - side * v["near"], x + CONT + side * v["near"])
                    elif slot.kind == "contact":
                        x = self.x[kind, slot.index]
                        anchor = (x, x + CONT)
                    else:
                        pad = self.pad[kind, slot.index]
                        anchor = (pad - PAD_METAL_HALF[kind], pad + PAD_METAL_HALF[kind])
                    held = []
                    far = slot.net == rows.SUPPLY[kind] or (kind == "pmos" and slot.index in self.far_capable)
                    if slot.kind == "contact" and far and two_heights(kind, node_width(row, slot.index), self.levels):
                        # one Cont at the far end of the Activ, and nothing of it on this level
                        v["top"] = self.bool(f"{kind}.{slot.index}.top")
                        v["active"] = self.bool(f"{tag}.on")
                        model.Add(v["active"] + v["top"] == 1)
                        held = [v["active"]]
                    elif slot.kind == "pad" and not isinstance(self.has_pad[kind, slot.index], int):
                        # a gate whose bar merges with a neighbour's may go without a pad
                        v["active"] = self.has_pad[kind, slot.index]
                        held = [v["active"]]
                    for literal in held:
                        model.Add(v["right"] == v["left"]).OnlyEnforceIf(literal.Not())
                    model.Add(v["left"] <= anchor[0]).OnlyEnforceIf(held)
                    model.Add(v["right"] >= anchor[1]).OnlyEnforceIf(held)
                    v["stretch"] = [self.bool(f"{tag}.stretch_left", True), self.bool(f"{tag}.stretch_right", True)]
                    for side, end, edge in zip(v["stretch"], ("left", "right"), anchor):
                        model.Add(v[end] == edge).OnlyEnforceIf(held + [side.Not()])
                        for literal in held:
                            model.AddImplication(side, literal)
                made.append(v)
                self.slot_list.append(v)
                self.metal.append(v["right"] - v["left"])
                if slot.kind == "pad":
                    self.pad_slots[kind, slot.index] = v

            # two contacts of one net joined on this level over the gates between them,
            # and over supply contacts that stand at the far end of their Activ
            spanning = {position: [] for position in range(len(made))}
            for position, v in enumerate(made):
                if v["slot"].kind != "contact" or v["slot"].net not in self.others:
                    continue
                earlier = position - 2
                while earlier >= 0:
                    pair = made[earlier]
                    if pair["slot"].net == v["slot"].net:
                        bridge = self.bool(f"{name}.{earlier}.{position}.bridge")
                        self.bridges.append((pair, v, bridge))
                        for end in (pair, v):
                            if not isinstance(end["active"], int):
                                model.AddImplication(bridge, end["active"])
                        for inner in made[earlier + 1:position]:
                            if inner["slot"].kind == "free":
                                model.Add(inner["active"] == 0).OnlyEnforceIf(bridge)
                            else:
                                model.AddImplication(bridge, inner["top"])
                        model.Add(v["left"] <= pair["right"]).OnlyEnforceIf(bridge)
                        model.Add(v["left"] >= pair["left"]).OnlyEnforceIf(bridge)
                        model.Add(pair["right"] <= v["right"]).OnlyEnforceIf(bridge)
                        for inner in range(earlier + 1, position + 1):
                            spanning[inner].append(bridge)
                        break
                    if "top" not in pair:
                        break
                    earlier -= 2

            # order, half a space on each side of an active segment
            for position in range(1, len(made)):
                v = made[position]
                before = made[position - 1]
                touch = None
                kinds = (before["slot"].kind, v["slot"].kind)
                if kinds in (("pad", "free"), ("free", "pad")):
                    pad, free = (before, v) if kinds[0] == "pad" else (v, before)
                    literal = free["net"].get(pad["slot"].net, 0)
                    if not isinstance(literal, int):
                        touch = literal
                        self.touches.append((free, pad, touch))
                        model.Add(v["left"] == before["right"]).OnlyEnforceIf(touch)
                        if not isinstance(pad["active"], int):
                            model.AddImplication(touch, pad["active"])
                gap = v["left"] >= before["right"] + HALF * before["active"] + HALF * v["active"]
                exceptions = [literal.Not() for literal in spanning[position] + [touch] if literal is not None]
                model.Add(gap).OnlyEnforceIf(exceptions)
                if v["slot"].kind == "free":
                    model.Add(v["left"] == before["right"] + HALF).OnlyEnforceIf(v["active"].Not())
            if made[0]["slot"].kind == "free":
                model.Add(made[0]["left"] == 0).OnlyEnforceIf(made[0]["active"].Not())
            self.level_slots[name] = made

    def same_net(self, one, other, joined):
        """Two segments carry the same net wherever `joined` holds."""
        for net in self.others:
            mine, theirs = one["net"][net], other["net"][net]
            if isinstance(mine, int) and isinstance(theirs, int):
                if mine != theirs:
                    self.model.Add(joined == 0)
            else:
                self.model.Add(mine == theirs).OnlyEnforceIf(joined)

    # crossings from a free segment of a pad strip to its row level
    def ties(self):
        model = self.model
        width = self.width
        self.tie_list = []
        for pad_level, row_level in (("npad", "nrow"), ("ppad", "prow")):
            targets = [v for v in self.level_slots[row_level] if v["slot"].net not in rules.NETS]
            lower, upper = (row_level, pad_level) if row_level == "nrow" else (pad_level, row_level)
            track = self.tracks.get((lower, upper), 0)
            height = self.height(lower, upper)
            previous_index = None
            for gap in self.level_slots[pad_level]:
                if gap["slot"].kind != "free":
                    continue
                before = None
                for side in range(2):
                    tag = f"{gap['tag']}.tie{side}"
                    t = {"gap": gap, "levels": (lower, upper), "track": track, "tag": tag}
                    t["active"] = self.bool(f"{tag}.on")
                    t["wide"] = self.bool(f"{tag}.wide", True)
                    t["x"] = self.var(f"{tag}.x", 0, width)
                    t["right"] = t["x"] + WIRE + (WIDE - WIRE) * t["wide"]
                    t["landing"] = [self.bool(f"{tag}.to{i}") for i in range(len(targets))]
                    t["targets"] = targets
                    model.AddImplication(t["active"], gap["active"])
                    model.AddImplication(t["wide"], t["active"])
                    model.Add(sum(t["landing"]) == t["active"])
                    model.Add(gap["left"] <= t["x"]).OnlyEnforceIf(t["active"])
                    model.Add(t["right"] <= gap["right"]).OnlyEnforceIf(t["active"])
                    model.Add(t["x"] == gap["left"]).OnlyEnforceIf(t["active"].Not())
                    for on, v in zip(t["landing"], targets):
                        if v["slot"].kind == "free":
                            model.AddImplication(on, v["active"])
                        model.Add(v["left"] <= t["x"]).OnlyEnforceIf(on)
                        model.Add(t["right"] <= v["right"]).OnlyEnforceIf(on)
                        self.same_net(gap, v, on)
                    t["index"] = sum(i * on for i, on in enumerate(t["landing"]))
                    if previous_index is not None:
                        model.Add(t["index"] >= previous_index).OnlyEnforceIf(t["active"])
                    if before is not None:
                        model.AddImplication(t["active"], before["active"])
                        model.Add(t["x"] >= before["right"] + SPACE).OnlyEnforceIf(t["active"])
                    if track:
                        t["access"] = self.bool(f"{tag}.access", True)
                        step = self.var(f"{tag}.track", 0, width // PITCH)
                        model.AddImplication(t["access"], t["wide"])
                        model.Add(t["x"] + WIDE // 2 == OFFSET + PITCH * step).OnlyEnforceIf(t["access"])
                    else:
                        t["access"] = 0
                    self.metal.append(height * t["active"] + (WIDE - WIRE) * t["wide"])
                    self.tie_list.append(t)
                    before = t
                    previous_index = t["index"]

    # supply straps and band islands
    def straps(self):
        model = self.model
        width = self.width
        self.gaps = {}
        for kind, supply, net in (("nmos", "VSS", "VSUB"), ("pmos", "VDD", "VNW")):
            row = self.items[kind]
            straps = [self.x[kind, i] for i, item in enumerate(row)
                      if item.kind == "diff" and item.contacted and item.net == supply]
            edges = [EDGE - CONT - SPACE] + straps + [width - EDGE + SPACE]
            spans = [(edges[position] + CONT + SPACE, edges[position + 1] - SPACE)
                     for position in range(len(edges) - 1)]
            choices = []
            for position, (start, end) in enumerate(spans):
                room = end - start
                if isinstance(room, int):
                    choices.append(int(room >= ISLAND))
                    continue
                fits = self.bool(f"island.{net}.{position}")
                model.Add(room >= ISLAND).OnlyEnforceIf(fits)
                choices.append(fits)
            literals = [c for c in choices if not isinstance(c, int)]
            if not any(isinstance(c, int) and c for c in choices):
                model.AddBoolOr(literals)
            self.gaps[net] = (spans, choices)
            if self.cell.ring:
                self.ring_reach(net, spans, choices)

    def ring_reach(self, net, spans, choices):
        """The first and the last island of an outer band lie near enough to the cell edges that
        the farthest point of the inner band keeps LU.d or LU.d1 to their Conts."""
        model = self.model
        width = self.width
        first = self.var(f"ring.{net}.first", 0, width)
        last = self.var(f"ring.{net}.last", 0, width)
        starts, ends = [], []
        for position, ((start, end), fits) in enumerate(zip(spans, choices)):
            if isinstance(fits, int) and not fits:
                continue
            for tag, found, bound in (("first", starts, first >= start + rings.REACH),
                                      ("last", ends, last >= width - end + rings.REACH)):
                chosen = self.bool(f"ring.{net}.{tag}.{position}")
                model.Add(bound).OnlyEnforceIf(chosen)
                if not isinstance(fits, int):
                    model.AddImplication(chosen, fits)
                found.append(chosen)
        model.AddBoolOr(starts)
        model.AddBoolOr(ends)
        model.Add(first + last <= rings.budget(net) - width)

    # connectivity of the nets that join diffusion and of nets with several gates in a row
    def flow(self):
        model = self.model
        gate_nets = set(self.others) | self.cell.folded
        nodes = [v for v in self.slot_list
                 if v["slot"].net not in rules.NETS and (v["slot"].kind != "pad" or v["slot"].net in gate_nets)]
        pad_slots = {(v["slot"].row, v["slot"].index): v for v in nodes if v["slot"].kind == "pad"}
        total = len(nodes) + len(self.far_segments)
        inflow = {id(v): [] for v in nodes + self.far_segments}

        def edge(tag, literal):
            f = self.var(f"{tag}.flow", -total, total)
            model.Add(f == 0).OnlyEnforceIf(literal.Not())
            return f

        for t in self.tie_list:
            f = edge(t["tag"], t["active"])
            inflow[id(t["gap"])].append(-f)
            for on, v in zip(t["landing"], t["targets"]):
                part = self.var("", -total, total)
                model.Add(part == f).OnlyEnforceIf(on)
                model.Add(part == 0).OnlyEnforceIf(on.Not())
                inflow[id(v)].append(part)
        for p in self.path_list:
            if isinstance(p["present"], int):
                if p["net"] not in self.others:
                    continue
                f = self.var(f"{p['tag']}.flow", -total, total)
            else:
                f = edge(p["tag"], p["present"])
            inflow[id(p["below"])].append(-f)
            inflow[id(p["above"])].append(f)
        for left, right, bridge in self.bridges:
            f = edge(f"{left['tag']}.bridge", bridge)
            inflow[id(left)].append(-f)
            inflow[id(right)].append(f)
        for free, pad, touch in self.touches:
            f = edge(f"{free['tag']}.touch", touch)
            inflow[id(free)].append(-f)
            inflow[id(pad)].append(f)
        for kind, left, right, joined in self.joins:
            f = edge(f"{kind}.{left}.{right}.bar", joined)
            inflow[id(pad_slots[kind, left])].append(-f)
            inflow[id(pad_slots[kind, right])].append(f)
        for far in self.far_segments:
            for number, (v, joined) in enumerate(far["joins"]):
                f = edge(f"{far['tag']}.join{number}", joined)
                inflow[id(far)].append(-f)
                inflow[id(v)].append(f)

        # each net flows from its first contact, or from its first pad where it has no contact;
        # every gate is reached, with a pad or without one
        roots = set()
        seen = set()
        for v in sorted(nodes, key=lambda v: v["slot"].kind != "contact"):
            if v["slot"].kind != "free" and v["slot"].net not in seen:
                seen.add(v["slot"].net)
                roots.add(id(v))
        for v in nodes:
            if id(v) in roots:
                continue
            if not inflow[id(v)]:
                # nothing can reach it, so the order pair has no layout
                model.Add(v["active"] == 0) if v["slot"].kind == "free" else model.AddBoolOr([])
                continue
            model.Add(sum(inflow[id(v)]) == (v["active"] if v["slot"].kind == "free" else 1))
        for far in self.far_segments:
            model.Add(sum(inflow[id(far)]) == far["active"])

        # a free segment of a pad strip serves a path or a tie
        for level in ("npad", "ppad"):
            for v in self.level_slots[level]:
                if v["slot"].kind != "free":
                    continue
                uses = [t["active"] for t in self.tie_list if t["gap"] is v]
                uses += [p["present"] for p in self.path_list if p["below"] is v or p["above"] is v]
                model.AddBoolOr(uses).OnlyEnforceIf(v["active"])

    # every signal pin covers an access point
    def access(self):
        model = self.model
        for net in self.cell.pins:
            options = []
            if net in self.input_nets:
                options = [a for p in self.path_list if p["net"] == net for a in p["access"]
                           if not isinstance(a, int)]
            else:
                for t in self.tie_list:
                    literal = t["gap"]["net"].get(net, 0)
                    if isinstance(t["access"], int) or isinstance(literal, int):
                        continue
                    both = self.bool(f"access.{net}.{t['tag']}", True)
                    model.AddImplication(both, t["access"])
                    model.AddImplication(both, literal)
                    options.append(both)
                for p in self.path_list:
                    if isinstance(p["present"], int):
                        continue
                    literal = p["below"]["net"].get(net, 0)
                    if isinstance(literal, int):
                        continue
                    for access in p["access"]:
                        if isinstance(access, int):
                            continue
                        both = self.bool(f"access.{net}.{p['tag']}.{len(options)}", True)
                        model.AddImplication(both, access)
                        model.AddImplication(both, literal)
                        model.AddImplication(both, p["present"])
                        options.append(both)
            if not options:
                raise ModelError(f"{self.cell.name}: pin {net} has no place for an access point")
            model.AddBoolOr(options)

    # solve and read back
    def solve(self, work_limit=WORK_LIMIT, hook=None, solver="cpsat"):
        """Solve with CP-SAT under a deterministic-time limit, or decide with z3 under the rlimit scaled from it."""
        if hook is not None:
            hook(self)
        if solver == "cpsat":
            self.result = description.solve_cpsat(self.model, work_limit, SEED)
        elif solver == "z3":
            self.result = description.solve_z3(self.model, work_limit * RLIMIT_PER_UNIT)
        else:
            raise ModelError(f"no solver {solver}")
        return self.result.status

    def value(self, expression):
        return self.result.value(expression)

    def ring_excess(self):
        """How far each ring of the solved layout would pass its limit, by the bound of ring_reach;
        zero or less where it keeps it."""
        excess = {}
        for net, (spans, _) in self.gaps.items():
            starts, ends = [], []
            for span in spans:
                start, end = (self.value(edge) for edge in span)
                if end - start >= ISLAND:
                    starts.append(start + rings.REACH)
                    ends.append(self.width - end + rings.REACH)
            excess[net] = min(starts) + min(ends) - (rings.budget(net) - self.width)
        return excess

    def net_of(self, v):
        if v["slot"].kind != "free":
            return v["slot"].net
        return next(net for net, on in v["net"].items() if self.value(on))

    def raised(self, v):
        """True where a slot is a contact raised to the top of the NMOS Activ over a lane."""
        literal = self.near.get((v["slot"].row, v["slot"].index)) if v["slot"].kind == "contact" else None
        return v["slot"].row == "nmos" and literal is not None and bool(self.value(literal))

    def read(self):
        values = {name: self.value(v) for name, v in self.variables.items() if name}
        segments = []
        for v in self.slot_list:
            if self.value(v["active"]):
                slot = v["slot"]
                level = RAISED if self.raised(v) else v["level"]
                segments.append((level, self.net_of(v), self.value(v["left"]), self.value(v["right"]),
                                 f"{slot.kind}.{slot.row}.{slot.index}"))
        for far in self.far_segments:
            if self.value(far["active"]):
                net = next(net for net, on in far["net"].items() if self.value(on))
                segments.append((FAR_LEVEL[far["kind"]], net, self.value(far["left"]), self.value(far["right"]),
                                 f"far.{far['tag']}"))
        crossings = []
        access = {}
        for drop in self.drops:
            if self.value(drop["literal"]):
                x = self.value(drop["x"])
                crossings.append((FAR_LEVEL["nmos"], PAD_LEVEL["nmos"], drop["net"], x, x + WIRE, 0))
        for t in self.tie_list:
            if not self.value(t["active"]):
                continue
            net = self.net_of(t["gap"])
            left, right = self.value(t["x"]), self.value(t["right"])
            track = t["track"] if self.value(t["access"]) else 0
            levels_of = t["levels"]
            if any(self.value(on) and self.raised(v) for on, v in zip(t["landing"], t["targets"])):
                levels_of = (RAISED, levels_of[1])
            crossings.append(levels_of + (net, left, right, track))
            if track and net in self.cell.pins:
                access.setdefault(net, ((left + right) // 2, g(rules.track_y(track))))
        mids = MIDDLE
        for p in self.path_list:
            if not self.value(p["present"]):
                continue
            net = p["net"] or self.net_of(p["below"])
            xs = [self.value(x) for x in p["x"]]
            ws = [self.value(w) for w in p["w"]]
            for b, (lower, upper) in enumerate(p["boundaries"]):
                track = p["tracks"][b] if self.value(p["access"][b]) else 0
                crossings.append((lower, upper, net, xs[b], xs[b] + ws[b], track))
                if track and net in self.cell.pins:
                    access.setdefault(net, (xs[b] + ws[b] // 2, g(rules.track_y(track))))
            for k, level in enumerate(mids, start=1):
                left = min(xs[k - 1], xs[k])
                right = max(xs[k - 1] + ws[k - 1], xs[k] + ws[k])
                segments.append((level, net, left, right, f"path.{p['tag']}"))
        return values, segments, crossings, access


SOLVERS = {"cpsat": "CP-SAT", "z3": "z3"}


def solve(cell, work_limit=WORK_LIMIT, max_sites=32, hook=None, sites=None, solver="cpsat"):
    """Least width, with the reach of the band contacts bound lazily: a layout found without the bound
    that keeps LU.d and LU.d1 is also the one found with it, and an order pair infeasible without it
    is infeasible with it, so the bound enters the model only where a layout breaks it."""
    widest = min(rings.widest(net) for net in rings.LIMIT) // SITE
    ring_text = (f"{cell.name}: a ring wider than {widest} sites is longer than its outer islands can serve "
                 "under LU.d and LU.d1, and contacts on an inner band are not offered")
    if (sites if sites is not None else cell.lower_bound_sites()) > widest:
        raise ModelError(ring_text)

    def attempt(ring_only):
        """A search cut off at the widest ring says so where only the ring can have stopped it."""
        try:
            return solve_width(cell, work_limit, min(max_sites, widest), hook, sites, solver)
        except WidthError as error:
            if sites is None and error.limit == widest and (ring_only or max_sites > widest):
                raise ModelError(ring_text) from None
            raise

    first = attempt(False)
    excess = first.extra["problem"].ring_excess()
    if cell.ring or max(excess.values()) <= 0:
        first.extra["ring"] = excess
        return first
    cell.ring = True
    try:
        again = attempt(True)
    finally:
        cell.ring = False
    again.work += first.work
    again.wall += first.wall
    again.extra["ring"] = again.extra["problem"].ring_excess()
    again.extra["unbound"] = excess
    return again


def solve_width(cell, work_limit=WORK_LIMIT, max_sites=32, hook=None, sites=None, solver="cpsat"):
    """Least width in sites, with the solver's proof that one site less has no solution.

    At the least width the first order pair that the solver finds feasible, in
    the rank of fewest breaks and shortest rows, is taken.  CP-SAT then
    minimises the pieces and the length of Metal1; z3 only decides each width.
    An unknown result or a hit work limit is a failure.
    """
    if solver not in SOLVERS:
        raise ModelError(f"no solver {solver}; choose {' or '.join(SOLVERS)}")
    label = SOLVERS[solver]
    limit_text = (f"deterministic time {work_limit:g}" if solver == "cpsat"
                  else f"rlimit {work_limit * RLIMIT_PER_UNIT:.0f}")
    tried = {}
    spent = 0.0
    wall = 0.0
    first = cell.lower_bound_sites() if sites is None else sites
    for width_sites in range(first, (max_sites if sites is None else sites) + 1):
        found = None
        runs = 0
        for n_items, p_items in cell.subproblems(width_sites):
            problem = cell.build(width_sites, n_items, p_items)
            status = problem.solve(work_limit, hook, solver)
            spent += problem.result.work
            wall += problem.result.wall
            runs += 1
            if status in ("unknown", "invalid"):
                raise ModelError(f"{cell.name}: {label} gave {status} at {width_sites} sites for an order pair "
                                 f"({limit_text})")
            if status in ("feasible", "optimal"):
                found = problem
                break
        tried[width_sites] = ("feasible" if found else "infeasible", runs)
        if found:
            break
    else:
        limit = max_sites if sites is None else sites
        raise WidthError(f"{cell.name}: no solution up to {limit} sites", limit)

    if sites is None and width_sites > 1 and width_sites - 1 not in tried:
        tried[width_sites - 1] = ("infeasible", 0)
    orders = (found.items["nmos"], found.items["pmos"])
    problem = found
    if solver == "cpsat":
        # fewest pieces of Metal1, then the shortest Metal1 with those pieces
        topology = None
        for objective, what in (("count", "fewest Metal1 pieces"), ("metal", "shortest Metal1")):
            problem = cell.build(width_sites, *orders, objective=objective)
            if topology is not None:
                problem.fix_choices(topology)
            status = problem.solve(work_limit, hook)
            spent += problem.result.work
            wall += problem.result.wall
            if status != "optimal":
                raise ModelError(f"{cell.name}: CP-SAT hit the work limit before proving the {what} "
                                 f"at {width_sites} sites ({status})")
            topology = problem
    values, segments, crossings, access = problem.read()
    below = tried.get(width_sites - 1)
    if sites is not None:
        proof = "width given, no proof"
    elif below is None:
        proof = "one site"
    elif below[1] == 0:
        proof = f"{width_sites - 1} sites: no order pair fits the rows"
    else:
        proof = f"{width_sites - 1} sites: infeasible in {below[1]} order pairs"
    return Solution(cell.name, width_sites, width_sites * SITE, dict(problem.items), problem.levels, values,
                    segments, crossings, access, list(cell.pins), proof, spent, wall,
                    {"tried": tried, "problem": problem, "solver": solver})
