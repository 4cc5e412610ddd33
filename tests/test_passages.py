import importlib.util
from pathlib import Path

import pytest

from odlet import cli, crossing, geometry, levels, model, passages, rules, spacing, writer
from solving import CONTACT, TWO_COPIES, cell_model, contacts_at_cnt_f, model_of, row

ROOT = Path(__file__).resolve().parents[1]


def pieces(solution, level, net=None):
    return [(left, right) for name, owner, left, right, _ in solution.segments
            if name == level and (net is None or owner == net)]


@pytest.fixture(scope="module")
def oai211():
    return model.solve(cell_model("odlet_oai211_1"))


# odlet_oai211_1

def drawing_width():
    spec = importlib.util.spec_from_file_location("drawing", ROOT / "tests" / "cases" / "odlet_oai211_1_drawing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.WIDTH


def test_oai211_is_no_wider_than_the_hand_drawing(oai211):
    assert oai211.width * 10 <= drawing_width()
    assert oai211.extra["tried"][oai211.sites - 1][0] == "infeasible"


def test_oai211_n2_joins_on_the_lane_and_never_enters_the_pad_strip(oai211):
    assert pieces(oai211, "nlane", "n2")
    used = {level for level, net, *_ in oai211.segments if net == "n2"}
    used |= {level for lower, upper, net, *_ in oai211.crossings if net == "n2" for level in (lower, upper)}
    assert used <= {"nrow", "nlane"}


def test_oai211_y_rises_from_a_raised_contact_over_the_lane(oai211):
    items = oai211.orders["nmos"]
    raised = [index for index, item in enumerate(items) if oai211.values.get(f"nmos.{index}.near")]
    assert [items[index].net for index in raised] == ["Y"]
    lane = pieces(oai211, "nlane", "n2")[0]
    x = oai211.values[f"nmos.{raised[0]}.x"]
    assert lane[0] < x and x + CONTACT < lane[1]
    assert any(lower == levels.RAISED and net == "Y" for lower, _, net, *_ in oai211.crossings)


def test_oai211_both_solvers_agree(oai211):
    assert model.solve(cell_model("odlet_oai211_1"), solver="z3").sites == oai211.sites == 6


def test_oai211_layout_source_is_the_same_twice(oai211):
    again = model.solve(cell_model("odlet_oai211_1"))
    first = writer.layout_source(geometry.logic_cell(oai211), "oai")
    assert writer.layout_source(geometry.logic_cell(again), "oai") == first


# the lane, raised contacts and drops

def test_lane_keeps_m1_b_from_the_islands_and_the_pads_from_a_raised_contact():
    lane = (levels.g(rules.LANE[0]), levels.g(rules.LANE[1]))
    cont, metal, _ = levels.near_contact("nmos")
    assert lane[0] - levels.g(rules.OUTER_P_ISLAND[1]) == levels.SPACE
    assert levels.Y["npad_metal"] - metal[1] == levels.SPACE
    assert metal[0] - lane[1] >= levels.SPACE
    assert cont[1] <= levels.Y["nmos_top"] - levels.R["Cnt.c"]


def layout_of(solution):
    return geometry.logic_cell(solution)


def moved(cell, layer, old, new):
    """A copy of a cell's shapes with one box replaced."""
    shapes = [geometry.Shape(s.layer, new if (s.layer, s.box) == (layer, old) else s.box, s.net)
              for s in cell.shapes]
    assert shapes != cell.shapes
    copy = geometry.Cell(cell.name, cell.width, shapes, cell.labels, cell.pins)
    return copy


def spacing_of(cell, folder):
    source = folder / f"{cell.name}.py"
    source.write_text(writer.layout_source(cell, "test"))
    gds = folder / f"{cell.name}.gds"
    cli.build_gds(str(source), str(gds))
    return {violation.rule for violation in spacing.check(str(gds), cell.name)}


def test_oai211_passes_spacing_and_a_lane_10nm_nearer_the_islands_fails(oai211, tmp_path):
    cell = layout_of(oai211)
    assert spacing_of(cell, tmp_path) == set()
    left, right = (value * 10 for value in pieces(oai211, "nlane", "n2")[0])
    old = (left, 810, right, 970)
    assert spacing_of(moved(cell, "Metal1", old, (left, 800, right, 960)), tmp_path) == {"M1.b"}


def test_a_raised_contact_10nm_higher_fails_against_the_pad_metal(oai211, tmp_path):
    cell = layout_of(oai211)
    raised = [s.box for s in cell.shapes if s.layer == "Metal1" and (s.box[1], s.box[3]) == (1180, 1340)]
    assert raised
    for old in raised:
        cell = moved(cell, "Metal1", old, (old[0], 1190, old[2], 1350))
    assert "M1.b" in spacing_of(cell, tmp_path)


def test_drops_between_contacts_at_cnt_f_join_an_input_on_the_lane(tmp_path):
    solution = model.solve(model_of(TWO_COPIES, ["A", "B", "Y"]), hook=contacts_at_cnt_f, max_sites=8)
    drops = [(net, left, right) for lower, upper, net, left, right, _ in solution.crossings
             if (lower, upper) == ("nlane", "npad")]
    assert [net for net, *_ in drops] == ["B", "B"]
    assert pieces(solution, "nlane", "B")
    assert spacing_of(layout_of(solution), tmp_path) == set()


NAND2_SPLIT_BY_VSS = """.subckt odlet_split A B C Y VDD VNW VSS VSUB
MN0 Y A n VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 n B VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 n C VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 Y B p VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 p C VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""


def test_a_lane_never_crosses_a_vss_strap():
    cell = model_of(NAND2_SPLIT_BY_VSS, ["A", "B", "C", "Y"])
    assert {"n", "p"} == cell.row_only
    nmos = row("Y [A] n [C] VSS [B] n", 0.5)
    pmos = row("Y [A] VDD [C] (p) [B] Y", 0.72)
    found = passages.regions("nmos", nmos, ["Y", "n"], set())
    assert all("n" not in region.nets for region in found)
    assert cell.build(8, nmos, pmos).solve() == "infeasible"

    # the same net with its two contacts on one side of the strap joins on the lane
    joined = row("VSS [B] n [A] Y | n [C] VSS", 0.5)
    assert any("n" in region.nets for region in passages.regions("nmos", joined, ["Y", "n"], set()))


# the top line

AOI22 = """.subckt odlet_aoi22_1 A1 A2 B1 B2 Y VDD VNW VSS VSUB
MN0 Y A1 n1 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 n1 A2 VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y B1 n2 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 n2 B2 VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 m A1 VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 m A2 VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 Y B1 m VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP3 Y B2 m VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""


def test_top_line_passes_over_a_lowered_contact(tmp_path):
    solution = model.solve(model_of(AOI22, ["A1", "A2", "B1", "B2", "Y"]), max_sites=8)
    items = solution.orders["pmos"]
    lowered = [index for index, item in enumerate(items) if solution.values.get(f"pmos.{index}.near")]
    line = pieces(solution, "ptop")
    assert lowered and line
    for index in lowered:
        x = solution.values[f"pmos.{index}.x"]
        assert any(left < x and x + CONTACT < right for left, right in line)
    assert spacing_of(layout_of(solution), tmp_path) == set()


# pads paired by the order of their paths

@pytest.mark.parametrize("n_gates, p_gates, fits", [
    (["A", "B"], ["A", "B"], True),
    (["A", "B"], ["B", "A"], False),            # the two paths would cross
    (["A", "B", "A"], ["B", "A"], True),        # A crosses right of B
    (["A", "HI"], ["LO", "A"], True),           # nets of one row only pair with nothing
    (["A", "A", "B"], ["B", "A"], False),
    (["A"], [], False),                         # an input with no pad in one row
])
def test_crossing_order(n_gates, p_gates, fits):
    through = {net for net in n_gates if net in p_gates} | {"A"}
    assert crossing.crossing_order_fits(n_gates, p_gates, through) is fits


# A's PMOS gates stand in two runs with B between them, and nothing but a path joins a PMOS run, so each
# needs a path of its own; with one A pad in the NMOS row the two paths cannot both land
@pytest.mark.parametrize("n_gates, fits", [(["A", "B", "A"], True), (["A", "B"], False), (["B", "A", "A"], False)])
def test_every_lone_pmos_run_needs_a_path(n_gates, fits):
    pmos = row("VDD [A] Y [B] VDD [A] Y", 0.72)
    runs = crossing.lone_runs(pmos, "pmos", {"A", "B"})
    assert runs == [0, None, 2]
    assert crossing.crossing_order_fits(n_gates, ["A", "B", "A"], {"A", "B"}, None, runs) is fits


def test_an_nmos_run_beside_an_uncontacted_node_may_drop_instead():
    nmos = row("Y [A] (n1) [B] VSS [A] Y", 0.5)
    assert crossing.lone_runs(nmos, "nmos", {"A", "B"}) == [None, None, 2]


UNEQUAL = """.subckt odlet_inv_uneven A Y VDD VNW VSS VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
"""


def test_rows_with_unequal_gate_counts_of_one_input_solve(tmp_path):
    solution = model.solve(model_of(UNEQUAL, ["A", "Y"]), max_sites=8)
    counts = [sum(item.kind == "gate" for item in solution.orders[kind]) for kind in ("nmos", "pmos")]
    assert counts == [2, 1]
    assert spacing_of(layout_of(solution), tmp_path) == set()


def test_a_dropped_order_pair_is_one_the_model_refutes(monkeypatch):
    cell = model_of(AOI22, ["A1", "A2", "B1", "B2", "Y"])
    nmos = row("VSS [A2] (n1) [A1] Y [B1] (n2) [B2] VSS", 0.5)
    pmos = row("m [B1] Y [B2] m [A2] VDD [A1] m", 0.72)
    assert not cell.pair_fits(nmos, pmos)
    with pytest.raises(model.ModelError, match="no order of paths"):
        cell.build(9, nmos, pmos)

    # with every path offered, the solver refutes the pair itself
    monkeypatch.setattr(cell, "pair_fits", lambda *rows: True)
    monkeypatch.setattr(crossing, "plausible", lambda *arguments: True)
    assert cell.build(9, nmos, pmos).solve() == "infeasible"
