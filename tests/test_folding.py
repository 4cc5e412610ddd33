import pytest

from odlet.folding import FoldError, fold


@pytest.mark.parametrize("width, kind, fingers", [
    (0.30, "nmos", [0.30]),
    (0.50, "nmos", [0.50]),
    (0.72, "pmos", [0.72]),
    (0.51, "pmos", [0.51]),
    (0.73, "pmos", [0.37, 0.36]),
    (0.60, "nmos", [0.30, 0.30]),
    (0.72, "nmos", [0.36, 0.36]),
    (0.73, "nmos", [0.37, 0.36]),
])
def test_fold(width, kind, fingers):
    assert fold(width, kind) == fingers


@pytest.mark.parametrize("width, kind", [(0.29, "nmos"), (0.29, "pmos"), (0.22, "nmos"), (0.25, "pmos")])
def test_below_least_finger_refused(width, kind):
    with pytest.raises(FoldError, match="0.3 um"):
        fold(width, kind)


@pytest.mark.parametrize("width", [0.51, 0.55, 0.59])
def test_nmos_between_one_and_two_fingers_refused(width):
    with pytest.raises(FoldError, match="0.5 and 0.6 um"):
        fold(width, "nmos")


def test_off_grid_and_unknown_kind_refused():
    with pytest.raises(FoldError, match="grid"):
        fold(0.305, "nmos")
    with pytest.raises(FoldError, match="kind"):
        fold(0.5, "nfet")


def test_fingers_sum_to_width():
    for steps in range(30, 400):
        width = steps / 100
        try:
            fingers = fold(width, "nmos")
        except FoldError:
            continue
        assert abs(sum(fingers) - width) < 1e-9
        assert all(0.30 <= finger <= 0.50 for finger in fingers)
