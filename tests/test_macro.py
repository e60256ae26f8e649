"""The 5-to-32 decoder macro, both variants: kit DRC zero, kit LVS against the
composed schematic, the acceptance bench (extracted macro vs its Icarus model on the
merged ci vector set, which holds the essentials of the reduced ordered and random sets,
tt, ss and ff), and planted faults: the word driver's only input contact removed (caught
by LVS and by the bench) and a register flop's reset tied off (caught by the bench's
scan-out after a reset). The full vector sets run in `make bench`."""
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice import BUILD
from uvtspcslice.benches import macro_bench
from uvtspcslice.build import atomic_write_gds
from uvtspcslice.macro import MacroSpec, macro_dir, write
from uvtspcslice.macro_model import verilog
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import ns, spec
from uvtspcslice.util import atomic_write
from uvtspcslice.verify.drc import run_drc
from uvtspcslice.verify.extract import extract, netlist_path
from uvtspcslice.verify.lvs import run_lvs_batch
from uvtspcslice.verify import samples
from tests import background
from tests.cases import damage

VARIANTS = ["conv", "dio"]


RUN = BUILD / "test_macro"


def _macros() -> dict:
    """{variant: (MacroSpec, GDS, composed schematic)} (macro.write: the GDS the session's
    extraction read, conftest._extracted)."""
    out = {}
    for v in VARIANTS:
        ms = MacroSpec(5, v)
        gds, sp = write(ms)
        out[v] = (ms, gds, sp)
    return out


def _models() -> dict:
    """Each variant's Icarus model, written under RUN."""
    d = RUN / "model"
    d.mkdir(parents=True, exist_ok=True)
    paths = {}
    for v in VARIANTS:
        ms = MacroSpec(5, v)
        paths[v] = atomic_write(d / f"{ms.name}.v", "`timescale 1ns/1ps\n" + verilog(ms))
    return paths


def _nets() -> dict:
    """Each variant's extracted netlist: the session's one extraction (conftest._extracted,
    verify/records.extract_all into macro_dir/pex), read by every bench run here."""
    return {v: netlist_path(MacroSpec(5, v).name, macro_dir(MacroSpec(5, v)) / "pex") for v in VARIANTS}


@pytest.fixture(scope="module")
def macros(built):
    return _macros()


@pytest.fixture(scope="module")
def model(macros):
    return _models()


@pytest.fixture(scope="module")
def nets(extracted_records):
    return _nets()


def _drc(variant):
    ms = MacroSpec(5, variant)
    gds, _ = write(ms)
    return run_drc(gds, ms.name, macro_dir(ms) / "drc")


@pytest.fixture(scope="module")
def drc():
    return dict(zip(VARIANTS, background.results("macro drc", _drc, [(v,) for v in VARIANTS])))


@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_drc_clean(drc, variant):
    r = drc[variant]
    assert r.ok, r.by_rule()


def _lvs_all(d: Path) -> dict:
    """Every kit LVS comparison of this file in one batch run (verify/lvs.run_lvs_batch):
    each variant against its composed schematic, the conventional macro with its word
    driver's input contact removed (broken), and the diode-stacked macro against each
    POSITIONAL swap of a leaf's .SUBCKT line: {key: LvsResult}, and what each plant
    changed."""
    m = _macros()
    items = [(v, m[v][1], m[v][0].name, m[v][2]) for v in VARIANTS]
    ms, gds, sp, bd, what = _broken(d / "broken")
    items.append(("broken", gds, ms.name, sp))
    changed = {"broken": what}
    ms, gds, sp = m["dio"]
    from tests.test_lvs import swapped_subckt
    text = sp.read_text()
    for k, (cell, a, b) in enumerate(POSITIONAL):
        bad = d / "swapped" / f"{k}_{cell}_{a}_{b}.sp"
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(swapped_subckt(text, cell, a, b))
        changed[(cell, a, b)] = bad.read_text() != text
        items.append((f"swap{k}", gds, ms.name, bad))
    got = run_lvs_batch(items, d / "lvs")
    out = {v: got[v] for v in VARIANTS}
    out["broken"] = got["broken"]
    out.update({(cell, a, b): got[f"swap{k}"] for k, (cell, a, b) in enumerate(POSITIONAL)})
    return out, changed


