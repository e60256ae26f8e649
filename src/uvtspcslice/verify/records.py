"""The stored records (results/) and the views written from them: what CI checks.

  expected()    every record the views need: each characterized cell at each corner,
                each gate's and flop's side-by-side bench at each corner and its hold
                bench, the kit flop's figures, each macro at each corner
  stale_lines() each expected record that is missing, unreadable, or whose terms moved
                (naming them), and each record file no view reads
  view_diffs()  each view written again from the records alone, against the committed
                one byte for byte: the cell Liberty files and Verilog, the cell
                datasheets, the macros' Liberty files and Verilog, the macros' datasheet
                timing tables
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from .. import LIB, results


def expected() -> list[tuple[str, str, str]]:
    from ..benches.kit_compare_ff import PEER
    from ..charlib import CHARACTERIZED
    from ..library import select
    from ..macro_views import MACROS
    from ..sim import CORNERS
    specs = select(None)
    out = [("cells", s.name, c) for s in specs if s.kind in CHARACTERIZED for c in CORNERS]
    for s in specs:
        if s.kind in ("logic", "comb", "domino", "ff"):
            out += [("compare", s.name, c) for c in CORNERS]
        if s.kind in ("logic", "ff"):
            out.append(("compare", s.name, "hold"))
    if any(s.kind == "ff" for s in specs):
        out += [("compare", PEER, c) for c in CORNERS]
    out += [("macros", ms.name, c) for ms in MACROS for c in CORNERS]
    return out


def _extract_one(kind: str, name: str) -> str:
    from ..build import build_cell, gds_path
    from ..library import get
    from ..macro import macro_dir, write
    from ..macro_views import MACROS
    from .extract import extract
    if kind == "cell":
        build_cell(get(name))
        extract(gds_path(name), name)
    else:
        ms = next(m for m in MACROS if m.name == name)
        gds, _ = write(ms)
        extract(gds, ms.name, macro_dir(ms) / "pex")
    return name


def extract_all() -> None:
    """Every netlist a record's terms take: the cells' and the macros' (side by side, each
    in its own folder), then the kit peers' (in this process: kit_netlist keeps them)."""
    from ..benches.kit_compare import kit_netlist, kit_peer
    from ..benches.kit_compare_ff import PEER
    from ..library import select
    from ..macro_views import MACROS
    from ..util import parallel
    specs = select(None)
    jobs = [("macro", ms.name) for ms in MACROS] + [("cell", s.name) for s in specs
                                                     if s.kind in ("logic", "comb", "domino", "ff", "tie")]
    parallel(_extract_one, jobs)
    for peer in sorted({kit_peer(s) for s in specs if s.kind in ("logic", "comb", "domino")} | {PEER}):
        kit_netlist(peer)


def terms_now(kind: str, name: str, corner: str) -> dict[str, str]:
    """The terms of a record as this checkout sets them (its netlists extracted)."""
    from .. import BUILD, charlib
    from ..library import get
    if kind == "cells":
        return charlib.input_terms(name, corner)
    if kind == "macros":
        from ..macro_views import MACROS, input_terms
        return input_terms(next(ms for ms in MACROS if ms.name == name), corner)
    from ..benches.kit_compare_ff import PEER, kit_terms
    if name == PEER:
        return kit_terms(corner)
    spec = get(name)
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    if corner == "hold":
        from ..benches.dn_hold import input_terms
        return input_terms(spec, net)
    from ..views.datasheet import _record_terms
    return _record_terms(spec, corner, net)


def stale_lines(root: Path | None = None, extract: bool = True) -> list[str]:
    """A line for each expected record missing, unreadable or stale (with the terms that
    moved), and for each record file under root that no view reads."""
    if extract:
        extract_all()
    out = []
    want = expected()
    for kind, name, corner in want:
        try:
            line = results.stale_line(kind, name, corner, terms_now(kind, name, corner), root)
        except results.ResultError as e:
            line = str(e)
        if line:
            out.append(line)
    return out + left_over(root)


def left_over(root: Path | None = None) -> list[str]:
    """A line for each file under root (default results/) that is no expected record."""
    base = root or results.RESULTS
    known = {results.path(k, n, c, root) for k, n, c in expected()}
    return [f"{f}: a file under {base.name}/ that is no record the views read (remove it)"
            for f in (sorted(base.rglob("*")) if base.exists() else []) if f.is_file() and f not in known]


def view_texts() -> dict[Path, str]:
    """Every view written from the records alone, in memory: the cell Liberty files, the
    cell Verilog (its specify numbers from the typical Liberty so written), the macros'
    Liberty files and Verilog (their input constraints from the flop's committed Liberty
    block, itself compared here)."""
    from .. import charlib
    from ..library import select
    from ..macro_views import texts as macro_texts
    from ..sim import CORNERS
    from ..views import liberty, verilog
    specs = select(None)
    out = {}
    for c in CORNERS:
        chars, leak = charlib.load(c, specs)
        hashes = {s.name: charlib.stored_hash(s.name, c) for s in specs}
        out[liberty.lib_path(c)] = liberty.text(c, specs, chars, leak, hashes)
    with tempfile.TemporaryDirectory() as d:
        tt = Path(d) / "tt.lib"
        tt.write_text(out[liberty.lib_path("tt")])
        out[LIB / "uvtspcslice.v"] = verilog.text(lib=tt)
    out.update(macro_texts())
    return out


def view_diffs() -> list[str]:
    """Each view written from the records against its committed file, byte for byte;
    the cell datasheets with the run each names as its writer's; the macro datasheets'
    timing sections."""
    from ..macro_report import timing_section_diffs
    from ..util import text_diff
    from ..views import datasheet
    out = []
    for path, text in view_texts().items():
        if not path.exists():
            out.append(f"{path} missing: run `make`")
            continue
        d = text_diff(path.read_text(), text)
        out += [f"{path.name}: {x}" for x in d[:5]]
    for s in datasheet.pages():
        out += [f"docs/cells/{s.name}.md: {x}" for x in datasheet.committed_diff(s)[:5]]
    out += timing_section_diffs()
    return out
