"""TSPC flip-flops: extracted netlist vs the Verilog model at every corner (every input
combination clocked, async set/reset in both clock phases, enable held low, scan
shift); how long they hold with the clock stopped; planted faults caught."""
import klayout.db as db
import pytest

from uvtspcslice import BUILD, LIB, NETLISTS
from uvtspcslice.benches.dn_hold import flop_hold
from uvtspcslice.build import atomic_write_gds, gds_path
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify.extract import extract, netlist_path
from uvtspcslice.verify.function_ff import check_ff
from uvtspcslice.verify.lvs import run_lvs
from uvtspcslice.verify import samples
from tests import background
from tests.cases import damage

FF = [s.name for s in select(None) if s.kind == "ff"]


@pytest.fixture(scope="module")
def extracted(extracted_records):
    """Each flop's netlist, extracted once a session (conftest._extracted)."""
    return {n: netlist_path(n) for n in FF}


HOLD_CASES = [(spec("hold.corner"), float(spec("hold.temp_c"))), ("ff", CORNERS["ff"].temp)]
RUN = BUILD / "test_ff"


def _function(name, corner, net):
    return check_ff(get(name), net, corner)          # run folder build/func/<cell>/<corner>


def _hold(name, corner, temp, net, run_dir):
    return flop_hold(get(name), net, corner, temp, t_sim=spec("hold.flop_t_sim_ns"), run_dir=run_dir)


def _function_jobs():
    return [(n, c, netlist_path(n)) for n in FF for c in CORNERS]


def _hold_jobs():
    return [(n, c, t, netlist_path(n), RUN / "hold" / f"{n}_{c}") for n in FF for c, t in HOLD_CASES]


def background_jobs():
    """Every flop's function bench at every corner and hold bench at each hold case, one
    process each (each in its own run folder)."""
    return [("flop benches", _function, _function_jobs(), "results"), ("flop holds", _hold, _hold_jobs(), "results")]


@pytest.fixture(scope="module")
def results(extracted):
    fj, hj = _function_jobs(), _hold_jobs()
    f = background.results("flop benches", _function, fj)
    h = background.results("flop holds", _hold, hj)
    return {**{("f", n, c): r for (n, c, _), r in zip(fj, f)},
            **{("h", n, c): r for (n, c, *_), r in zip(hj, h)}}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", FF)
def test_flop_matches_model(results, name, corner):
    r = results[("f", name, corner)]
    assert samples.problem(r.compared, samples.least("ff")) is None, r
    assert r.ok, r.mismatches[:5]


@pytest.mark.parametrize("corner,temp", HOLD_CASES)
@pytest.mark.parametrize("name", FF)
def test_flop_holds_with_the_clock_stopped(results, name, corner, temp):
    """Clock stopped low and high, Q = 0 and 1: Q must not move for spec hold.flop_t_sim_ns
    (100 clock phases at 500 MHz; the datasheet states the measured limit, microseconds),
    at the hold corner (ss, 110 C) and at ff."""
    h = results[("h", name, corner)]
    assert h.worst is None, f"{name}: Q moved after {h.t_hold} ns"


def test_flop_hold_bench_catches_a_leaky_node(extracted, tmp_path):
    """The same bench over the datasheet's measuring span must see uts_dff_conv_x1's
    dynamic node give way."""
    t = spec("hold.measure_t_sim_ns")
    h = flop_hold(get("uts_dff_conv_x1"), extracted["uts_dff_conv_x1"], t_sim=t, run_dir=tmp_path)
    assert h.worst is not None and h.worst < t


@pytest.fixture(scope="module")
def swapped(built, tmp_path_factory):
    """A copy of the scan flop with D and SE exchanged."""
    name = "uts_sdffr_conv_x1"
    d = tmp_path_factory.mktemp("swap")
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    what = damage.swap_pin_labels(ly, ly.cell(name), "D", "SE")
    gds = atomic_write_gds(ly, d / f"{name}.gds", ly.cell(name))
    return name, what, gds, d


def test_scan_flop_with_d_and_se_swapped_fails_lvs(swapped):
    name, what, gds, d = swapped
    r = run_lvs(gds, name, NETLISTS / f"{name}.sp", d / "lvs")
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


def test_scan_flop_with_d_and_se_swapped_fails_simulation(swapped):
    name, what, gds, d = swapped
    net = extract(gds, name, d / "pex")
    r = check_ff(get(name), net, "tt", run_dir=d / "sim")
    assert not r.ok, f"{what}: simulation still matches the model"
