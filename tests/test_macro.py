"""The 5-to-32 decoder macro, both variants: kit DRC zero, kit LVS against the
composed schematic, the acceptance bench (extracted macro vs its Icarus model, reduced
vector set, tt, ss and ff), and a planted fault (the word driver's only input contact
removed) caught by LVS and by the bench. The full vector set runs in `make bench`."""
import klayout.db as db
import pytest

from uvtspcslice.benches import macro_bench
from uvtspcslice.build import atomic_write_gds
from uvtspcslice.macro import MacroSpec, macro_dir, write
from uvtspcslice.macro_model import verilog
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify.drc import run_drc
from uvtspcslice.verify.extract import extract
from uvtspcslice.verify.lvs import run_lvs
from tests.cases import damage

VARIANTS = ["conv", "dio"]


@pytest.fixture(scope="module")
def macros():
    out = {}
    for v in VARIANTS:
        ms = MacroSpec(5, v)
        gds, sp = write(ms)
        out[v] = (ms, gds, sp)
    return out


@pytest.fixture(scope="module")
def model(macros, tmp_path_factory):
    d = tmp_path_factory.mktemp("model")
    paths = {}
    for v, (ms, _, _) in macros.items():
        p = d / f"{ms.name}.v"
        p.write_text("`timescale 1ns/1ps\n" + verilog(ms))
        paths[v] = p
    return paths


@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_drc_clean(macros, variant):
    ms, gds, _ = macros[variant]
    r = run_drc(gds, ms.name, macro_dir(ms) / "drc", mp=2)
    assert r.ok, r.by_rule()


@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_lvs_matches_composed_schematic(macros, variant):
    ms, gds, sp = macros[variant]
    r = run_lvs(gds, ms.name, sp, macro_dir(ms) / "lvs")
    assert r.match, f"{r.verdict} (log {r.log})"


def _bench(args):
    variant, corner, gds, model_path, run_dir = args
    ms = MacroSpec(5, variant)
    net = extract(gds, ms.name, run_dir / "pex")
    return (variant, corner), macro_bench.run(ms, corner, model_path, net, reduced=True,
                                              run_dir=run_dir / "bench")


@pytest.fixture(scope="module")
def benches(macros, model, tmp_path_factory):
    """The reduced acceptance bench of both variants at tt and ss, and of the broken
    macro, run side by side (one ngspice process each)."""
    from concurrent.futures import ProcessPoolExecutor
    from uvtspcslice.util import cpus
    d = tmp_path_factory.mktemp("bench")
    jobs = [(v, c, macros[v][1], model[v], d / f"{v}_{c}") for v in VARIANTS for c in CORNERS]
    with ProcessPoolExecutor(max_workers=max(1, min(len(jobs), cpus()))) as ex:
        return dict(ex.map(_bench, jobs))


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_bench_matches_model(benches, variant, corner):
    r = benches[(variant, corner)]
    ms = MacroSpec(5, variant)
    assert r.compared >= spec("samples.macro_min_per_line") * (ms.words + 1), r.compared
    assert r.ok, r.mismatches[:5]


def test_macro_bench_glitch_over_the_limit_is_listed(benches):
    """The highest unselected word line of each reduced run against
    tolerances.wl_glitch_frac x VDD: a (macro, corner) over it is a glitch row of
    reports/unmet.md. The rows hold the full vector set's figures, which `make bench`
    judges both ways (a listed one within the limit fails too), as does
    tests/test_spec_liberty.py on the committed reports/macro.md."""
    from uvtspcslice import unmet
    g = {(MacroSpec(5, v).name, c): r.glitch for (v, c), r in benches.items()}
    listed = macro_bench.listed_glitches(unmet.PATH.read_text())
    assert macro_bench.glitch_verdict_problems(g, listed, judge_listed=False) == [], g


