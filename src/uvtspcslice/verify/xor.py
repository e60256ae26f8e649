"""KLayout XOR of Activ, GatPoly and Metal1 against every cell of sg13g2_stdcell.

A cell of ours 'equals' a kit cell when, on all three layers, the XOR with the kit
cell is empty in one of the four placements a placer can make (N, FS, FN, S about
the cell's own boundary). Such a cell must not exist in the library.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import pdk
from .. import slice as S

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}


@dataclass
class XorResult:
    cell: str
    equal_to: list[str]       # kit cells found equal (empty = distinct)
    closest: tuple[str, float]  # kit cell with the smallest XOR area (um2) and that area

    @property
    def ok(self) -> bool:
        return not self.equal_to


def _regions(ly: db.Layout, cell: db.Cell) -> tuple[db.Box, dict[str, db.Region]]:
    pr = ly.find_layer(*S.PRBOUNDARY)
    box = db.Region(cell.begin_shapes_rec(pr)).bbox() if pr is not None else cell.bbox()
    regs = {}
    for n, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        regs[n] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return box, regs


def _placements(box: db.Box, regs: dict[str, db.Region]):
    w, h = box.width(), box.height()
    t0 = db.ICplxTrans(1, 0, False, -box.left, -box.bottom)
    flips = {"N": db.ICplxTrans(), "FS": db.ICplxTrans(1, 0, True, 0, h),
             "FN": db.ICplxTrans(1, 180, True, w, 0), "S": db.ICplxTrans(1, 180, False, w, h)}
    for name, t in flips.items():
        yield name, {k: r.transformed(t * t0) for k, r in regs.items()}


def compare_gds(ours: Path, cells: list[str], kit_gds: Path | None = None) -> list[XorResult]:
    kit_gds = kit_gds or pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
    kly = db.Layout()
    kly.read(str(kit_gds))
    kit = {}
    for c in kly.each_cell():
        if c.name.startswith("sg13g2_"):
            box, regs = _regions(kly, c)
            t = db.ICplxTrans(1, 0, False, -box.left, -box.bottom)
            moved = {k: r.transformed(t) for k, r in regs.items()}
            kit[c.name] = (box, moved, {k: r.area() for k, r in moved.items()})
    oly = db.Layout()
    oly.read(str(ours))
    out = []
    for name in cells:
        cell = oly.cell(name)
        if cell is None:
            raise KeyError(f"{name} not in {ours}")
        box, regs = _regions(oly, cell)
        # The XOR of two layers holds at least the difference of their areas, in every
        # placement. The kit cells are XORed in the order of that bound (summed over the
        # layers), smallest first; a kit cell whose bound, or whose XOR of the first layers
        # plus the bound of the rest, exceeds the closest area so far can be neither equal
        # (that needs 0) nor closer, and is XORed no further. Areas are summed in database
        # units, as before. The result is the one of XORing every kit cell in the kit's
        # order: among equal areas the closest is the first in the kit's order, and the
        # equal cells are listed in that order.
        areas = {k: r.area() for k, r in regs.items()}
        names = list(kit)
        gap = {kname: [abs(areas[k] - kit[kname][2][k]) for k in LAYERS] for kname in names}
        equal, best, first = [], ("", None), len(names)
        placed = [pregs for _, pregs in _placements(box, regs)]

        def beyond(a, i):           # a (database units) can neither be 0 nor the closest
            return a > 0 and best[1] is not None and (a, i) > (best[1], first)
        for i in sorted(range(len(names)), key=lambda i: sum(gap[names[i]])):
            kname = names[i]
            kbox, kregs, _ = kit[kname]
            if beyond(sum(gap[kname]), i):
                continue
            for pregs in placed:
                area = 0
                for j, k in enumerate(LAYERS):
                    area += (pregs[k] ^ kregs[k]).area()
                    if beyond(area + sum(gap[kname][j + 1:]), i):
                        area = None
                        break
                if area is None:
                    continue
                if best[1] is None or (area, i) < (best[1], first):
                    best, first = (kname, area), i
                if area == 0:
                    equal.append(kname)
                    break
        equal.sort(key=names.index)
        best = (best[0], best[1] * oly.dbu ** 2) if best[1] is not None else ("", float("inf"))
        out.append(XorResult(name, equal, best))
    return out
