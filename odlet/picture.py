"""PNG pictures of built layouts, drawn by KLayout with the kit's layer properties."""

import os

import klayout.lay as lay


class PictureError(RuntimeError):
    pass


def layer_properties():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(path):
        raise PictureError(f"the kit's layer properties are missing ({path})")
    return path


def draw(gds, png, cell=None, pixels=1200):
    if not os.path.exists(gds):
        raise PictureError(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    layout = view.cellview(0).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise PictureError(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(0.3, 0.3))
    box = top.dbbox()
    height = max(200, round(pixels * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, pixels, min(height, 4 * pixels))
    return png
