"""Every gate at its edge (issue 34, in part): for each limit, a case just inside that
passes and one just past that fails, on each side and of each kind, on synthetic inputs
(no build). Named `..._just_inside` / `..._just_past`, and `..._one_of_many` where one item
fails among many."""
from __future__ import annotations

import numpy as np
import pytest

from uvtspcslice import characterize as C
from uvtspcslice.sim import CORNERS, logic_bit
from uvtspcslice.spec import spec

HI = float(spec("tolerances.logic_high_frac"))
LO = float(spec("tolerances.logic_low_frac"))
EPS = 2 ** -20          # a hair: far below every tolerance, above the floats' rounding
# the push-out limit as the spec states it (characterization.pushout, 1.10: a CLK->X delay
# within 10 % of the reference; characterization.pushout_floor_ns, 0.005: never less than
# 5 ps over it), computed here from the spec's values, not taken from
# characterize.pushout_limit, the function under test
PUSHOUT_FRAC = float(spec("characterization.pushout")) - 1
PUSHOUT_FLOOR_NS = float(spec("characterization.pushout_floor_ns"))
REF = PUSHOUT_FLOOR_NS * 20   # a reference delay whose push-out fraction rules (10 ps against 5 ps)


def spec_pushout_limit(ref: float) -> float:
    """The latest CLK->X delay (ns) not counted as pushed out, from the spec's values."""
    return ref + max(PUSHOUT_FRAC * abs(ref), PUSHOUT_FLOOR_NS)


# -- the logic level read from a waveform --------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
def test_logic_bit_just_inside(corner):
    v = CORNERS[corner].vdd
    assert logic_bit(HI * v + EPS, v) == "1" and logic_bit(LO * v - EPS, v) == "0"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_logic_bit_just_past(corner):
    """At the thresholds themselves and just past them toward the middle: x, not a level."""
    v = CORNERS[corner].vdd
    for x in (HI * v, HI * v - EPS, LO * v, LO * v + EPS):
        assert logic_bit(x, v) == "x", (corner, x)


# -- the characterizer's pass criteria (setup/hold probes) -------------------------------------

V = CORNERS["tt"].vdd
T = C.period(0.1)
T1 = T / 2 + T          # the edge under test


def _captured(delay_ns: float, level_frac: float, up: bool = True, ref: float = REF):
    """captured() on a probe whose output crossed delay_ns after t1 and sits at level_frac
    of VDD before the next edge."""
    tx = (T1 + delay_ns) * 1e-9
    xe = level_frac * V if up else (1 - level_frac) * V
    return C.captured((tx, xe), T1, ref, T, V, up)[0]


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("ref", [REF, REF / 100])   # the push-out fraction rules / the floor rules
def test_pushout_just_inside(up, ref):
    lim = spec_pushout_limit(ref)
    assert _captured(lim - EPS, C.HELD + 0.01, up, ref)


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("ref", [REF, REF / 100])
def test_pushout_just_past(up, ref):
    lim = spec_pushout_limit(ref)
    assert not _captured(lim + EPS, C.HELD + 0.01, up, ref)


@pytest.mark.parametrize("up", [True, False])
def test_held_level_just_inside(up):
    assert _captured(REF, C.HELD + EPS, up)


@pytest.mark.parametrize("up", [True, False])
def test_held_level_just_past(up):
    assert not _captured(REF, C.HELD - EPS, up) and not _captured(REF, C.HELD, up)


def test_hold_glitch_just_inside_and_just_past():
    edges = [T / 2, T1, T1 + T]
    assert C._verdict("hold_rise", ((C.GLITCH - EPS) * V,), edges, REF, V)[0]
    assert not C._verdict("hold_rise", (C.GLITCH * V,), edges, REF, V)[0]
    assert not C._verdict("hold_rise", ((C.GLITCH + EPS) * V,), edges, REF, V)[0]


def test_pushout_limit_just_at_the_switch_from_floor_to_fraction():
    """Where 10 % of the reference equals the floor, both give the same limit; a hair either
    side the greater one rules."""
    r0 = PUSHOUT_FLOOR_NS / PUSHOUT_FRAC
    assert C.pushout_limit(r0) == pytest.approx(r0 + PUSHOUT_FLOOR_NS)
    assert C.pushout_limit(r0 * 1.01) == pytest.approx(r0 * 1.01 * (1 + PUSHOUT_FRAC))
    assert C.pushout_limit(r0 * 0.99) == pytest.approx(r0 * 0.99 + PUSHOUT_FLOOR_NS)


# -- the macro bench: one item failing among many ----------------------------------------------

