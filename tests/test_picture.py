import os

import pytest

from odlet import picture

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "odlet_inv_1.gds")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no layout"):
        picture.draw(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no cell"):
        picture.draw(GDS, str(tmp_path / "x.png"), "odlet_none_1")


def test_picture_is_drawn(tmp_path):
    path = picture.draw(GDS, str(tmp_path / "inv.png"), "odlet_inv_1", pixels=300)
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
