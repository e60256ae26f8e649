"""Build cell layouts: build/gds/<cell>.gds (one top cell each) and the library GDS."""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import BUILD
from . import slice as S
from .layout import Canvas
from .library import CellSpec, select


def draw(spec: CellSpec, layout: db.Layout | None = None) -> db.Cell:
    c = Canvas(spec.name, spec.sites, layout=layout, tie_contacts=spec.tie_contacts)
    spec.draw(c)
    return c.finish()


def draw_row(name: str, specs: list[CellSpec], layout: db.Layout) -> db.Cell:
    """A row test structure: `specs` left to right, abutted at their real widths
    (sites * SITE), as instances in a new top cell `name`; each distinct cell is drawn
    once into `layout`."""
    top = layout.create_cell(name)
    cells: dict[str, db.Cell] = {}
    x = 0
    for spec in specs:
        if spec.name not in cells:
            cells[spec.name] = draw(spec, layout)
        top.insert(db.CellInstArray(cells[spec.name].cell_index(), db.Trans(x, 0)))
        x += S.nm(S.width(spec.sites))
    return top


def atomic_write_gds(layout: db.Layout, path: Path, cell: db.Cell | None = None) -> Path:
    """Write through a temporary file and rename, so a failed run leaves no half file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    if cell is not None:
        opt.select_cell(cell.cell_index())
    try:
        layout.write(tmp, opt)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def gds_path(name: str) -> Path:
    return BUILD / "gds" / f"{name}.gds"


def build_cell(spec: CellSpec) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    cell = draw(spec, ly)
    return atomic_write_gds(ly, gds_path(spec.name), cell)


def build_library(specs: list[CellSpec]) -> Path:
    """All cells in one GDS (cell name = LEF MACRO = Liberty cell)."""
    ly = db.Layout()
    ly.dbu = 0.001
    for spec in specs:
        draw(spec, ly)
    return atomic_write_gds(ly, BUILD / "gds" / "uvtspcslice.gds")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--png", action="store_true", help="also write build/png/<cell>.png")
    a = ap.parse_args(argv)
    specs = select(a.cells)
    for i, spec in enumerate(specs, 1):
        p = build_cell(spec)
        print(f"[{i}/{len(specs)}] {spec.name}: {p.relative_to(BUILD.parent)}", flush=True)
        if a.png:
            from .render import png
            png(p, BUILD / "png" / f"{spec.name}.png")
    if not a.cells:
        build_library(specs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
