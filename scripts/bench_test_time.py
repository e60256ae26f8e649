#!/usr/bin/env python3
"""Benchmark: where `make test`'s time goes, per test file and per fixture (issue 48).

Usage:
  .venv/bin/python scripts/bench_test_time.py --label after [--checkout DIR]
        [--cores 0,1] [--cores all]
  .venv/bin/python scripts/bench_test_time.py --render
  .venv/bin/python scripts/bench_test_time.py --adopt <PYTEST_TIMES_OUT of a run> --label after
        --cores 2,3 --run "<command>, commit <sha>, <date>" [--note "..."]

Each --cores runs the whole suite once in the checkout (this one unless --checkout names
another clone, e.g. an older commit's, with its own .venv), under `taskset -c <cores>`
(`all`: every core), as `make test` runs it (`python -m pytest -q tests`) with the plugin
scripts/pytest_times.py, which records the wall time and the busy CPU time (of the bound
cores, from /proc/stat) of every fixture's set-up and every test, and the CPU time of
each background job (tests/background.py). --adopt makes a record of the plugin's output
of a run made elsewhere (`.ci/run` with PYTEST_ADDOPTS="-p pytest_times",
PYTHONPATH=scripts and PYTEST_TIMES_OUT set). The record of each run
goes to build/bench/test_times/<label>-<cores>.json; --render (and each run) writes
reports/bench_tests.md from every record there: per test file and per module or session
fixture, the wall time of each label and core count side by side, and how busy the
cores were.

Run nothing else on the measured cores. A benchmark, not a test: nothing passes or fails
on time.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
OUT = ROOT / "build" / "bench" / "test_times"
REPORT = ROOT / "reports" / "bench_tests.md"
LABELS = ("before", "part1", "after")          # the order of the report's columns (part1: issue 48's first session)


def run(checkout: Path, cores: str, label: str) -> Path:
    from uvtspcslice.runstamp import commit_text, stamp
    st = stamp(f"scripts/bench_test_time.py --label {label} --cores {cores}", root=checkout)
    OUT.mkdir(parents=True, exist_ok=True)
    rec = OUT / f"{label}-{cores.replace(',', '_')}.json"
    raw = OUT / f".{rec.stem}.raw.json"
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH",)}
    env.update(PYTEST_TIMES_OUT=str(raw), PYTHONPATH=str(ROOT / "scripts"), PDK="ihp-sg13g2")
    cmd = [str(checkout / ".venv" / "bin" / "python"), "-m", "pytest", "-q", "-p", "pytest_times", "tests"]
    if cores != "all":
        cmd = ["taskset", "-c", cores] + cmd
    print(f"... {label} on cores {cores}: {' '.join(cmd)} (in {checkout})", flush=True)
    t = time.time()
    p = subprocess.run(cmd, cwd=checkout, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.time() - t
    (OUT / f"{rec.stem}.log").write_text(p.stdout)
    if not raw.exists():
        raise SystemExit(f"the pytest run wrote no timing record ({raw}); see {OUT / (rec.stem + '.log')}")
    data = _read_raw(raw)
    data.update(label=label, cores=cores, wall_total=wall, rc=p.returncode,
                run=f"`scripts/bench_test_time.py --label {label} --cores {cores}`, {commit_text(st)}, "
                    f"{st['started']}", tail=p.stdout.strip().splitlines()[-1:] if p.stdout.strip() else [])
    rec.write_text(json.dumps(data))
    raw.unlink()
    Path(f"{raw}.jobs").unlink(missing_ok=True)
    print(f"    {wall:.0f} s, exit {p.returncode}", flush=True)
    return rec


def _read_raw(raw: Path) -> dict:
    """The plugin's record, with its background jobs (PYTEST_TIMES_OUT.jobs, a JSON line
    each) under "jobs"."""
    data = json.loads(raw.read_text())
    jobs = Path(f"{raw}.jobs")
    data["jobs"] = [json.loads(l) for l in jobs.read_text().splitlines() if l.strip()] if jobs.exists() else []
    return data


def adopt(raw: Path, label: str, cores: str, run_text: str, note: str, rc: int) -> Path:
    """A record from the plugin's output of a run made elsewhere (e.g. `.ci/run` with
    PYTEST_ADDOPTS="-p pytest_times"): run_text names its command, commit and date."""
    OUT.mkdir(parents=True, exist_ok=True)
    data = _read_raw(raw)
    data.update(label=label, cores=cores, wall_total=data["wall"], rc=rc, run=run_text, note=note, tail=[])
    rec = OUT / f"{label}-{cores.replace(',', '_')}.json"
    rec.write_text(json.dumps(data))
    return rec


def _file(nodeid: str) -> str:
    return nodeid.split("::")[0]


def render() -> Path:
    recs = []
    for f in sorted(OUT.glob("*.json")):
        d = json.loads(f.read_text())
        recs.append(d)
    if not recs:
        raise SystemExit(f"no timing records under {OUT}: run with --label first")
    recs.sort(key=lambda d: (LABELS.index(d["label"]) if d["label"] in LABELS else 9, d["cores"] != "0,1",
                             d["cores"]))
    cols = [f"{d['label']}, {len(d['cpus'])} cores" for d in recs]
    files = defaultdict(dict)
    fixtures = defaultdict(dict)
    for k, d in enumerate(recs):
        for t in d["tests"]:
            e = files[_file(t["nodeid"])].setdefault(k, [0.0, 0.0])
            e[0] += t["s"]
            e[1] += t["cpu"]
        for fx in d["fixtures"]:
            if fx["scope"] in ("module", "session", "package", "class"):
                key = f"{_file(fx['node'])}::{fx['fixture']}" if fx["scope"] != "session" else f"(session) {fx['fixture']}"
                e = fixtures[key].setdefault(k, [0.0, 0.0])
                e[0] += fx["s"]
                e[1] += fx["cpu"]
    lines = ["# Benchmark: where the test suite's time goes (per file, per fixture)", "",
             "Written by `scripts/bench_test_time.py` (a benchmark, not a test: nothing passes or fails on "
             "time). Each column is one whole `pytest -q tests` session under `taskset` on the cores it "
             "names (the plugin scripts/pytest_times.py times every test and every fixture's set-up); "
             "busy = CPU seconds the bound cores were busy over the same span (all processes on them). "
             "Since issue 48 the long runs go to a background pool started when the session has collected "
             "its tests (tests/background.py): a file's wall time is then the time its tests ran or waited "
             "for their pool results, and its busy CPU counts the pool's work that ran meanwhile; the pool's "
             "work shows where a test first waits for it (part1: tests/test_macro.py, the first module that "
             "read the pool, waited for most of it; after: tests/test_block.py, whose checks wait for the "
             "block's flow, which starts first). Compare the totals; a file's own share reads best in "
             "the before column. part1: the suite at the end of issue 48's first session; after: at the end of its second.", ""]
    for d, c in zip(recs, cols):
        lines += [f"- {c}: pytest {d['wall']:.0f} s wall, {d['cpu']:.0f} CPU-s busy "
                  f"({d['cpu'] / max(d['wall'], 1e-9) / len(d['cpus']):.0%} of the cores), "
                  f"{len(d['tests'])} tests, exit {d['rc']}" + (f"; {d['note']}" if d.get("note") else "") + ".",
                  "", f"  Run: {d['run']}.", ""]
    lines += ["", "## Per test file (wall s, and busy CPU-s in brackets)", "",
              "| file | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    order = sorted(files, key=lambda f: -max(v[0] for v in files[f].values()))
    for f in order:
        cells = [f"{files[f][k][0]:.0f} ({files[f][k][1]:.0f})" if k in files[f] else "-" for k in range(len(recs))]
        lines.append(f"| {f} | " + " | ".join(cells) + " |")
    tot = [f"{sum(files[f][k][0] for f in files if k in files[f]):.0f}" for k in range(len(recs))]
    lines.append("| all files | " + " | ".join(tot) + " |")
    lines += ["", "## Per module or session fixture, 5 s or more in some column (set-up wall s, busy CPU-s)", "",
              "| fixture | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    big = [f for f in fixtures if max(v[0] for v in fixtures[f].values()) >= 5]
    for f in sorted(big, key=lambda f: -max(v[0] for v in fixtures[f].values())):
        cells = [f"{fixtures[f][k][0]:.0f} ({fixtures[f][k][1]:.0f})" if k in fixtures[f] else "-"
                 for k in range(len(recs))]
        lines.append(f"| {f} | " + " | ".join(cells) + " |")
    jobs = defaultdict(dict)
    for k, d in enumerate(recs):
        for j in d.get("jobs", []):
            e = jobs[j["key"]].setdefault(k, [0, 0.0, 0.0])
            e[0] += 1
            e[1] += j["s"]
            e[2] += j["cpu"]
    if jobs:
        lines += ["", "## Background jobs, per key (jobs, their wall s summed, CPU-s of the workers and their "
                  "children)", "",
                  "Recorded by the plugin where the run had the pool (tests/background.py); each job's wall "
                  "time runs beside the others', so only the CPU column adds up.", "",
                  "| key | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
        for key in sorted(jobs, key=lambda j: -max(v[2] for v in jobs[j].values())):
            cells = [f"{jobs[key][k][0]} jobs, {jobs[key][k][1]:.0f} s, {jobs[key][k][2]:.0f} CPU-s"
                     if k in jobs[key] else "-" for k in range(len(recs))]
            lines.append(f"| {key} | " + " | ".join(cells) + " |")
        tot = [f"{sum(jobs[j][k][2] for j in jobs if k in jobs[j]):.0f} CPU-s" if any(k in jobs[j] for j in jobs)
               else "-" for k in range(len(recs))]
        lines.append("| all jobs | " + " | ".join(tot) + " |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}")
    return REPORT


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--label", help="the name of this measurement's column (before, after)")
    ap.add_argument("--checkout", type=Path, default=ROOT, help="the clone to measure (with its .venv)")
    ap.add_argument("--cores", action="append", help="cores for taskset -c, or 'all' (repeatable)")
    ap.add_argument("--render", action="store_true", help="only write the report from the records")
    ap.add_argument("--adopt", type=Path, help="the plugin's output (PYTEST_TIMES_OUT) of a run made elsewhere: "
                    "make it the record of --label on --cores (one), with --run and --note")
    ap.add_argument("--run", help="with --adopt: the run's command, commit and date")
    ap.add_argument("--note", default="", help="with --adopt: what else ran on the machine")
    ap.add_argument("--rc", type=int, default=0, help="with --adopt: the run's exit status")
    a = ap.parse_args()
    if a.adopt:
        if not (a.label and a.run and a.cores and len(a.cores) == 1):
            ap.error("--adopt needs --label, one --cores and --run")
        adopt(a.adopt, a.label, a.cores[0], a.run, a.note, a.rc)
    elif not a.render:
        if not a.label:
            ap.error("--label is needed to measure")
        for cores in a.cores or ["0,1", "all"]:
            run(a.checkout.resolve(), cores, a.label)
    render()
    return 0


if __name__ == "__main__":
    sys.exit(main())
