"""Positions along a row: contacts, gates and the GatPoly bars of their pads, in steps of 10 nm."""

from dataclasses import dataclass, field

from .levels import CONT, MARGIN, PAD, PAD_HALF, POLY_MARGIN, R, SITE, g


def row_length(items, last_gate=False):
    """Least Activ span of a row from its first island start, by a forward pass, or with `last_gate`
    the least right end of its last gate.

    Every constraint of a row points forward, so the least positions are found
    left to right.  A gate's pad may sit off the gate on a GatPoly bar in the
    pad strip, and the bars of neighbouring gates keep Gat.b, so each bar
    starts as far left as it may and its pad sits at that start.  A gate of
    the same net as the gate before it shares that gate's bar.
    """
    x = 0
    previous = None          # (kind, x) of the last item
    bar_end = None           # right end of the last gate's bar
    last_net = None
    end = 0
    gate_end = 0
    for index, item in enumerate(items):
        if item.kind == "diff":
            if item.new_island:
                start = 0 if previous is None else end + R["Act.b"]
                x = start + R["Cnt.c"]
            elif item.contacted:
                x = previous[1] + g(items[index - 1].length) + R["Cnt.f"]
            else:
                x = previous[1] + g(items[index - 1].length)
            if item.contacted:
                end = x + CONT + R["Cnt.c"]
            previous = ("contact" if item.contacted else "node", x)
        else:
            length = g(item.length)
            if previous[0] == "contact":
                x = previous[1] + CONT + R["Cnt.f"]
            else:
                x = previous[1] + node_gap(items, index)
            if bar_end is None:
                bar_end = x + length
            elif item.net == last_net:
                bar_end = max(bar_end, x + length)
            else:
                bar_start = bar_end + R["Gat.b"]
                x = max(x, bar_start)
                bar_end = max(x + length, bar_start + PAD)
            last_net = item.net
            previous = ("gate", x)
            end = x + length
            gate_end = end
    return gate_end if last_gate else end


def node_gap(items, index):
    """Least gap between a gate and the gate before it across an uncontacted node; where their
    widths differ the Activ steps, and the wider gate keeps Act.c to the step."""
    before = items[index - 2]
    if before.kind == "gate" and g(before.width) != g(items[index].width):
        return max(R["Gat.b"], R["Act.c"])
    return R["Gat.b"]


def row_sites(items):
    return -(-(row_length(items) + 2 * MARGIN) // SITE)


@dataclass
class Placed:
    x: dict = field(default_factory=dict)          # (kind, index) -> x of a contact or gate
    pad: dict = field(default_factory=dict)        # (kind, index) -> pad centre of a gate
    has_pad: dict = field(default_factory=dict)    # (kind, index) -> 1, or a literal where the pad may go
    bars: list = field(default_factory=list)       # (left, right, off) of each gate's GatPoly bar
    joins: list = field(default_factory=list)      # (kind, index, next index, literal) of merged bars


def place_rows(model, var, items, width):
    """Contacts, gates, pads and GatPoly bars of the rows in their fixed order, under the row rules.

    Each gate's pad sits on a bar in the pad strip that also covers the gate,
    and `off` lets the pad leave its gate.  The bars of two neighbouring gates
    of one net may merge, and a gate whose bar merges with a neighbour's may
    go without a pad of its own.
    """
    placed = Placed()
    for kind, row in items.items():
        previous = None
        previous_contacted = True
        last_bar = None
        last_gate = None
        end = None
        gates = [index for index, item in enumerate(row) if item.kind == "gate"]
        for index, item in enumerate(row):
            x = var(f"{kind}.{index}.x", 0, width)
            placed.x[kind, index] = x
            if item.kind == "diff":
                if item.new_island:
                    start = var(f"{kind}.{index}.act", MARGIN, width - MARGIN)
                    if end is not None:
                        model.Add(start >= end + R["Act.b"])
                    model.Add(x == start + R["Cnt.c"])
                elif item.contacted:
                    model.Add(x >= previous + g(row[index - 1].length) + R["Cnt.f"])
                else:
                    model.Add(x >= previous + g(row[index - 1].length))
                if index + 1 == len(row) or row[index + 1].new_island:
                    end = var(f"{kind}.{index}.act_end", MARGIN, width - MARGIN)
                    model.Add(end == x + CONT + R["Cnt.c"])
                previous = x
                previous_contacted = item.contacted
                continue

            length = g(item.length)
            if previous_contacted:
                model.Add(x >= previous + CONT + R["Cnt.f"])
            else:
                model.Add(x >= previous + node_gap(row, index))
            pad = var(f"{kind}.{index}.pad", POLY_MARGIN + PAD_HALF, width - POLY_MARGIN - PAD_HALF)
            placed.pad[kind, index] = pad
            bar = (var(f"{kind}.{index}.bar_l", POLY_MARGIN, width - POLY_MARGIN),
                   var(f"{kind}.{index}.bar_r", POLY_MARGIN, width - POLY_MARGIN))
            model.Add(bar[0] <= x)
            model.Add(bar[0] <= pad - PAD_HALF)
            model.Add(bar[1] >= x + length)
            model.Add(bar[1] >= pad + PAD_HALF)
            off = var(f"{kind}.{index}.off", 0, 1)
            if length <= PAD:
                model.Add(pad - PAD_HALF <= x).OnlyEnforceIf(off.Not())
                model.Add(pad + PAD_HALF >= x + length).OnlyEnforceIf(off.Not())
            else:
                # a gate longer than the pad holds its pad inside its length
                model.Add(pad - PAD_HALF >= x).OnlyEnforceIf(off.Not())
                model.Add(pad + PAD_HALF <= x + length).OnlyEnforceIf(off.Not())
            placed.bars.append((bar[0], bar[1], off))

            # neighbouring gates of one net may share one bar
            position = gates.index(index)
            neighbours = [gates[j] for j in (position - 1, position + 1) if 0 <= j < len(gates)]
            placed.has_pad[kind, index] = 1
            if any(row[j].net == item.net for j in neighbours):
                placed.has_pad[kind, index] = var(f"{kind}.{index}.has_pad", 0, 1)
            if last_bar is not None:
                # both ends of the bars run left to right, so a bar that merges with the next one never
                # reaches past it to the bar after
                model.Add(bar[0] >= last_bar[0])
                model.Add(bar[1] >= last_bar[1])
                if row[last_gate].net == item.net:
                    joined = var(f"{kind}.{last_gate}.{index}.joined", 0, 1)
                    model.Add(bar[0] >= last_bar[1] + R["Gat.b"]).OnlyEnforceIf(joined.Not())
                    model.Add(bar[0] <= last_bar[1]).OnlyEnforceIf(joined)
                    placed.joins.append((kind, last_gate, index, joined))
                else:
                    model.Add(bar[0] >= last_bar[1] + R["Gat.b"])
            last_bar = bar
            last_gate = index
            previous = x
    return placed
