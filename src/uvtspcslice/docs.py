"""Pictures for the documentation: docs/img/<cell>.png and docs/img/slice.png."""
from __future__ import annotations

import klayout.db as db

from . import BUILD, ROOT
from . import slice as S
from .build import atomic_write_gds, build_cell, draw
from .library import get, select
from .render import png

IMG = ROOT / "docs" / "img"


def slice_layout() -> db.Layout:
    """Two abutting rows (N and FS) of a few cells, as a placer builds them."""
    ly = db.Layout()
    ly.dbu = 0.001
    names = ["uts_tap", "uts_or2_conv_x1", "uts_fill2", "uts_tiehi", "uts_tap"]
    cells = {n: draw(get(n), ly) for n in dict.fromkeys(names)}
    top = ly.create_cell("slice_demo")
    for r in range(2):
        x = 0.0
        for n in (names if r == 0 else list(reversed(names))):
            t = db.DCplxTrans(1, 0, False, x, 0) if r == 0 else \
                db.DCplxTrans(1, 0, True, x, 2 * S.HEIGHT)
            top.insert(db.DCellInstArray(cells[n].cell_index(), t))
            x += get(n).sites * S.SITE
    return ly


def pictures(names: list[str] | None = None) -> None:
    IMG.mkdir(parents=True, exist_ok=True)
    for spec in select(names or None):
        p = build_cell(spec)
        png(p, IMG / f"{spec.name}.png", width=600)
        print(f"  {IMG / (spec.name + '.png')}")
    if not names:
        ly = slice_layout()
        g = atomic_write_gds(ly, BUILD / "gds" / "slice_demo.gds", ly.cell("slice_demo"))
        png(g, IMG / "slice.png", width=900)
        print(f"  {IMG / 'slice.png'}")
        from .macro import write
        from .macro_views import MACROS
        for ms in MACROS:
            g, _ = write(ms)
            png(g, IMG / f"{ms.name}.png", width=700)
            print(f"  {IMG / (ms.name + '.png')}")
