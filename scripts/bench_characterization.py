#!/usr/bin/env python3
"""Benchmark of the characterization: where its ngspice time goes, and what the whole
library at every corner costs, before and after a change, in one run on one machine.

Usage:
  .venv/bin/python scripts/bench_characterization.py profile [--before REF] [--jobs N]
  .venv/bin/python scripts/bench_characterization.py library --before REF [--jobs N]

profile: the (cell, corner) jobs of PROFILE, each characterized from scratch, every
  ngspice run recorded (deck, transients, simulated ns, ngspice CPU seconds); per deck
  kind the totals and the share of the job. With --before REF the same jobs run with the
  code of git revision REF (a worktree under build/bench/) first.
library: every characterized cell at every corner from scratch (`charlib.run(fresh=True)`
  as `make views` runs it) on N cores, with the code of REF and with this checkout, one
  after the other: wall time and the CPU seconds of the ngspice children.

Writes reports/bench_characterization.md (the section of the mode run; the other
section is kept). A benchmark, not a test: nothing passes or fails on time. Every run
uses its own folder (build/bench/<label>/) and one ngspice thread.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PY = str(ROOT / ".venv" / "bin" / "python")
sys.path.insert(0, str(ROOT / "src"))
REPORT = ROOT / "reports" / "bench_characterization.md"
BENCH = ROOT / "build" / "bench"

# a TSPC gate, the predecoder tile and the scan flop (the costliest of each kind), tt and ss
PROFILE = [(c, k) for c in ("uts_or2_dio_x1", "uts_predec2to4_dio_x1", "uts_sdffr_dio_x1")
           for k in ("tt", "ss")]


# --- the child: runs one tree's characterizer with every ngspice run recorded -------------

def _install_recorder(out_dir: Path) -> None:
    """Wrap subprocess.run so that each ngspice run appends a record (deck, wall, the
    child's CPU seconds, transients and simulated ns read from the deck) to a file of
    the calling process. Pool workers are forked after this and inherit it."""
    import resource
    real = subprocess.run
    out_dir.mkdir(parents=True, exist_ok=True)

    def run(args, *a, **kw):
        if not (isinstance(args, (list, tuple)) and args and str(args[0]).endswith("ngspice")
                and str(args[-1]).endswith(".sp")):
            return real(args, *a, **kw)
        deck = Path(kw.get("cwd") or ".") / str(args[-1])
        text = deck.read_text() if deck.exists() else ""
        trans = [l.split() for l in text.splitlines() if l.startswith("tran ")]
        sim_ns = sum(float(t[2].rstrip("n")) for t in trans if len(t) > 2)
        r0, t0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
        res = real(args, *a, **kw)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
        rec = {"deck": str(deck), "wall": time.time() - t0, "cpu": cpu,
               "tran": len(trans), "sim_ns": sim_ns}
        with open(out_dir / f"runs-{os.getpid()}.jsonl", "a") as f:
            f.write(json.dumps(rec) + "\n")
        return res

    subprocess.run = run


def _own_records(rec_dir: Path) -> dict:
    """A tree that stores its results as records (results/) stores the benchmark's under
    the run's own folder, the committed ones untouched."""
    import inspect
    from uvtspcslice import charlib
    return {"root": rec_dir / "results"} if "root" in inspect.signature(charlib.run).parameters else {}


def child(args: list[str]) -> int:
    """Run inside a tree (cwd = the tree, its src/ first on sys.path)."""
    mode, rec_dir, jobs = args[0], Path(args[1]), int(args[2])
    _install_recorder(rec_dir)
    from uvtspcslice import charlib
    from uvtspcslice.library import select
    if mode == "library":
        t = time.time()
        charlib.run(select(None), fresh=True, jobs=jobs, **_own_records(rec_dir))
        (rec_dir / "wall.json").write_text(json.dumps({"wall": time.time() - t}))
        return 0
    # profile: one job at a time would leave cores idle; run them side by side, each timed
    pairs = [tuple(p.split(":")) for p in args[3:]]
    t = time.time()
    dts = charlib.run(fresh=True, jobs=jobs, pairs=pairs, **_own_records(rec_dir))
    (rec_dir / "wall.json").write_text(json.dumps({"wall": time.time() - t,
                                                   "jobs": {f"{n}:{c}": dt for (n, c), dt in dts.items()}}))
    return 0


# --- the parent ------------------------------------------------------------------------

def tree(ref: str | None) -> Path:
    """This checkout (ref None) or a worktree of git revision ref under build/bench/."""
    if ref is None:
        return ROOT
    sha = subprocess.run(["git", "rev-parse", "--short", ref], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout.strip()
    wt = BENCH / f"tree-{sha}"
    if not (wt / "src").exists():
        subprocess.run(["git", "worktree", "add", "--detach", str(wt), sha], cwd=ROOT, check=True,
                       capture_output=True)
    return wt


def run_tree(label: str, src_tree: Path, mode: str, jobs: int, pairs: list[str]) -> Path:
    rec = BENCH / label
    if rec.exists():
        import shutil
        shutil.rmtree(rec)
    env = dict(os.environ, PYTHONPATH=str(src_tree / "src"), PDK="ihp-sg13g2")
    print(f"== {label}: {mode} with the code of {src_tree}", flush=True)
    from uvtspcslice.runstamp import stamp
    st = stamp(" ".join(["scripts/bench_characterization.py"] + sys.argv[1:]), root=src_tree)
    subprocess.run([PY, str(Path(__file__).resolve()), "_child", mode, str(rec), str(jobs), *pairs],
                   cwd=src_tree, env=env, check=True)
    (rec / "run.json").write_text(json.dumps({**st, "workers": jobs, "cores": os.cpu_count()}))
    return rec


def run_line(rec: Path) -> str:
    """The run that made a record folder: its run line (the commit is that of the tree
    whose characterization code ran), workers and cores."""
    from uvtspcslice.runstamp import line
    r = json.loads((rec / "run.json").read_text())
    return line(r, f"({r['workers']} workers on a {r['cores']}-core machine)")


def records(rec: Path) -> list[dict]:
    out = []
    for f in sorted(rec.glob("runs-*.jsonl")):
        out += [json.loads(l) for l in f.read_text().splitlines() if l.strip()]
    return [r for r in out if r["deck"].endswith(".sp")]


def kind(deck: str) -> str:
    """Deck kind: its file name less a round or part number (cprobe_3 -> cprobe)."""
    return re.sub(r"(_\d+)+$", "", Path(deck).stem)


def job_of(deck: str) -> str:
    """(cell, corner) of a deck under build/char/<cell>/<corner>/[<part>/]<deck>.sp."""
    parts = Path(deck).parts
    k = len(parts) - 1 - parts[::-1].index("char")
    return f"{parts[k + 1]}:{parts[k + 2]}"


def profile_table(recs: list[dict], walls: dict) -> list[str]:
    jobs: dict[str, dict[str, list]] = {}
    for r in recs:
        jobs.setdefault(job_of(r["deck"]), {}).setdefault(kind(r["deck"]), []).append(r)
    lines = ["| job | job wall (s) | deck kind | runs | transients | simulated ns | ngspice CPU (s) | share of job CPU |",
             "|---|---|---|---|---|---|---|---|"]
    for j in sorted(jobs):
        tot = sum(r["cpu"] for rs in jobs[j].values() for r in rs)
        for k in sorted(jobs[j], key=lambda k: -sum(r["cpu"] for r in jobs[j][k])):
            rs = jobs[j][k]
            cpu = sum(r["cpu"] for r in rs)
            wall = f"{walls[j]:.0f}" if j in walls else "-"
            lines.append(f"| {j} | {wall} | {k} | {len(rs)} | {sum(r['tran'] for r in rs)} | "
                         f"{sum(r['sim_ns'] for r in rs):.0f} | {cpu:.0f} | {100 * cpu / tot:.0f} % |")
        lines.append(f"| {j} | | all | {sum(len(rs) for rs in jobs[j].values())} | "
                     f"{sum(r['tran'] for rs in jobs[j].values() for r in rs)} | "
                     f"{sum(r['sim_ns'] for rs in jobs[j].values() for r in rs):.0f} | {tot:.0f} | 100 % |")
    return lines


HEAD = ("# Benchmark: characterization\n\n"
        "Written by `scripts/bench_characterization.py` (a benchmark, not a test: nothing here passes or "
        "fails on time). Each section names the run that made it.\n")


def write_section(title: str, body: list[str]) -> None:
    """Replace (or add) the report section `## title`."""
    text = REPORT.read_text() if REPORT.exists() else ""
    parts = re.split(r"(?m)^(?=## )", text)
    head, secs = HEAD, {p.splitlines()[0][3:].strip(): p for p in parts[1:]}
    secs[title] = f"## {title}\n\n" + "\n".join(body).rstrip() + "\n\n"
    REPORT.write_text(head.rstrip() + "\n\n" + "".join(secs[k] for k in sorted(secs)))


def main() -> int:
    if len(sys.argv) > 1 and sys.argv[1] == "_child":
        sys.path.insert(0, str(Path.cwd() / "src"))
        return child(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=("profile", "library"))
    ap.add_argument("--before", default=None, help="git revision of the code to compare with")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--reuse", action="store_true", help="tabulate the records of the last runs again")
    ap.add_argument("--after-from-library", action="store_true",
                    help="profile: the after side from the profile jobs' records of the last library run")
    ap.add_argument("--only", choices=("before", "after"), default=None,
                    help="run one side now (its records are kept; the table needs both)")
    a = ap.parse_args()
    if a.mode == "library" and not a.before:
        ap.error("library needs --before REF")
    cmd = f"`.venv/bin/python scripts/bench_characterization.py {a.mode}" + \
        (f" --before {a.before}" if a.before else "") + f" --jobs {a.jobs}`"
    from uvtspcslice.runstamp import line, stamp as run_stamp
    stamp = line(run_stamp(cmd.strip("`")), f"(tabulated; {os.cpu_count()}-core machine)")
    runs = ([("before", tree(a.before))] if a.before else []) + [("after", ROOT)]
    if a.mode == "profile":
        body = [stamp, "",
                "Each job characterized from scratch, the jobs side by side; per deck kind the "
                "ngspice runs, their transients, the simulated "
                "time (sum of the `tran` stop times), the ngspice CPU seconds and their share of "
                "the job's ngspice CPU.", ""]
        for label, t in runs:
            if label == "after" and a.after_from_library:
                # the profile jobs' records of the last library run of this side
                rec = BENCH / "library-after"
                want = {f"{n}:{c}" for n, c in PROFILE}
                recs = [r for r in records(rec) if job_of(r["deck"]) in want]
                body += [f"### {label}", "", f"{run_line(rec)} (the profile jobs' decks of that "
                         "library run of every cell; a job's wall time is not recorded there: its jobs "
                         "shared the cores).", ""]
                body += profile_table(recs, {}) + [""]
                continue
            rec = BENCH / f"profile-{label}"
            if not a.reuse and a.only in (None, label):
                rec = run_tree(f"profile-{label}", t, "profile", a.jobs, [f"{n}:{c}" for n, c in PROFILE])
            if not (rec / "wall.json").exists():
                print(f"no records of the {label} profile in {rec} yet: run it (--only {label})", file=sys.stderr)
                return 0 if a.only else 1
            walls = json.loads((rec / "wall.json").read_text())["jobs"]
            body += [f"### {label}", "", run_line(rec), ""]
            body += profile_table(records(rec), walls) + [""]
        write_section("Profile", body)
    else:
        body = [stamp, "",
                "Every characterized cell at every corner from scratch (`charlib.run(fresh=True)`, "
                "as `make views` runs it); the CPU seconds are the ngspice children's (user + "
                "system), the wall time the whole run's.", "",
                "| code | (cell, corner) jobs | ngspice runs | transients | ngspice CPU (s) | wall (s) |",
                "|---|---|---|---|---|---|"]
        got = {}
        for label, t in runs:
            if not a.reuse and a.only in (None, label):
                run_tree(f"library-{label}", t, "library", a.jobs, [])
        for label, t in runs:
            rec = BENCH / f"library-{label}"
            if not (rec / "wall.json").exists():
                print(f"no records of the {label} run in {rec} yet: run it (--only {label})", file=sys.stderr)
                return 0 if a.only else 1
            rs = records(rec)
            wall = json.loads((rec / "wall.json").read_text())["wall"]
            got[label] = (sum(r["cpu"] for r in rs), wall)
            body.append(f"| {label}: {run_line(rec)} | "
                        f"{len({job_of(r['deck']) for r in rs})} | {len(rs)} | {sum(r['tran'] for r in rs)} | "
                        f"{got[label][0]:.0f} | {wall:.0f} |")
        b, f = got["before"], got["after"]
        body += ["", f"CPU after / before: {f[0] / b[0]:.3f}; wall after / before: {f[1] / b[1]:.3f}."]
        write_section("Whole library", body)
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
