"""The library's checks as functions returning rows, shared by the CLI, the tests and
the report. Each returns a list of CheckRow; a check passes when every row is ok."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import BUILD
from .build import build_cell, build_library, gds_path
from .library import CellSpec, select
from .sim import CORNERS
from .verify import dc, drc, lvs, lvs_row, xor
from .verify.extract import extract
from .verify.function import check_clocked, check_comb


@dataclass
class CheckRow:
    check: str
    cell: str
    ok: bool
    detail: str


def _progress(i: int, n: int, what: str) -> None:
    print(f"  [{i}/{n}] {what}", flush=True)


def ensure_gds(specs: list[CellSpec]) -> None:
    for s in specs:
        if not gds_path(s.name).exists():
            build_cell(s)


def run_drc(specs: list[CellSpec], mix_kit: bool = True) -> list[CheckRow]:
    t = time.time()
    res = drc.check(specs, mix_kit=mix_kit)
    rows = []
    for s in specs:
        items = res.for_region(f"tapped:{s.name}")
        rows.append(CheckRow("drc", s.name, not items,
                             f"{len(items)} items between taps" +
                             (": " + ", ".join(sorted({i.rule for i in items})) if items else "")))
    ab = res.for_region("abutment")
    rows.append(CheckRow("drc", "abutment array", not ab,
                         f"{len(ab)} items, {len(specs)} cells + kit neighbours "
                         f"({', '.join(drc.KIT_NEIGHBOURS) if mix_kit else 'none'})"
                         + (": " + ", ".join(sorted({i.rule for i in ab})) if ab else "")))
    stray = [i for i in res.items if not any(i in res.for_region(k) for k in res.regions)]
    if stray:
        rows.append(CheckRow("drc", "unattributed", False, f"{len(stray)} items"))
    print(f"  kit DRC batch: {len(res.items)} items in {time.time() - t:.0f} s", flush=True)
    return rows


def run_lvs(specs: list[CellSpec]) -> list[CheckRow]:
    rows = []
    todo = [s for s in specs if s.kind in ("logic", "comb", "domino", "ff", "tie")]
    for i, s in enumerate(todo, 1):
        _progress(i, len(todo), f"LVS {s.name}")
        r = lvs.check_cell(s.name)
        rows.append(CheckRow("lvs", s.name, r.match, r.verdict))
    rowed = [s.name for s in specs if s.kind in ("tap", "fill")]
    if rowed:
        print(f"  LVS in rows (verify/lvs_row.py): {', '.join(rowed)}", flush=True)
        for name, (ok, detail) in lvs_row.check_cells(rowed).items():
            rows.append(CheckRow("lvs", name, ok, detail))
    return rows


def run_function(specs: list[CellSpec], corners=tuple(CORNERS)) -> list[CheckRow]:
    rows = []
    from .verify.function_ff import check_ff
    todo = [s for s in specs if s.kind in ("logic", "comb", "domino", "ff")]
    for i, s in enumerate(todo, 1):
        _progress(i, len(todo), f"extract + simulate {s.name}")
        net = extract(gds_path(s.name), s.name)
        for c in corners:
            fn = {"comb": check_comb, "ff": check_ff}.get(s.kind, check_clocked)
            r = fn(s, net, c)
            rows.append(CheckRow(f"sim {c}", s.name, r.ok,
                                 f"{r.compared - len(r.mismatches)}/{r.compared} samples match"
                                 + (f"; first: {r.mismatches[0]}" if r.mismatches else "")))
    return rows


def run_dc(specs: list[CellSpec], corners=tuple(CORNERS)) -> list[CheckRow]:
    rows = []
    for s in specs:
        if s.kind == "tie":
            net = extract(gds_path(s.name), s.name)
            for c in corners:
                r = dc.tie_levels(s, net, c, BUILD / "dc" / s.name / c)
                rows.append(CheckRow(f"dc {c}", s.name, r.ok, r.detail))
        elif s.kind in ("tap", "logic", "comb", "domino", "ff"):
            ly = db.Layout()
            ly.read(str(gds_path(s.name)))
            r = dc.tap_check(ly, ly.cell(s.name))
            rows.append(CheckRow("dc", s.name, r.ok, r.detail))
        elif s.kind == "fill":
            r = dc.fill_row_check(s)
            rows.append(CheckRow("dc", s.name, r.ok, r.detail))
    return rows


def run_xor(specs: list[CellSpec]) -> list[CheckRow]:
    lib = build_library(select(None))
    rows = []
    for r in xor.compare_gds(lib, [s.name for s in specs]):
        rows.append(CheckRow("xor", r.cell, r.ok,
                             ("equal to " + ", ".join(r.equal_to)) if r.equal_to else
                             f"distinct; closest {r.closest[0]} (XOR {r.closest[1]:.2f} um2)"))
    return rows


def run_sta(specs: list[CellSpec]) -> list[CheckRow]:
    from .sim import CORNERS
    from .verify import sta
    from .views import liberty
    rows = []
    for c in CORNERS:
        r = sta.check(liberty.lib_path(c), specs)
        rows.append(CheckRow("sta", liberty.lib_path(c).name, r.ok,
                             "; ".join(r.problems) if r.problems else
                             "read clean; paths through " + ", ".join(
                                 f"{k} (slack {v:.2f} ns)" for k, v in sorted(r.paths.items()))))
    return rows


CHECKS = {"drc": run_drc, "lvs": run_lvs, "sim": run_function, "dc": run_dc, "xor": run_xor,
          "sta": run_sta}


def run(kind: str, names: list[str] | None = None) -> list[CheckRow]:
    specs = select(names)
    ensure_gds(specs)
    return CHECKS[kind](specs)
