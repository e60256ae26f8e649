"""Characterize every cell at every corner (in parallel) and write the Liberty files.

Results are kept in build/char/<cell>/<corner>.json; the Liberty writer reads them.
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import BUILD
from .build import build_cell, gds_path
from .characterize import Char, characterize, characterize_comb, characterize_domino, static_leakage
from .library import CellSpec, get, select
from .sim import CORNERS
from .verify.extract import extract
from .views import liberty

CHAR = BUILD / "char"


def input_hash(name: str, corner: str) -> str:
    """What a characterization result depends on: the extracted netlist, the
    characterization code and the corner. A stored result with the same hash is
    reused by `make views` (a clean checkout, as in CI, always recomputes)."""
    import hashlib
    from . import characterize as C
    h = hashlib.sha256()
    h.update((BUILD / "pex" / name / f"{name}.pex.spice").read_bytes())
    h.update(Path(C.__file__).read_bytes())
    h.update(corner.encode())
    return h.hexdigest()[:16]


def _job(name: str, corner: str) -> tuple[str, str, float]:
    spec = get(name)
    t = time.time()
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    run = CHAR / name / corner
    stamp = CHAR / name / f"{corner}.hash"
    key = input_hash(name, corner)
    out = CHAR / name / (f"{corner}.json" if spec.kind != "tie" else f"{corner}.leak")
    if stamp.exists() and stamp.read_text() == key and out.exists():
        return name, corner, 0.0
    if spec.kind in ("logic", "comb", "domino"):
        fn = {"logic": characterize, "comb": characterize_comb, "domino": characterize_domino}[spec.kind]
        ch = fn(spec, net, corner, run)
        ch.save(CHAR / name / f"{corner}.json")
    else:
        (CHAR / name).mkdir(parents=True, exist_ok=True)
        (CHAR / name / f"{corner}.leak").write_text(f"{static_leakage(spec, net, corner, run)!r}\n")
    stamp.write_text(key)
    return name, corner, time.time() - t


def run(specs: list[CellSpec] | None = None, corners=("tt", "ss", "ff"), jobs: int | None = None,
        fresh: bool = False) -> dict:
    """Characterize; fresh=True ignores stored results (the regeneration test)."""
    if fresh:
        for s in specs or select(None):
            for c in corners:
                (CHAR / s.name / f"{c}.hash").unlink(missing_ok=True)
    specs = specs or select(None)
    todo = [s for s in specs if s.kind in ("logic", "comb", "domino", "tie")]
    for s in todo:                       # extraction is quick and serial
        build_cell(s)
        extract(gds_path(s.name), s.name)
    jobs = jobs or os.cpu_count() or 1
    times = {}
    work = [(s.name, c) for s in todo for c in corners]
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as ex:
        futs = [ex.submit(_job, n, c) for n, c in work]
        for i, f in enumerate(as_completed(futs), 1):
            name, corner, dt = f.result()
            times[(name, corner)] = dt
            print(f"  [{i}/{len(work)}] characterized {name} at {corner} "
                  + (f"in {dt:.0f} s" if dt else "(unchanged inputs: stored result)"), flush=True)
    return times


def load(corner: str, specs: list[CellSpec]) -> tuple[dict, dict]:
    chars, leak = {}, {}
    for s in specs:
        if s.kind in ("logic", "comb", "domino"):
            chars[s.name] = Char.load(CHAR / s.name / f"{corner}.json")
        elif s.kind == "tie":
            leak[s.name] = float((CHAR / s.name / f"{corner}.leak").read_text())
    return chars, leak


def write_all(corners=("tt", "ss", "ff")) -> list[Path]:
    specs = select(None)
    out = []
    for c in corners:
        chars, leak = load(c, specs)
        out.append(liberty.write(c, specs, chars, leak))
    return out
