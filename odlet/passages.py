"""Passages: the lane under the NMOS row and the top line over the PMOS row.

A far line joins contacts of one net past the contacts of other nets, which then
stand with one Cont at the end of their Activ next to the pad strip (raised in
the NMOS row, lowered in the PMOS row).  Every VSS contact cuts the lane and
every VDD contact the top line, so a row holds at most one far segment between
two supply contacts.  A drop joins a pad to the lane over an uncontacted node.
"""

from dataclasses import dataclass, field

from . import rows
from .levels import CONT, EDGE, FAR_LEVEL, PAD_LEVEL, ROW_LEVEL, SPACE, WIRE


@dataclass
class Region:
    kind: str
    number: int
    left: object                    # row index of the supply contact on the left, or None
    right: object
    members: list = field(default_factory=list)     # row indices of contacts and uncontacted nodes
    nets: list = field(default_factory=list)        # nets that the far segment may carry


def drop_options(row, index, drop_nets):
    """(gate index, net) of each gate beside an uncontacted node whose pad may drop to the lane."""
    if not 0 < index < len(row) - 1:
        return []
    return [(gate, row[gate].net) for gate in (index - 1, index + 1)
            if row[gate].kind == "gate" and row[gate].net in drop_nets]


def regions(kind, row, others, drop_nets):
    """The stretches of a row between supply contacts, each with the nets that a far segment there
    may join: a net with two or more contacts, or with drops, in the stretch."""
    supply = rows.SUPPLY[kind]
    found = []
    current = Region(kind, 0, None, None)
    for index, item in enumerate(row):
        if item.kind != "diff":
            continue
        if item.contacted and item.net == supply:
            current.right = index
            found.append(current)
            current = Region(kind, len(found), index, None)
        elif item.contacted or (kind == "nmos" and drop_options(row, index, drop_nets)):
            current.members.append(index)
    found.append(current)

    for region in found:
        count = {}
        for index in region.members:
            item = row[index]
            if item.contacted:
                if item.net in others:
                    count[item.net] = count.get(item.net, 0) + 1
            else:
                for net in {net for _, net in drop_options(row, index, drop_nets)}:
                    count[net] = count.get(net, 0) + 1
        region.nets = sorted(net for net, number in count.items() if number >= 2)
    return [region for region in found if region.nets]


def near_capable(items, others, drop_nets, row_only):
    """(kind, row index) of every contact that a far segment of another net may pass.

    A passed NMOS contact rises through a tie, which a net used in its own row only
    does not have.
    """
    capable = set()
    for kind in ("nmos", "pmos"):
        row = items[kind]
        for region in regions(kind, row, others, drop_nets):
            capable |= {(kind, index) for index in region.members if row[index].contacted
                        and not (kind == "nmos" and row[index].net in row_only)
                        and any(net != row[index].net for net in region.nets)}
    return capable


def far_capable(items, others, drop_nets):
    """Row indices of the PMOS contacts that may join a top line, and so stand at the top of their Activ."""
    capable = set()
    for region in regions("pmos", items["pmos"], others, drop_nets):
        capable |= {index for index in region.members if items["pmos"][index].net in region.nets}
    return capable


def build(sub):
    """Far segments, the raised and lowered contacts they pass and the drops that reach the lane."""
    sub.far_segments = []
    sub.drops = []
    sub.near = {}
    sub.joined = {}
    for kind in ("nmos", "pmos"):
        row = sub.items[kind]
        contacts = {v["slot"].index: v for v in sub.level_slots[ROW_LEVEL[kind]] if v["slot"].kind == "contact"}
        for region in regions(kind, row, sub.others, sub.drop_nets):
            segment(sub, kind, row, contacts, region)


