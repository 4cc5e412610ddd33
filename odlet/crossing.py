"""Paths across the middle of a cell, paired by their order.

A path joins a place of the NMOS pad strip (a pad, or a free segment between
pads) to one of the PMOS pad strip.  The paths keep one left-to-right order in
both strips, so a path that joins the k-th used place of one strip joins the
k-th used place of the other, and every input crosses on at least one path.
"""

from functools import lru_cache

from .levels import EDGE, MIDDLE, OFFSET, PAD_LEVEL, PITCH, SPACE, WIDE, WIRE, ModelError

NAMES = (PAD_LEVEL["nmos"],) + MIDDLE + (PAD_LEVEL["pmos"],)
BOUNDARIES = list(zip(NAMES, NAMES[1:]))

# boundaries (and the middle levels between them) at which two paths keep M1.b side by side
ORDER = ((0, 0), (1, 1), (2, 2), (3, 3), (0, 1), (1, 0), (1, 2), (2, 1), (2, 3), (3, 2))


def crossing_order_fits(n_gates, p_gates, through, n_runs=None, p_runs=None):
    """True where paths that never cross can join pads of one net in both rows, carry every net of
    `through` at least once and end in every run that `n_runs` and `p_runs` name.

    A run is a group of neighbouring gates of one input that only a path can join
    to the input's other gates; `n_runs` and `p_runs` give the run of each gate,
    or None.
    """
    n_gates, p_gates = tuple(n_gates), tuple(p_gates)
    n_runs = tuple(n_runs or [None] * len(n_gates))
    p_runs = tuple(p_runs or [None] * len(p_gates))
    needed = sorted(through) + sorted({("nmos", run) for run in n_runs if run is not None}) \
        + sorted({("pmos", run) for run in p_runs if run is not None})
    bit = {token: 1 << position for position, token in enumerate(needed)}
    full = (1 << len(needed)) - 1

    def tokens(i, j):
        found = bit[n_gates[i]]
        if n_runs[i] is not None:
            found |= bit["nmos", n_runs[i]]
        if p_runs[j] is not None:
            found |= bit["pmos", p_runs[j]]
        return found

    # the last pair of places that can give each token, to give up early
    last = {}
    for i, net in enumerate(n_gates):
        for j, other in enumerate(p_gates):
            if net == other and net in through:
                given = tokens(i, j)
                for token, value in bit.items():
                    if given & value:
                        low, high = last.get(value, (-1, -1))
                        last[value] = (max(low, i), max(high, j))
    if any(value not in last for value in bit.values()):
        return False

    @lru_cache(maxsize=None)
    def covers(i, j, mask):
        """True where pairs from place i and j on cover what `mask` still lacks."""
        if mask == full:
            return True
        if any(not mask & value and (i > low or j > high) for value, (low, high) in last.items()):
            return False
        if n_gates[i] == p_gates[j] and n_gates[i] in through and covers(i + 1, j + 1, mask | tokens(i, j)):
            return True
        return covers(i + 1, j, mask) or covers(i, j + 1, mask)

    return covers(0, 0, 0)


def lone_runs(items, kind, inputs):
    """For each gate of a row, the run of neighbouring gates of its input that only a path can join to
    the input's other gates in that row, or None.

    Neighbouring gates of one net share a GatPoly bar, and in the NMOS row a run
    beside an uncontacted node may drop to the lane instead, so only the other
    runs of an input with several runs in the row are named.
    """
    gates = [index for index, item in enumerate(items) if item.kind == "gate"]
    runs = []
    for position, index in enumerate(gates):
        if position and items[gates[position - 1]].net == items[index].net:
            runs.append(runs[-1])
        else:
            runs.append(position)
    named = []
    for position, index in enumerate(gates):
        net = items[index].net
        members = [gates[p] for p, run in enumerate(runs) if run == runs[position]]
        drops = kind == "nmos" and any(0 <= i < len(items) and items[i].kind == "diff" and not items[i].contacted
                                       for member in members for i in (member - 1, member + 1))
        several = len({run for p, run in enumerate(runs) if items[gates[p]].net == net}) > 1
        named.append(runs[position] if net in inputs and several and not drops else None)
    return named


def plausible(n_places, p_places, a, b, net, through):
    """A path from place a of the NMOS strip to place b of the PMOS strip leaves room for every other
    input to cross: an input whose pads in one strip all lie on one side of its end must have a pad on
    the same side in the other strip."""
    for other in through:
        if other == net:
            continue
        n_pads = [i for i, place in enumerate(n_places) if place == other]
        p_pads = [j for j, place in enumerate(p_places) if place == other]
        for pads, mine, others, theirs in ((n_pads, a, p_pads, b), (p_pads, b, n_pads, a)):
            if all(i < mine for i in pads) and not any(j < theirs for j in others):
                return False
            if all(i > mine for i in pads) and not any(j > theirs for j in others):
                return False
    return True


