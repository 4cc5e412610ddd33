import pytest

from odlet import rules


def test_template_meets_every_vertical_rule():
    assert rules.budget_faults() == []


@pytest.mark.parametrize("band, shift", [("INNER_P_ACTIV", -0.01), ("INNER_N_ACTIV", 0.01),
                                         ("OUTER_N_ACTIV", -0.01)])
def test_band_moved_10nm_closer_fails(band, shift):
    table = dict(vars(rules))
    low, high = table[band]
    table[band] = (round(low + shift, 3), round(high + shift, 3))
    faults = rules.budget_faults(table)
    assert faults, f"{band} moved by 10 nm still passes"


def test_nmos_row_moved_10nm_down_fails_psd_j():
    table = dict(vars(rules))
    table["NMOS_ACTIV"] = (0.92, 1.42)
    assert "pSD.j" in {name for name, _, _ in rules.budget_faults(table)}


def test_grid_rounds_minima_up_and_maxima_down():
    assert rules.grid(0.145) == 15
    assert rules.grid(0.145, up=False) == 14
    assert rules.grid(0.14) == 14


def test_wrong_kit_refused():
    with pytest.raises(ValueError, match="nokit"):
        rules.check_kit("nokit")
    assert rules.check_kit("ihp-sg13g2") == "ihp-sg13g2"


def test_access_tracks_exclude_2_and_10():
    assert 2 not in rules.ACCESS_TRACKS and 10 not in rules.ACCESS_TRACKS
    assert min(rules.ACCESS_TRACKS) == 3 and max(rules.ACCESS_TRACKS) == 9


# one cut below 0.70 um, whose 0.20 by 0.29 um landing is under Mn.d
@pytest.mark.parametrize("width, cuts_area, fails", [(0.69, 0.058, True), (0.70, 0.1769, False), (0.80, 0.1769, False)])
def test_power_strap_landing(width, cuts_area, fails):
    assert rules.strap_landing(width) == pytest.approx(cuts_area, abs=1e-4)
    table = dict(vars(rules))
    table["POWER_STRAP_WIDTH"] = width
    assert ("Mn.d" in {name for name, _, _ in rules.budget_faults(table)}) == fails
