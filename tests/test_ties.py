import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from odlet import geometry, rules, spacing, ties

ROOT = Path(__file__).resolve().parents[1]
nm = spacing.nm
LIMIT = spacing.limit("LU.d")
SIDE = nm(rules.SIDE_WIDTH) // 2
CONT = spacing.limit("Cnt.a")
PITCH = CONT + spacing.limit("Cnt.b")
RISE = {"p+": nm(rules.INNER_P_ACTIV[1]) - (nm(sum(rules.OUTER_P_ACTIV)) + CONT) // 2,
        "n+": (nm(sum(rules.OUTER_N_ACTIV)) - CONT) // 2 - nm(rules.INNER_N_ACTIV[0])}
FAR_EDGE = {"p+": nm(rules.INNER_P_ACTIV[1]), "n+": nm(rules.INNER_N_ACTIV[0])}
BANDS = {"p+": (rules.OUTER_P_ACTIV, rules.INNER_P_ACTIV), "n+": (rules.OUTER_N_ACTIV, rules.INNER_N_ACTIV)}
RULE = dict(ties.KINDS)
OTHER = {"p+": "n+", "n+": "p+"}


def built(folder, name, edit=None):
    spec = importlib.util.spec_from_file_location(f"{name}_source", ROOT / "cells" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if edit:
        edit(module)
    path = folder / f"{name}.gds"
    module.build(str(path))
    return path, module


def far_point(width, rise, left, right):
    """The inner band point farthest from the outer band Cont, reached round either side."""
    left_run, right_run = left - SIDE, width - SIDE - right
    distance = (width - 2 * SIDE) / 2 + rise + (left_run + right_run) / 2
    return distance, (width + right_run - left_run) / 2


def ring(width, kind, starts, cut=None):
    """A template ring with Cont at starts on the outer band of one kind, and the other kind's
    bands contacted every micron."""
    cell = geometry.Cell("odlet_ring", width)
    geometry.template(cell)
    shapes = {key: db.Region() for key in ("Activ", "pSD", "NWell", "Cont")}
    for shape in cell.shapes:
        if shape.layer in shapes:
            shapes[shape.layer].insert(db.Box(*shape.box))
    rows = [(BANDS[kind][0], starts)] + [(band, range(500, width - 500, 1000)) for band in BANDS[OTHER[kind]]]
    for band, xs in rows:
        y = (nm(band[0]) + nm(band[1]) - CONT) // 2
        for x in xs:
            shapes["Cont"].insert(db.Box(x, y, x + CONT, y + CONT))
    if cut:
        shapes["Activ"] -= db.Region(db.Box(*cut))
    return shapes


def figure(shapes, kind):
    return next(tie for tie in ties.farthest_ties(shapes) if tie.kind == kind)


# rings just inside and just past the limit

@pytest.mark.parametrize("kind", ["p+", "n+"])
@pytest.mark.parametrize("longer, lost, fails", [(0, False, False), (20, False, True), (0, True, True)])
def test_ring_at_the_limit(kind, longer, lost, fails):
    # two Cont 20 nm from each side, and a width that puts the middle of the inner band at the limit
    gap = 20
    width = 2 * (LIMIT - RISE[kind] - gap) + 2 * SIDE + longer
    starts = [SIDE + gap, SIDE + gap + PITCH, width - SIDE - gap - CONT - PITCH, width - SIDE - gap - CONT]
    if lost:
        starts.pop(0)
    distance, x = far_point(width, RISE[kind], starts[0], starts[-1] + CONT)
    tie = figure(ring(width, kind, starts), kind)
    assert (tie.distance, tie.y) == (distance, FAR_EDGE[kind])
    assert abs(tie.x - x) <= 5
    assert (distance > LIMIT) == fails
    assert ties.tie_rules(ring(width, kind, starts)) == ([(RULE[kind], db.Box(tie.x, tie.y, tie.x, tie.y))]
                                                         if fails else [])


@pytest.mark.parametrize("left_gap, right_gap", [(20, 360), (360, 20)])
def test_greater_of_two_far_points(left_gap, right_gap):
    # the inner p+ band is cut in the middle, so each half ends far from the Cont round its own side
    width, half_cut = 4800, 110
    middle = width // 2
    cut = (middle - half_cut, nm(rules.INNER_P_ACTIV[0]), middle + half_cut, nm(rules.INNER_P_ACTIV[1]))
    starts = [SIDE + left_gap, width - SIDE - right_gap - CONT]
    tie = figure(ring(width, "p+", starts, cut), "p+")
    left = middle - half_cut - SIDE + RISE["p+"] + left_gap
    right = middle - half_cut - SIDE + RISE["p+"] + right_gap
    assert left != right
    assert tie.distance == max(left, right)
    assert (tie.x, tie.y) == (middle - half_cut if left > right else middle + half_cut, FAR_EDGE["p+"])


# a built cell checked by hand

def test_aoi22_2_by_hand(tmp_path):
    path, module = built(tmp_path, "odlet_aoi22_2")
    assert module.WIDTH == 11 * nm(rules.SITE_WIDTH) == 5280
    conts = [box[1:] for box in module.BOXES if box[0] == "Cont"]
    figures = {tie.kind: tie for tie in spacing.tie_figures(str(path), "odlet_aoi22_2")}
    expected = {}
    for kind, (outer, inner) in BANDS.items():
        row = [c for c in conts if nm(outer[0]) <= c[1] and c[3] <= nm(outer[1])]
        if kind == "p+":
            rise = nm(inner[1]) - row[0][3]
        else:
            rise = row[0][1] - nm(inner[0])
        expected[kind] = far_point(module.WIDTH, rise, min(c[0] for c in row), max(c[2] for c in row))
        assert abs(figures[kind].distance - expected[kind][0]) <= 50
        assert abs(figures[kind].x - expected[kind][1]) <= 50
        assert figures[kind].y == FAR_EDGE[kind]

    # half the width less a side, the rise of a side, and the mean run along the band to a Cont
    assert expected["p+"][0] == 2490 + 1640 + (710 + 790) / 2

    # without its first p+ band Cont the inner band reaches round the left side to the second
    def edit(module):
        module.BOXES.remove(("Cont", 860, 370, 1020, 530))
    path, _ = built(tmp_path, "odlet_aoi22_2", edit)
    tie = next(tie for tie in spacing.tie_figures(str(path), "odlet_aoi22_2") if tie.kind == "p+")
    assert tie.distance == expected["p+"][0] + (1200 - 860) / 2


# a wide cell beside a built one in a row

def wide_cell(sites):
    cell = geometry.Cell(f"odlet_wide_{sites}", sites * nm(rules.SITE_WIDTH))
    geometry.template(cell)
    edge = nm(rules.EDGE_METAL_MARGIN)
    for band, island, rail, net in ((rules.OUTER_P_ACTIV, rules.OUTER_P_ISLAND, rules.VSUB_RAIL, "VSUB"),
                                    (rules.OUTER_N_ACTIV, rules.OUTER_N_ISLAND, rules.VNW_RAIL, "VNW")):
        geometry.islands(cell, [], band, island, rail, net, edge, cell.width - edge)
    geometry.supply_pins(cell)
    return cell


def row_with(real, cell, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(real))
    made = layout.create_cell(cell.name)
    for shape in cell.shapes:
        made.shapes(layout.layer(*rules.LAYERS[shape.layer])).insert(db.Box(*shape.box))
    for layer, text, x, y in cell.labels:
        made.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    left = layout.cell(real.stem)
    row = layout.create_cell("row")
    row.insert(db.CellInstArray(left.cell_index(), db.Trans()))
    row.insert(db.CellInstArray(made.cell_index(), db.Trans(nm(rules.SITE_WIDTH) * 11, 0)))
    layout.write(str(path))


def test_lost_contact_of_a_wide_cell_beside_a_built_one(tmp_path):
    real, _ = built(tmp_path, "odlet_aoi22_2")
    cell = wide_cell(17)
    row_with(real, cell, tmp_path / "intact.gds")
    assert spacing.check(str(tmp_path / "intact.gds"), cell.name) == []

    # the n+ band Cont nearest the far point is the first one, next to the built cell's own
    row = sorted(shape.box for shape in cell.shapes
                 if shape.layer == "Cont" and shape.box[1] > nm(rules.OUTER_N_ACTIV[0]))
    before, _ = far_point(cell.width, RISE["n+"], row[0][0], row[-1][2])
    after, x = far_point(cell.width, RISE["n+"], row[1][0], row[-1][2])
    assert before <= LIMIT < after
    cell.shapes = [shape for shape in cell.shapes if not (shape.layer == "Cont" and shape.box == row[0])]
    row_with(real, cell, tmp_path / "lost.gds")
    found = [v for v in spacing.check(str(tmp_path / "lost.gds"), cell.name) if v.rule.startswith("LU")]
    assert found == [spacing.Violation("LU.d", cell.name, x / 1000, FAR_EDGE["n+"] / 1000)]
    assert spacing.check(str(tmp_path / "lost.gds"), "odlet_aoi22_2") == []


# inputs that cannot be judged

def test_tie_without_a_contact():
    with pytest.raises(ties.TieError, match=r"no Cont on the p\+ tie"):
        ties.farthest_ties(ring(4800, "p+", []))

    # both p+ sides cut, so the inner band reaches no Cont
    shapes = ring(4800, "p+", [SIDE + 20])
    shapes["Activ"] -= db.Region(db.Box(0, 700, 4800, 1800))
    with pytest.raises(ties.TieError, match=r"p\+ tie Activ at 0.000 1.800 reaches no Cont"):
        ties.farthest_ties(shapes)


@pytest.mark.parametrize("layer, said", [("pSD", "no p+ tie Activ"), ("Cont", "no Cont on the p+ tie"),
                                         ("NWell", "no n+ tie Activ")])
@pytest.mark.parametrize("option", [[], ["--ties"]])
def test_gds_without_a_layer_fails(tmp_path, capsys, layer, said, option):
    def edit(module):
        module.BOXES = [box for box in module.BOXES if box[0] != layer]
    path, _ = built(tmp_path, "odlet_aoi22_2", edit)
    assert spacing.main(option + [str(path)]) == 1
    captured = capsys.readouterr()
    assert f"odlet_aoi22_2: {said}" in captured.err
    assert "odlet_aoi22_2" not in captured.out


def test_table_of_ties(tmp_path, capsys):
    path, _ = built(tmp_path, "odlet_aoi22_2")
    assert spacing.main(["--ties", str(path)]) == 0
    header, line = capsys.readouterr().out.splitlines()
    assert header.split() == ["cell", "p+", "um", "x", "y", "n+", "um", "x", "y"]
    figures = [value for tie in spacing.tie_figures(str(path), "odlet_aoi22_2")
               for value in (tie.distance, tie.x, tie.y)]
    assert line.split() == ["odlet_aoi22_2"] + [f"{value / 1000:.3f}" for value in figures]
    assert line.split()[1] == "4.880"
