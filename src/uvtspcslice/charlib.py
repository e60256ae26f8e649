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
from .characterize import Char, characterize, static_leakage
from .library import CellSpec, get, select
from .sim import CORNERS
from .verify.extract import extract
from .views import liberty

CHAR = BUILD / "char"


def _job(name: str, corner: str) -> tuple[str, str, float]:
    spec = get(name)
    t = time.time()
    net = BUILD / "pex" / name / f"{name}.pex.spice"
    run = CHAR / name / corner
    if spec.kind == "logic":
        ch = characterize(spec, net, corner, run)
        ch.save(CHAR / name / f"{corner}.json")
    else:
        (CHAR / name).mkdir(parents=True, exist_ok=True)
        (CHAR / name / f"{corner}.leak").write_text(f"{static_leakage(spec, net, corner, run)!r}\n")
    return name, corner, time.time() - t


def run(specs: list[CellSpec] | None = None, corners=("tt", "ss", "ff"), jobs: int | None = None) -> dict:
    specs = specs or select(None)
    todo = [s for s in specs if s.kind in ("logic", "tie")]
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
            print(f"  [{i}/{len(work)}] characterized {name} at {corner} in {dt:.0f} s", flush=True)
    return times


def load(corner: str, specs: list[CellSpec]) -> tuple[dict, dict]:
    chars, leak = {}, {}
    for s in specs:
        if s.kind == "logic":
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
