"""The project's own check of its rule table, recomputed from each built GDS."""

import argparse
import glob
import os
import sys
from typing import NamedTuple

import klayout.db as db

from . import lef, rules, spice, ties

EUCLIDIAN = db.Region.Euclidian
SUPPLIES = tuple(rules.NETS)
RAIL_METAL = ("Metal1", "Metal1.pin")


class SpacingError(ValueError):
    pass


class Violation(NamedTuple):
    rule: str
    cell: str
    x_um: float
    y_um: float


def nm(value_um):
    return round(value_um * 1000)


def limit(name):
    return nm(rules.rule(name))


def read(path, name):
    if not os.path.isfile(path):
        raise SpacingError(f"{path}: no such file")
    try:
        layout, cell = lef.read_gds(path, name)
    except lef.LefError as error:
        raise SpacingError(str(error)) from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SpacingError(f"{path}: database unit {layout.dbu} um, not 0.001")
    return layout, cell


def layer_region(layout, cell, key):
    index = layout.find_layer(*rules.LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def outline_of(boundary, name):
    if boundary.is_empty():
        raise SpacingError(f"{name} has no prBoundary")
    merged = boundary.merged()
    box = merged.bbox()
    if merged.count() != 1 or not merged[0].is_box() or box.p1 != db.Point(0, 0) or box.top != nm(rules.HEIGHT):
        raise SpacingError(f"{name}: prBoundary {box} is not one box from the origin, {nm(rules.HEIGHT)} nm tall")
    return box


def signal_labels(layout, cell):
    index = layout.find_layer(*rules.LAYERS["Metal1.text"])
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string not in SUPPLIES:
            found.append((shape.text_string, (shapes.trans() * shape.text).position()))
        shapes.next()
    return found


def boxes_of(markers):
    if isinstance(markers, db.EdgePairs):
        return [pair.bbox() for pair in markers.each()]
    return [polygon.bbox() for polygon in markers.each()]


def between_copies(region, width):
    return region + region.moved(-width, 0) + region.moved(width, 0)


def endcap_misses(inner, outer, cap, side):
    """Boxes of inner that outer does not cover with cap on two opposite sides and side on the other two."""
    missed = []
    for polygon in inner.each():
        box = polygon.bbox()
        if not any((db.Region(box.enlarged(dx, dy)) - outer).is_empty() for dx, dy in ((cap, side), (side, cap))):
            missed.append(box)
    return missed


def layer_rules(shapes, outline):
    # a ring side is half drawn in each cell, so a lone cell breaks pSD.a, pSD.c1 and NW.e at its
    # edges; judge the cell between copies of itself, unmirrored as in a row, and keep only the
    # markers that touch the middle copy.
    width = outline.width()
    activ, poly, cont, metal1, via1, metal2, psd, nwell = (
        between_copies(shapes[key], width)
        for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell"))

    # derived layers
    pactiv = activ & psd
    nactiv = activ - psd
    pactiv_well, pactiv_substrate = pactiv & nwell, pactiv - nwell
    nactiv_well, nactiv_substrate = nactiv & nwell, nactiv - nwell
    cont_poly = cont.overlapping(poly)
    cont_diff = cont.not_overlapping(poly)

    def width_of(region, name):
        return region.width_check(limit(name), metrics=EUCLIDIAN)

    def space_of(region, name):
        return region.space_check(limit(name), metrics=EUCLIDIAN)

    def separation(region, other, name):
        return region.separation_check(other, limit(name), metrics=EUCLIDIAN)

    def enclosure(outer, inner, name):
        return outer.enclosing_check(inner, limit(name), metrics=EUCLIDIAN)

    def not_exactly(region, name):
        merged = region.merged()
        return merged.non_squares() + merged.squares().with_bbox_width(limit(name), True)

    checks = [
        ("Act.a", width_of(activ, "Act.a")),
        ("Gat.a", width_of(poly, "Gat.a")),
        ("M1.a", width_of(metal1, "M1.a")),
        ("pSD.a", width_of(psd, "pSD.a")),
        ("NW.a", width_of(nwell, "NW.a")),
        ("Act.b", space_of(activ, "Act.b")),
        ("Gat.b", space_of(poly, "Gat.b")),
        ("Cnt.b", space_of(cont, "Cnt.b")),
        ("M1.b", space_of(metal1, "M1.b")),
        ("V1.b", space_of(via1, "V1.b")),
        ("pSD.b", space_of(psd, "pSD.b")),
        ("Cnt.a", not_exactly(cont, "Cnt.a")),
        ("V1.a", not_exactly(via1, "V1.a")),
        ("Cnt.c", enclosure(activ, cont_diff, "Cnt.c")),
        ("Cnt.c", cont_diff.not_inside(activ)),
        ("Cnt.d", enclosure(poly, cont_poly, "Cnt.d")),
        ("Cnt.d", cont_poly.not_inside(poly)),
        ("Cnt.e", separation(cont_poly & poly, activ, "Cnt.e")),
        ("Cnt.f", separation(cont_diff & activ, poly, "Cnt.f")),
        ("Cnt.g2", enclosure(psd, cont_diff & pactiv, "Cnt.g2")),
        ("V1.c", enclosure(metal1, via1, "V1.c")),
        ("Mn.c", enclosure(metal2, via1, "Mn.c")),
        ("Gat.c", enclosure(poly, activ, "Gat.c")),
        ("Gat.c", poly.inside(activ)),
        ("Gat.d", separation(poly, activ, "Gat.d")),
        ("pSD.c", enclosure(psd, pactiv_well, "pSD.c")),
        ("pSD.c1", enclosure(psd, pactiv_substrate, "pSD.c1")),
        ("pSD.d", separation(psd, nactiv_substrate, "pSD.d")),
        ("pSD.d1", separation(psd, nactiv_well, "pSD.d1")),
        ("pSD.i", enclosure(psd, poly & pactiv, "pSD.i")),
        ("pSD.j", separation(psd, poly & nactiv, "pSD.j")),
        ("NW.c", enclosure(nwell, pactiv_well, "NW.c")),
        ("NW.d", separation(nwell, nactiv_substrate, "NW.d")),
        ("NW.e", enclosure(nwell, nactiv_well, "NW.e")),
        ("NW.f", separation(nwell, pactiv_substrate, "NW.f")),
        ("M1.d", metal1.merged().with_area(0, round(rules.rule("M1.d") * 1e6), False)),
    ]
    found = [(name, box) for name, markers in checks for box in boxes_of(markers)]

    # endcaps, on the middle copy only
    middle = db.Region(outline)
    found += [("M1.c1", box) for box in endcap_misses(cont.interacting(middle), metal1, limit("M1.c1"), 0)]
    found += [("V1.c1", box) for box in endcap_misses(via1.interacting(middle), metal1, limit("V1.c1"),
                                                       limit("V1.c"))]
    found += [("Mn.c1", box) for box in endcap_misses(via1.interacting(middle), metal2, limit("Mn.c1"),
                                                       limit("Mn.c"))]
    return clipped(found, outline)


def clipped(found, outline):
    """One marker for each touching group of a rule's markers, cut to the middle copy."""
    # widen a marker of coincident edges by 1 nm so that it keeps an area through the merge
    groups = {}
    for name, box in found:
        if box.width() == 0 or box.height() == 0:
            box = box.enlarged(int(box.width() == 0), int(box.height() == 0))
        groups.setdefault(name, db.Region()).insert(box)
    middle = db.Region(outline)
    return [(name, polygon.bbox()) for name, group in groups.items() for polygon in (group & middle).each()]


def covered(region, box, name):
    return [(name, missing) for missing in boxes_of(db.Region(box) - region)]


def template_rules(shapes, outline):
    width, height = outline.width(), outline.height()
    activ, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    metal2 = shapes["Metal2"]
    logic = not shapes["GatPoly"].is_empty()
    tap = not logic and not shapes["Via2"].is_empty()

    def band(span, left=0, right=width):
        return db.Box(left, nm(span[0]), right, nm(span[1]))

    # rails and bands
    found = []
    found += covered(shapes["Metal1"], band(rules.VSS_RAIL), "VSS_RAIL")
    found += covered(shapes["Metal1"], band(rules.VDD_RAIL), "VDD_RAIL")
    found += covered(metal2, band(rules.VSUB_RAIL), "VSUB_RAIL")
    found += covered(metal2, band(rules.VNW_RAIL), "VNW_RAIL")
    found += covered(psd, band(rules.OUTER_P_PSD), "OUTER_P_PSD")
    found += covered(psd, band(rules.INNER_P_PSD), "INNER_P_PSD")
    half = nm(rules.SIDE_WIDTH) // 2
    if tap:
        # the tap's ties stop inside its edges, because it ends rows on both sides
        inset = limit("Act.b")
        found += covered(activ, band(rules.OUTER_P_ACTIV, inset, width - inset), "OUTER_P_ACTIV")
        found += covered(activ, band(rules.INNER_P_ACTIV, inset, width - inset), "INNER_P_ACTIV")
        tie = (rules.OUTER_P_ACTIV[0], rules.INNER_P_ACTIV[1])
        for left, right in ((0, inset), (width - inset, width)):
            found += [("TAP_P_TIE", box) for box in boxes_of(activ & db.Region(band(tie, left, right)))]
        inset = limit("NW.e")
        found += covered(activ, band(rules.INNER_N_ACTIV, inset, width - inset), "INNER_N_ACTIV")
        found += covered(activ, band(rules.OUTER_N_ACTIV, inset, width - inset), "OUTER_N_ACTIV")
    else:
        found += covered(activ, band(rules.OUTER_P_ACTIV), "OUTER_P_ACTIV")
        found += covered(activ, band(rules.INNER_P_ACTIV), "INNER_P_ACTIV")
        found += covered(activ, band(rules.P_SIDE, 0, half), "P_SIDE")
        found += covered(activ, band(rules.P_SIDE, width - half, width), "P_SIDE")
        found += covered(activ, band(rules.INNER_N_ACTIV), "INNER_N_ACTIV")
        found += covered(activ, band(rules.OUTER_N_ACTIV), "OUTER_N_ACTIV")
        found += covered(activ, band(rules.N_SIDE, 0, half), "N_SIDE")
        found += covered(activ, band(rules.N_SIDE, width - half, width), "N_SIDE")
    if logic:
        inset = half + limit("pSD.d1")
        found += covered(psd, band(rules.PMOS_PSD, inset, width - inset), "PMOS_PSD")

    # nwell from its bottom to the top
    well = db.Box(0, nm(rules.NWELL_BOTTOM), width, height)
    found += covered(nwell, well, "NWELL_BOTTOM")
    found += [("NWELL_BOTTOM", box) for box in boxes_of((nwell & db.Region(outline)) - db.Region(well))]

    # metal2 only in the rails, with the tap's via2 landings inside them
    rails = db.Region(band(rules.VSUB_RAIL)) + db.Region(band(rules.VNW_RAIL))
    found += [("METAL2_RAILS", box) for box in boxes_of(metal2 - rails)]
    landings = shapes["Via2"].sized(limit("Mn.c"))
    found += [("METAL2_RAILS", box) for box in boxes_of(landings.not_inside(rails))]
    return found


def boundary_rule(layout, cell, outline):
    """Shapes of every layer that cross the boundary; only the VSS and VDD rails may."""
    inside = db.Region(outline)
    rails = db.Region(db.Box(0, nm(rules.VSS_RAIL[0]), outline.right, nm(rules.VSS_RAIL[1])))
    rails.insert(db.Box(0, nm(rules.VDD_RAIL[0]), outline.right, nm(rules.VDD_RAIL[1])))
    rail_layers = {rules.LAYERS[key] for key in RAIL_METAL}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == rules.LAYERS["prBoundary"]:
            continue
        outside = db.Region(cell.begin_shapes_rec(index)) - inside
        if (info.layer, info.datatype) in rail_layers:
            outside -= rails
        found += [("BOUNDARY", box) for box in boxes_of(outside)]

        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = (shapes.trans() * shape.text).position()
                if not outline.contains(point):
                    found.append(("BOUNDARY", db.Box(point, point)))
            shapes.next()
    return found


def landings(x, y, size, cap, side):
    """The two orientations of a via's landing: cap on two opposite sides, side on the other two."""
    via = db.Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
    return [db.Region(via.enlarged(cap, side)), db.Region(via.enlarged(side, cap))]


def pin_rules(shapes, outline, labels):
    width = outline.width()
    metal1 = between_copies(shapes["Metal1"], width).merged()
    metal2 = between_copies(shapes["Metal2"], width)
    size, space, rail_space = limit("V1.a"), limit("M1.b"), limit("Mn.b")
    columns = [x for x in (nm(rules.m2_track_x(k)) for k in range(width // nm(rules.M2_PITCH) + 1)) if x < width]
    tracks = [nm(rules.track_y(k)) for k in rules.ACCESS_TRACKS]

    def metal1_ok(x, y, net, others):
        for landing in landings(x, y, size, limit("V1.c1"), limit("V1.c")):
            if (landing - net).is_empty() and landing.separation_check(others, space, metrics=EUCLIDIAN).is_empty():
                return True
        return False

    def metal2_ok(x, y):
        for landing in landings(x, y, size, limit("Mn.c1"), limit("Mn.c")):
            if (landing & metal2).is_empty() and \
                    landing.separation_check(metal2, rail_space, metrics=EUCLIDIAN).is_empty():
                return True
        return False

    found = []
    for text, point in labels:
        pieces = [polygon for polygon in metal1.each() if polygon.inside(point)]
        net = db.Region()
        for polygon in pieces:
            net.insert(polygon)
        others = metal1 - net
        reach = net.bbox()
        if not any(reach.contains(db.Point(x, y)) and metal1_ok(x, y, net, others) and metal2_ok(x, y)
                   for x in columns for y in tracks):
            found.append(("PIN_ACCESS", db.Box(point, point)))
    return found


def piece_around(region, box):
    """Bounding box of the piece of a region that holds the centre of a box, or None."""
    centre = box.center()
    for polygon in region.each():
        if polygon.inside(centre):
            return polygon.bbox()
    return None


def covered_span(region, line, cont, along):
    """Box of the line, around the centre of a Cont, over which the region covers the line's whole
    width; a finger whose Activ steps in width beside its contact column gives only the narrower
    part, because a Cont there would leave the Activ.  None where the centre is not covered."""
    centre = cont.center()
    if (region & db.Region(db.Box(centre, centre).enlarged(1, 1))).merged().area() != 4:
        return None
    low, high = (line.left, line.right) if along else (line.bottom, line.top)
    for polygon in (db.Region(line) - region).each():
        box = polygon.bbox()
        start, end = (box.left, box.right) if along else (box.bottom, box.top)
        here = centre.x if along else centre.y
        if end <= here:
            low = max(low, end)
        elif start >= here:
            high = min(high, start)
        else:
            return None
    if along:
        return db.Box(low, line.bottom, high, line.top)
    return db.Box(line.left, low, line.right, high)


def contact_counts(shapes):
    """Every contact column of a source or drain, and every band island, holds as many Cont as fit.

    A column runs up a finger and an island along an outer band.  The room is
    where the Activ less Cnt.c and the Metal1 less its endcap both cover the
    line of contacts, and a missing Cont leaves the node joined, so LVS does
    not see it.
    """
    size, pitch = limit("Cnt.a"), limit("Cnt.a") + limit("Cnt.b")
    enclose, cap = limit("Cnt.c"), limit("M1.c1")
    conts = [polygon.bbox() for polygon in shapes["Cont"].not_interacting(shapes["GatPoly"]).each()]
    activ, metal1 = shapes["Activ"].merged(), shapes["Metal1"].merged()
    reach = (activ.bbox() + metal1.bbox()).enlarged(1000, 1000)
    bands = [(nm(low), nm(high)) for low, high in (rules.OUTER_P_ACTIV, rules.OUTER_N_ACTIV)]
    found, seen = [], set()
    for cont in conts:
        along = any(low <= cont.center().y <= high for low, high in bands)
        if along:
            line = db.Box(reach.left, cont.bottom, reach.right, cont.top)
        else:
            line = db.Box(cont.left, reach.bottom, cont.right, reach.top)
        active = covered_span(activ, line, cont, along)
        metal = piece_around(metal1 & db.Region(line), cont)
        if active is None or metal is None:
            found.append(("CNT_COUNT", cont))
            continue
        if along:
            low, high = max(active.left + enclose, metal.left + cap), min(active.right - enclose, metal.right - cap)
            present = [c for c in conts if (c.bottom, c.top) == (cont.bottom, cont.top)
                       and metal.left <= c.left and c.right <= metal.right]
        else:
            low, high = max(active.bottom + enclose, metal.bottom + cap), min(active.top - enclose, metal.top - cap)
            present = [c for c in conts if (c.left, c.right) == (cont.left, cont.right)
                       and metal.bottom <= c.bottom and c.top <= metal.top]
        key = (along, metal.left, metal.bottom, metal.right, metal.top, cont.left if not along else cont.bottom)
        if key in seen:
            continue
        seen.add(key)
        fit = (high - low - size) // pitch + 1 if high - low >= size else 0
        if len(present) < fit:
            found.append(("CNT_COUNT", metal & active))
    return found


def via_counts(shapes):
    """Every band island holds as many Via1 to its Metal2 rail as fit along it.

    An island is the Metal1 over an outer band that carries the band's Cont, and a
    missing Via1 leaves the island joined to its rail through the ring Activ, so
    LVS does not see it.
    """
    size, pitch, cap = limit("V1.a"), limit("V1.a") + limit("V1.b"), limit("V1.c1")
    metal1 = shapes["Metal1"].merged()
    conts = shapes["Cont"].not_interacting(shapes["GatPoly"])
    vias = shapes["Via1"]
    reach = metal1.bbox().enlarged(1000, 1000)
    found = []
    for band, island in ((rules.OUTER_P_ACTIV, rules.OUTER_P_ISLAND), (rules.OUTER_N_ACTIV, rules.OUTER_N_ISLAND)):
        line = db.Region(db.Box(reach.left, nm(island[0]), reach.right, nm(island[1])))
        centre = (nm(band[0]) + nm(band[1])) // 2
        for polygon in (metal1 & line).each():
            piece = db.Region(polygon)
            row = [box for box in boxes_of(conts & piece) if box.bottom < centre < box.top]
            if not row:
                continue
            box = polygon.bbox()
            fit = (box.width() - 2 * cap - size) // pitch + 1 if box.width() >= size + 2 * cap else 0
            if (vias & piece).count() < max(fit, 1):
                found.append(("VIA_COUNT", box))
    return found


def judge(layout, cell, name, template):
    shapes = {key: layer_region(layout, cell, key) for key in rules.LAYERS}
    outline = outline_of(shapes["prBoundary"], name)
    found = template_rules(shapes, outline) if template else []
    found += layer_rules(shapes, outline)
    found += boundary_rule(layout, cell, outline)
    found += contact_counts(shapes)
    found += via_counts(shapes)
    found += pin_rules(shapes, outline, signal_labels(layout, cell))
    if template:
        found += tie_rules(shapes, name)
    violations = [Violation(rule, name, (box.left + box.right) / 2000, (box.bottom + box.top) / 2000)
                  for rule, box in found]
    return sorted(violations, key=lambda v: (v.rule, v.x_um, v.y_um))


def tie_rules(shapes, name):
    try:
        return ties.tie_rules(shapes)
    except ties.TieError as error:
        raise SpacingError(f"{name}: {error}") from None


def tie_figures(gds_path, cell_name):
    """The farthest p+ and n+ tie Activ from the cell's own Cont, as ties.Tie in nm."""
    layout, cell = read(gds_path, cell_name)
    shapes = {key: layer_region(layout, cell, key) for key in ("Activ", "pSD", "NWell", "Cont")}
    try:
        return ties.farthest_ties(shapes)
    except ties.TieError as error:
        raise SpacingError(f"{cell_name}: {error}") from None


def check_row(layout, cell, name=None):
    """Layer, boundary and pin rules of a placed row; the template's rules are each cell's own."""
    return judge(layout, cell, name or cell.name, template=False)


def check(gds_path, cell_name):
    layout, cell = read(gds_path, cell_name)
    return judge(layout, cell, cell_name, template=True)


def default_paths(cells="cells", gds="build/gds"):
    names = sorted(os.path.basename(os.path.dirname(path)) for path in glob.glob(os.path.join(cells, "*", "")))
    return [os.path.join(gds, f"{name}.gds") for name in names]


def line(violation):
    return f"{violation.rule} {violation.cell} {violation.x_um:.3f} {violation.y_um:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odlet spacing")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--netlist", help="an extracted netlist that must hold every checked cell")
    parser.add_argument("--ties", action="store_true",
                        help="print the farthest p+ and n+ tie Activ from a Cont of each cell instead")
    args = parser.parse_args(argv)
    paths = args.gds or default_paths()
    if not paths:
        print("odlet spacing: no cells under cells/", file=sys.stderr)
        return 1
    if args.ties:
        return print_ties(paths)

    failed = False
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            if args.netlist is not None:
                netlist_holds(args.netlist, name)
            violations = check(path, name)
        except SpacingError as error:
            print(f"odlet spacing: {error}", file=sys.stderr)
            failed = True
            continue
        for violation in violations:
            print(line(violation))
        # signoff reads only bare names, so a bench named spacing gives spacing.CELL
        print(f"{name} = {len(violations)}")
    return 1 if failed else 0


def print_ties(paths):
    print(f"{'cell':<16} {'p+ um':>6} {'x':>6} {'y':>6} {'n+ um':>6} {'x':>6} {'y':>6}")
    failed = False
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            figures = {tie.kind: tie for tie in tie_figures(path, name)}
        except SpacingError as error:
            print(f"odlet spacing: {error}", file=sys.stderr)
            failed = True
            continue
        columns = [f"{value / 1000:6.3f}" for kind in ("p+", "n+")
                   for value in (figures[kind].distance, figures[kind].x, figures[kind].y)]
        print(f"{name:<16} {' '.join(columns)}")
    return 1 if failed else 0


def netlist_holds(path, name):
    """The netlist that signoff hands a bench must be the extracted one of the cell checked here."""
    try:
        cells = spice.read_file(path)
    except (OSError, spice.SpiceError) as error:
        raise SpacingError(f"cannot read {path}: {error}") from None
    if name not in cells:
        raise SpacingError(f"{path} has no subckt {name}")


if __name__ == "__main__":
    sys.exit(main())
