"""The acceptance bench's seeded random vector set (macro_bench.random_vectors) and its
check (macro_bench.random_set_problems): the set the spec names has what the bench
promises, and each promise has a planted set that breaks it alone and must fail."""
import re

import pytest

from uvtspcslice.benches import macro_bench
from uvtspcslice.macro import MacroSpec, ports
from uvtspcslice.spec import spec

MS = MacroSpec(5, "dio")


def _full():
    return macro_bench.random_vectors(MS, int(spec("macro_bench.random_cycles_full")))


def _reduced():
    return macro_bench.random_vectors(MS, int(spec("macro_bench.random_cycles_reduced")))


def _addr(v):
    return sum(v[f"A{k}"] << k for k in range(MS.bits))


def test_random_sets_of_the_spec_are_complete():
    assert macro_bench.random_set_problems(MS, _full()) == []
    assert macro_bench.random_set_problems(MS, _reduced(), cover=False) == []


def test_random_set_is_seeded():
    n = int(spec("macro_bench.random_cycles_reduced"))
    assert macro_bench.random_vectors(MS, n) == macro_bench.random_vectors(MS, n)
    assert macro_bench.random_vectors(MS, n) != macro_bench.random_vectors(MS, n, seed="nokit-other-seed")


def _first_normal(vecs):
    return next(k for k in range(3, len(vecs)) if vecs[k]["RN"] and not vecs[k]["SE"] and vecs[k]["EN"]
                and vecs[k - 1]["RN"])


def _break(kind):
    """A deliberate test bug: a copy of the full random set lacking one promise (`kind`)."""
    vecs = [dict(v) for v in _full()]
    if kind == "address never enabled":
        a = _addr(vecs[_first_normal(vecs)])
        for v in vecs[2:]:
            if _addr(v) == a:
                v["EN"] = 0
    elif kind == "address repeated":
        k = _first_normal(vecs)
        vecs.insert(k + 1, dict(vecs[k]))          # the same vector again: one cycle more
    elif kind == "EN too often":
        hi = spec("macro_bench.random_en_frac") + spec("macro_bench.random_en_tolerance")
        body = vecs[2:]
        for v in body:
            if sum(x["EN"] for x in body) / len(body) > hi:
                break
            v["EN"] = 1
    elif kind == "EN too rarely":
        lo = spec("macro_bench.random_en_frac") - spec("macro_bench.random_en_tolerance")
        body = vecs[2:]
        enabled = set()
        for v in body:
            if sum(x["EN"] for x in body) / len(body) < lo:
                break
            normal = v["RN"] and not v["SE"]
            if v["EN"] and (_addr(v) in enabled or not normal):   # keep one normal enabled cycle an address
                v["EN"] = 0
            elif v["EN"]:
                enabled.add(_addr(v))
    elif kind == "scan shift one short":
        on = [k for k, v in enumerate(vecs) if v["SE"]]
        vecs[on[-1]]["SE"] = 0
    elif kind in ("no reset with CLK low", "no reset with CLK high"):
        high = kind.endswith("high")
        for k in range(2, len(vecs)):
            if not vecs[k]["RN"] and macro_bench.RN_AT in vecs[k] and (vecs[k][macro_bench.RN_AT] > 0.5) == high:
                vecs[k]["RN"] = 1
                vecs[k].pop(macro_bench.RN_AT, None)
    elif kind == "no opening reset":
        vecs[0]["RN"] = 1
    return vecs


KINDS = ["address never enabled", "address repeated", "EN too often", "EN too rarely", "scan shift one short",
         "no reset with CLK low", "no reset with CLK high", "no opening reset"]
WORDS = {"address never enabled": "never enabled", "address repeated": "does not change",
         "EN too often": "EN high in", "EN too rarely": "EN high in", "scan shift one short": "no scan shift",
         "no reset with CLK low": "CLK is low", "no reset with CLK high": "CLK is high",
         "no opening reset": "two reset cycles"}


@pytest.mark.parametrize("kind", KINDS)
def test_random_set_check_catches_each_lack_alone(kind):
    bad = macro_bench.random_set_problems(MS, _break(kind))
    assert len(bad) == 1 and WORDS[kind] in bad[0], bad


