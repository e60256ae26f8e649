"""DC tests of the cells without logic, and their negative cases."""
import klayout.db as db
import pytest

from uvtspcslice.build import gds_path
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.verify import dc
from uvtspcslice.verify.extract import netlist_path
from tests.cases import damage


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", ["uts_tiehi", "uts_tielo"])
def test_tie_levels(extracted_records, name, corner, tmp_path):
    r = dc.tie_levels(get(name), netlist_path(name), corner, tmp_path)
    assert r.ok, r.detail


def test_tie_check_fails_on_a_swapped_tie(extracted_records, tmp_path):
    """The tiehi netlist judged as if it were a tielo must fail."""
    net = netlist_path("uts_tiehi")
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


# -- each verdict at its edge and each term alone (issue 34) ------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("high", [True, False])
def test_tie_level_just_inside_and_just_past(corner, high):
    from uvtspcslice.verify.dc import TIE_TOL, tie_level_ok
    v = CORNERS[corner].vdd
    target = v if high else 0.0
    away = -1 if high else 1                   # a tie's level can only sag away from its rail
    eps = TIE_TOL * 1e-3
    assert tie_level_ok([target, target + away * (TIE_TOL - eps)], target)          # loaded, just inside
    assert not tie_level_ok([target, target + away * (TIE_TOL + eps)], target)      # loaded, just past
    assert not tie_level_ok([target + away * (TIE_TOL + eps), target], target)      # unloaded, just past


GOOD_TAP = {"VDD": {"nwell", "ntie", "m1"}, "VSS": {"ptie", "m1"}}


@pytest.mark.parametrize("plant,want", [
    ({"VDD": {"ntie", "m1"}, "VSS": {"ptie", "nwell", "m1"}}, ["no nwell on VDD", "nwell on VSS"]),
    ({"VDD": {"nwell", "m1"}, "VSS": {"ptie", "m1"}}, ["no ntie on VDD"]),
    ({"VDD": {"nwell", "ntie", "m1"}, "VSS": {"m1"}}, ["no ptie on VSS"]),
    ({"VDD": {"nwell", "ntie", "ptie", "m1"}, "VSS": {"m1"}}, ["no ptie on VSS", "ptie on VDD"]),
    ({"VDD": {"nwell", "m1"}, "VSS": {"ptie", "ntie", "m1"}}, ["no ntie on VDD", "ntie on VSS"]),
])
def test_tap_terms_each_planted_alone(plant, want):
    from uvtspcslice.verify.dc import tap_terms
    assert tap_terms(GOOD_TAP) == []
    assert tap_terms(plant) == want


@pytest.mark.parametrize("plant,want", [
    ({"VDD": {"ntie", "m1"}, "VSS": {"ptie", "m1"}, "n3": {"nwell"}}, ["no nwell on VDD"]),
    ({"VDD": {"nwell", "ntie", "m1"}, "VSS": {"ptie", "m1"}, "n3": {"nwell"}}, ["2 NWell nets"]),
    ({"VDD": {"nwell", "ntie", "m1"}, "VSS": {"m1"}}, ["no ptie on VSS"]),
    ({"VDD": {"nwell", "ntie", "ptie", "m1"}, "VSS": {"ptie", "m1"}}, ["ptie on VDD"]),
])
def test_fill_row_terms_each_planted_alone(plant, want):
    from uvtspcslice.verify.dc import fill_row_terms
    assert fill_row_terms(GOOD_TAP) == []
    assert fill_row_terms(plant) == want
