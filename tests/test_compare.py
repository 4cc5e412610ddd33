import pytest

from odlet import compare

TABLE = """  lu_table_template (t) {{
    index_1 ("0.0186, 0.1");
    index_2 ("0.001, 0.0234, 0.039");
  }}
  cell (odlet_x_1) {{
    area : 9.5;
    pin (A) {{ direction : input; capacitance : 0.0021; }}
    pin (B) {{ direction : input; capacitance : 0.0034; }}
    pin (Y) {{ direction : output;
      timing () {{ related_pin : "A";
        cell_rise (t) {{ values ("0.1, {first}, 0.3", "1, 2, 3"); }}
        cell_fall (t) {{ values ("0.1, 0.05, 0.3", "1, 2, 3"); }}
        rise_transition (t) {{ values ("0.1, 0.06, 0.3", "1, 2, 3"); }}
        fall_transition (t) {{ values ("0.1, 0.07, 0.3", "1, 2, 3"); }}
      }}
      timing () {{ related_pin : "B";
        cell_rise (t) {{ values ("0.1, {second}, 0.3", "1, 2, 3"); }}
        cell_fall (t) {{ values ("0.1, 0.04, 0.3", "1, 2, 3"); }}
        rise_transition (t) {{ values ("0.1, 0.05, 0.3", "1, 2, 3"); }}
        fall_transition (t) {{ values ("0.1, 0.06, 0.3", "1, 2, 3"); }}
      }}
    }}
  }}
"""


@pytest.mark.parametrize("first, second", [("0.12", "0.15"), ("0.15", "0.12")])
def test_slowest_arc_in_either_order(first, second):
    figures = compare.figures(TABLE.format(first=first, second=second), "odlet_x_1")
    assert figures["cell_rise"] == pytest.approx(150.0)
    assert figures["cell_fall"] == pytest.approx(50.0)
    assert figures["capacitance_ff"] == pytest.approx(3.4)
    assert figures["area_um2"] == 9.5


def test_point_is_first_slew_second_load():
    figures = compare.figures(TABLE.format(first="0.11", second="0.02"), "odlet_x_1")
    assert figures["cell_rise"] == pytest.approx(110.0)


def test_missing_cell_fails():
    with pytest.raises(compare.CompareError, match="no cell"):
        compare.figures(TABLE.format(first="0.1", second="0.1"), "odlet_y_1")


def test_table_without_values_fails():
    garbled = TABLE.format(first="0.1", second="0.1").replace('values ("0.1, 0.05, 0.3", "1, 2, 3");', "")
    with pytest.raises(compare.CompareError, match="without values"):
        compare.figures(garbled, "odlet_x_1")


def test_missing_figure_fails():
    text = TABLE.format(first="0.1", second="0.1").replace("fall_transition", "fall_slope")
    with pytest.raises(compare.CompareError, match="no fall_transition"):
        compare.figures(text, "odlet_x_1")


def test_missing_library_fails(tmp_path, capsys):
    assert compare.main(["--kit", str(tmp_path / "none.lib"), "--cells", str(tmp_path)]) == 1
    assert "none.lib" in capsys.readouterr().err


def test_load_between_grid_points_interpolated():
    # 0.1 ns at 1 fF and 0.2 ns at 46.8 fF give 0.1 + 0.1 * 22.4 / 45.8 ns at 23.4 fF
    text = TABLE.format(first="0.2", second="0.1").replace(
        'cell_rise (t) { values ("0.1, 0.2, 0.3"',
        'cell_rise (t) { index_2 ("0.001, 0.0468, 0.078"); values ("0.1, 0.2, 0.3"')
    assert compare.figures(text, "odlet_x_1")["cell_rise"] == pytest.approx(148.91, abs=0.01)


def test_load_outside_the_grid_fails():
    text = TABLE.format(first="0.1", second="0.1").replace('index_2 ("0.001, 0.0234, 0.039")',
                                                          'index_2 ("0.025, 0.03, 0.039")')
    with pytest.raises(compare.CompareError, match="outside the loads"):
        compare.figures(text, "odlet_x_1")


def test_table_without_its_grid_fails():
    text = TABLE.format(first="0.1", second="0.1").replace('index_2 ("0.001, 0.0234, 0.039");', "")
    with pytest.raises(compare.CompareError, match="without its index_1 and index_2"):
        compare.figures(text, "odlet_x_1")


def test_other_first_slew_fails():
    text = TABLE.format(first="0.1", second="0.1").replace('index_1 ("0.0186, 0.1")', 'index_1 ("0.02, 0.1")')
    with pytest.raises(compare.CompareError, match="not 0.0186 ns"):
        compare.figures(text, "odlet_x_1")


def test_kit_inv_4_figure_matches_the_hand_interpolation():
    # sg13g2_inv_4 cell_rise at 18.6 ps: 16.71 ps at 1 fF and 84.41 ps at 93.6 fF,
    # so 16.71 + 67.70 * 22.4 / 92.6 = 33.09 ps at 23.4 fF
    with open(compare.kit_library()) as handle:
        figures = compare.figures(handle.read(), "sg13g2_inv_4")
    assert figures["cell_rise"] == pytest.approx(33.09, abs=0.01)


def test_kit_figure_matches_the_kit_table():
    # sg13g2_inv_1 cell_rise at 18.6 ps and 23.4 fF, read by hand from the kit's typ Liberty
    with open(compare.kit_library()) as handle:
        figures = compare.figures(handle.read(), "sg13g2_inv_1")
    assert figures["cell_rise"] == pytest.approx(84.9, abs=0.1)
