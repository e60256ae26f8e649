"""Worst cases that cannot swap (issue 31): each reduction to a worst, least or greatest
value that is judged, reported or written to a view, on unequal synthetic inputs in both
orders, fails when min and max change places (`pytest -k both_orders`: no build, seconds);
and the macro bench's measurements that cannot be made fail the run instead of reaching a
report as NaN or 0."""
from __future__ import annotations

import math

import numpy as np
import pytest

from uvtspcslice.benches import macro_bench as MB
from uvtspcslice.benches.dn_hold import FlopHold
from uvtspcslice.characterize import CSLEWS, PUSHOUT, PUSHOUT_FLOOR, pushout_limit
from uvtspcslice.spec import spec
from uvtspcslice.views import liberty

N = len(CSLEWS)


def _tab(x: float) -> list[list[float]]:
    return [[x] * N for _ in range(N)]


def _values(lines: list[str], group: str, table: str) -> list[list[float]]:
    """The values of `table` inside the first `timing_type : group` of Liberty lines."""
    i = next(k for k, l in enumerate(lines) if f"timing_type : {group};" in l)
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith(f"{table} ("))
    v = next(k for k in range(j, len(lines)) if "values" in lines[k])
    rows = []
    for l in lines[v:]:
        if '"' in l:
            rows.append([float(x) for x in l.split('"')[1].split(",")])
        if ");" in l:
            break
    return rows


# -- the Liberty writer -------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_liberty_setup_both_orders_is_the_greater_of_a_literal_and_its_inverse(order):
    """A TSPC gate's setup table for the pin's rising edge: the positive literal's setup_rise
    or the inverse literal's setup_fall, entry by entry the greater; each side greater in
    half the entries, in both assignments."""
    lo, hi = _tab(0.010), _tab(0.050)
    a = [[(hi if (i + j + order) % 2 else lo)[i][j] for j in range(N)] for i in range(N)]
    b = [[(lo if (i + j + order) % 2 else hi)[i][j] for j in range(N)] for i in range(N)]
    lines = liberty._constraints("A", {"A:setup_rise": a, "A:~setup_fall": b}, "tmpl", "CLK")
    got = _values(lines, "setup_rising", "rise_constraint")
    assert np.allclose(got, _tab(0.050)), got


@pytest.mark.parametrize("order", [0, 1])
def test_pushout_limit_both_orders_is_the_greater_of_the_fraction_and_the_floor(order):
    """PUSHOUT over the reference or the floor, whichever is greater: a reference whose 10 %
    is above the floor, and one whose 10 % is below it."""
    big = 10 * PUSHOUT_FLOOR / (PUSHOUT - 1)         # its fraction is 10 floors
    small = 0.1 * PUSHOUT_FLOOR / (PUSHOUT - 1)      # its fraction is a tenth of the floor
    refs = [big, small] if order == 0 else [small, big]
    lims = [pushout_limit(r) for r in refs]
    want = [r + max((PUSHOUT - 1) * r, PUSHOUT_FLOOR) for r in refs]
    assert lims == pytest.approx(want)
    assert pushout_limit(big) == pytest.approx(big + 10 * PUSHOUT_FLOOR)
    assert pushout_limit(small) == pytest.approx(small + PUSHOUT_FLOOR)


@pytest.mark.parametrize("order", [0, 1])
def test_flop_hold_both_orders_is_the_shortest(order):
    t = {"clk0_q0": 120.0, "clk1_q1": 40.0, "clk0_q1": None}
    keys = list(t) if order == 0 else list(reversed(t))
    h = FlopHold("uts_x", "ss", 110.0, {k: t[k] for k in keys}, 200.0)
    assert h.worst == 40.0
    assert FlopHold("uts_x", "ss", 110.0, {"a": None}, 200.0).worst is None


# -- the macro bench: highest glitch and delay, and what it cannot measure ------------------------

P = MB.PERIOD
V = MB.CORNERS["tt"].vdd
RAMP = P / 20            # when after the rising edge a synthetic line has moved


def _waves(lines: dict[str, list[float]], n: int = 3) -> dict:
    """Word-line waves over n cycles: per line and cycle (level before, level after, glitch
    peak V[, when the level steps, s after the rising edge: RAMP by default]), the glitch
    peaking a quarter period after the edge."""
    t = np.linspace(0, (n + 1) * P, 4001)
    out = {"time": t}
    for name, spec_ in lines.items():
        y = np.zeros_like(t)
        for k in range(n):
            tr = k * P + P / 2 + MB.CLK_SLEW / 2
            a, b, peak, step = (tuple(spec_[k]) + (RAMP,))[:4]
            w = (t >= tr - P / 40) & (t <= tr + P - P / 20)
            y[w] = np.where(t[w] < tr + step, a * V, b * V)
            if peak:
                y[w] += peak * np.exp(-((t[w] - tr - P / 4) / (P / 20)) ** 2)
        out[name] = y
    return out


