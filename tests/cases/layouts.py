"""Layouts of the DRC parser fixtures (tests/fixtures/README.md), drawn from the
generator: the project commits no GDS, so a test that needs the layout a fixture report
was made on draws it here (`placed_gds`), and tests/fixtures/make_fixtures.py runs the
kit on the same drawings."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from uvtspcslice import slice as S
from uvtspcslice.build import atomic_write_gds, draw
from uvtspcslice.library import get
from tests.cases import damage


def tapped_bench(name: str, fault=None):
    """tap | cell | tap in one row; fault(layout, cells) is applied to the cells first."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {n: draw(get(n), ly) for n in {"uts_tap", name}}
    if fault:
        fault(ly, cells)
    top = ly.create_cell(f"fx_{name}")
    x = 0.0
    for n in ("uts_tap", name, "uts_tap"):
        top.insert(db.DCellInstArray(cells[n].cell_index(), db.DTrans(x, 0.0)))
        x += get(n).sites * S.SITE
    return ly, top


def placed_bench(gap: float = 0.10):
    """The M1-cut uts_or2_conv_x1 (a bar `gap` um from X) placed twice away from the origin, and one fault in the top:
    row 0 (N): five uts_tap (x 0..4.80) | uts_or2_conv_x1 at x = 4.80 | uts_tap;
    rows 3-4: fx_pair (uts_tap | uts_or2_conv_x1 | uts_tap) placed mirrored about x (FS)
              with its origin at (9.60, 4*H): the OR2 spans x 10.56..14.40, y 11.34..15.12;
    row 6: two Metal1 bars drawn in the top cell 0.10 um apart (x 2.0..2.3 and 2.4..2.7,
           y 6*H+1 .. 6*H+2)."""
    ly = db.Layout()
    ly.dbu = 0.001
    name = "uts_or2_conv_x1"
    cells = {n: draw(get(n), ly) for n in ("uts_tap", name)}
    damage.m1_bar_beside_pin(ly, cells, name, gap)
    pair = ly.create_cell("fx_pair")
    top = ly.create_cell("fx_placed")

    def row(cell, names, x):
        for n in names:
            cell.insert(db.DCellInstArray(cells[n].cell_index(), db.DTrans(x, 0.0)))
            x += get(n).sites * S.SITE
    row(top, ["uts_tap"] * 5 + [name, "uts_tap"], 0.0)
    row(pair, ["uts_tap", name, "uts_tap"], 0.0)
    top.insert(db.DCellInstArray(pair.cell_index(), db.DCplxTrans(1, 0, True, 9.6, 4 * S.HEIGHT)))
    m1 = ly.layer(8, 0)
    for x0 in (2.0, 2.4):
        top.shapes(m1).insert(db.DBox(x0, 6 * S.HEIGHT + 1, x0 + 0.3, 6 * S.HEIGHT + 2))
    return ly, top


def placed_gds(path: Path, gap: float = 0.10) -> Path:
    """placed_bench() written to `path` (top cell fx_placed): with gap 0.10 the layout of
    tests/fixtures/drc_or2_placed_full.lyrdb."""
    ly, top = placed_bench(gap)
    return atomic_write_gds(ly, path, top)
