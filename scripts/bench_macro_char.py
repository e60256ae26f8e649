#!/usr/bin/env python3
"""Benchmark of the decoder macros' characterization: both macros at every corner of the
spec, measured from scratch, with the code of a git revision and with this checkout.

Usage:
  .venv/bin/python scripts/bench_macro_char.py --before REF [--only before|after]

Each side runs in a tree of its own (a worktree of REF under build/bench/, or this
checkout), with the tree's cell GDS built first (not timed); the time is that of the
characterization call as `make macro` (REF) or `make views` (this checkout) makes it:
the macros drawn, extracted and measured at tt, ss and ff, with every ngspice run at
one thread. Recorded: wall time, the CPU seconds of the ngspice children, the cores.

Writes reports/bench_macro_char.md (a side run alone keeps the other side's record).
A benchmark, not a test: nothing passes or fails on time.
"""
from __future__ import annotations

import argparse
import inspect
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PY = str(ROOT / ".venv" / "bin" / "python")
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_characterization import BENCH, tree  # noqa: E402  (this checkout, or a worktree of a revision)

REPORT = ROOT / "reports" / "bench_macro_char.md"


def child(rec_dir: Path, cmd: str) -> int:
    """Inside a tree (cwd = the tree, its src/ first on sys.path): the characterization.
    A tree that stores records (results/) stores them naming this benchmark's command."""
    import resource
    from uvtspcslice import macro_views
    from uvtspcslice.runstamp import stamp
    from uvtspcslice.sim import CORNERS
    rec_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    fn = macro_views.characterize_all
    if "fresh" in inspect.signature(fn).parameters:      # a tree that keeps measured results
        fn(list(CORNERS), fresh=True, run=stamp(cmd))
    else:
        fn(list(CORNERS))
    wall = time.time() - t0
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    (rec_dir / "wall.json").write_text(json.dumps({"wall": wall, "cpu": r.ru_utime + r.ru_stime}))
    return 0


def run_side(label: str, src_tree: Path) -> dict:
    from uvtspcslice.runstamp import stamp
    from uvtspcslice.util import cpus
    rec = BENCH / f"macro-{label}"
    env = dict(os.environ, PYTHONPATH=str(src_tree / "src"), PDK="ihp-sg13g2")
    print(f"== {label}: cell GDS of {src_tree} (not timed)", flush=True)
    subprocess.run([PY, "-m", "uvtspcslice", "build"], cwd=src_tree, env=env, check=True,
                   stdout=subprocess.DEVNULL)
    st = stamp(" ".join(["scripts/bench_macro_char.py"] + sys.argv[1:]), root=src_tree)
    print(f"== {label}: the macros' characterization with the code of {src_tree}", flush=True)
    subprocess.run([PY, str(Path(__file__).resolve()), "_child", str(rec), st["command"]], cwd=src_tree, env=env,
                   check=True)
    out = {**st, **json.loads((rec / "wall.json").read_text()), "cores": cpus(), "machine_cores": os.cpu_count()}
    (rec / "run.json").write_text(json.dumps(out))
    return out


def write_report() -> None:
    from uvtspcslice.runstamp import line
    L = ["# Benchmark: the decoder macros' characterization", "",
         "Written by `scripts/bench_macro_char.py` (a benchmark, not a test: nothing here passes or "
         "fails on time): both 5-to-32 macros drawn, extracted and characterized from scratch at tt, ss "
         "and ff, one ngspice thread a run.", "",
         "| side | code | wall (min) | ngspice and worker CPU (min) | cores |", "|---|---|---|---|---|"]
    runs = []
    for label in ("before", "after"):
        f = BENCH / f"macro-{label}" / "run.json"
        if not f.exists():
            L.append(f"| {label} | not run | - | - | - |")
            continue
        r = json.loads(f.read_text())
        runs.append((label, r))
        L.append(f"| {label} | {r['commit']} | {r['wall'] / 60:.1f} | {r['cpu'] / 60:.1f} | {r['cores']} |")
    L += [""] + [f"{label}: " + line(r, f"({r['cores']} cores of a {r['machine_cores']}-core machine)")
                 for label, r in runs]
    REPORT.write_text("\n".join(L).rstrip() + "\n")


def main() -> int:
    if len(sys.argv) > 1 and sys.argv[1] == "_child":
        sys.path.insert(0, str(Path.cwd() / "src"))
        return child(Path(sys.argv[2]), sys.argv[3])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--before", required=True, help="git revision of the code before")
    ap.add_argument("--only", choices=("before", "after"), default=None)
    a = ap.parse_args()
    if a.only in (None, "before"):
        run_side("before", tree(a.before))
    if a.only in (None, "after"):
        run_side("after", tree(None))
    write_report()
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
