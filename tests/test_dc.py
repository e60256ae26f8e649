"""DC tests of the cells without logic, and their negative cases."""
import klayout.db as db
import pytest

from uvtspcslice.build import gds_path
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.verify import dc
from uvtspcslice.verify.extract import extract
from tests.cases import damage


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", ["uts_tiehi", "uts_tielo"])
def test_tie_levels(built, name, corner, tmp_path):
    r = dc.tie_levels(get(name), extract(gds_path(name), name), corner, tmp_path)
    assert r.ok, r.detail


def test_tie_check_fails_on_a_swapped_tie(built, tmp_path):
    """The tiehi netlist judged as if it were a tielo must fail."""
    net = extract(gds_path("uts_tiehi"), "uts_tiehi")
    text = net.read_text().replace("uts_tiehi", "uts_tielo").replace(" HI ", " LO ")
    p = tmp_path / "swapped.spice"
    p.write_text(text)
    r = dc.tie_levels(get("uts_tielo"), p, "tt", tmp_path / "run")
    assert not r.ok, r.detail


@pytest.mark.parametrize("name", [s.name for s in select(None) if s.kind in ("tap", "logic", "comb", "domino", "ff")])
def test_tap_connectivity(built, name):
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    r = dc.tap_check(ly, ly.cell(name))
    assert r.ok, r.detail


def test_tap_check_catches_missing_contacts(built):
    ly = db.Layout()
    ly.read(str(gds_path("uts_tap")))
    damage.strip_tie_contacts(ly, ly.cell("uts_tap"))
    assert not dc.tap_check(ly, ly.cell("uts_tap")).ok


@pytest.mark.parametrize("name", [s.name for s in select(None) if s.kind == "fill"])
def test_fill_rows_tied(name):
    r = dc.fill_row_check(get(name))
    assert r.ok, r.detail
