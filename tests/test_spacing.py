import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from odlet import rules, spacing

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())

P_ISLAND = ("Metal1", 770, 330, 1830, 630)
N_ISLAND = ("Metal1", 770, 4410, 1830, 4710)
STRAP_RIGHT = 590
NMOS_ACTIV = ("Activ", 360, 930, 1320, 1430)
INNER_N_BAND = ("Activ", 0, 2650, 1920, 2950)
LABEL_A = (720, 2940)


def layout_source(name):
    spec = importlib.util.spec_from_file_location(f"{name}_source", ROOT / "cells" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def built(folder, edit=None, name="odlet_inv_1"):
    module = layout_source(name)
    if edit:
        edit(module)
    path = folder / f"{name}.gds"
    module.build(str(path))
    return path


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: built(folder, name=name) for name in CELLS}


def replaced(*pairs):
    def edit(module):
        for old, new in pairs:
            module.BOXES[module.BOXES.index(old)] = new
    return edit


def rules_of(violations):
    return {violation.rule for violation in violations}


def island_gap(island, gap):
    return (island[0], STRAP_RIGHT + gap, *island[2:])


# built cells and a row

@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(cells, name):
    assert spacing.check(str(cells[name]), name) == []


def row_of(cells, names):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in set(names):
        layout.read(str(cells[name]))
    row = layout.create_cell("row")
    x = 0
    for name in names:
        cell = layout.cell(name)
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox_per_layer(layout.find_layer(*rules.LAYERS["prBoundary"])).width()
    return layout, row, x


def test_row_of_three_passes(cells):
    layout, row, width = row_of(cells, ["odlet_inv_1", "odlet_tap", "odlet_nand4_1"])
    assert width == 1920 + 960 + 3360
    assert spacing.check_row(layout, row) == []


def test_row_between_taps_passes(cells):
    layout, row, width = row_of(cells, ["odlet_tap", "odlet_tie", "odlet_fill_1", "odlet_aoi21_1", "odlet_tap"])
    assert width == 960 + 1920 + 480 + 2880 + 960
    assert spacing.check_row(layout, row) == []


TAP_P_TIE = ("Activ", 210, 300, 750, 2170)
TAP_PSD = ("pSD", 0, 270, 960, 2200)


@pytest.mark.parametrize("tie, psd, rule", [
    ((TAP_P_TIE[0], 200, *TAP_P_TIE[2:]), TAP_PSD, "TAP_P_TIE"),                 # 10 nm nearer the left edge
    ((*TAP_P_TIE[:3], 760, TAP_P_TIE[4]), TAP_PSD, "TAP_P_TIE"),                 # and the right edge
    (("Activ", 0, 300, 960, 2170), ("pSD", -30, 270, 990, 2200), "BOUNDARY"),    # tie to the edges, pSD past them
])
def test_tap_tie_inside_its_edges(tmp_path, tie, psd, rule):
    path = built(tmp_path, replaced((TAP_P_TIE, tie), (TAP_PSD, psd)), name="odlet_tap")
    assert rule in rules_of(spacing.check(str(path), "odlet_tap"))


def test_three_abutted_fills_pass(cells):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(cells["odlet_fill_1"]))
    fill = layout.cell("odlet_fill_1")
    row = layout.create_cell("row")
    for position in range(3):
        row.insert(db.CellInstArray(fill.cell_index(), db.Trans(480 * position, 0)))
    assert spacing.check_row(layout, row) == []


# planted faults

@pytest.mark.parametrize("gap, fails", [(spacing.limit("M1.b"), False), (spacing.limit("M1.b") - 10, True)])
def test_metal1_space_at_the_limit(tmp_path, gap, fails):
    path = built(tmp_path, replaced((P_ISLAND, island_gap(P_ISLAND, gap))))
    assert ("M1.b" in rules_of(spacing.check(str(path), "odlet_inv_1"))) == fails