def _figures(lines, words: int) -> MB.MacroResult:
    r = MB.MacroResult("m", "tt", 3, 10, [])
    MB.word_line_figures(r, _waves(lines), 3, words, P, V, skip=0)
    return r


@pytest.mark.parametrize("order", [0, 1])
def test_macro_bench_both_orders_reports_the_highest_glitch_and_the_latest_rise(order):
    low_a = [(0, 0, 0.030)] * 3
    low_b = [(0, 0, 0.080)] * 3
    lines = [low_a, low_b] if order == 0 else [low_b, low_a]
    rise = [(0, 1, 0.0), (1, 0, 0.0), (0, 1, 0.0)]
    d = {"WL_0": lines[0], "WL_1": lines[1], "WL_2": rise}
    r = _figures(d, 3)
    assert r.glitch == pytest.approx(0.080, abs=1e-3), r
    assert r.glitch_at.startswith(f"WL[{1 if order == 0 else 0}]")
    assert r.problems == [] and r.delay_rise_max >= r.delay_rise


@pytest.mark.parametrize("order", [0, 1])
def test_macro_bench_both_orders_latest_rise_is_the_greater_delay(order):
    """Two selected lines rising at unequal delays after their edges (50 ps and 250 ps),
    the late one first or second: the largest rise delay is the late one's, the mean the
    two's mean."""
    early, late = P / 40, P / 8
    d0, d1 = (early, late) if order == 0 else (late, early)
    lines = {"WL_0": [(0, 1, 0.0, d0), (1, 0, 0.0), (0, 0, 0.02)],
             "WL_1": [(0, 0, 0.02), (0, 1, 0.0, d1), (1, 0, 0.0)]}
    r = _figures(lines, 2)
    step = P / 1000                       # the synthetic waves' time step
    assert r.problems == [], r.problems
    assert r.delay_rise_max == pytest.approx(late * 1e9, abs=2 * step * 1e9), r
    assert r.delay_rise == pytest.approx((early + late) / 2 * 1e9, abs=2 * step * 1e9), r


@pytest.mark.parametrize("missing", ["rise", "fall", "low"])
def test_macro_bench_fails_a_figure_no_line_gives(missing):
    lines = {"WL_0": [(0, 0, 0.02)] * 3, "WL_1": [(0, 1, 0.0), (1, 0, 0.0), (0, 1, 0.0)]}
    if missing == "rise":
        lines["WL_1"] = [(1, 0, 0.0), (0, 0, 0.0), (0, 0, 0.0)]
    elif missing == "fall":
        lines["WL_1"] = [(0, 1, 0.0), (1, 1, 0.0), (1, 1, 0.0)]
    else:
        lines["WL_0"] = [(1, 1, 0.0)] * 3
    r = _figures(lines, 2)
    want = {"rise": "no selected word line rose", "fall": "no word line fell", "low": "no word line stayed low"}
    assert len(r.problems) == 1 and r.problems[0].startswith(want[missing]), r.problems
    assert not r.ok
    if missing == "low":
        assert math.isnan(r.glitch)          # not 0 mV


@pytest.mark.parametrize("text,what", [("", "no energy and leakage line"),
                                       ("R 1e-12\n", "not two numbers"),
                                       ("R 1e-12 abc\n", "not two numbers"),
                                       ("R nan 1e-9\n", "energy nan")])
def test_macro_bench_energy_line_missing_or_garbled_fails(tmp_path, text, what):
    log = tmp_path / "bench.log"
    log.write_text("ngspice output\n" + text)
    with pytest.raises(RuntimeError, match=what):
        MB.energy_leakage(log)
    log.write_text("R -15 -2\n")
    assert MB.energy_leakage(log) == (-15.0, -2.0)


