#!/usr/bin/env python3
"""Benchmark: characterization wall time per cell and corner (one job at a time) and
for the whole library at each corner (all cells in parallel, as `make views` runs).

Usage: .venv/bin/python scripts/bench_characterization.py [--jobs N]
Writes reports/bench_characterization.md. A benchmark, not a test.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from uvtspcslice import charlib  # noqa: E402
from uvtspcslice.library import select  # noqa: E402
from uvtspcslice.sim import CORNERS  # noqa: E402
from uvtspcslice.util import cpus  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=cpus())
    a = ap.parse_args()
    logic = [s for s in select(None) if s.kind == "logic"]
    rows = []
    for s in logic:
        for c in CORNERS:
            t = time.time()
            charlib.run([s], corners=(c,), jobs=1)
            rows.append((s.name, c, time.time() - t))
    lib = []
    for c in CORNERS:
        t = time.time()
        charlib.run(select(None), corners=(c,), jobs=a.jobs)
        lib.append((c, time.time() - t))
    lines = ["# Benchmark: characterization", "",
             f"`.venv/bin/python scripts/bench_characterization.py --jobs {a.jobs}` on a "
             f"{os.cpu_count()}-core machine. Per cell: one job alone (extraction + delay, "
             "transition and power tables, leakage, capacitances, setup/hold bisection).", "",
             "| cell | corner | wall time (s) |", "|---|---|---|"]
    lines += [f"| {n} | {c} | {dt:.0f} |" for n, c, dt in rows]
    lines += ["", f"Whole library per corner, {a.jobs} parallel jobs:", "",
              "| corner | wall time (s) |", "|---|---|"]
    lines += [f"| {c} | {dt:.0f} |" for c, dt in lib]
    out = ROOT / "reports" / "bench_characterization.md"
    out.write_text("\n".join(lines) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
