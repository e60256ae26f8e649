#!/usr/bin/env python3
"""Benchmark: wall time of each check stage and of `make test` on this machine.

Usage: .venv/bin/python scripts/bench_test_time.py [--no-full] [--cores N]
Writes reports/bench.md. --cores N runs every stage under `taskset` on N cores.
(A benchmark script, not a timed test: nothing here passes or fails on time.)
"""
from __future__ import annotations

import argparse
import os
import platform
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PY = str(ROOT / ".venv" / "bin" / "python")


def timed(cmd: list[str], cores: int | None) -> tuple[float, int]:
    if cores:
        cmd = ["taskset", "-c", ",".join(str(i) for i in range(cores))] + cmd
    t = time.time()
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return time.time() - t, r.returncode


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--no-full", action="store_true", help="skip the full `make test` run")
    ap.add_argument("--cores", type=int, default=None)
    a = ap.parse_args()
    stages = [
        ("build (all GDS)", [PY, "-m", "uvtspcslice", "build"]),
        ("drc (one kit run: every cell between taps + abutment array)", [PY, "-m", "uvtspcslice", "drc"]),
        ("lvs (every cell with devices)", [PY, "-m", "uvtspcslice", "lvs"]),
        ("sim (Magic extraction + ngspice vs Icarus, tt and ss)", [PY, "-m", "uvtspcslice", "sim"]),
        ("dc (tie levels, tap/fill connectivity)", [PY, "-m", "uvtspcslice", "dc"]),
        ("xor (vs every sg13g2_stdcell cell)", [PY, "-m", "uvtspcslice", "xor"]),
    ]
    if not a.no_full:
        stages.append(("make test (all checks + planted faults)", ["make", "test"]))
    rows = []
    for name, cmd in stages:
        print(f"... {name}", flush=True)
        dt, rc = timed(cmd, a.cores)
        rows.append((name, dt, rc))
        print(f"    {dt:.0f} s (exit {rc})", flush=True)
    cores = a.cores or os.cpu_count()
    lines = [f"# Benchmark: check stages ({cores} cores{' via taskset' if a.cores else ''})", "",
             f"`.venv/bin/python scripts/bench_test_time.py{' --cores ' + str(a.cores) if a.cores else ''}`"
             f" on {platform.node()} ({os.cpu_count()} cores, Python {platform.python_version()}).", "",
             "| stage | wall time (s) | exit |", "|---|---|---|"]
    lines += [f"| {n} | {dt:.0f} | {rc} |" for n, dt, rc in rows]
    out = ROOT / "reports" / (f"bench_{a.cores}cores.md" if a.cores else "bench.md")
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