def elements(sub, kind, row, region):
    """The members of a region in x order, each with the Metal1 that a far segment must keep clear of.

    In the NMOS row the lane lies closer than M1.b to everything on the contact
    level, so the free segments between contacts are members as well, each
    followed by the uncontacted nodes of its gap.
    """
    found = []
    level = sub.level_slots[ROW_LEVEL[kind]]
    for position, v in enumerate(level):
        slot = v["slot"]
        if slot.kind == "contact":
            if slot.index in region.members:
                x = sub.x[kind, slot.index]
                extent = (v["left"], v["right"]) if kind == "nmos" else (x, x + CONT)
                found.append({"what": "contact", "index": slot.index, "v": v, "anchor": (x, x + CONT),
                              "extent": extent, "exists": []})
            continue
        if kind != "nmos":
            continue
        before, after = level[position - 1]["slot"].index, level[position + 1]["slot"].index
        if (region.left is not None and before < region.left) or (region.right is not None and after > region.right):
            continue
        found.append({"what": "free", "index": before, "v": v, "extent": (v["left"], v["right"]),
                      "exists": [v["active"]]})
        found += [{"what": "drop", "index": index} for index in region.members
                  if before < index < after and not row[index].contacted]
    return found


def segment(sub, kind, row, contacts, region):
    model = sub.model
    width = sub.width
    tag = f"{FAR_LEVEL[kind]}.{region.number}"
    present = sub.bool(f"{tag}.on")
    nets = {net: sub.bool(f"{tag}.{net}") for net in region.nets}
    model.Add(sum(nets.values()) == present)
    left = sub.var(f"{tag}.l", 0, width)
    right = sub.var(f"{tag}.r", 0, width)
    model.Add(right >= left + WIRE).OnlyEnforceIf(present)
    model.Add(right == left).OnlyEnforceIf(present.Not())
    model.Add(left == 0).OnlyEnforceIf(present.Not())
    far = {"tag": tag, "kind": kind, "active": present, "net": nets, "left": left, "right": right, "joins": []}
    sub.metal.append(right - left)

    # supply contacts on either side cut the segment
    for index, side in ((region.left, "left"), (region.right, "right")):
        if index is None:
            edge_of = EDGE if side == "left" else width - EDGE
        else:
            v = contacts[index]
            x = sub.x[kind, index]
            extent = (v["left"], v["right"]) if kind == "nmos" else (x, x + CONT)
            edge_of = extent[1] + SPACE if side == "left" else extent[0] - SPACE
        if side == "left":
            model.Add(left >= edge_of).OnlyEnforceIf(present)
        else:
            model.Add(right <= edge_of).OnlyEnforceIf(present)

    # every member lies left of the segment, under or over it, or right of it
    members = elements(sub, kind, row, region)
    before = None
    for e in members:
        e["drops"] = drops(sub, kind, row, contacts, e, far) if e["what"] == "drop" else []
        if e["what"] == "drop" and not e["drops"]:
            continue
        label = f"{tag}.{e['what']}{e['index']}"
        e["L"], e["I"], e["R"] = (sub.bool(f"{label}.{side}") for side in ("left", "in", "right"))
        model.Add(e["L"] + e["I"] + e["R"] == present)
        if before is not None:
            model.AddImplication(e["L"], before["L"])
            model.AddImplication(before["R"], e["R"])
        before = e

        if e["what"] == "drop":
            exists = [e["present"]]
            extent = (e["x"], e["x"] + WIRE)
        else:
            exists = e["exists"]
            extent = e["extent"]
        model.Add(extent[1] + SPACE <= left).OnlyEnforceIf([e["L"]] + exists)
        model.Add(right + SPACE <= extent[0]).OnlyEnforceIf([e["R"]] + exists)

        if e["what"] == "free":
            model.AddImplication(e["I"], e["v"]["active"].Not())
        elif e["what"] == "drop":
            model.AddImplication(e["present"], e["I"])
            model.Add(left <= e["x"]).OnlyEnforceIf(e["present"])
            model.Add(e["x"] + WIRE <= right).OnlyEnforceIf(e["present"])
            for literal, gate, net in e["drops"]:
                model.AddImplication(literal, nets[net])
                far["joins"].append((sub.pad_slots[kind, gate], literal))
        else:
            contact(sub, kind, row, e, far, nets)
    sub.far_segments.append(far)