def test_two_unequal_spaces_in_either_order(tmp_path):
    short, shorter = spacing.limit("M1.b") - 5, spacing.limit("M1.b") - 10
    places = []
    for p_gap, n_gap in ((shorter, short), (short, shorter)):
        path = built(tmp_path, replaced((P_ISLAND, island_gap(P_ISLAND, p_gap)),
                                        (N_ISLAND, island_gap(N_ISLAND, n_gap))))
        found = [v for v in spacing.check(str(path), "odlet_inv_1") if v.rule == "M1.b"]
        places.append({(v.y_um, v.x_um) for v in found})
    least = (STRAP_RIGHT + shorter / 2) / 1000
    other = (STRAP_RIGHT + short / 2) / 1000
    assert places[0] == {(0.48, least), (4.56, other)}
    assert places[1] == {(0.48, other), (4.56, least)}


# odlet_nand4_1: a VDD contact at the far end of its Activ with the Y line passing under it, and
# the NMOS A pad on a GatPoly bar right of its gate, Gat.b from the B bar and Cnt.d round its Cont
TOP_VDD = ("Metal1", 1650, 3830, 1810, 5190)
A_BAR = ("GatPoly", 2460, 1500, 2760, 1800)


@pytest.mark.parametrize("bottom, fails", [(3790, False), (3780, True)])
def test_line_under_a_top_contact_keeps_m1_b(tmp_path, bottom, fails):
    moved = (*TOP_VDD[:2], bottom, *TOP_VDD[3:])
    path = built(tmp_path, replaced((TOP_VDD, moved)), name="odlet_nand4_1")
    assert ("M1.b" in rules_of(spacing.check(str(path), "odlet_nand4_1"))) == fails


@pytest.mark.parametrize("left, fails", [(2460, False), (2450, True)])
def test_pad_bar_keeps_gat_b(tmp_path, left, fails):
    moved = (A_BAR[0], left, *A_BAR[2:])
    path = built(tmp_path, replaced((A_BAR, moved)), name="odlet_nand4_1")
    assert ("Gat.b" in rules_of(spacing.check(str(path), "odlet_nand4_1"))) == fails


def test_pad_bar_short_of_its_contact_fails_cnt_d(tmp_path):
    moved = (*A_BAR[:3], 2750, A_BAR[4])
    path = built(tmp_path, replaced((A_BAR, moved)), name="odlet_nand4_1")
    assert rules_of(spacing.check(str(path), "odlet_nand4_1")) == {"Cnt.d"}


# contacts that lvs cannot miss: one of the two Cont of a p1 contact in odlet_aoi21_1's PMOS
# row, and one of the four Cont of its outer p+ band island
@pytest.mark.parametrize("cont", [("Cont", 1450, 3840, 1610, 4000), ("Cont", 1190, 370, 1350, 530)])
def test_lost_contact_fails_the_count(tmp_path, cont):
    def edit(module):
        module.BOXES.remove(cont)
    path = built(tmp_path, edit, name="odlet_aoi21_1")
    assert rules_of(spacing.check(str(path), "odlet_aoi21_1")) == {"CNT_COUNT"}


def count_shapes(activ, metal, conts):
    shapes = {key: db.Region() for key in ("Activ", "Metal1", "Cont", "GatPoly")}
    shapes["Activ"].insert(db.Box(*activ))
    shapes["Metal1"].insert(db.Box(*metal))
    for cont in conts:
        shapes["Cont"].insert(db.Box(*cont))
    return shapes


# three Cont on an outer p+ band island: 1270 nm of island holds three with the endcaps, 1280 nm four
@pytest.mark.parametrize("width, fails", [(1270, False), (1280, True)])
def test_island_count_at_the_limit(width, fails):
    conts = [(x, 370, x + 160, 530) for x in (1000, 1340, 1680)]
    shapes = count_shapes((0, 300, 4000, 600), (900, 330, 900 + width, 630), conts)
    assert bool(spacing.contact_counts(shapes)) == fails


