import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from odlet import char, families

CELLS = os.path.join(ROOT, "cells")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
LIMITS = os.path.join(ROOT, "signoff", "odlet.limits.toml")
WORK = os.path.join(ROOT, "build", "bench")
CORNERS = ["typ", "slow"]

# naive reference sample
REFERENCE_CELL = "odlet_inv_1"
REFERENCE_CORNER = "typ"
SAMPLE_SLEWS = [char.SLEWS_NS[0], char.SLEWS_NS[3], char.SLEWS_NS[6]]
SAMPLE_LOADS = [char.LOADS_PF[0], char.LOADS_PF[3], char.LOADS_PF[6]]


def point_deck(cell, corner, netlist, slew, load):
    """One table point with a single copy of the cell, as a deck of its own."""
    family = families.describe(cell)
    ports = char.netlist_ports(netlist, cell)
    arcs = char.arcs_of(family.inputs, family.functions)
    _, copies, _ = char.deck(cell, corner, netlist, ports, family.inputs, list(family.functions),
                             arcs, [slew], [load])
    return char.render_deck(cell, corner, netlist, copies, [], [slew]), copies


def time_cells(corners):
    rows = []
    for cell in sorted(os.listdir(CELLS)):
        if not os.path.isdir(os.path.join(CELLS, cell)):
            continue
        netlist = os.path.join(EXTRACTED, f"{cell}.spice")
        if not os.path.exists(netlist):
            rows.append((cell, "", None, "no extracted netlist, not timed"))
            continue
        note = "" if families.describe(cell).inputs else "no inputs, no ngspice run"
        for corner in corners:
            folder = os.path.join(WORK, "char", cell, corner.name)
            start = time.perf_counter()
            char.characterise(cell, corner, netlist, folder)
            rows.append((cell, corner.name, time.perf_counter() - start, note))
    return rows


def time_sample(corner):
    netlist = os.path.join(EXTRACTED, f"{REFERENCE_CELL}.spice")
    total = 0.0
    for slew in SAMPLE_SLEWS:
        for load in SAMPLE_LOADS:
            folder = os.path.join(WORK, "naive", f"{char.ramp_key(slew):g}p_{load:g}p")
            start = time.perf_counter()
            text, copies = point_deck(REFERENCE_CELL, corner, netlist, slew, load)
            log = char.run_deck(folder, text)
            char.parse(log, copies, [], [slew])
            total += time.perf_counter() - start
    return total


def main():
    try:
        corners = char.read_corners(LIMITS, CORNERS)
        rows = time_cells(corners)
        timed = {(cell, corner): seconds for cell, corner, seconds, _ in rows}
        looped = timed.get((REFERENCE_CELL, REFERENCE_CORNER))
        if looped is None:
            raise char.CharError(f"{REFERENCE_CELL} was not characterised at {REFERENCE_CORNER}")
        reference = next(corner for corner in corners if corner.name == REFERENCE_CORNER)
        sample = time_sample(reference)
    except (char.CharError, families.FamilyError) as error:
        print(f"char_speed: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<14} {'corner':<7} {'seconds':>8}")
    for cell, corner, seconds, note in rows:
        figure = "" if seconds is None else f"{seconds:.2f}"
        print(f"{cell:<14} {corner:<7} {figure:>8}  {note}".rstrip())

    count = len(SAMPLE_SLEWS) * len(SAMPLE_LOADS)
    points = len(char.SLEWS_NS) * len(char.LOADS_PF)
    naive = sample / count * points
    print()
    print(f"naive {REFERENCE_CELL} at {REFERENCE_CORNER}: {count} points in {sample:.2f} s, "
          f"{naive:.2f} s for all {points} points (scaled from the {count})")
    print(f"ratio naive over looped: {naive / looped:.1f} (from the scaled naive figure)")
    return 0

if __name__ == "__main__":
    sys.exit(main())