def _lvs_jobs():
    return [(RUN / "lvs",)]


@pytest.fixture(scope="module")
def lvs_all(built):
    return background.results("macro lvs", _lvs_all, _lvs_jobs())[0]


@pytest.fixture(scope="module")
def lvs(lvs_all):
    """The kit LVS of each variant against its composed schematic (in the batch)."""
    return {v: lvs_all[0][v] for v in VARIANTS}


def _bench(args):
    key, variant, corner, net, model_path, run_dir, vecs = args
    ms = MacroSpec(5, variant)
    if vecs is None:
        return key, macro_bench.run(ms, corner, model_path, net, reduced=True, vector_set="ci",
                                    run_dir=run_dir / "bench")
    # the merged run's solver and step (macro_bench.ci_options, ci_tstep_ns: the same waves
    # as the reduced sets' Sparse and 20 ps, reports/macro_bench_settings.md)
    return key, macro_bench.run(ms, corner, model_path, net, reduced=True, vectors=vecs, run_dir=run_dir / "bench",
                                tstep=ns("macro_bench.ci_tstep_ns"),
                                options=str(spec("macro_bench.ci_options")))


# the register bit whose flop loses its reset in the planted missing-reset copy: the first
# bit of the scan chain, the one that takes the most shifts to reach SO
NO_RESET_BIT = "A0"


def tie_flop_reset_high(text: str, flop: str, d_net: str) -> tuple[str, str]:
    """In an extracted macro netlist (its text), the instance of `flop` whose D pin is on
    net `d_net` with its RN pin moved from the reset net to VDD: (the new text, the
    instance line as it was). ValueError unless exactly one instance matches and its RN
    is on the net RN."""
    import re
    m = re.search(rf"^\.subckt {flop} (.*)$", text, re.M | re.I)
    pins = m.group(1).split()
    i_d, i_rn = pins.index("D"), pins.index("RN")
    out, found = [], []
    for line in text.splitlines(keepends=True):
        f = line.split()
        if f and f[0].upper().startswith("X") and f[-1] == flop and f[1 + i_d] == d_net:
            if f[1 + i_rn] != "RN":
                raise ValueError(f"{f[0]}: RN pin on {f[1 + i_rn]}, not the reset net RN")
            found.append(line)
            f[1 + i_rn] = "VDD"
            line = " ".join(f) + "\n"
        out.append(line)
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances of {flop} with D on {d_net}, not one")
    return "".join(out), found[0]


def _missing_reset(d: Path):
    """A deliberate test bug: a copy of the conventional macro's extracted netlist in
    which the register flop of NO_RESET_BIT has its RN pin on VDD instead of the reset
    net (a text edit of the copy): that bit never resets."""
    ms, net = MacroSpec(5, "conv"), _nets()["conv"]
    d.mkdir(parents=True, exist_ok=True)
    flop = next(line.split()[-1] for line in net.read_text().splitlines()
                if line.startswith("Xuts_sdffr_"))
    text, was = tie_flop_reset_high(net.read_text(), flop, NO_RESET_BIT)
    return ms, atomic_write(d / net.name, text), was


@pytest.fixture(scope="module")
def missing_reset(nets):
    return _missing_reset(RUN / "missing_reset")


