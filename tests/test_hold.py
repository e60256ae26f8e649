"""OR4 dynamic-node hold (issue: wide fan-in keeps its charge): after extraction, slow
corner at 110 C, every input low, CLK held high for a full 500 MHz clock period."""
import pytest

from uvtspcslice.build import gds_path
from uvtspcslice.library import get
from uvtspcslice.benches.dn_hold import dn_hold
from uvtspcslice.verify.extract import extract


@pytest.mark.parametrize("name", ["uts_or4_conv_x1", "uts_or4_dio_x1"])
def test_or4_dynamic_node_holds_a_clock_period(built, name):
    r = dn_hold(get(name), extract(gds_path(name), name), "ss", 110.0, period=2.0)
    assert r.ok, (f"{name}: DN {r.dn_after_period:.3f} V after {r.period} ns, X max "
                  f"{r.x_max_in_period:.3f} V, X fails at {r.t_fail} ns")


def test_hold_bench_catches_a_leaky_node(built, tmp_path):
    """The same bench must fail when the period is longer than the node holds: run it
    over 100 us at 110 C and require failure before then."""
    name = "uts_or4_conv_x1"
    r = dn_hold(get(name), extract(gds_path(name), name), "ss", 110.0, period=100000.0,
                t_sim=100000.0, run_dir=tmp_path)
    assert r.t_fail is not None and not r.ok