def contact(sub, kind, row, e, far, nets):
    """A contact under or over a far segment: joined where the segment carries its net, else passed."""
    model = sub.model
    index, v = e["index"], e["v"]
    net = row[index].net
    model.Add(far["left"] <= e["anchor"][0]).OnlyEnforceIf(e["I"])
    model.Add(e["anchor"][1] <= far["right"]).OnlyEnforceIf(e["I"])
    passed = v.get("near", 0)
    if net in nets:
        joined = sub.bool(f"{kind}.{index}.far")
        model.Add(passed + joined == e["I"])
        model.AddImplication(joined, nets[net])
        model.AddBoolOr([e["I"].Not(), nets[net].Not(), joined])
        far["joins"].append((v, joined))
        sub.joined[kind, index] = joined
    else:
        model.Add(e["I"] == passed)
    if isinstance(passed, int):
        return
    sub.near[kind, index] = passed

    if kind == "pmos":
        # lowered to the bottom of its Activ, so never at the top
        if "top" in v:
            model.AddImplication(passed, v["top"].Not())
            if net in nets:
                model.AddImplication(v["top"], sub.joined[kind, index])
            else:
                model.Add(v["top"] == 0)
        return

    # raised, the contact rises through a tie of its own net; the lane runs under it, so it joins
    # nothing on the contact level
    for one, other, bridge in sub.bridges:
        if v is one or v is other:
            model.AddImplication(passed, bridge.Not())
    landings = [on for t in sub.tie_list for on, target in zip(t["landing"], t["targets"]) if target is v]
    if landings:
        model.AddBoolOr(landings).OnlyEnforceIf(passed)
    else:
        model.Add(passed == 0)


def drops(sub, kind, row, contacts, e, far):
    """Options to drop a pad beside an uncontacted NMOS node to the lane; returns (literal, gate, net)."""
    model = sub.model
    width = sub.width
    index = e["index"]
    options = [(gate, net) for gate, net in drop_options(row, index, sub.drop_nets) if net in far["net"]]
    if not options:
        return []
    made = [(sub.bool(f"{kind}.{index}.drop{gate}"), gate, net) for gate, net in options]
    if len(made) == 1:
        present = made[0][0]
    else:
        present = sub.bool(f"{kind}.{index}.drop")
        model.Add(sum(literal for literal, _, _ in made) == present)
    x = sub.var(f"{kind}.{index}.drop_x", 0, width)
    model.Add(x == 0).OnlyEnforceIf(present.Not())
    e["present"], e["x"] = present, x

    # between the contacts on either side, with the contact level there left free
    level = sub.level_slots[ROW_LEVEL[kind]]
    before = max((i for i in contacts if i < index), default=None)
    after = min((i for i in contacts if i > index), default=None)
    if before is None:
        model.Add(x >= EDGE).OnlyEnforceIf(present)
    else:
        model.Add(x >= contacts[before]["right"] + SPACE).OnlyEnforceIf(present)
    if after is None:
        model.Add(x + WIRE <= width - EDGE).OnlyEnforceIf(present)
    else:
        model.Add(x + WIRE + SPACE <= contacts[after]["left"]).OnlyEnforceIf(present)
    for position, v in enumerate(level):
        if v["slot"].kind == "free" and position and level[position - 1]["slot"].index == before:
            model.AddImplication(present, v["active"].Not())
    for one, other, bridge in sub.bridges:
        if one["slot"].row == kind and (one["slot"].index == before or other["slot"].index == after):
            model.AddImplication(present, bridge.Not())

    # into the pad of the gate beside the node, which must carry a pad
    for literal, gate, _ in made:
        pad = sub.pad_slots[kind, gate]
        model.Add(pad["left"] <= x).OnlyEnforceIf(literal)
        model.Add(x + WIRE <= pad["right"]).OnlyEnforceIf(literal)
        if not isinstance(pad["active"], int):
            model.AddImplication(literal, pad["active"])
        sub.drops.append({"literal": literal, "x": x, "net": row[gate].net, "index": index})
        sub.metal.append((sub.level_y[PAD_LEVEL[kind]][1] - sub.level_y[FAR_LEVEL[kind]][0]) * literal)
    return made