def reset_scan_set(ms: MacroSpec) -> list[dict]:
    """The short run of the missing-reset fault, written here: two reset cycles, the
    address of all ones with EN = 1 loaded, loaded again in the next cycle and RN falling
    reset_high_at_frac into it (CLK high), then len(flops) cycles shifting the register
    out (SE = 1, SI = 0): a bit that did not reset reaches SO (the scan-out of
    macro_bench.ci_vectors, in few cycles)."""
    zero = {**{f"A{k}": 0 for k in range(ms.bits)}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}
    ones = {**zero, **{f"A{k}": 1 for k in range(ms.bits)}, "EN": 1, "RN": 1}
    return ([dict(zero), dict(zero), dict(ones),
             {**ones, "RN": 0, macro_bench.RN_AT: float(spec("macro_bench.reset_high_at_frac"))}]
            + [{**zero, "SE": 1, "RN": 1} for _ in ms.flops()])


def _bench_jobs():
    """The merged ci set of both variants at every corner, then the missing-reset copy and
    its intact twin on reset_scan_set, each run in its own folder."""
    nets, model, d = _nets(), _models(), RUN / "bench"
    ms = MacroSpec(5, "conv")
    bad_net = RUN / "missing_reset" / nets["conv"].name
    short = reset_scan_set(ms)
    jobs = [(((v, c), v, c, nets[v], model[v], d / f"{v}_{c}_ci", None),) for v in VARIANTS for c in CORNERS]
    jobs += [((("conv", "tt", "missing reset"), "conv", "tt", bad_net, model["conv"], d / "missing_reset", short),),
             ((("conv", "tt", "intact"), "conv", "tt", nets["conv"], model["conv"], d / "missing_reset_intact",
               short),)]
    return jobs


def _planted_bench(args):
    """A bench job of a planted copy: the copy made first (in the job's own process)."""
    key = args[0]
    if key == ("conv", "tt", "missing reset"):
        _missing_reset(RUN / "missing_reset")
    return _bench(args)


@pytest.fixture(scope="module")
def bench_runs(nets, model, missing_reset):
    """Every bench run of this file's bench tests, one ngspice process each, started first
    (tests/background.py): the merged ci set of both variants at every corner, then the
    missing-reset copy and its intact twin on reset_scan_set."""
    return dict(background.results("macro benches", _planted_bench, _bench_jobs()))


@pytest.fixture(scope="module")
def benches(bench_runs):
    """The acceptance bench of both variants at every corner on the merged ci vector set
    (macro_bench.ci_vectors): {(variant, corner): MacroResult}."""
    return {k: r for k, r in bench_runs.items() if len(k) == 2}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_bench_matches_model(benches, variant, corner):
    """The merged ci set's run of a (variant, corner) matches the model in every sample
    and compares at least samples.macro_min_per_line a line. Each replaces the two runs
    of the reduced ordered and random sets at its variant and corner, the former
    test_macro_bench_matches_model[<variant>-<corner>-ordered] and [<variant>-<corner>-random]:
    [conv-tt] replaces [conv-tt-ordered] and [conv-tt-random], [conv-ss] [conv-ss-ordered]
    and [conv-ss-random], [conv-ff] [conv-ff-ordered] and [conv-ff-random], [dio-tt]
    [dio-tt-ordered] and [dio-tt-random], [dio-ss] [dio-ss-ordered] and [dio-ss-random],
    [dio-ff] [dio-ff-ordered] and [dio-ff-random]. The ci set holds both sets' essentials
    (macro_bench.ci_set_problems) and a scan-out after a reset that they lacked
    (test_macro_bench_catches_missing_reset)."""
    r = benches[(variant, corner)]
    ms = MacroSpec(5, variant)
    assert r.cycles == macro_bench.ci_cycles(ms)
    assert samples.problem(r.compared, samples.least("macro", words=ms.words)) is None, r.compared
    assert r.ok, r.mismatches[:5]


