"""Extracted netlists in ngspice against the Verilog models in Icarus, at every corner
of the spec (tt, ss, ff)."""
import pytest

from uvtspcslice import LIB
from uvtspcslice.build import gds_path
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.util import parallel
from uvtspcslice.verify.extract import extract
from uvtspcslice.verify.function import check_clocked, check_comb
from uvtspcslice.verify import samples
from tests.cases import damage

LOGIC = [s.name for s in select(None) if s.kind in ("logic", "domino")]
COMB = [s.name for s in select(None) if s.kind == "comb"]


@pytest.fixture(scope="module")
def extracted(built):
    return {n: extract(gds_path(n), n) for n in LOGIC + COMB}


def _check(name: str, corner: str, net):
    fn = check_comb if get(name).kind == "comb" else check_clocked
    return fn(get(name), net, corner)          # run folder build/func/<cell>/<corner>


@pytest.fixture(scope="module")
def results(extracted):
    """Every (cell, corner) bench of this module, run side by side (one process per CPU)."""
    jobs = [(n, c, extracted[n]) for n in LOGIC + COMB for c in CORNERS]
    return dict(zip([(n, c) for n, c, _ in jobs], parallel(_check, jobs)))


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
