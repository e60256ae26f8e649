import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT))
pytest_plugins = ["uvtspcslice.spec_leaves"]   # a full session fails on a spec leaf no code read


@pytest.fixture(scope="session")
def built():
    """Every cell's GDS in build/gds and the library GDS."""
    from uvtspcslice.build import build_cell, build_library
    from uvtspcslice.library import select
    specs = select(None)
    for s in specs:
        build_cell(s)
    build_library(specs)
    return specs


@pytest.fixture(scope="session")
def extracted_records(built):
    """Every netlist a stored record's terms take, extracted from this checkout once a
    session: the characterized cells' and the macros' (side by side), the kit peers'
    (verify/records.extract_all)."""
    from uvtspcslice.verify import records
    records.extract_all()
    return True


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("uts")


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
    """Tests collected but neither run nor reported deselected: dropped by a hook."""
    _DROPPED.extend(sorted(_COLLECTED - {i.nodeid for i in session.items} - set(_DESELECTED)))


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