def test_macro_report_refuses_a_figure_not_measured(tmp_path):
    from uvtspcslice import macro_report
    good = {"delay_rise": 0.3, "delay_rise_max": 0.35, "delay_fall": 0.2, "energy_per_cycle": 1.0, "glitch": 0.02,
            "leakage": 90.0, "problems": []}
    res = {"m": {"bench": {"tt": dict(good)}, "random": {"tt": dict(good)}}}
    assert macro_report.unreported(res) == []
    res["m"]["bench"]["tt"]["leakage"] = float("nan")
    res["m"]["random"]["tt"]["problems"] = ["no word line fell: no CLK->WL fall delay"]
    bad = macro_report.unreported(res)
    assert bad == ["m bench tt: leakage = nan", "m random tt: no word line fell: no CLK->WL fall delay"], bad
    with pytest.raises(RuntimeError, match="reports/macro.md not written"):
        macro_report.write_report(res)


# -- the Icarus model's samples -----------------------------------------------------------------

def _model(tmp_path, body: str):
    from uvtspcslice.macro import MacroSpec
    ms = MacroSpec(5, "conv")
    ins = ["CLK", "SI", "SE", "RN"] + ms.flops()
    p = tmp_path / "m.v"
    p.write_text(f"module {ms.name} ({', '.join(ins)}, SO, WL);\n  input {', '.join(ins)};\n  output SO;\n"
                 f"  output [{ms.words - 1}:0] WL;\n{body}\nendmodule\n")
    return ms, p


def test_icarus_printing_no_samples_fails(tmp_path):
    """A model that ends the run before the first sample: no sample line, an error."""
    ms, p = _model(tmp_path, "  assign SO = 0;\n  assign WL = 0;\n  initial $finish;")
    vecs = MB.vectors(ms, reduced=True)
    with pytest.raises(RuntimeError, match="Icarus printed no samples"):
        MB.model_run(ms, vecs, tmp_path / "run", p)
    ms, good = _model(tmp_path, "  assign SO = 0;\n  assign WL = 0;")
    assert len(MB.model_run(ms, vecs, tmp_path / "run2", good)) == len(vecs) * 2 * (ms.words + 1)


# -- the Verilog model's specify numbers --------------------------------------------------------

def _set_constraint(text: str, cell: str, pin: str, ttype: str, table: str, value: float) -> str:
    """A copy of a Liberty text with one constraint table of one pin set to `value` everywhere."""
    c0 = text.index(f"cell ({cell})")
    p0 = text.index(f"pin ({pin})", c0)
    g0 = text.index(f"timing_type : {ttype};", p0)
    t0 = text.index(f"{table} (", g0)
    v0 = text.index("values (", t0)
    v1 = text.index(");", v0)
    row = '"' + ", ".join([f"{value:g}"] * N) + '"'
    body = "values ( \\\n" + ", \\\n".join([row] * N) + " \\\n          "
    return text[:v0] + body + text[v1:]


@pytest.mark.parametrize("order", [0, 1])
def test_verilog_setup_both_orders_is_the_greater_of_rise_and_fall(tmp_path, order):
    """$setuphold of uts_or2_conv_x1's A from the typical Liberty: the greater of the
    rise and fall constraints at the specify point, whichever of the two is greater."""
    from uvtspcslice.library import get
    from uvtspcslice.views import verilog
    from uvtspcslice.views.libparse import parse
    hi, lo = 0.0432, 0.0123
    r, f = (hi, lo) if order == 0 else (lo, hi)
    text = liberty.lib_path("tt").read_text()
    text = _set_constraint(text, "uts_or2_conv_x1", "A", "setup_rising", "rise_constraint", r)
    text = _set_constraint(text, "uts_or2_conv_x1", "A", "setup_rising", "fall_constraint", f)
    t = verilog.timing(get("uts_or2_conv_x1"), parse(text))
    assert t["A_setup"] == pytest.approx(hi), t


def _constraints_set(cell, pin, groups, order, timing):
    """The cell's specify timing (`timing`: verilog.timing or verilog.ff_timing) from the
    typical Liberty with each (timing_type, greater, lesser) of `groups` set on `pin`:
    the greater as the rise constraint in order 0 and as the fall constraint in order 1."""
    from uvtspcslice.library import get
    from uvtspcslice.views.libparse import parse
    text = liberty.lib_path("tt").read_text()
    for ttype, hi, lo in groups:
        r, f = (hi, lo) if order == 0 else (lo, hi)
        text = _set_constraint(text, cell, pin, ttype, "rise_constraint", r)
        text = _set_constraint(text, cell, pin, ttype, "fall_constraint", f)
    s = get(cell)
    return s, timing(s, parse(text))


