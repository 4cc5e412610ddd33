import pytest

from odlet import geometry, lef, writer


def write_gds(path, cell):
    source = path.with_suffix(".py")
    source.write_text(writer.layout_source(cell, "test"))
    namespace = {"__name__": "layout_source"}
    exec(compile(source.read_text(), str(source), "exec"), namespace)
    namespace["build"](str(path))
    return path


def test_tap_abstract(tmp_path):
    gds = write_gds(tmp_path / "odlet_tap.gds", geometry.tap_cell())
    text = lef.macro(str(gds), "odlet_tap")
    assert "CLASS CORE WELLTAP ;" in text
    assert "SIZE 0.96 BY 5.04 ;" in text
    assert "LAYER Metal4 ;" in text.split("PIN VSUB")[1].split("END VSUB")[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.macro(str(tmp_path / "none.gds"), "odlet_tap")


def test_wrong_cell_name_fails(tmp_path):
    gds = write_gds(tmp_path / "odlet_tap.gds", geometry.tap_cell())
    with pytest.raises(lef.LefError, match="no cell"):
        lef.macro(str(gds), "odlet_inv_1")


def test_unlabelled_pin_fails(tmp_path):
    cell = geometry.tap_cell()
    cell.labels = [label for label in cell.labels if label[1] != "VNW" or label[0] != "Metal2.text"]
    gds = write_gds(tmp_path / "odlet_tap.gds", cell)
    with pytest.raises(lef.LefError, match="no label"):
        lef.macro(str(gds), "odlet_tap")


def test_off_site_width_fails(tmp_path):
    cell = geometry.tap_cell()
    cell.shapes = [s for s in cell.shapes if s.layer != "prBoundary"]
    cell.add("prBoundary", 0, 0, 1000, 5040)
    gds = write_gds(tmp_path / "odlet_tap.gds", cell)
    with pytest.raises(lef.LefError, match="site grid"):
        lef.macro(str(gds), "odlet_tap")


def test_free_spans():
    assert geometry.free_spans(0, 100, [(20, 30), (25, 40), (90, 120)]) == [(0, 20), (40, 90)]
    assert geometry.free_spans(0, 100, [(-10, 110)]) == []