@pytest.fixture(scope="module")
def broken(macros, tmp_path_factory):
    """The conventional macro with the only contact of the word driver's input removed
    (in the driver cell, so in every word line)."""
    ms, gds, sp = macros["conv"]
    d = tmp_path_factory.mktemp("broken")
    ly = db.Layout()
    ly.read(str(gds))
    what = damage.lvs_remove_gate_contact(ly, ly.cell("uts_wldrv_x2"), "A")
    out = atomic_write_gds(ly, d / f"{ms.name}.gds", ly.cell(ms.name))
    return ms, out, sp, d, what


def test_macro_lvs_catches_missing_driver_contact(broken):
    ms, gds, sp, d, what = broken
    r = run_lvs(gds, ms.name, sp, d / "lvs")
    assert not r.match, f"{what}: LVS still says {r.verdict}"


def test_macro_bench_catches_missing_driver_contact(broken, model):
    ms, gds, sp, d, what = broken
    net = extract(gds, ms.name, d / "pex")
    r = macro_bench.run(ms, "tt", model["conv"], net, reduced=True, run_dir=d / "bench", cycles=8)
    assert r.compared > 0 and not r.ok, f"{what}: the bench still matches the model"


# --- views ------------------------------------------------------------------------------

def test_macro_lef_committed_equals_generated(macros):
    from uvtspcslice import LIB
    from uvtspcslice.macro_views import MACROS, lef
    assert (LIB / "uvtspcslice_macros.lef").read_text() == lef(MACROS), \
        "lib/uvtspcslice_macros.lef is stale: run `make macro` and commit it"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_macro_liberty_records_the_current_inputs(macros, corner):
    """Each macro in the committed Liberty names the hash of its extracted netlist,
    characterization code and corner; a layout or code change makes it stale."""
    from uvtspcslice.macro_views import MACROS
    from uvtspcslice.stale import macro_lib_path, stale_macros
    nets = {ms.name: extract(macro_dir(ms) / f"{ms.name}.gds", ms.name, macro_dir(ms) / "pex")
            for ms in MACROS}
    stale = stale_macros(corner, MACROS, nets)
    assert not stale, f"{macro_lib_path(corner).name} is stale for {stale}: run `make macro`"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_sta_reads_macro_liberty_and_times_a_path(tmp_path, corner):
    """OpenSTA reads the macro Liberty cleanly and times CLK -> WL and an input setup."""
    import re
    import subprocess
    from uvtspcslice import LIB, pdk
    from uvtspcslice.sim import CORNERS
    lib = LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib"
    v = tmp_path / "top.v"
    v.write_text("module top (CLK, SI, SE, RN, A0, A1, A2, A3, A4, EN, SO, WL);\n"
                 "  input CLK, SI, SE, RN, A0, A1, A2, A3, A4, EN; output SO; output [31:0] WL;\n"
                 "  uts_dec5to32_conv u0 (.CLK(CLK), .SI(SI), .SE(SE), .RN(RN), .A0(A0), .A1(A1), .A2(A2),"
                 " .A3(A3), .A4(A4), .EN(EN), .SO(SO), .WL(WL));\nendmodule\n")
    tcl = tmp_path / "run.tcl"
    from uvtspcslice.verify.sdc import sdc_lines
    sdc = sdc_lines("macro_sta", "CLK", ["SI", "SE", "RN", "A0", "A1", "A2", "A3", "A4", "EN"],
                    ["SO"] + [f"WL[{k}]" for k in range(32)])
    tcl.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design top\n" + "\n".join(sdc) + "\n"
                   "report_checks -path_delay max -to [get_ports {WL[5]}]\n"
                   "report_checks -path_delay max -to [get_pins u0/A3]\nexit\n")
    p = subprocess.run([pdk.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True)
    out = p.stdout + p.stderr
    from uvtspcslice.verify.sta import warning_problems
    assert warning_problems(out) == [], out[:2000]          # tolerances.sta_warnings_max
    assert out.count("slack") >= 2 and "u0/WL" in out.replace("u0/WL[5]", "u0/WL"), out[:2000]