def test_random_set_en_fraction_just_inside_and_past():
    """EN fraction en_frac +- random_en_tolerance: a set just inside passes, just past
    fails, each side."""
    vecs = _full()
    frac = sum(v["EN"] for v in vecs[2:]) / len(vecs[2:])
    tol = spec("macro_bench.random_en_tolerance")
    for delta, ok in ((tol * 0.99, True), (-tol * 0.99, True), (tol * 1.01, False), (-tol * 1.01, False)):
        en = frac - delta            # the set measured against en_frac = frac - delta
        bad = [b for b in macro_bench.random_set_problems(MS, vecs, en_frac=en) if "EN high" in b]
        assert (bad == []) == ok, (delta, bad)


def test_reduced_set_need_not_cover_every_address():
    bad = macro_bench.random_set_problems(MS, _reduced(), cover=True)
    assert any("never enabled" in b for b in bad)


def _deck(monkeypatch, tmp_path, vecs, **kw):
    class Deck(Exception):
        pass
    seen = []

    def fake(text, *a, **k):
        seen.append(text)
        raise Deck

    monkeypatch.setattr(macro_bench, "run_deck", fake)
    net = tmp_path / "m.spice"
    net.write_text(f".subckt {MS.name} " + " ".join(ports(MS)) + "\n.ends\n")
    with pytest.raises(Deck):
        macro_bench.spice_run(MS, net, "tt", vecs, tmp_path / "run", **kw)
    return seen[0]


def _pwl(deck, src):
    m = re.search(rf"^{src} \S+ 0 PWL\(([^)]*)\)", deck, re.M)
    xs = [float(x) for x in m.group(1).split()]
    return list(zip(xs[0::2], xs[1::2]))


def test_reset_edges_fall_in_both_clock_phases(monkeypatch, tmp_path):
    """In the deck, RN falls once while CLK is low and once while CLK is high (besides
    the opening reset), and the model's test bench changes RN at the same times."""
    vecs = _full()
    deck = _deck(monkeypatch, tmp_path, vecs)
    P = spec("clocks.macro_period_ns") * 1e-9
    rn = _pwl(deck, "VRN")
    falls = [t0 for (t0, v0), (t1, v1) in zip(rn, rn[1:]) if v0 > v1]
    assert len(falls) == 2, falls
    phase = sorted("high" if (t % P) / P > 0.5 else "low" for t in falls)
    assert phase == ["high", "low"], [(t % P) / P for t in falls]
    clk = _pwl(deck, "Vclk")
    for t in falls:                    # CLK's level at the fall agrees with the phase
        lvl = next(v for (t0, v), (t1, _) in zip(clk, clk[1:]) if t0 <= t < t1)
        assert (lvl > 0) == ((t % P) / P > 0.5), (t, lvl)


# -- a vector set the bench is given (macro_bench.vector_set_problems, run(vectors=...)) ----------

def _written(n: int) -> list[dict]:
    """A set written here: two reset cycles, then n - 2 addresses enabled."""
    zero = {**{f"A{k}": 0 for k in range(MS.bits)}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}
    return [dict(zero), dict(zero)] + [{**zero, **{f"A{k}": (a >> k) & 1 for k in range(MS.bits)},
                                        "EN": 1, "RN": 1} for a in range(3, 3 + n - 2)]


def test_vector_sets_the_bench_builds_pass_its_check():
    for reduced in (False, True):
        assert macro_bench.vector_set_problems(MS, macro_bench.vectors(MS, reduced)) == []
    assert macro_bench.vector_set_problems(MS, _full()) == []
    assert macro_bench.vector_set_problems(MS, _reduced()) == []


@pytest.mark.parametrize("first", [2, 3, 5])
def test_vector_set_cycles_just_inside_and_just_past_skip(first):
    """One cycle more than skip is run; as many as skip is refused (nothing compared)."""
    assert macro_bench.vector_set_problems(MS, _written(first + 1), first) == []
    bad = macro_bench.vector_set_problems(MS, _written(first), first)
    assert len(bad) == 1 and f"not more than skip = {first}" in bad[0], bad


@pytest.mark.parametrize("k", [0, 1])
def test_vector_set_without_its_opening_reset_is_refused(k):
    """The two opening vectors at RN = 0 pass (just inside); either one at RN = 1 is
    refused, and so is the reset at the third vector instead (just past)."""
    vecs = _written(6)
    vecs[k]["RN"] = 1
    bad = macro_bench.vector_set_problems(MS, vecs)
    assert len(bad) == 1 and "two reset cycles" in bad[0], bad
    late = _written(6)
    late[0]["RN"], late[2]["RN"] = 1, 0
    assert any("two reset cycles" in b for b in macro_bench.vector_set_problems(MS, late))


