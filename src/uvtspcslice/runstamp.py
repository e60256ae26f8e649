"""Which run made a page's figures (issue 39).

Every page of docs/ and reports/ that holds figures names the command, the commit and
the date of the run that made them. A writer takes `stamp(command)` when its run starts
and puts `line(st)` on its page:

    Run: `python -m uvtspcslice noise`, commit 1a2b3c4, 2026-12-18 11:36 UTC.

Run from a tree whose tracked source (SOURCE) differs from that commit, the line says so
and names the SHA-256 of the difference (`git diff HEAD` of SOURCE, then every untracked
file there), so that it never passes for a run of the commit:

    Run: `...`, commit 1a2b3c4 with uncommitted changes (diff sha256 0123456789abcdef), ...

`page_problems` is the verdict CI holds every committed page to (tests/test_runstamp.py):
a page with figures that names no run, a commit that is not in the history of the
checked-out commit, a run from uncommitted changes, or a page that says of some of its
figures "run not named yet" (a hand-written page quoting a page that waits, or a run not
kept), unless reports/unmet.md holds the
row `run named, <page>` (the page waits for its run; the row says why); a listed page that
passes makes its row stale. A check that cannot run (no git, no repository) raises.
"""
from __future__ import annotations

import datetime
import hashlib
import re
import subprocess
from pathlib import Path

from . import ROOT

# the tracked files whose state sets a figure: code, spec, schematics, flows, set-up
SOURCE = ("src", "spec", "netlists", "flow", "setup", "tests/cases", "Makefile", "pyproject.toml")
# the pages held to it: every Markdown page of these folders (reports/unmet.md aside: it is
# the list of what is not met, each row naming its bench)
PAGES = ("docs", "reports")
NOT_A_PAGE = ("reports/unmet.md",)

RUN = re.compile(r"Run: `(?P<command>[^`\n]+)`[^\n]*?, commit (?P<commit>[0-9a-f]{7,40})"
                 r"(?P<dirty> with uncommitted changes(?: \(diff sha256 (?P<digest>[0-9a-f]+)\))?)?"
                 r", (?P<date>\d{4}-\d{2}-\d{2}(?: \d{2}:\d{2}(?::\d{2})? UTC)?)")
UNREPEATABLE = re.compile(r"uncommitted changes|uncommitted\)|changes uncommitted", re.I)
# a figure: a number with a unit
FIGURE = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?\s?"
                    r"(?:ps|ns|us|ms|fF|pF|fJ|pJ|pW|nW|uW|mW|pA|nA|uA|mA|mV|V|um2|um|MHz|GHz|fC|%|C|x|s|min)(?![\w])")
ROW = re.compile(r"^run named, (\S+)$")
# a page's own word that some of its figures name no run yet (hand-written pages: figures
# from runs not kept, or from a page that waits for its run)
WAITS = re.compile(r"[^\n]*run not named yet[^\n]*")


class RunStampError(RuntimeError):
    pass


def _git(*args: str, root: Path = ROOT, ok: tuple[int, ...] = (0,)) -> subprocess.CompletedProcess:
    try:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    except FileNotFoundError as e:
        raise RunStampError("git is not installed: a run cannot be named (install git)") from e
    if p.returncode not in ok:
        raise RunStampError(f"git {' '.join(args)} failed in {root} ({p.returncode}): "
                            f"{p.stderr.decode(errors='replace').strip()} (run from a git checkout of the project)")
    return p


def source_digest(root: Path = ROOT) -> str:
    """'' when SOURCE is as committed, else the first 16 hex digits of the SHA-256 of its
    difference from HEAD (the diff, then each untracked file's name and bytes)."""
    diff = _git("diff", "HEAD", "--binary", "--", *SOURCE, root=root).stdout
    new = _git("ls-files", "--others", "--exclude-standard", "-z", "--", *SOURCE, root=root).stdout
    names = sorted(n for n in new.decode().split("\0") if n)
    if not diff and not names:
        return ""
    h = hashlib.sha256(diff)
    for n in names:
        h.update(n.encode() + b"\0" + (root / n).read_bytes())
    return h.hexdigest()[:16]


def stamp(command: str, root: Path = ROOT, when: datetime.datetime | None = None) -> dict:
    """The run about to be made: command, commit (7 digits), the source digest ('' if
    none) and the start (UTC, to the minute)."""
    commit = _git("rev-parse", "--short=7", "HEAD", root=root).stdout.decode().strip()
    when = when or datetime.datetime.now(datetime.timezone.utc)
    return {"command": command, "commit": commit, "diff": source_digest(root),
            "started": when.strftime("%Y-%m-%d %H:%M UTC")}


