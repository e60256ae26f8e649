"""TSPC flip-flops: extracted netlist vs the Verilog model at tt and ss (every input
combination clocked, async set/reset in both clock phases, enable held low, scan
shift); how long they hold with the clock stopped; planted faults caught."""
import klayout.db as db
import pytest

from uvtspcslice import LIB, NETLISTS
from uvtspcslice.benches.dn_hold import flop_hold
from uvtspcslice.build import atomic_write_gds, gds_path
from uvtspcslice.library import get, select
from uvtspcslice.verify.extract import extract
from uvtspcslice.verify.function_ff import check_ff
from uvtspcslice.verify.lvs import run_lvs
from tests.cases import damage

FF = [s.name for s in select(None) if s.kind == "ff"]


@pytest.fixture(scope="module")
def extracted(built):
    return {n: extract(gds_path(n), n) for n in FF}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", FF)
def test_flop_matches_model(extracted, name, corner):
    r = check_ff(get(name), extracted[name], corner)
    assert r.compared >= 12, r
    assert r.ok, r.mismatches[:5]


@pytest.mark.parametrize("name", FF)
def test_flop_holds_a_clock_phase_at_110C_slow(extracted, name, tmp_path):
    """Clock stopped low and high, Q = 0 and 1: Q must not move for 200 ns (100 clock
    phases at 500 MHz; the datasheet states the measured limit, microseconds)."""
    h = flop_hold(get(name), extracted[name], "ss", 110.0, t_sim=200.0, run_dir=tmp_path)
    assert h.worst is None, f"{name}: Q moved after {h.t_hold} ns"


def test_flop_hold_bench_catches_a_leaky_node(extracted, tmp_path):
    """The same bench over 100 us must see uts_dff_conv_x1's dynamic node give way."""
    h = flop_hold(get("uts_dff_conv_x1"), extracted["uts_dff_conv_x1"], "ss", 110.0,
                  t_sim=100000.0, run_dir=tmp_path)
    assert h.worst is not None and h.worst < 100000.0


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
    assert not r.match, f"{what}: LVS still says {r.verdict}"


def test_scan_flop_with_d_and_se_swapped_fails_simulation(swapped):
    name, what, gds, d = swapped
    net = extract(gds, name, d / "pex")
    r = check_ff(get(name), net, "tt", run_dir=d / "sim")
    assert not r.ok, f"{what}: simulation still matches the model"
