"""Kit LVS against the hand-written schematics; planted faults caught."""
import klayout.db as db
import pytest

from uvtspcslice import NETLISTS
from uvtspcslice.build import atomic_write_gds, gds_path
from uvtspcslice.library import select
from uvtspcslice.verify.lvs import check_cell, parse_verdict, run_lvs
from uvtspcslice.util import parallel
from tests.cases import damage

DEVICE_CELLS = [s.name for s in select(None) if s.kind in ("logic", "comb", "domino", "ff", "tie")]


@pytest.fixture(scope="module")
def verdicts(built):
    """Every cell's kit LVS, side by side (run folders build/lvs/<cell>)."""
    return dict(zip(DEVICE_CELLS, parallel(check_cell, [(n,) for n in DEVICE_CELLS])))


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_lvs_matches_schematic(verdicts, name):
    r = verdicts[name]
    assert r.match, f"{name}: {r.verdict} (log {r.log})"


def _damaged(name, fn, tmp_path):
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    what = fn(ly, ly.cell(name))
    gds = atomic_write_gds(ly, tmp_path / f"{name}.gds", ly.cell(name))
    return what, run_lvs(gds, name, NETLISTS / f"{name}.sp", tmp_path / "lvs")


@pytest.mark.parametrize("name", ["uts_or2_conv_x1", "uts_or2_dio_x1"])
def test_lvs_catches_removed_only_contact(built, name, tmp_path):
    what, r = _damaged(name, damage.lvs_remove_gate_contact, tmp_path)
    assert not r.match, f"{what}: LVS still says {r.verdict}"


@pytest.mark.parametrize("name", ["uts_or2_conv_x1", "uts_or2_dio_x1"])
def test_lvs_catches_cut_inner_node(built, name, tmp_path):
    what, r = _damaged(name, damage.lvs_cut_inner_node, tmp_path)
    assert not r.match, f"{what}: LVS still says {r.verdict}"


def test_verdict_parser_reads_mismatch_although_exit_is_zero():
    assert parse_verdict("... Comparison mode: FAIL (netlists do not match).") == (False, "mismatch")
    assert parse_verdict("Netlists match\n| Outcome | Comparison mode: PASS (netlists match). |")[0]
    assert not parse_verdict("nothing useful here")[0]


def test_word_driver_missing_input_contact_caught_by_lvs_and_simulation(built, tmp_path):
    """Planted fault: the only contact of the word driver's input removed."""
    from uvtspcslice.library import get
    from uvtspcslice.verify.extract import extract
    from uvtspcslice.verify.function import check_comb
    name = "uts_wldrv_x2"
    what, r = _damaged(name, damage.lvs_remove_gate_contact, tmp_path)
    assert not r.match, f"{what}: LVS still says {r.verdict}"
    net = extract(tmp_path / f"{name}.gds", name, tmp_path / "pex")
    f = check_comb(get(name), net, "tt", run_dir=tmp_path / "sim")
    assert not f.ok, f"{what}: simulation still matches the model"
