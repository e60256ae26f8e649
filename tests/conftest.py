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
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("uts")


# -- nothing is skipped or marked xfail (reports/unmet.md is the one list of what is not
#    met yet): a test that skips or xfails at run time fails the session --------------
_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _NOT_RUN.append(f"{report.nodeid} ({'xfail' if hasattr(report, 'wasxfail') else 'skipped'})")


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN:
        print("\nerror: tests skipped or xfailed (not allowed; put the figure in reports/unmet.md):\n  "
              + "\n  ".join(_NOT_RUN))
        session.exitstatus = 1