# one Cont up a finger: 630 nm of Activ holds one within Cnt.c, 640 nm two
@pytest.mark.parametrize("height, fails", [(630, False), (640, True)])
def test_column_count_at_the_limit(height, fails):
    shapes = count_shapes((360, 3390, 1000, 3390 + height), (500, 3300, 660, 4200), [(500, 3460, 660, 3620)])
    assert bool(spacing.contact_counts(shapes)) == fails


# a VDD contact at the top of a 0.72 um PMOS finger, whose Metal1 starts at 3.83 um above a line of
# another net, holds the one Cont that fits there; with Metal1 over both heights two fit
@pytest.mark.parametrize("bottom, fails", [(3830, False), (3450, True)])
def test_top_contact_holds_the_cont_that_fits(bottom, fails):
    shapes = count_shapes((360, 3390, 1000, 4110), (500, bottom, 660, 5190), [(500, 3880, 660, 4040)])
    assert bool(spacing.contact_counts(shapes)) == fails


def test_contact_without_metal_fails_the_count():
    shapes = count_shapes((360, 3390, 1000, 4110), (2000, 3300, 2160, 4200), [(500, 3460, 660, 3620)])
    assert [rule for rule, _ in spacing.contact_counts(shapes)] == ["CNT_COUNT"]


def via_shapes(width, vias):
    shapes = count_shapes((0, 300, 4000, 600), (900, 330, 900 + width, 630), [(1000, 370, 1160, 530)])
    shapes["Via1"] = db.Region()
    for x in vias:
        shapes["Via1"].insert(db.Box(x, 415, x + 190, 605))
    return shapes


# an island holds one Via1 up to 699 nm with the V1.c1 endcaps, and two from 700 nm
@pytest.mark.parametrize("width, vias, fails", [(699, [950], False), (700, [950], True), (700, [950, 1360], False),
                                                (300, [], True)])
def test_island_via_count_at_the_limit(width, vias, fails):
    assert bool(spacing.via_counts(via_shapes(width, vias))) == fails


# the mutation of the design review: an outer n+ band island of odlet_inv_4 without one of its Via1
def test_island_without_a_via1_fails(tmp_path):
    def edit(module):
        islands = [box for box in module.BOXES if box[0] == "Metal1" and (box[2], box[4]) == (4410, 4710)]
        vias = [box for box in module.BOXES if box[0] == "Via1" and any(
            island[1] <= box[1] and box[3] <= island[3] and box[2] > 4410 for island in islands)]
        module.BOXES.remove(vias[-1])
    path = built(tmp_path, edit, name="odlet_inv_4")
    assert rules_of(spacing.check(str(path), "odlet_inv_4")) == {"VIA_COUNT"}


def test_contact_enclosure_under_cnt_c(tmp_path):
    narrower = (NMOS_ACTIV[0], NMOS_ACTIV[1] + 10, *NMOS_ACTIV[2:])
    path = built(tmp_path, replaced((NMOS_ACTIV, narrower)))
    assert rules_of(spacing.check(str(path), "odlet_inv_1")) == {"Cnt.c"}


def pin_on_track(module, track):
    metal = db.Region([db.Box(*box[1:]) for box in module.BOXES if box[0] == "Metal1"]).merged()
    net = next(polygon for polygon in metal.each() if polygon.inside(db.Point(*LABEL_A)))
    module.BOXES = [box for box in module.BOXES
                    if box[0] not in ("Metal1", "Metal1.pin") or not net.inside(db.Box(*box[1:]).center())]

    # 260 by 360 nm holds M1.d and one Via1 landing, so the pin reaches no other track
    x, y = 1680, round(rules.track_y(track) * 1000)
    module.BOXES.append(("Metal1", x - 130, y - 180, x + 130, y + 180))
    module.LABELS = [label if label[1] != "A" else ("Metal1.text", "A", x, y) for label in module.LABELS]


