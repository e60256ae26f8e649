import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT))
pytest_plugins = ["uvtspcslice.spec_leaves"]   # a full session fails on a spec leaf no code read


_ONCE: dict = {}


def _built():
    """Every cell's GDS in build/gds and the library GDS (once a session)."""
    if "built" not in _ONCE:
        from uvtspcslice.build import build_cell, build_library
        from uvtspcslice.library import select
        specs = select(None)
        for s in specs:
            build_cell(s)
        build_library(specs)
        _ONCE["built"] = specs
    return _ONCE["built"]


def _extracted():
    """Every netlist a stored record's terms take, extracted from this checkout once a
    session: the characterized cells' and the macros' (side by side), the kit peers'
    (verify/records.extract_all). Every test reads these; none extracts them again."""
    if "extracted" not in _ONCE:
        _built()
        from uvtspcslice.verify import records
        records.extract_all()
        _ONCE["extracted"] = True
    return _ONCE["extracted"]


@pytest.fixture(scope="session")
def built():
    """Every cell's GDS in build/gds and the library GDS."""
    return _built()


@pytest.fixture(scope="session")
def extracted_records(built):
    """Every netlist a stored record's terms take, extracted from this checkout once a
    session (_extracted)."""
    return _extracted()


# -- the long fixtures' work first, in the background (tests/background.py) -------------

def _background_lists(items) -> list[tuple]:
    """(module name, key, fn, jobs) of every collected module's background_jobs() that a
    collected test reads (its reader: a fixture the test uses, or the test itself), in
    the order they start (background.order)."""
    from tests import background
    lists = {}
    for item in items:
        mod = getattr(item, "module", None)
        if mod is None or not hasattr(mod, "background_jobs"):
            continue
        for key, fn, jobs, reader in mod.background_jobs():
            if key not in lists and (reader in getattr(item, "fixturenames", ()) or
                                     getattr(item, "originalname", None) == reader):
                lists[key] = (mod.__name__, key, fn, jobs)
    keys = background.order(list(lists))
    return [lists[k] for k in keys]


def pytest_collection_modifyitems(session, config, items):
    """The modules whose fixtures read background results run last, in the order their
    work starts (tests/background.py); the others keep their order and run first."""
    mods: list[str] = []
    for item in items:
        mod = getattr(item, "module", None)
        if mod is not None and hasattr(mod, "background_jobs") and mod.__name__ not in mods:
            mods.append(mod.__name__)
    if not mods:
        return
    from tests import background
    keys = {}
    for item in items:
        mod = getattr(item, "module", None)
        if mod is not None and mod.__name__ in mods and mod.__name__ not in keys:
            keys[mod.__name__] = [k for k, *_ in mod.background_jobs()]
    flat = background.order([k for m in mods for k in keys[m]])
    rank = {m: min(flat.index(k) for k in keys[m]) if keys[m] else len(flat) for m in mods}
    idx = {id(i): k for k, i in enumerate(items)}

    def where(i):
        name = getattr(getattr(i, "module", None), "__name__", "")
        return (name in rank, rank.get(name, -1), idx[id(i)])
    items.sort(key=where)


# -- nothing is skipped, xfailed or deselected (reports/unmet.md is the one list of what
#    is not met yet): a test or module that skips or xfails, at collection or at run time,
#    in whatever spelling (pytest's skip call, an alias, unittest's skip/SkipTest,
#    importorskip, a skip or xfail mark), and a test deselected by anything but the command line's
#    -k/-m/--deselect, fail the session -------------------------------------------------
_NOT_RUN: list[str] = []
_DESELECTED: list[str] = []
_COLLECTED: set[str] = set()
_DROPPED: list[str] = []


def _reason(report) -> str:
    r = report.longrepr
    return str(r[2] if isinstance(r, tuple) and len(r) == 3 else r or "").strip()


def pytest_collectreport(report):
    if report.skipped:
        _NOT_RUN.append(f"{report.nodeid or '(session)'} (skipped at collection: {_reason(report)})")


def pytest_runtest_logreport(report):
    if hasattr(report, "wasxfail"):
        _NOT_RUN.append(f"{report.nodeid} (xfail)")
    elif report.skipped:
        _NOT_RUN.append(f"{report.nodeid} (skipped: {_reason(report)})")


def pytest_deselected(items):
    _DESELECTED.extend(i.nodeid for i in items)


def pytest_itemcollected(item):
    _COLLECTED.add(item.nodeid)


def pytest_collection_finish(session):
    """Tests collected but neither run nor reported deselected: dropped by a hook. Then
    the collected modules' background jobs start (their GDS and netlists made first)."""
    _DROPPED.extend(sorted(_COLLECTED - {i.nodeid for i in session.items} - set(_DESELECTED)))
    if session.config.option.collectonly:
        return
    lists = _background_lists(session.items)
    if lists:
        _extracted()
        from tests import background
        for _, key, fn, jobs in lists:
            background.start(key, fn, jobs)


def pytest_unconfigure(config):
    from tests import background
    background.shutdown()


def _asked_to_select(config) -> bool:
    """A selection typed on the command line itself (-k, -m, --deselect): not one that
    PYTEST_ADDOPTS or an ini file's addopts put there, which would pass a run silently."""
    args = [str(a) for a in config.invocation_params.args]
    return any(a in ("-k", "-m") or (a.startswith(("-k", "-m")) and not a.startswith("--")) or
               a.startswith("--deselect") for a in args)


def pytest_sessionfinish(session, exitstatus):
    bad = list(_NOT_RUN) + [f"{n} (collected, then dropped from the run)" for n in _DROPPED]
    if _DESELECTED and not _asked_to_select(session.config):
        bad += [f"{n} (deselected, not by -k/-m/--deselect on the command line)" for n in _DESELECTED]
    if bad:
        print("\nerror: tests skipped, xfailed or deselected (not allowed; put the figure in "
              "reports/unmet.md and let the test fail):\n  " + "\n  ".join(bad))
        session.exitstatus = max(int(session.exitstatus), 1)
