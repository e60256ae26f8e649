"""OR4 dynamic-node hold (issue: wide fan-in keeps its charge): after extraction, every
input low, CLK held high for one macro clock period; at the spec's hold corner
(ss, 110 C) and at the ff corner (its own temperature). Numbers: spec [hold]."""
import pytest

from uvtspcslice.library import get
from uvtspcslice.benches.dn_hold import dn_hold
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify.extract import netlist_path

HOLD_CASES = [(spec("hold.corner"), float(spec("hold.temp_c"))), ("ff", CORNERS["ff"].temp)]


@pytest.mark.parametrize("corner,temp", HOLD_CASES)
@pytest.mark.parametrize("name", ["uts_or4_conv_x1", "uts_or4_dio_x1"])
def test_or4_dynamic_node_holds_a_clock_period(extracted_records, name, corner, temp, tmp_path):
    """X stays below the spec's level (hold.level_frac of VDD) over the period after the
    clock edge (HoldResult.ok reads X in (0.2 ns, period] only: its first crossing, if in
    the period, is also its maximum there). The run ends two periods after the edge, not
    at hold.t_sim_ns (200 ns): the bench's step is 10 ps either way, and X's maximum in
    the period and DN at its end read the same to 0.1 uV at both corners of both cells
    (2026-12-21)."""
    period = float(spec("hold.period_ns"))
    r = dn_hold(get(name), netlist_path(name), corner, temp,
                period=period, t_sim=2 * period, run_dir=tmp_path)
    assert r.ok, (f"{name}: DN {r.dn_after_period:.3f} V after {r.period} ns, X max "
                  f"{r.x_max_in_period:.3f} V, X fails at {r.t_fail} ns")


def test_hold_bench_catches_a_leaky_node(extracted_records, tmp_path):
    """The same bench must fail when the period is longer than the node holds: run it
    over the datasheet's measuring span at the hold corner and require failure."""
    name = "uts_or4_conv_x1"
    t = spec("hold.measure_t_sim_ns")
    r = dn_hold(get(name), netlist_path(name), period=t, t_sim=t, run_dir=tmp_path)
    assert r.t_fail is not None and not r.ok
