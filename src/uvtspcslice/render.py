"""PNG pictures of layouts with the kit's layer colours (KLayout LayoutView)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import pdk

SHOW = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (189, 4),
        (8, 25), (10, 25)}


def png(gds: Path, out: Path, cell: str | None = None, width: int = 900, layers=SHOW) -> Path:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.1")
    view.load_layout(str(gds), True)
    lyp = pdk.kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    # keep only the interesting layers visible
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in layers
        view.set_layer_properties(it, lp)
        it.next()
    cv = view.cellview(0)
    if cell:
        cv.cell_name = cell
    view.max_hier()
    view.zoom_fit()
    bbox = cv.cell.dbbox()
    height = int(width * max(bbox.height(), 1e-3) / max(bbox.width(), 1e-3))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, max(height, 200))
    return out