def build(sub):
    """Every path that the order allows, with the rules between any two of them."""
    model = sub.model
    through = sub.cell.through
    below = sub.level_slots[PAD_LEVEL["nmos"]]
    above = sub.level_slots[PAD_LEVEL["pmos"]]
    n_places = [v["slot"].net if v["slot"].kind == "pad" else None for v in below]
    p_places = [v["slot"].net if v["slot"].kind == "pad" else None for v in above]

    candidates = []
    for a, low in enumerate(below):
        for b, high in enumerate(above):
            kinds = (low["slot"].kind, high["slot"].kind)
            if kinds == ("pad", "pad"):
                net = low["slot"].net
                if net != high["slot"].net or net not in through:
                    continue
            elif kinds == ("free", "free"):
                net = None
                if not any(not isinstance(low["net"][name], int) and not isinstance(high["net"][name], int)
                           for name in sub.others):
                    continue
            else:
                continue
            if plausible(n_places, p_places, a, b, net, through):
                candidates.append((a, b, net))

    sub.path_list = []
    for net in sorted(through):
        if not any(candidate[2] == net for candidate in candidates):
            raise ModelError(f"{sub.cell.name}: input {net} has no path that the order of the pads allows")
    for a, b, net in candidates:
        if net is None:
            tag = f"gap{a // 2}.{b // 2}"
            optional = True
        else:
            tag = f"input{a // 2}.{b // 2}"
            optional = net in sub.cell.folded or sum(candidate[2] == net for candidate in candidates) > 1
        p = path(sub, tag, below[a], above[b], optional)
        p["ends"] = (a, b)
        sub.path_list.append(p)

    # every input crosses at least once, and a place holds the end of one path at most
    for net in sorted(through):
        literals = [p["present"] for p in sub.path_list if p["net"] == net]
        if all(not isinstance(literal, int) for literal in literals):
            model.AddBoolOr(literals)
    for end in (0, 1):
        used = {}
        for p in sub.path_list:
            used.setdefault(p["ends"][end], []).append(p["present"])
        for literals in used.values():
            if len(literals) > 1:
                model.Add(sum(literals) <= 1)

    # two paths never cross, and keep M1.b side by side at every height
    for first, one in enumerate(sub.path_list):
        for other in sub.path_list[first + 1:]:
            (a1, b1), (a2, b2) = one["ends"], other["ends"]
            if a1 == a2 or b1 == b2:
                continue
            condition = [p["present"] for p in (one, other) if not isinstance(p["present"], int)]
            if (a1 < a2) != (b1 < b2):
                model.AddBoolOr([literal.Not() for literal in condition])
                continue
            left, right = (one, other) if a1 < a2 else (other, one)
            for low, high in ORDER:
                model.Add(right["x"][low] >= left["x"][high] + left["w"][high] + SPACE).OnlyEnforceIf(condition)
    for p in sub.path_list:
        condition = [] if isinstance(p["present"], int) else [p["present"]]
        for b in range(len(BOUNDARIES)):
            model.Add(p["x"][b] >= EDGE).OnlyEnforceIf(condition)
            model.Add(p["x"][b] + p["w"][b] <= sub.width - EDGE).OnlyEnforceIf(condition)


def path(sub, tag, below, above, optional):
    model = sub.model
    width = sub.width
    p = {"tag": tag, "below": below, "above": above, "boundaries": BOUNDARIES}
    if below["slot"].kind == "pad":
        p["net"] = below["slot"].net
        p["present"] = sub.bool(f"{tag}.on") if optional else 1
        if optional:
            # a path needs a pad at both ends
            for end in (below, above):
                if not isinstance(end["active"], int):
                    model.AddImplication(p["present"], end["active"])
    else:
        present = sub.bool(f"{tag}.on")
        p["present"] = present
        p["net"] = None
        model.AddImplication(present, below["active"])
        model.AddImplication(present, above["active"])
        sub.same_net(below, above, present)
    p["x"], p["w"], p["wide"], p["access"], p["tracks"] = [], [], [], [], []
    for b, (lower, upper) in enumerate(BOUNDARIES):
        x = sub.var(f"{tag}.x{b}", 0, width)
        track = sub.tracks.get((lower, upper), 0)
        if track:
            wide = sub.bool(f"{tag}.wide{b}", True)
            access = sub.bool(f"{tag}.access{b}", True)
            step = sub.var(f"{tag}.track{b}", 0, width // PITCH)
            model.AddImplication(access, wide)
            model.Add(x + WIDE // 2 == OFFSET + PITCH * step).OnlyEnforceIf(access)
            if not isinstance(p["present"], int):
                model.AddImplication(wide, p["present"])
        else:
            wide, access = 0, 0
        p["x"].append(x)
        p["w"].append(WIRE + (WIDE - WIRE) * wide)
        p["wide"].append(wide)
        p["access"].append(access)
        p["tracks"].append(track)
        if not isinstance(p["present"], int):
            model.Add(x == 0).OnlyEnforceIf(p["present"].Not())
        sub.metal.append(sub.height(lower, upper) * p["present"] + (WIDE - WIRE) * wide)
    for slot, b in ((below, 0), (above, len(BOUNDARIES) - 1)):
        enforce = [] if isinstance(p["present"], int) else [p["present"]]
        model.Add(slot["left"] <= p["x"][b]).OnlyEnforceIf(enforce)
        model.Add(p["x"][b] + p["w"][b] <= slot["right"]).OnlyEnforceIf(enforce)
    for b in range(1, len(BOUNDARIES)):
        jog = sub.var(f"{tag}.jog{b}", 0, width)
        model.Add(jog >= p["x"][b] - p["x"][b - 1])
        model.Add(jog >= p["x"][b - 1] - p["x"][b])
        sub.metal.append(jog)
    return p