def test_macro_bench_catches_missing_reset(bench_runs, missing_reset):
    """The planted missing reset (missing_reset: one register flop's RN on VDD) fails the
    bench on reset_scan_set: the bit that stayed 1 through the reset reaches SO and the
    model's samples differ; the intact extraction on the same set matches (the twin: the
    set alone does not fail). The short set holds the ci set's scan-out promise."""
    ms, net, was = missing_reset
    assert not [b for b in macro_bench.ci_set_problems(ms, reset_scan_set(ms)) if "every register bit at 1" in b]
    assert macro_bench.vector_set_problems(ms, reset_scan_set(ms)) == []
    r, intact = bench_runs[("conv", "tt", "missing reset")], bench_runs[("conv", "tt", "intact")]
    assert r.compared > 0 and not r.ok, f"{was.split()[0]} with RN on VDD: the bench still matches the model"
    assert any(" SO:" in m for m in r.mismatches), r.mismatches[:5]
    assert intact.compared > 0 and intact.ok, intact.mismatches[:5]


def test_flop_reset_tie_edits_one_instance():
    """tie_flop_reset_high moves the RN pin of the one matching instance and nothing else;
    it refuses a D net no flop has and an instance whose RN is on another net."""
    text = (".subckt f SE SI D CLK RN Q VSS VDD\n.ends\n.subckt top A0 A1 RN VDD VSS\n"
            "X0 SE SI A0 CLK RN q0 VSS VDD f\nX1 SE q0 A1 CLK RN q1 VSS VDD f\n.ends\n")
    new, was = tie_flop_reset_high(text, "f", "A1")
    assert was.startswith("X1 ")
    diff = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert diff == [("X1 SE q0 A1 CLK RN q1 VSS VDD f", "X1 SE q0 A1 CLK VDD q1 VSS VDD f")]
    with pytest.raises(ValueError, match="0 instances"):
        tie_flop_reset_high(text, "f", "A4")
    with pytest.raises(ValueError, match="not the reset net"):
        tie_flop_reset_high(text.replace("A1 CLK RN", "A1 CLK n9"), "f", "A1")


def test_macro_bench_glitch_over_the_limit_is_listed(benches):
    """The highest unselected word line of each reduced run against
    tolerances.wl_glitch_frac x VDD: a (macro, corner) over it is a glitch row of
    reports/unmet.md. The rows hold the full vector set's figures, which `make bench`
    judges both ways (a listed one within the limit fails too), as does
    tests/test_spec_liberty.py on the committed reports/macro.md."""
    from uvtspcslice import unmet
    g = {}
    for (v, c), r in benches.items():
        g[(MacroSpec(5, v).name, c)] = max(g.get((MacroSpec(5, v).name, c), 0.0), r.glitch)
    listed = macro_bench.listed_glitches(unmet.PATH.read_text())
    assert macro_bench.glitch_verdict_problems(g, listed, judge_listed=False) == [], g


def _broken(d: Path):
    """A deliberate test bug: a copy of the conventional macro with the only contact of
    the word driver's input removed (in the driver cell, so in every word line)."""
    ms, gds, sp = _macros()["conv"]
    d.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(gds))
    what = damage.lvs_remove_gate_contact(ly, ly.cell("uts_wldrv_x2"), "A")
    out = atomic_write_gds(ly, d / f"{ms.name}.gds", ly.cell(ms.name))
    return ms, out, sp, d, what


def test_macro_lvs_catches_missing_driver_contact(lvs_all):
    r, what = lvs_all[0]["broken"], lvs_all[1]["broken"]
    assert r.verdict == "mismatch", f"{what}: LVS says {r.verdict} (log {r.log})"


# the short run of the planted fault: the two reset cycles, then six addresses enabled
SHORT_ADDRESSES = (5, 18, 31, 12, 25, 6)


def short_set(ms: MacroSpec, addresses=SHORT_ADDRESSES) -> list[dict]:
    """A vector set written here, as vectors() writes its own: two reset cycles (RN = 0),
    then each address with EN = 1 (SE = SI = 0)."""
    zero = {**{f"A{k}": 0 for k in range(ms.bits)}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}
    return [dict(zero), dict(zero)] + [{**zero, **{f"A{k}": (a >> k) & 1 for k in range(ms.bits)},
                                        "EN": 1, "RN": 1} for a in addresses]