@pytest.mark.parametrize("order", [0, 1])
def test_verilog_hold_both_orders_is_the_greater_of_rise_and_fall(order):
    """$setuphold's hold (hold_rising) and $hold's (hold_falling) of a TSPC gate's input
    from the typical Liberty: each the greater of its rise and fall constraints at the
    specify point, whichever of the two is greater, in the table and in the module text.
    uts_predec2to4_conv_x1's A0 has both constraints in both groups."""
    from uvtspcslice.views import verilog
    hr, lr, hf, lf = 0.0432, 0.0123, 0.0387, 0.0211
    s, t = _constraints_set("uts_predec2to4_conv_x1", "A0",
                            (("hold_rising", hr, lr), ("hold_falling", hf, lf)), order,
                            verilog.timing)
    assert (t["A0_hold_r"], t["A0_hold_f"]) == pytest.approx((hr, hf)), t
    mod = s.verilog(s, t)
    assert f"$setuphold(posedge CLK, A0, {t['A0_setup']:.4f}, {hr:.4f}, notifier);" in mod, mod
    assert f"$hold(negedge CLK, A0, {hf:.4f}, notifier);" in mod, mod


@pytest.mark.parametrize("order", [0, 1])
def test_verilog_flop_setuphold_both_orders_is_the_greater_of_rise_and_fall(order):
    """A flop's $setuphold (uts_dff_conv_x1's D): setup and hold each the greater of the
    rise and fall constraints at the specify point, whichever of the two is greater."""
    from uvtspcslice.views import verilog
    hs, ls, hh, lh = 0.0544, 0.0211, 0.0476, 0.0135
    s, t = _constraints_set("uts_dff_conv_x1", "D",
                            (("setup_rising", hs, ls), ("hold_rising", hh, lh)), order,
                            verilog.ff_timing)
    assert (t["D_setup"], t["D_hold"]) == pytest.approx((hs, hh)), t
    assert f"$setuphold(posedge CLK, D, {hs:.4f}, {hh:.4f}, notifier);" in verilog.ff_module(s, t)


@pytest.mark.parametrize("order", [0, 1])
def test_fmax_row_both_orders_follows_the_slower_macro(order):
    """The highest-clock row of reports/unmet.md follows the slower macro's tt clock: one
    macro at the target and the other a grid step under it, either way round, wants the
    row (and a report without it names the slower clock); neither macro's ss row counts."""
    from uvtspcslice import macro_report
    target = float(spec("macro_bench.fmax_target_mhz"))
    short = max(f for f in macro_report.fmax_grid() if f < target)
    a, b = (target, short) if order == 0 else (short, target)
    rep = "\n".join(["# m", "", "## Highest clock per corner", "",
                     "| macro | corner | samples (MHz) | glitch (MHz) | both (MHz) |", "|---|---|---|---|---|",
                     f"| uts_dec5to32_conv | tt | {a:g} | {a:g} | {a:g} |",
                     f"| uts_dec5to32_dio | tt | {b:g} | {b:g} | {b:g} |",
                     f"| uts_dec5to32_conv | ss | {short:g} | {short:g} | {short:g} |", "", "## Next", ""])
    listed = f"| {macro_report.FMAX_ROW} | a | b | c | d |\n"
    assert macro_report.fmax_row_problem(rep, listed) is None
    p = macro_report.fmax_row_problem(rep, "| another row | a | b | c | d |\n")
    assert p and p.startswith(f"a macro reaches {short:g} MHz at tt"), p


@pytest.mark.parametrize("order", [0, 1])
def test_macro_glitch_both_orders_is_the_higher_of_the_two_vector_sets(order):
    from uvtspcslice import macro_report
    a, b = (0.030, 0.080) if order == 0 else (0.080, 0.030)
    res = {"m": {"bench": {"tt": {"glitch": a}}, "random": {"tt": {"glitch": b}}}}
    assert macro_report.glitches(res) == {("m", "tt"): 0.080}
    res["m"]["random"]["tt"]["glitch"] = float("nan")
    with pytest.raises(ValueError, match="m random tt: glitch nan not measured"):
        macro_report.glitches(res)


@pytest.mark.parametrize("order", [0, 1])
def test_qcrit_least_at_both_orders_names_the_least_setting(order):
    from uvtspcslice.benches.qcrit_report import least_at
    rows = [{"node": "DN", "value": 1, "phase": 1, "qcrit": 4.0, "config": "A=1"},
            {"node": "DN", "value": 1, "phase": 1, "qcrit": 2.5, "config": "B=1"},
            {"node": "DN", "value": 1, "phase": 1, "qcrit": None, "config": "none"}]
    rows = rows if order == 0 else list(reversed(rows))
    res = {"cells": {"c": {"tt": rows}}, "macros": {}}
    assert least_at(res, "c", ("DN", 1, 1), "tt") == "B=1"
