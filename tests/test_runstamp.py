"""Every page of docs/ and reports/ with figures names the run that made them: command,
commit of main's history, date, and no uncommitted changes (src/uvtspcslice/runstamp.py,
issue 39); a page that waits for its run is a row `run named, <page>` of reports/unmet.md.
The verdict's terms each alone, on pages and repositories this file writes."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from uvtspcslice import ROOT, runstamp as R

HEAD = "| figure | target | measured now | bench | why |\n|---|---|---|---|---|\n"
FIG = "Delay 132.6 ps at tt.\n"


def _row(page: str) -> str:
    return f"| run named, {page} | a run line | none | `make test` | waits for its run |\n"


def test_every_page_names_a_repeatable_run_or_is_listed():
    bad = R.verdict()
    assert bad == [], "\n".join(bad)


# -- a repository of this file's own ------------------------------------------------------------

def _git(root: Path, *args: str) -> str:
    return subprocess.run(["git", "-C", str(root), *args], check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    r = tmp_path / "proj"
    for d in ("src", "docs", "reports"):
        (r / d).mkdir(parents=True)
    (r / "src" / "a.py").write_text("x = 1\n")
    (r / "reports" / "unmet.md").write_text(HEAD)
    _git(r, "init", "-q")
    _git(r, "-c", "user.name=t", "-c", "user.email=t@t", "add", ".")
    _git(r, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one")
    return r


def _commit(r: Path, msg: str = "more") -> str:
    _git(r, "-c", "user.name=t", "-c", "user.email=t@t", "add", ".")
    _git(r, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", msg)
    return _git(r, "rev-parse", "--short=7", "HEAD")


def test_stamp_of_a_clean_tree_names_the_commit(repo):
    st = R.stamp("python -m uvtspcslice noise", root=repo)
    assert st["commit"] == _git(repo, "rev-parse", "--short=7", "HEAD") and st["diff"] == ""
    ln = R.line(st, "(the bench)")
    assert "uncommitted" not in ln
    [r] = R.runs(ln)
    assert r["command"] == "python -m uvtspcslice noise" and r["commit"] == st["commit"] and not r["dirty"]
    assert r["date"] == st["started"]


def test_stamp_of_changed_source_names_its_digest(repo):
    (repo / "src" / "a.py").write_text("x = 2\n")
    one = R.stamp("c", root=repo)
    (repo / "src" / "a.py").write_text("x = 3\n")
    two = R.stamp("c", root=repo)
    assert one["diff"] and two["diff"] and one["diff"] != two["diff"]
    [r] = R.runs(R.line(one))
    assert r["dirty"] and r["digest"] == one["diff"]


def test_an_untracked_source_file_is_a_change_and_a_report_is_not(repo):
    (repo / "reports" / "new.md").write_text("x\n")        # an output: not source
    (repo / "docs" / "a.md").write_text("x\n")
    assert R.stamp("c", root=repo)["diff"] == ""
    (repo / "src" / "b.py").write_text("y = 1\n")
    assert R.stamp("c", root=repo)["diff"]


def test_no_git_and_no_repository_fail(repo, tmp_path, monkeypatch):
    with pytest.raises(R.RunStampError, match="git checkout"):
        R.stamp("c", root=tmp_path / "nowhere")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(R.RunStampError, match="git is not installed"):
        R.stamp("c", root=repo)


# -- the page verdict, each term alone ------------------------------------------------------------

def _page(repo: Path, name: str, text: str) -> None:
    (repo / name).parent.mkdir(parents=True, exist_ok=True)
    (repo / name).write_text(text)


def _run(commit: str, dirty: str = "", date: str = "2026-12-18 20:00 UTC") -> str:
    return R.line({"command": "python -m uvtspcslice noise", "commit": commit, "diff": dirty, "started": date}) + "\n"


def test_page_terms_each_alone(repo):
    c = _git(repo, "rev-parse", "--short=7", "HEAD")
    known = lambda x: R.in_history(x, repo)
    ok = FIG + _run(c)
    assert R.page_problems("p.md", ok, known) == []
    assert R.page_problems("p.md", "No figure here.\n", known) == []            # no figures: no run needed
    cases = {
        "names no run": FIG,
        "with uncommitted changes": FIG + _run(c, "0123456789abcdef"),
        "not in this checkout's history": FIG + _run("abcdef1"),
        "outside its run lines": ok + "Measured at 1234567 with uncommitted changes.\n",
        "name no run yet": ok + "Figures of the TS1 table: from decks not kept; run not named yet.\n",
    }
    for why, text in cases.items():
        found = R.page_problems("p.md", text, known)
        assert len(found) == 1 and why in found[0], (why, found)
    # a run line without its date, or without its command, is no run line
    assert "names no run" in R.page_problems("p.md", FIG + f"Run: `x`, commit {c}.\n", known)[0]
    assert "names no run" in R.page_problems("p.md", FIG + f"Run: x, commit {c}, 2026-12-18.\n", known)[0]


def test_a_commit_of_another_branch_is_not_in_main_s_history(repo):
    base = _git(repo, "rev-parse", "HEAD")
    _git(repo, "checkout", "-qb", "side")
    (repo / "src" / "a.py").write_text("x = 5\n")
    side = _commit(repo, "side")
    _git(repo, "checkout", "-q", base)
    assert R.in_history(base[:7], repo) and not R.in_history(side, repo)
    assert R.page_problems("p.md", FIG + _run(base[:7]), lambda x: R.in_history(x, repo)) == []
    assert R.page_problems("p.md", FIG + _run(side), lambda x: R.in_history(x, repo))


def test_one_page_of_many_fails_and_only_it(repo):
    c = _git(repo, "rev-parse", "--short=7", "HEAD")
    for k in range(4):
        _page(repo, f"docs/p{k}.md", FIG + _run(c))
    _page(repo, "reports/r.md", FIG + _run(c))
    assert R.verdict(repo) == []
    for bad in ("docs/p2.md", "reports/r.md"):
        _page(repo, bad, FIG)
        found = R.verdict(repo)
        assert len(found) == 1 and found[0].startswith(f"{bad}: holds figures and names no run"), found
        _page(repo, bad, FIG + _run(c))


def test_a_listed_page_passes_while_it_fails_and_its_row_goes_stale_once_it_passes(repo):
    c = _git(repo, "rev-parse", "--short=7", "HEAD")
    _page(repo, "docs/p.md", FIG)
    unmet = HEAD + _row("docs/p.md")
    assert R.verdict(repo, unmet) == []
    _page(repo, "docs/p.md", FIG + _run(c))
    found = R.verdict(repo, unmet)
    assert len(found) == 1 and "remove the row 'run named, docs/p.md'" in found[0]
    found = R.verdict(repo, HEAD + _row("docs/gone.md"))
    assert len(found) == 1 and "no such page" in found[0]


def test_unmet_md_is_not_a_page_and_no_page_is_no_check(repo, tmp_path):
    _page(repo, "reports/unmet.md", HEAD + "| x | 1 ps | 2 ps | `make test` | open |\n")
    _page(repo, "docs/p.md", "No figure here.\n")
    assert R.verdict(repo) == []
    empty = tmp_path / "empty"
    (empty / "reports").mkdir(parents=True)
    with pytest.raises(R.RunStampError, match="no page"):
        R.verdict(empty, HEAD)


def test_figures_are_numbers_with_units():
    for t in ("132.6 ps", "1.2 V", "25 C", "3.78 um", "14.52 um2", "500 MHz", "0.97x", "10 %", "1481 s"):
        assert R.has_figures(t), t
    for t in ("uts_or2_conv_x1", "sg13g2_dfrbp_1", "issue 39", "Metal1", "make test"):
        assert not R.has_figures(t), t


def test_the_committed_pages_are_found():
    names = {p.relative_to(ROOT).as_posix() for p in R.pages()}
    assert "reports/noise.md" in names and "docs/cells/uts_or2_conv_x1.md" in names
    assert "reports/unmet.md" not in names
