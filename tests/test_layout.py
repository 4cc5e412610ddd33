import itertools

import klayout.db as db
import pytest

from odlet import cli, families, geometry, model

CELLS = ["odlet_nand4_1", "odlet_nor4_1", "odlet_aoi21_1", "odlet_oai211_1"]


@pytest.fixture(scope="module")
def solutions():
    return {name: model.solve(cli.cell_model(*cli.family_of_name(name))[1]) for name in CELLS}


def metal1_by_net(shapes):
    regions = {}
    for shape in shapes:
        if shape.layer == "Metal1":
            regions.setdefault(shape.net, db.Region()).insert(db.Box(*shape.box))
    return regions


def pieces(solution, level, net):
    return [(left, right) for name, owner, left, right, _ in solution.segments if (name, owner) == (level, net)]


def test_nor4_y_is_a_tree_through_the_pad_level(solutions):
    solution = solutions["odlet_nor4_1"]
    row = pieces(solution, "nrow", "Y")
    assert len(row) >= 2

    # a VSS contact stands between two Y contacts, so no column joins them
    first_right, last_left = min(right for _, right in row), max(left for left, _ in row)
    assert any(first_right <= left and right <= last_left for left, right in pieces(solution, "nrow", "VSS"))

    assert pieces(solution, "npad", "Y")
    ties = [(left, right) for lower, upper, net, left, right, _ in solution.crossings
            if (lower, upper, net) == ("nrow", "npad", "Y")]
    for left, right in row:
        assert any(left <= tie_left and tie_right <= right for tie_left, tie_right in ties)


@pytest.mark.parametrize("name", CELLS)
def test_metal1_of_different_nets_keeps_m1_b(solutions, name):
    regions = metal1_by_net(geometry.logic_cell(solutions[name]).shapes)
    assert {"VSS", "VDD", "Y"} <= set(regions)
    for a, b in itertools.combinations(sorted(regions), 2):
        assert (regions[a] & regions[b]).is_empty(), (a, b)
        assert regions[a].separation_check(regions[b], 180).is_empty(), (a, b)


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_has_an_access_point_on_tracks_3_to_9(solutions, name):
    access = solutions[name].access
    assert set(access) == set(families.describe(name).inputs) | {"Y"}
    for net, (x, y) in access.items():
        assert (x - 24) % 48 == 0, net
        assert y % 42 == 0 and 3 <= y // 42 <= 9, net


def test_access_point_helper_at_the_enclosure_limit():
    exact = [geometry.Shape("Metal1", (615, 1535, 825, 1825), "A")]
    assert geometry.access_point(720, 1680, exact, "A")
    assert not geometry.access_point(725, 1680, exact, "A")
    assert not geometry.access_point(720, 1680, exact, "B")


def landing_covered(x, y, region):
    # half of V1.a, plus V1.c at the sides and V1.c1 at the ends
    for half_x, half_y in ((95 + 10, 95 + 50), (95 + 50, 95 + 10)):
        landing = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
        if (landing - region).is_empty():
            return True
    return False


@pytest.mark.parametrize("name", CELLS)
def test_access_point_via1_landing_inside_the_net(solutions, name):
    solution = solutions[name]
    regions = metal1_by_net(geometry.logic_cell(solution).shapes)
    for net, (x, y) in solution.access.items():
        assert landing_covered(x * 10, y * 10, regions[net]), net