def _short_bench(ms, model_path, net, run_dir, vecs):
    return macro_bench.run(ms, "tt", model_path, net, reduced=True, run_dir=run_dir, vectors=vecs)


def _driver_contact(damaged: bool):
    """The short set's bench on the damaged copy (broken, extracted in this process) or
    on the intact macro's extraction."""
    ms = MacroSpec(5, "conv")
    d = RUN / "driver_contact"
    if damaged:
        ms, gds, _, _, what = _broken(d / "copy")
        net = extract(gds, ms.name, d / "copy" / "pex")
        return _short_bench(ms, _models()["conv"], net, d / "bench", short_set(ms)), what
    return _short_bench(ms, _models()["conv"], _nets()["conv"], d / "bench_intact", short_set(ms)), ""


def test_macro_bench_catches_missing_driver_contact(nets, model):
    """The bench as a user runs it, on a short set written here: on the damaged copy no
    word line rises, so samples differ from the model; the intact macro (its extraction
    the one the acceptance benches read) on the same set matches it (the twin: the set
    alone does not fail). One ngspice process each, started first (tests/background.py)."""
    ms = MacroSpec(5, "conv")
    assert macro_bench.vector_set_problems(ms, short_set(ms)) == []
    (r, what), (intact, _) = background.results("macro driver contact", _driver_contact, [(True,), (False,)])
    assert r.compared > 0 and not r.ok, f"{what}: the bench still matches the model"
    assert intact.compared > 0 and intact.ok, intact.mismatches[:5]


# --- views ------------------------------------------------------------------------------

def test_macro_lef_committed_equals_generated(macros):
    from uvtspcslice import LIB
    from uvtspcslice.macro_views import MACROS, lef
    assert (LIB / "uvtspcslice_macros.lef").read_text() == lef(MACROS), \
        "lib/uvtspcslice_macros.lef is stale: run `make macro` and commit it"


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


# --- the macro's views say the same thing ------------------------------------------------

def _lib_figures(text: str, name: str) -> dict:
    """The numbers the model's specify block and the datasheet state, read back from a
    macro Liberty (independently of macro_views.model_figures): the tables at CLK slew
    index 1 and the table load nearest the spec's WL / SO load."""
    from uvtspcslice.views.libparse import parse
    cell = parse(text).one("cell", name)
    loads = [float(x) for x in spec("macro_characterization.loads_pf")]
    near = lambda pf: min(range(len(loads)), key=lambda j: abs(loads[j] - pf))
    iw, iso = near(spec("loads.word_line_pf")), near(spec("loads.so_pf"))

    def timing(group, related, ttype):
        return next(t for t in group.find("timing")
                    if t.attrs.get("related_pin", "").strip('"') == related and t.attrs.get("timing_type") == ttype)

    def val(t, table, j):
        return t.one(table).table()[1][j]

    wl = timing(cell.one("bus", "WL"), "CLK", "rising_edge")
    so = cell.one("pin", "SO")
    out = {"clk_wl_rise": val(wl, "cell_rise", iw), "clk_wl_fall": val(wl, "cell_fall", iw),
           "clk_so": max(val(timing(so, "CLK", "rising_edge"), k, iso) for k in ("cell_rise", "cell_fall")),
           "rn_so": val(timing(so, "RN", "clear"), "cell_fall", iso), "setup": {}, "hold": {}}
    ms = MacroSpec(5, name.rsplit("_", 1)[1])
    for p in ["SI", "SE"] + ms.flops():
        pin = cell.one("pin", p)
        for k, tt in (("setup", "setup_rising"), ("hold", "hold_rising")):
            t = timing(pin, "CLK", tt)
            out[k][p] = max(t.one(c).table()[0][0] for c in ("rise_constraint", "fall_constraint"))
    rn = cell.one("pin", "RN")
    out["recovery"] = timing(rn, "CLK", "recovery_rising").one("rise_constraint").table()[0][0]
    out["removal"] = timing(rn, "CLK", "removal_rising").one("rise_constraint").table()[0][0]
    out["rn_assert_setup"] = timing(rn, "CLK", "setup_rising").one("fall_constraint").table()[0][0]
    out["rn_assert_hold"] = timing(rn, "CLK", "hold_rising").one("fall_constraint").table()[0][0]
    return out