def command() -> str:
    """This process's command line as a user types it: `python -m uvtspcslice <args>` for
    the package's entry point, else the program's name and arguments."""
    import sys
    args = " ".join(sys.argv[1:])
    if Path(sys.argv[0]).name == "__main__.py" and Path(sys.argv[0]).parent.name == "uvtspcslice":
        return f"python -m uvtspcslice {args}".rstrip()
    return f"{Path(sys.argv[0]).name} {args}".rstrip()


def commit_text(st: dict) -> str:
    """'commit <sha>' or 'commit <sha> with uncommitted changes (diff sha256 <digest>)'."""
    return f"commit {st['commit']}" + (f" with uncommitted changes (diff sha256 {st['diff']})" if st.get("diff") else "")


def line(st: dict, what: str = "") -> str:
    """The page's run line: Run: `command`[ what], commit ..., date."""
    return f"Run: `{st['command']}`{(' ' + what) if what else ''}, {commit_text(st)}, {st['started']}."


def runs(text: str) -> list[dict]:
    """Every run line of a page: command, commit, dirty (bool), digest, date."""
    return [{**m.groupdict(), "dirty": bool(m.group("dirty"))} for m in RUN.finditer(text)]


def has_figures(text: str) -> bool:
    return bool(FIGURE.search(text))


def in_history(commit: str, root: Path = ROOT) -> bool:
    """Whether a commit is HEAD or an ancestor of it (a commit unknown here is not)."""
    p = _git("merge-base", "--is-ancestor", commit, "HEAD", root=root, ok=(0, 1, 128))
    if p.returncode == 128 and b"Not a valid" not in p.stderr and b"not a valid" not in p.stderr \
            and b"bad object" not in p.stderr and b"unknown revision" not in p.stderr:
        raise RunStampError(f"git merge-base --is-ancestor {commit} HEAD: {p.stderr.decode(errors='replace').strip()}")
    return p.returncode == 0


def page_problems(name: str, text: str, known=None, root: Path = ROOT) -> list[str]:
    """What keeps a page from naming a run anyone can repeat. known(commit) -> bool tells
    whether a commit is in the history (default: in_history in root)."""
    known = known or (lambda c: in_history(c, root))
    found = runs(text)
    bad = []
    if has_figures(text) and not found:
        bad.append(f"{name}: holds figures and names no run (a line 'Run: `<command>`, commit <sha>, <date>')")
    for r in found:
        if r["dirty"]:
            bad.append(f"{name}: run `{r['command']}` of commit {r['commit']} with uncommitted changes: "
                       "no one can repeat it (run it again from a committed tree)")
        elif not known(r["commit"]):
            bad.append(f"{name}: run `{r['command']}` names commit {r['commit']}, which is not in this "
                       "checkout's history")
    for w in WAITS.findall(text):
        bad.append(f"{name}: says some of its figures name no run yet: {w.strip()[:160]}")
    rest = RUN.sub("", text)
    if UNREPEATABLE.search(rest):
        bad.append(f"{name}: names a run from uncommitted changes outside its run lines "
                   f"('{UNREPEATABLE.search(rest).group(0)}')")
    return bad


def listed_pages(unmet_text: str) -> set[str]:
    """The pages of reports/unmet.md's rows `run named, <page>`."""
    from .unmet import rows
    return {m.group(1) for r in rows(unmet_text) if r and (m := ROW.match(r[0]))}


def pages(root: Path = ROOT) -> list[Path]:
    out = []
    for d in PAGES:
        out += sorted((root / d).rglob("*.md"))
    return [p for p in out if p.relative_to(root).as_posix() not in NOT_A_PAGE]


def verdict(root: Path = ROOT, unmet_text: str | None = None, known=None) -> list[str]:
    """Every page against page_problems and reports/unmet.md: a failing page must be
    listed; a listed page must exist and still fail."""
    unmet_text = (root / "reports" / "unmet.md").read_text() if unmet_text is None else unmet_text
    listed = listed_pages(unmet_text)
    all_pages = pages(root)
    if not all_pages:
        raise RunStampError(f"no page under {', '.join(PAGES)} of {root}: nothing to check")
    bad = []
    seen = set()
    for p in all_pages:
        name = p.relative_to(root).as_posix()
        seen.add(name)
        found = page_problems(name, p.read_text(), known, root)
        if found and name not in listed:
            bad += [f"{f} (or a row 'run named, {name}' in reports/unmet.md saying why not yet)" for f in found]
        elif not found and name in listed:
            bad.append(f"{name}: names runs anyone can repeat, but reports/unmet.md lists it (remove the "
                       f"row 'run named, {name}')")
    bad += [f"reports/unmet.md: row 'run named, {n}': no such page" for n in sorted(listed - seen)]
    return bad