@pytest.mark.parametrize("track, fails", [(2, True), (3, False), (9, False), (10, True)])
def test_pin_access_tracks(tmp_path, track, fails):
    path = built(tmp_path, lambda module: pin_on_track(module, track))
    found = [v for v in spacing.check(str(path), "odlet_inv_1") if v.rule == "PIN_ACCESS"]
    assert found == ([spacing.Violation("PIN_ACCESS", "odlet_inv_1", 1.68, rules.track_y(track))] if fails else [])


def test_metal2_outside_the_rails(tmp_path):
    path = built(tmp_path, lambda module: module.BOXES.append(("Metal2", 1500, 2000, 1800, 2300)))
    assert spacing.check(str(path), "odlet_inv_1") == [spacing.Violation("METAL2_RAILS", "odlet_inv_1", 1.65, 2.15)]


def test_band_past_the_right_edge(tmp_path, capsys):
    path = built(tmp_path, replaced((INNER_N_BAND, (*INNER_N_BAND[:3], 1940, INNER_N_BAND[4]))))
    assert spacing.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["BOUNDARY odlet_inv_1 1.930 2.800", "odlet_inv_1 = 1"]


# cells that cannot be judged

def test_cannot_run(tmp_path, cells, capsys):
    no_boundary = built(tmp_path, lambda module: module.BOXES.remove(("prBoundary", 0, 0, 1920, 5040)))
    wrong_cell = tmp_path / "odlet_nand4_1.gds"
    wrong_cell.write_bytes(cells["odlet_inv_1"].read_bytes())
    unreadable = tmp_path / "odlet_tap.gds"
    unreadable.write_text("not a layout\n")
    missing = tmp_path / "odlet_nor4_1.gds"

    for path, said in ((missing, str(missing)), (wrong_cell, "no cell odlet_nand4_1"),
                       (unreadable, f"cannot read {unreadable}"), (no_boundary, "odlet_inv_1 has no prBoundary")):
        assert spacing.main([str(path)]) != 0
        captured = capsys.readouterr()
        assert said in captured.err
        assert captured.out == ""


def test_netlist_without_the_cell_fails(cells, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt odlet_other_1 A Y VDD VNW VSS VSUB\n.ends\n")
    assert spacing.main(["--netlist", str(netlist), str(cells["odlet_inv_1"])]) == 1
    assert "no subckt odlet_inv_1" in capsys.readouterr().err


def test_figure_line_per_cell(cells, capsys):
    assert spacing.main([str(cells["odlet_inv_1"])]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "odlet_inv_1 = 0"


# a contact column beside a step in the Activ of a piece: the finger of 0.50 um holds one Cont
# where the Activ of the next finger (0.66 um) runs under part of the column, in both orders
@pytest.mark.parametrize("step_left", [True, False])
def test_column_beside_a_step_counts_the_narrower_finger(step_left):
    shapes = count_shapes((360, 3390, 1000, 3890), (500, 3300, 660, 4200), [(500, 3520, 660, 3680)])
    wider = (620, 3390, 1400, 4050) if step_left else (-400, 3390, 540, 4050)
    shapes["Activ"].insert(db.Box(*wider))
    assert spacing.contact_counts(shapes) == []


# the same column where the wider Activ covers it whole holds two
def test_column_inside_the_wider_finger_holds_two():
    shapes = count_shapes((360, 3390, 1000, 3890), (500, 3300, 660, 4200), [(500, 3520, 660, 3680)])
    shapes["Activ"].insert(db.Box(480, 3390, 1400, 4050))
    assert [rule for rule, _ in spacing.contact_counts(shapes)] == ["CNT_COUNT"]


# one of the two Cont of a folded 0.66 um output finger of odlet_psc
def test_lost_contact_of_a_folded_finger_fails(tmp_path):
    def edit(module):
        conts = [box for box in module.BOXES if box[0] == "Cont" and (box[2], box[4]) == (3820, 3980)]
        module.BOXES.remove(conts[-1])
    path = built(tmp_path, edit, name="odlet_psc")
    assert rules_of(spacing.check(str(path), "odlet_psc")) == {"CNT_COUNT"}