@pytest.mark.parametrize("pin", ["SI", "SE", "RN", "A0", "A4", "EN"])
def test_vector_set_lacking_an_input_is_refused_naming_it(pin):
    vecs = _written(6)
    del vecs[4][pin]
    bad = [b for b in macro_bench.vector_set_problems(MS, vecs) if b.startswith("vector 4 lacks")]
    assert bad == [f"vector 4 lacks {pin} (every vector gives SI, SE, RN, A0, A1, A2, A3, A4, EN)"], bad


def test_vector_set_values_and_keys_just_inside_and_just_past():
    """Inputs 0 and 1 pass, 2 does not; RN_AT just under 1 passes, 1 does not; a key the
    bench does not read (a misspelt pin) is refused."""
    vecs = _written(6)
    vecs[5][macro_bench.RN_AT] = 0.999
    assert macro_bench.vector_set_problems(MS, vecs) == []
    for edit, words in ((lambda v: v.update({"EN": 2}), "EN=2"),
                        (lambda v: v.update({macro_bench.RN_AT: 1.0}), "not a fraction of the period"),
                        (lambda v: v.update({"En": 1}), "keys the bench does not read: En")):
        bad_set = [dict(v) for v in vecs]
        edit(bad_set[5])
        bad = macro_bench.vector_set_problems(MS, bad_set)
        assert len(bad) == 1 and bad[0].startswith("vector 5") and words in bad[0], bad


def test_run_refuses_a_vector_set_before_simulating(monkeypatch, tmp_path):
    """run() on a given set the check refuses: a ValueError naming the problem, and no
    deck or model run; a named set together with a given one is refused too."""
    def never(*a, **k):
        raise AssertionError("simulated a refused set")
    monkeypatch.setattr(macro_bench, "spice_run", never)
    monkeypatch.setattr(macro_bench, "model_run", never)
    with pytest.raises(ValueError, match="not more than skip = 3"):
        macro_bench.run(MS, "tt", tmp_path / "m.v", tmp_path / "m.spice", run_dir=tmp_path / "r",
                        vectors=_written(3))
    with pytest.raises(ValueError, match="pass one of them"):
        macro_bench.run(MS, "tt", tmp_path / "m.v", tmp_path / "m.spice", run_dir=tmp_path / "r",
                        vector_set="ordered", vectors=_written(6))


def test_run_takes_a_given_vector_set_as_it_is(monkeypatch, tmp_path):
    """A set the check passes reaches the deck and the model unchanged."""
    seen = {}

    class Stop(Exception):
        pass

    def spice(ms, net, corner, vecs, run_dir, *a, **k):
        seen["vecs"] = vecs
        raise Stop
    monkeypatch.setattr(macro_bench, "spice_run", spice)
    vecs = _written(4)
    with pytest.raises(Stop):
        macro_bench.run(MS, "tt", tmp_path / "m.v", tmp_path / "m.spice", run_dir=tmp_path / "r", vectors=vecs)
    assert seen["vecs"] == vecs


# -- the highest clock per corner (macro_report.highest_clock) ------------------------------

def _sweep(corner, glitch_mv, ok):
    from uvtspcslice import macro_report
    grid = sorted(macro_report.fmax_grid())                           # slowest first
    return {f"{f:.6g}": {"ok": o, "glitch": g * 1e-3} for f, g, o in zip(grid, glitch_mv, ok)}


def test_highest_clock_takes_the_last_clock_before_the_first_failure():
    """Each criterion alone, just inside and just past the glitch limit, and a pass above
    a failure (which does not count)."""
    from uvtspcslice import macro_report
    grid = [float(f) for f in spec("macro_bench.fmax_grid_mhz")]
    n = len(grid)
    lim = macro_bench.glitch_limit("ss") * 1e3
    ok = [True] * n
    h = macro_report.highest_clock(_sweep("ss", [lim] * n, ok), "ss")
    assert h == {"samples": grid[-1], "glitch": grid[-1], "both": grid[-1]}
    g = [lim] * n
    g[2] = lim * (1 + 1e-6)                                  # just past at the third clock
    h = macro_report.highest_clock(_sweep("ss", g, ok), "ss")
    assert h == {"samples": grid[-1], "glitch": grid[1], "both": grid[1]}
    bad = list(ok)
    bad[3] = False                                           # a mismatch at the fourth clock
    h = macro_report.highest_clock(_sweep("ss", [lim] * n, bad), "ss")
    assert h == {"samples": grid[2], "glitch": grid[-1], "both": grid[2]}
    h = macro_report.highest_clock(_sweep("ss", g, [False] + ok[1:]), "ss")
    assert h == {"samples": 0.0, "glitch": grid[1], "both": 0.0}


