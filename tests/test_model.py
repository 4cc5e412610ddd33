import pytest

from odlet import families, geometry, model, rows


def inverter():
    name, family, sizes, pins = families.inv(1)
    _, subckt = families.schematic(name, family, sizes)
    arranged = {kind: rows.arrange(rows.fingers_of(subckt, kind)) for kind in ("nmos", "pmos")}
    return model.CellModel(name, arranged, pins)


def test_inverter_least_width_with_proof():
    solution = model.solve(inverter())
    assert solution.sites == 4
    assert solution.extra["tried"][3] == "infeasible"
    assert solution.proof == "3 sites: infeasible"


def test_one_site_narrower_has_no_solution():
    status, *_ = model.run(inverter(), 3)
    assert status == "infeasible"


def test_infeasible_width_fails():
    with pytest.raises(model.ModelError, match="no solution up to 3 sites"):
        model.solve(inverter(), max_sites=3)


def test_work_limit_hit_fails():
    with pytest.raises(model.ModelError, match="work limit|unknown"):
        model.solve(inverter(), work_limit=1e-9)


def test_solution_is_the_same_twice():
    first = model.solve(inverter())
    second = model.solve(inverter())
    assert first.values == second.values


def column(y0_um, y1_um):
    return model.Rect("Metal1", "A", round(y0_um * 100), round(y1_um * 100), 61, 83, "column.A")


@pytest.mark.parametrize("y0, y1", [(0.69, 0.99), (4.05, 4.35)])
def test_access_on_track_2_or_10_refused(y0, y1):
    with pytest.raises(ValueError, match="access point"):
        geometry.access_point(column(y0, y1))


def test_access_on_track_3_accepted():
    assert geometry.access_point(column(1.11, 1.41)) == 1260


def test_access_just_short_of_track_3_refused():
    with pytest.raises(ValueError):
        geometry.access_point(column(1.12, 1.41))


def test_column_stretched_to_an_access_track():
    cell = inverter()
    assert cell.reach_access(70, 98) == (70, 141)
    assert cell.reach_access(406, 434) == (363, 434)
