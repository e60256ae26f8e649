"""Extracted netlists in ngspice against the Verilog models in Icarus, at every corner
of the spec (tt, ss, ff)."""
import pytest

from uvtspcslice import LIB
from uvtspcslice.build import gds_path
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify.extract import netlist_path
from uvtspcslice.verify.function import check_clocked, check_comb
from uvtspcslice.verify import samples
from tests import background
from tests.cases import damage

LOGIC = [s.name for s in select(None) if s.kind in ("logic", "domino")]
COMB = [s.name for s in select(None) if s.kind == "comb"]


@pytest.fixture(scope="module")
def extracted(extracted_records):
    """Each cell's netlist, extracted once a session (conftest._extracted)."""
    return {n: netlist_path(n) for n in LOGIC + COMB}


def _check(name: str, corner: str, net):
    fn = check_comb if get(name).kind == "comb" else check_clocked
    return fn(get(name), net, corner)          # run folder build/func/<cell>/<corner>


def _jobs():
    return [(n, c, netlist_path(n)) for n in LOGIC + COMB for c in CORNERS]


def background_jobs():
    """Every (cell, corner) bench of this module, one process each."""
    return [("function benches", _check, _jobs(), "results")]


@pytest.fixture(scope="module")
def results(extracted):
    jobs = _jobs()
    return dict(zip([(n, c) for n, c, _ in jobs], background.results("function benches", _check, jobs)))


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_matches_model(results, name, corner):
    r = results[(name, corner)]
    assert samples.problem(r.compared, samples.least("clocked", get(name))) is None, r
    assert r.ok, r.mismatches[:5]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", COMB)
def test_extracted_static_cell_matches_model(results, name, corner):
    r = results[(name, corner)]
    assert samples.problem(r.compared, samples.least("comb")) is None, r
    assert r.ok, r.mismatches[:5]


def test_model_with_swapped_inputs_is_caught(extracted, tmp_path):
    """CLK and A exchanged inside the OR2 model. (A and B cannot be told apart by any
    vector: OR is symmetric in them, so the swap planted is CLK <-> A.)"""
    name = "uts_or2_conv_x1"
    bad = tmp_path / "bad.v"
    bad.write_text(damage.model_swap_ports((LIB / "uvtspcslice.v").read_text(), name, "CLK", "A"))
    r = check_clocked(get(name), extracted[name], "tt", model=bad, run_dir=tmp_path / "run")
    assert not r.ok and r.mismatches