# -- the RN-assertion window's verdict (macro_char.rn_window_verdict) ------------------------

def _rn_case(side, wl0_mv_after, other_mv, v):
    """Word line 0 high until the edge's cycle, then at wl0 (mV) from the edge on (setup
    side: cleared; hold side: kept), another word line at other (mV) in the cycle."""
    import numpy as np
    P = spec("clocks.macro_period_ns")
    edge = 3.5 * P
    t = np.linspace(0, edge + P + 0.2, 4001)
    wl0 = np.where(t < edge + 0.3, v, wl0_mv_after * 1e-3)
    w1 = np.where((t > edge + 0.2) & (t < edge + 0.4), other_mv * 1e-3, 0.0)
    return t, {0: wl0, 1: w1}, edge


def test_rn_window_verdict_just_inside_and_past_each_limit():
    from uvtspcslice.macro_char import rn_window_verdict
    from uvtspcslice.sim import CORNERS
    v = CORNERS["tt"].vdd
    lim = spec("tolerances.wl_glitch_frac") * v * 1e3           # mV
    hi = spec("tolerances.logic_high_frac") * v * 1e3
    ms = MacroSpec(5, "conv")
    for side, wl0_ok, wl0_bad in (("setup", lim * 0.999, lim * 1.001), ("hold", hi * 1.001, hi * 0.999)):
        t, wl, e = _rn_case(side, wl0_ok, 0.0, v)
        assert rn_window_verdict(ms, t, wl, side, e, v), side
        t, wl, e = _rn_case(side, wl0_bad, 0.0, v)
        assert not rn_window_verdict(ms, t, wl, side, e, v), side
        # another word line just inside / just past the glitch limit, word line 0 as it should be
        t, wl, e = _rn_case(side, wl0_ok, lim * 0.999, v)
        assert rn_window_verdict(ms, t, wl, side, e, v), side
        t, wl, e = _rn_case(side, wl0_ok, lim * 1.001, v)
        assert not rn_window_verdict(ms, t, wl, side, e, v), side


def test_rn_window_bisects_by_count_at_the_spec_step(monkeypatch, tmp_path):
    """measure_rn_window runs its round 0 (both bounds pass) and then exactly
    macro_characterization.rn_window_rounds rounds, each deck stepping at
    rn_window_tstep_ns; with every trial passing, each bound halves down to
    (P/2) / 2^rounds. A trial RN edge lies before (setup) and after (hold) the edge."""
    import numpy as np
    from uvtspcslice import macro_char
    from uvtspcslice.sim import CORNERS
    c = CORNERS["tt"]
    P = macro_char.P
    rounds = int(spec("macro_characterization.rn_window_rounds"))
    decks = []

    def fake(deck, run_dir, name, **k):
        decks.append(deck)
        edge = P / 2 + 3 * P
        t = np.linspace(0, edge + P + 0.2, 2001)
        for side in ("setup", "hold"):
            wl0 = np.where(t < edge + 0.3, c.vdd, 0.0 if side == "setup" else c.vdd)
            cols = [wl0] + [np.zeros_like(t)] * (MS.words - 1)
            np.savetxt(run_dir / f"rnw_{side}.txt", np.column_stack([x for y in cols for x in (t * 1e-9, y)]))
        return run_dir

    monkeypatch.setattr(macro_char, "run_deck", fake)
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {MS.name} " + " ".join(ports(MS)) + "\n.ends\n")
    got = macro_char.measure_rn_window(MS, net, c, tmp_path)
    assert len(decks) == rounds + 1
    step = spec("macro_characterization.rn_window_tstep_ns")
    assert all(f"tran {step:.6g}n " in d for d in decks)
    want = P / 2 / 2 ** rounds
    assert got == {"RN:assert_setup": pytest.approx(want), "RN:assert_hold": pytest.approx(want)}


