"""A pytest plugin (registered by tests/conftest.py): at the end of a full test session,
every leaf of spec/uvtspcslice.toml has been read by some code, else the session fails.

Reads are recorded by uvtspcslice.spec (see there): this process's own, and those of
every child process, which append to the file this plugin names in
UVTSPCSLICE_SPEC_READS before any test runs.

A full session is one that ran the whole suite; only then can a leaf nobody read mean
a value no check or bench uses. `full_run` decides it: every tests/test_*.py file of the
project collected, no test id or `-k`/`-m`/`--deselect`/`--lf` selection (nothing
deselected, no `::` in the arguments), and every collected test reported (not stopped
early by `-x`, `--maxfail` or an interrupt). A partial run says so in one line and
judges nothing.
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from . import ROOT
from . import spec as _spec

TESTS = ROOT / "tests"


def spec_data() -> dict:
    """The spec the session is judged against (a test gives a copy)."""
    return _spec.load()


def unread_leaves(data: dict, read: set[str]) -> list[str]:
    """The leaves of a spec (or of a copy) that are not in `read`."""
    return sorted(k for k in _spec.leaves(data) if k not in read)


def full_run(project_files: set[Path], collected_files: set[Path], args: list[str],
             deselected: int, collected_ids: set[str], reported_ids: set[str]) -> str | None:
    """Why a session is not a full run of the suite (None when it is)."""
    missing = sorted(p.name for p in project_files - collected_files)
    if missing:
        return f"{len(missing)} test files not collected ({', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''})"
    if any("::" in a for a in args):
        return "single tests named on the command line"
    if deselected:
        return f"{deselected} tests deselected"
    if not collected_ids:
        return "no tests collected"
    if collected_ids - reported_ids:
        return f"{len(collected_ids - reported_ids)} collected tests did not run"
    return None


def read_keys(path: Path | None) -> set[str]:
    """This process's reads and those the child processes appended to `path`."""
    out = _spec.reads()
    if path and path.exists():
        out |= {l.strip() for l in path.read_text().splitlines() if l.strip()}
    return out


# -- the hooks -----------------------------------------------------------------------------

_state: dict = {"file": None, "deselected": 0, "reported": set(), "collected": set(),
                "files": set(), "verdict": None}


def pytest_configure(config):
    fd, name = tempfile.mkstemp(prefix="uts_spec_reads_", suffix=".txt")
    os.close(fd)
    _state["file"] = Path(name)
    os.environ[_spec.READS_ENV] = name


def pytest_deselected(items):
    _state["deselected"] += len(items)


def pytest_collection_finish(session):
    _state["collected"] = {i.nodeid for i in session.items}
    _state["files"] = {Path(str(i.path)).resolve() for i in session.items}


def pytest_runtest_logreport(report):
    _state["reported"].add(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    why = full_run(set(TESTS.glob("test_*.py")), _state["files"], list(session.config.args),
                   _state["deselected"], _state["collected"], _state["reported"])
    if why:
        _state["verdict"] = f"spec leaves: not judged (not a full run: {why})"
        return
    data = spec_data()
    unread = unread_leaves(data, read_keys(_state["file"]))
    if unread:
        _state["verdict"] = ("error: spec leaves that no code read during the suite (use each in the check or "
                             "bench it governs, or remove it from spec/uvtspcslice.toml):\n  " + "\n  ".join(unread))
        session.exitstatus = 1
    else:
        _state["verdict"] = f"spec leaves: all {len(_spec.leaves(data))} read during the suite"


def pytest_terminal_summary(terminalreporter):
    if _state["verdict"]:
        terminalreporter.write_line(_state["verdict"])


def pytest_unconfigure(config):
    f = _state["file"]
    if f and f.exists():
        f.unlink()
    if os.environ.get(_spec.READS_ENV) == str(f):
        del os.environ[_spec.READS_ENV]