def _specify(text: str, name: str) -> dict:
    import re
    body = text[text.index(f"module {name} "):]
    body = body[:body.index("endmodule")]
    num = r"(-?[\d.]+)"
    out = {"setup": {}, "hold": {}}
    m = re.search(rf"\(posedge CLK \*> \(WL \+: 1'b1\)\) = \({num}, {num}\)", body)
    out["clk_wl_rise"], out["clk_wl_fall"] = float(m.group(1)), float(m.group(2))
    out["clk_so"] = float(re.search(rf"\(posedge CLK => \(SO \+: 1'b1\)\) = \({num},", body).group(1))
    out["rn_so"] = float(re.search(rf"\(negedge RN => \(SO \+: 1'b0\)\) = \({num},", body).group(1))
    for p, s, h in re.findall(rf"\$setuphold\(posedge CLK, (\w+), {num}, {num}, notifier\)", body):
        out["setup"][p], out["hold"][p] = float(s), float(h)
    m = re.search(rf"\$recrem\(posedge RN, posedge CLK, {num}, {num},", body)
    out["recovery"], out["removal"] = float(m.group(1)), float(m.group(2))
    m = re.search(rf"\$setuphold\(posedge CLK, negedge RN, {num}, {num},", body)
    out["rn_assert_setup"], out["rn_assert_hold"] = float(m.group(1)), float(m.group(2))
    return out


def _agree(a: dict, b: dict, tol: float) -> list[str]:
    bad = []
    for k, v in a.items():
        if isinstance(v, dict):
            bad += [f"{k}[{p}]: {x} vs {b[k].get(p)}" for p, x in v.items()
                    if p not in b[k] or abs(x - b[k][p]) > tol]
            bad += [f"{k}[{p}] only in the second" for p in b[k] if p not in v]
        elif abs(v - b[k]) > tol:
            bad += [f"{k}: {v} vs {b[k]}"]
    return bad


@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_model_specify_states_the_typical_liberty(variant):
    """Every number of the committed model's specify block is the committed typical
    Liberty's (each input pin its own setup and hold, the RN window, RN->SO)."""
    from uvtspcslice import LIB
    ms = MacroSpec(5, variant)
    lib = _lib_figures((LIB / "uvtspcslice_macros__typ_1p20V_25C.lib").read_text(), ms.name)
    spc = _specify((LIB / "uvtspcslice_macros.v").read_text(), ms.name)
    assert _agree(lib, spc, AGREE_NS) == []


AGREE_NS = 6e-5      # the model prints 4 decimals (ns), the Liberty 5 significant digits