# -- the merged set CI runs (macro_bench.ci_vectors, macro_bench.ci_set_problems) ----------------

def _ci():
    return macro_bench.ci_vectors(MS)


def test_ci_set_of_the_spec_is_complete():
    for ms in (MS, MacroSpec(5, "conv")):
        vecs = macro_bench.ci_vectors(ms)
        assert macro_bench.ci_set_problems(ms, vecs) == []
        assert macro_bench.vector_set_problems(ms, vecs) == []


def test_ci_set_is_as_short_as_its_promises():
    """One cycle per address selected, the EN gaps, the two resets, the scan shift, the
    two opening cycles and the tail: nothing more."""
    n_scan = len(MS.flops()) + 3
    want = 2 + MS.words + int(spec("macro_bench.ci_en_gaps")) + 2 + n_scan + 1
    assert len(_ci()) == macro_bench.ci_cycles(MS) == want


def test_ci_set_is_seeded():
    assert macro_bench.ci_vectors(MS) == macro_bench.ci_vectors(MS)
    assert macro_bench.ci_vectors(MS) != macro_bench.ci_vectors(MS, seed="nokit-other-seed")
    assert macro_bench.ci_set_problems(MS, macro_bench.ci_vectors(MS, seed="nokit-other-seed")) == []


def _ci_index(vecs, what):
    """Where in a ci set: 'high' / 'low' (the vector whose RN falls in that clock phase),
    'gaps' (the EN = 0 cycles), 'scan' (the SE = 1 cycles), 'selected' (those that select)."""
    if what in ("high", "low"):
        return next(k for k in range(2, len(vecs)) if vecs[k - 1]["RN"] and not vecs[k]["RN"]
                    and (macro_bench._at(vecs[k], "RN") > 0.5) == (what == "high"))
    if what == "gaps":
        return [k for k in range(2, len(vecs)) if not vecs[k]["EN"] and vecs[k]["RN"]]
    if what == "scan":
        return [k for k, v in enumerate(vecs) if v["SE"]]
    return [k for k in range(len(vecs)) if macro_bench._selected(vecs, k)]


def _ci_break(kind):
    """A deliberate test bug: a copy of the spec's ci set lacking one promise (`kind`)."""
    vecs = [dict(v) for v in _ci()]
    gaps = _ci_index(vecs, "gaps")
    if kind == "no opening reset":
        vecs[1]["RN"] = 1
    elif kind == "address never selected":
        k = next(k for k in _ci_index(vecs, "selected") if k > max(gaps) + 1)
        vecs[k]["EN"] = 0                          # its only selected cycle
    elif kind == "address repeated":
        k = _ci_index(vecs, "selected")[-2]
        vecs.insert(k + 1, dict(vecs[k]))          # the same vector again: one cycle more
    elif kind == "EN not toggling":
        for k in gaps:
            vecs[k]["EN"] = 1
    elif kind == "scan shift one short":
        vecs[_ci_index(vecs, "scan")[-1]]["SE"] = 0
    elif kind == "SI not toggling":
        for k in _ci_index(vecs, "scan"):
            vecs[k]["SI"] = 1
    elif kind == "no reset with CLK low":
        k = _ci_index(vecs, "low")
        vecs[k]["RN"] = 1
        vecs[k].pop(macro_bench.RN_AT)
    elif kind == "no reset with CLK high":
        # the all-ones cycle loads normally and RN falls while CLK is low in the first scan
        # cycle instead: the scan-out still follows a reset of an all-ones register
        k = _ci_index(vecs, "high")
        vecs[k]["RN"] = 1
        vecs[k].pop(macro_bench.RN_AT)
        vecs[k + 1].update(RN=0, **{macro_bench.RN_AT: spec("macro_bench.reset_low_at_frac")})
    elif kind == "a register bit at 0 before the scanned-out reset":
        vecs[_ci_index(vecs, "high")]["EN"] = 0
    elif kind == "a load between the reset and the scan-out":
        k = _ci_index(vecs, "high")
        a, b = (sum(vecs[j][f"A{i}"] << i for i in range(MS.bits)) for j in (k, k + 1))
        c = next(x for x in range(MS.words) if x not in (a, b))
        vecs.insert(k + 1, {**vecs[k + 1], **{f"A{i}": (c >> i) & 1 for i in range(MS.bits)}, "SE": 0})
    return vecs


