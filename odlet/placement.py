"""Positions along a row: contacts, gates and the GatPoly bars of their pads, in steps of 10 nm."""

from .levels import CONT, MARGIN, PAD, PAD_HALF, R, SITE, g


def row_length(items):
    """Least Activ span of a row from its first island start, by a forward pass.

    Every constraint of a row points forward, so the least positions are found
    left to right.  A gate's pad may sit off the gate on a GatPoly bar in the
    pad strip, and the bars of neighbouring gates keep Gat.b, so each bar
    starts as far left as it may and its pad sits at that start.
    """
    x = 0
    previous = None          # (kind, x) of the last item
    bar_end = None           # right end of the last gate's bar
    end = 0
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
                x = previous[1] + R["Gat.b"]
            if bar_end is None:
                bar_end = x + length
            else:
                bar_start = bar_end + R["Gat.b"]
                x = max(x, bar_start)
                bar_end = max(x + length, bar_start + PAD)
            previous = ("gate", x)
            end = x + length
    return end


def row_sites(items):
    return -(-(row_length(items) + 2 * MARGIN) // SITE)


def place_rows(model, var, items, width):
    """Contacts, gates, pads and GatPoly bars of the rows in their fixed order, under the row rules.

    Returns the x of every item, the pad centres and each gate's bar as
    (left, right, off), where `off` lets the pad leave its gate.
    """
    xs = {}
    pads = {}
    bars = []
    for kind, row in items.items():
        previous = None
        previous_contacted = True
        last_bar = None
        end = None
        for index, item in enumerate(row):
            x = var(f"{kind}.{index}.x", 0, width)
            xs[kind, index] = x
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
            else:
                length = g(item.length)
                if previous_contacted:
                    model.Add(x >= previous + CONT + R["Cnt.f"])
                else:
                    model.Add(x >= previous + R["Gat.b"])

                # the pad sits on a GatPoly bar in the pad strip that also covers the gate
                pad = var(f"{kind}.{index}.pad", MARGIN + PAD_HALF, width - MARGIN - PAD_HALF)
                pads[kind, index] = pad
                bar = (var(f"{kind}.{index}.bar_l", MARGIN, width - MARGIN),
                       var(f"{kind}.{index}.bar_r", MARGIN, width - MARGIN))
                model.Add(bar[0] <= x)
                model.Add(bar[0] <= pad - PAD_HALF)
                model.Add(bar[1] >= x + length)
                model.Add(bar[1] >= pad + PAD_HALF)
                if last_bar is not None:
                    model.Add(bar[0] >= last_bar[1] + R["Gat.b"])
                off = var(f"{kind}.{index}.off", 0, 1)
                model.Add(pad - PAD_HALF <= x).OnlyEnforceIf(off.Not())
                model.Add(pad + PAD_HALF >= x + length).OnlyEnforceIf(off.Not())
                bars.append((bar[0], bar[1], off))
                last_bar = bar
                previous = x
    return xs, pads, bars