def test_macro_views_agreement_check_catches_one_number():
    """The comparison fails on one pin's setup moved by 1 ps, and on SE's setup given to
    every pin (the mistake of one setup for all)."""
    from uvtspcslice import LIB
    ms = MacroSpec(5, "conv")
    lib = _lib_figures((LIB / "uvtspcslice_macros__typ_1p20V_25C.lib").read_text(), ms.name)
    import copy
    one = copy.deepcopy(lib)
    one["setup"]["A3"] += 0.001
    assert [b.split(":")[0] for b in _agree(lib, one, AGREE_NS)] == ["setup[A3]"]
    same = copy.deepcopy(lib)
    same["setup"] = {p: lib["setup"]["SE"] for p in lib["setup"]}
    assert _agree(lib, same, AGREE_NS)
    off = copy.deepcopy(lib)                                 # just past the print's rounding
    off["rn_so"] += 2 * AGREE_NS
    assert [b.split(":")[0] for b in _agree(lib, off, AGREE_NS)] == ["rn_so"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_macro_datasheet_states_the_liberty(variant):
    """The datasheet's timing table gives, per corner, the Liberty's numbers (to the ps)."""
    import re
    from uvtspcslice import LIB, ROOT
    ms = MacroSpec(5, variant)
    page = (ROOT / "docs" / "macros" / f"{ms.name}.md").read_text()
    rows = {}
    for line in page.splitlines():
        c = [x.strip() for x in line.strip("|").split("|")]
        if len(c) == 1 + len(CORNERS):
            rows[c[0]] = c[1:]
    for k, corner in enumerate(CORNERS):
        lib = _lib_figures((LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib").read_text(), ms.name)
        checks = [("CLK->WL rise (ps)", (lib["clk_wl_rise"],)), ("CLK->WL fall (ps)", (lib["clk_wl_fall"],)),
                  ("CLK->SO, later edge (ps)", (lib["clk_so"],)), ("RN->SO clear (ps)", (lib["rn_so"],)),
                  ("setup A / EN (ps)", (max(lib["setup"][p] for p in ms.flops()),)),
                  ("hold A / EN (ps)", (max(lib["hold"][p] for p in ms.flops()),)),
                  ("setup / hold SE (ps)", (lib["setup"]["SE"], lib["hold"]["SE"])),
                  ("setup / hold SI (ps)", (lib["setup"]["SI"], lib["hold"]["SI"])),
                  ("RN recovery / removal (ps)", (lib["recovery"], lib["removal"])),
                  ("RN may not fall from ... before to ... after a rising edge (ps)",
                   (lib["rn_assert_setup"], lib["rn_assert_hold"]))]
        bad = [(label, corner, rows[label][k], want) for label, want in checks if not _near(rows[label][k], *want)]
        assert bad == []


def _near(cell: str, *want: float) -> bool:
    """A datasheet cell ("703" or "703 / 16", ps) states the Liberty's numbers (ns) to
    the ps: the page rounds the model's 0.1 ps figures, so 1 ps either way."""
    import re
    got = [int(x) for x in re.findall(r"-?\d+", cell)]
    return len(got) == len(want) and all(abs(g - w * 1000) <= 1.0 for g, w in zip(got, want))


def test_datasheet_check_just_inside_and_past():
    assert _near("703 / 16", 0.703, 0.016) and _near("704 / 15", 0.703, 0.016)
    assert not _near("705 / 16", 0.703, 0.016) and not _near("703 / 14", 0.703, 0.016)
    assert not _near("703", 0.703, 0.016) and not _near("-703", 0.703)
    # the other side of each: 1 ps under inside, 2 ps under past
    assert _near("702 / 17", 0.703, 0.016)
    assert not _near("701 / 16", 0.703, 0.016) and not _near("703 / 18", 0.703, 0.016)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_macro_bench_honours_the_rn_window(corner):
    """The acceptance bench lets RN fall before and after rising edges (the random set,
    macro_bench.random_vectors, and the merged ci set, macro_bench.ci_vectors, at
    reset_low_at_frac and reset_high_at_frac): outside the window the corner's Liberty
    forbids."""
    from uvtspcslice import LIB
    P = spec("clocks.macro_period_ns")
    for ms in (MacroSpec(5, v) for v in VARIANTS):
        lib = _lib_figures((LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib").read_text(), ms.name)
        for vecs in (macro_bench.random_vectors(ms, int(spec("macro_bench.random_cycles_full"))),
                     macro_bench.ci_vectors(ms)):
            offs = {macro_bench._at(v, "RN") for u, v in zip(vecs, vecs[1:]) if u["RN"] and not v["RN"]}
            assert len(offs) == 2, offs
            for at in offs:                   # CLK rises at 0.5 of the cycle
                before, after = (0.5 - at) * P, (at - 0.5) * P
                assert before >= lib["rn_assert_setup"] if before > 0 else after >= lib["rn_assert_hold"], \
                    (ms.name, at, lib["rn_assert_setup"], lib["rn_assert_hold"])


@pytest.mark.parametrize("sdc", ["block", "macro_sta"])
def test_sdc_input_times_fall_inside_the_macro_input_window(sdc):
    """Where the spec's SDCs that drive the macro let its inputs change (input_delay_frac
    of the period after the rising edge, plus the input transition) lies inside the
    window every corner's macro Liberty allows: after the largest hold and, a period
    later, before the largest setup (docs/macro.md, Inputs and reset)."""
    from uvtspcslice import LIB
    P = spec(f"clocks.{spec(f'sdc.{sdc}.period_key')}")
    t_in = spec(f"sdc.{sdc}.input_delay_frac") * P
    tr = spec(f"sdc.{sdc}.input_transition_ns")
    for corner in CORNERS:
        for v in VARIANTS:
            ms = MacroSpec(5, v)
            lib = _lib_figures((LIB / f"uvtspcslice_macros__{CORNERS[corner].liberty}.lib").read_text(), ms.name)
            assert _window_problems(lib, P, t_in, tr) == [], (sdc, corner, v)


def _window_problems(lib: dict, P: float, t_in: float, tr: float) -> list[str]:
    hold, setup = max(lib["hold"].values()), max(lib["setup"].values())
    bad = []
    if t_in < hold:
        bad.append(f"inputs change {t_in:.3f} ns after the edge, before the hold {hold:.3f} ns")
    if P - t_in - tr < setup:
        bad.append(f"inputs settle {P - t_in - tr:.3f} ns before the next edge, under the setup {setup:.3f} ns")
    return bad


def test_input_window_check_just_inside_and_past():
    lib = {"hold": {"A0": 0.2, "SE": 0.1}, "setup": {"A0": 0.05, "SE": 0.3}}
    assert _window_problems(lib, 2.0, 0.2, 0.05) == []
    assert len(_window_problems(lib, 2.0, 0.199, 0.05)) == 1
    assert _window_problems(lib, 2.0, 1.65, 0.05) == []
    assert len(_window_problems(lib, 2.0, 1.651, 0.05)) == 1


# -- positional LVS: the macro instantiates its leaves by position ---------------------------
# A leaf schematic whose .SUBCKT line swaps two ports still matches the leaf alone (the kit
# LVS matches a cell's pins by name: tests/test_lvs.py); in the macro's composed schematic,
# which instantiates the leaves by position, the same swap must fail the kit LVS.

POSITIONAL = [("uts_sdffr_dio_x1", "CLK", "D"), ("uts_sdffr_dio_x1", "D", "SE"), ("uts_wldrv_x2", "A", "Y"),
              ("uts_or4_dio_x1", "CLK", "X"), ("uts_predec2to4_dio_x1", "CLK", "YN0"), ("uts_clkbuf_x4", "A", "Y")]


@pytest.fixture(scope="module")
def swapped(lvs_all):
    """Each POSITIONAL swap's kit LVS of the diode-stacked macro (in the batch): {swap:
    (whether the text changed, LvsResult)}."""
    return {k: (lvs_all[1][k], lvs_all[0][k]) for k in POSITIONAL}


@pytest.mark.parametrize("cell,a,b", POSITIONAL)
def test_macro_lvs_fails_a_leaf_with_two_ports_swapped(swapped, cell, a, b):
    changed, r = swapped[(cell, a, b)]
    assert changed
    assert r.verdict == "mismatch", f"{cell} {a}/{b}: LVS says {r.verdict} (log {r.log})"


def background_jobs():
    return [("macro benches", _planted_bench, _bench_jobs(), "bench_runs"),
            ("macro drc", _drc, [(v,) for v in VARIANTS], "drc"),
            ("macro lvs", _lvs_all, _lvs_jobs(), "lvs_all"),
            ("macro driver contact", _driver_contact, [(True,), (False,)],
             "test_macro_bench_catches_missing_driver_contact")]