def test_macro_glitch_verdict_one_of_many_just_past_and_just_inside():
    """A glitch at the limit passes, just past it fails; over every corner within the limit
    and one just past, the verdict names that one (macro, corner) alone."""
    from uvtspcslice.benches import macro_bench as MB
    lim = MB.glitch_limit("tt")
    assert MB.glitch_problem("m", "tt", lim) is None
    assert MB.glitch_problem("m", "tt", lim + EPS)
    many = {("m", c): MB.glitch_limit(c) - EPS for c in CORNERS}
    assert MB.glitch_verdict_problems(many, set(), judge_listed=False) == []
    many[("m", "ss")] = MB.glitch_limit("ss") + EPS
    bad = MB.glitch_verdict_problems(many, set(), judge_listed=False)
    assert len(bad) == 1 and "ss" in bad[0], bad


def test_macro_samples_one_of_many_wrong():
    """One word line wrong in one cycle among 33 outputs over the cycles: that sample alone
    is a mismatch (the bench's comparison, on a synthetic wave and model)."""
    from uvtspcslice.benches import macro_bench as MB
    P, n, words = MB.PERIOD, 6, 32
    t = np.linspace(0, (n + 1) * P, 3001)
    d = {"time": t, "SO": np.zeros_like(t), **{f"WL_{i}": np.zeros_like(t) for i in range(words)}}
    md = {(k, ph, o): "0" for k in range(n) for ph in ("E", "H") for o in ["SO"] + [f"WL[{i}]" for i in range(words)]}
    k_bad = 4
    when = {(k, ph): tt for k, ph, tt in MB.samples(n, P)}
    d["WL_17"] = np.where(np.abs(t - when[(k_bad, "E")]) < P / 50, V, 0.0)
    m, bad = MB.compare_samples(md, d, n, P, V, skip=3)
    assert bad == [f"cycle {k_bad} E WL[17]: model 0 spice 1 ({V:.3f} V)"], bad
    assert m == (n - 3) * 2 * (words + 1)
    d["WL_17"][:] = 0.0                                   # the twin: every sample right
    assert MB.compare_samples(md, d, n, P, V, skip=3)[1] == []
    md[(5, "H", "SO")] = "x"                              # one model x among them
    assert MB.compare_samples(md, d, n, P, V, skip=3)[1] == [f"cycle 5 H SO: model x spice 0 (0.000 V)"]


# -- the function checks' least sample counts ---------------------------------------------------

@pytest.mark.parametrize("kind,arg", [("clocked", "uts_or2_conv_x1"), ("clocked", "uts_or4_dio_x1"),
                                      ("comb", None), ("ff", None), ("macro", 32)])
def test_sample_count_just_inside_and_just_past(kind, arg):
    from uvtspcslice.library import get
    from uvtspcslice.verify import samples
    want = samples.least(kind, get(arg)) if kind == "clocked" else \
        samples.least(kind, words=arg) if kind == "macro" else samples.least(kind)
    assert want > 1
    assert samples.problem(want, want) is None and samples.problem(want + 1, want) is None
    assert samples.problem(want - 1, want)


# -- the kit DRC's item limit (cells, macro: DrcResult.ok) ---------------------------------------

def test_drc_items_just_inside_and_just_past(monkeypatch):
    from uvtspcslice import spec as spec_mod
    from uvtspcslice.verify.drc import DrcItem, DrcResult
    lim = int(spec("tolerances.drc_items_max"))
    items = [DrcItem("M1.b", 0.0, float(k)) for k in range(lim + 1)]
    assert DrcResult(items[:lim], None).ok and not DrcResult(items, None).ok
    real = spec_mod.spec
    monkeypatch.setattr(spec_mod, "spec", lambda k, data=None: 2 if k == "tolerances.drc_items_max" else real(k, data))
    two = [DrcItem("M1.b", 0.0, float(k)) for k in range(3)]
    assert DrcResult(two[:2], None).ok and not DrcResult(two, None).ok


# -- the 1000 MHz row is judged by the committed report ---------------------------------------

def test_fmax_row_follows_the_committed_report():
    from uvtspcslice import ROOT, macro_report, unmet
    rep = (ROOT / "reports" / "macro.md").read_text()
    assert macro_report.fmax_row_problem(rep, unmet.PATH.read_text()) is None


def test_fmax_row_just_inside_and_just_past():
    """A report whose slower macro reaches the target at tt wants the row gone; one grid
    step under it wants the row there."""
    from uvtspcslice import ROOT, macro_report, unmet
    rep = (ROOT / "reports" / "macro.md").read_text()
    text = unmet.PATH.read_text()
    target = float(spec("macro_bench.fmax_target_mhz"))
    met = rep
    for m in ("uts_dec5to32_conv", "uts_dec5to32_dio"):
        old = next(l for l in rep.splitlines() if l.startswith(f"| {m} | tt |") and l.count("|") == 6)
        met = met.replace(old, f"| {m} | tt | {target:g} | {target:g} | {target:g} |")
    assert macro_report.fmax_row_problem(met, text)                      # met, row still listed: fails
    without = "\n".join(l for l in text.splitlines() if not l.startswith(f"| {macro_report.FMAX_ROW} |"))
    assert macro_report.fmax_row_problem(met, without) is None           # met, row gone
    assert macro_report.fmax_row_problem(rep, without)                   # short of it, row gone: fails
