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
    ap.add_argument("--no-full", action="store_true",
                    help="skip the one-session `make test` run (the per-file runs add up to it)")
    ap.add_argument("--cores", type=int, default=None)
    a = ap.parse_args()
    sys.path.insert(0, str(ROOT / "src"))
    from uvtspcslice.runstamp import line, stamp
    run = stamp(f".venv/bin/python scripts/bench_test_time.py{' --no-full' if a.no_full else ''}"
                f"{' --cores ' + str(a.cores) if a.cores else ''}")
    # the stages of `make test`: one pytest run per test file (each builds what it needs,
    # as the session does), the same commands CI runs
    stages = [("setup (setup/setup.sh, already done)", ["sh", "setup/setup.sh"])]
    for f in sorted((ROOT / "tests").glob("test_*.py")):
        stages.append((f"pytest {f.relative_to(ROOT)}", [PY, "-m", "pytest", "-q", str(f.relative_to(ROOT))]))
    if not a.no_full:
        stages.append(("make test (all checks + planted faults, one session)", ["make", "test"]))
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
             line(run), "",
             "| stage | wall time (s) | exit |", "|---|---|---|"]
    lines += [f"| {n} | {dt:.0f} | {rc} |" for n, dt, rc in rows]
    per_file = sum(dt for n, dt, _ in rows if n.startswith("pytest"))
    lines += [f"| sum of the per-file runs | {per_file:.0f} | - |"]
    out = ROOT / "reports" / (f"bench_{a.cores}cores.md" if a.cores else "bench.md")
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
