import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT))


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