CI_KINDS = {"no opening reset": "two reset cycles", "address never selected": "never selected",
            "address repeated": "does not change", "EN not toggling": "EN toggles in",
            "scan shift one short": "no scan shift", "SI not toggling": "SI does not toggle",
            "no reset with CLK low": "CLK is low", "no reset with CLK high": "CLK is high",
            "a register bit at 0 before the scanned-out reset": "every register bit at 1",
            "a load between the reset and the scan-out": "every register bit at 1"}


@pytest.mark.parametrize("kind", list(CI_KINDS))
def test_ci_set_check_catches_each_lack_alone(kind):
    vecs = _ci_break(kind)
    assert vecs != _ci()
    bad = macro_bench.ci_set_problems(MS, vecs)
    assert len(bad) == 1 and CI_KINDS[kind] in bad[0], bad


def test_ci_set_selection_before_a_clk_low_reset_does_not_count():
    """An address whose only enabled cycle is the one before RN falls while CLK is low is
    not selected (the reset clears the register before the edge that would raise its word
    line); the same cycle before the CLK-high reset is (its line rises before RN falls)."""
    vecs = [dict(v) for v in _ci()]
    low = _ci_index(vecs, "low")
    vecs[low - 1]["SE"] = 0                                           # now a normal enabled cycle
    assert not macro_bench._selected(vecs, low - 1)
    high = _ci_index(vecs, "high")
    assert macro_bench._selected(vecs, high - 1)
    assert not macro_bench._selected(vecs, len(vecs) - 1)             # the tail: its line is past the samples


def test_ci_set_en_gaps_just_inside_and_past():
    vecs = _ci()
    n = len(_ci_index(vecs, "gaps"))
    assert macro_bench.ci_set_problems(MS, vecs, gaps=n) == []
    bad = macro_bench.ci_set_problems(MS, vecs, gaps=n + 1)
    assert len(bad) == 1 and "EN toggles in" in bad[0], bad


def test_ci_set_scan_out_just_long_enough():
    """The scan-out after the reset needs len(flops) shifting cycles: the shift ended after
    exactly that many (a normal cycle in place of the rest) passes that promise, one fewer
    fails it."""
    n = len(MS.flops())
    for keep, ok in ((n, True), (n - 1, False)):
        vecs = [dict(v) for v in _ci()]
        high = _ci_index(vecs, "high")
        for k in _ci_index(vecs, "scan")[keep:]:
            vecs[k]["SE"] = 0
        bad = [b for b in macro_bench.ci_set_problems(MS, vecs) if "every register bit at 1" in b]
        assert (bad == []) == ok, (keep, bad)
        assert vecs[high + keep]["SE"] and not vecs[high + keep + 1]["SE"]


def test_run_takes_the_ci_set_with_its_settings(monkeypatch, tmp_path):
    """run(vector_set="ci") simulates the spec's ci set at macro_bench.ci_tstep_ns with
    macro_bench.ci_options, and refuses reduced=False (the set has one size)."""
    from uvtspcslice.spec import ns
    seen = {}

    class Stop(Exception):
        pass

    def spice(ms, net, corner, vecs, run_dir, *a, **k):
        seen.update(vecs=vecs, **k)
        raise Stop
    monkeypatch.setattr(macro_bench, "spice_run", spice)
    with pytest.raises(Stop):
        macro_bench.run(MS, "tt", tmp_path / "m.v", tmp_path / "m.spice", run_dir=tmp_path / "r",
                        vector_set="ci", reduced=True)
    assert seen["vecs"] == _ci()
    assert seen["tstep"] == ns("macro_bench.ci_tstep_ns") and seen["options"] == spec("macro_bench.ci_options")
    with pytest.raises(ValueError, match="one size"):
        macro_bench.run(MS, "tt", tmp_path / "m.v", tmp_path / "m.spice", run_dir=tmp_path / "r",
                        vector_set="ci")


def test_ci_options_reach_the_deck(monkeypatch, tmp_path):
    """spice_run writes the options as one `.options` card after the deck header (whose
    reltol a later card overrides), and none when given none."""
    assert ".options" not in _deck(monkeypatch, tmp_path, _ci())
    lines = _deck(monkeypatch, tmp_path, _ci(), options="klu method=gear").splitlines()
    i = lines.index(".options klu method=gear")
    assert any(x.startswith(".option reltol") for x in lines[:i]) and lines[i + 1].startswith(".include")
