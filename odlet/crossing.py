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


def crossing_order_fits(n_gates, p_gates, through):
    """True where paths that never cross can join pads of one net in both rows and carry every net of
    `through` at least once."""
    n_gates, p_gates, needed = tuple(n_gates), tuple(p_gates), frozenset(through)

    @lru_cache(maxsize=None)
    def covered(i, j):
        if i == len(n_gates) or j == len(p_gates):
            return frozenset([frozenset()])
        found = set(covered(i + 1, j)) | set(covered(i, j + 1))
        if n_gates[i] == p_gates[j] and n_gates[i] in needed:
            found |= {nets | {n_gates[i]} for nets in covered(i + 1, j + 1)}
        return frozenset(found)

    return any(needed <= nets for nets in covered(0, 0))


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
            wide = sub.bool(f"{tag}.wide{b}")
            access = sub.bool(f"{tag}.access{b}")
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
