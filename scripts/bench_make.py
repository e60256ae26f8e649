#!/usr/bin/env python3
"""Benchmark of `make` on a fresh clone with nothing stale: the GDS, LEF, extraction and
every view written from the committed records (results/), on 2 cores.

Usage:
  .venv/bin/python scripts/bench_make.py [--cores 0,1]

Clones this checkout's HEAD into a folder of its own under build/bench/, then runs
`make` there under `taskset -c <cores>` with an empty HOME, every output line stamped
with the seconds since the start. Recorded: the wall time of the whole `make` (its venv
set-up included) and of each stage (the lines starting `==`, `setup:` and make's own
command lines), whether any record was measured (none should be: nothing is stale in a
commit whose CI passed), and whether the clone's tracked files are unchanged after it.

Writes reports/bench_make.md. A benchmark, not a test: nothing passes or fails on time.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
REPORT = ROOT / "reports" / "bench_make.md"
BENCH = ROOT / "build" / "bench"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cores", default="0,1", help="the cores `make` runs on (taskset -c)")
    a = ap.parse_args()
    from uvtspcslice.runstamp import line, stamp
    st = stamp("scripts/bench_make.py " + " ".join(sys.argv[1:]).strip())
    clone = BENCH / "make-clone"
    if clone.exists():
        shutil.rmtree(clone)
    clone.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    if (ROOT.parent / "shared").exists() and not (clone.parent / "shared").exists():
        (clone.parent / "shared").symlink_to(ROOT.parent / "shared")
    home = tempfile.mkdtemp(prefix="bench-make-home-")
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTHON", "VIRTUAL_ENV"))}
    env.update(HOME=home, PYTHONUNBUFFERED="1")
    t0 = time.time()
    log: list[tuple[float, str]] = []
    proc = subprocess.Popen(["taskset", "-c", a.cores, "make"], cwd=clone, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    for l in proc.stdout:
        log.append((time.time() - t0, l.rstrip("\n")))
        print(f"{log[-1][0]:7.1f} {log[-1][1]}", flush=True)
    rc = proc.wait()
    wall = time.time() - t0
    (BENCH / "make.log").write_text("\n".join(f"{t:7.1f} {l}" for t, l in log) + "\n")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=clone,
                             capture_output=True, text=True).stdout.strip()
    import re
    stale = [l.strip() for _, l in log if re.match(r"\s*\d+ .*(missing or stale)", l)]
    measured = [l for l in stale if not l.startswith("0 ")]
    stages = [(t, l) for t, l in log if l.startswith(("==", "setup:", ".venv/bin/python")) or "records" in l]
    L = ["# Benchmark: `make` on a fresh clone, nothing stale", "",
         "Written by `scripts/bench_make.py` (a benchmark, not a test: nothing here passes or fails on "
         "time): this checkout's HEAD cloned, then `make` under `taskset -c " + a.cores + "` with an empty "
         "HOME. The goal (issue 43): under 5 minutes.", "",
         f"- exit status: {rc}",
         f"- wall time of `make`, venv set-up included: {wall / 60:.1f} min ({wall:.0f} s)",
         f"- records measured: {'none' if not measured else '; '.join(measured)} ("
         + "; ".join(stale) + ")",
         f"- tracked files changed by it: {'none' if not changed else changed.replace(chr(10), ', ')}", "",
         "| s from start | stage |", "|---|---|"]
    L += [f"| {t:.0f} | {l.strip().replace('|', '/')[:120]} |" for t, l in stages]
    L += ["", line(st, f"(`make` on cores {a.cores})")]
    REPORT.write_text("\n".join(L) + "\n")
    print(REPORT)
    return rc


if __name__ == "__main__":
    sys.exit(main())
