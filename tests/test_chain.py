"""Issue 29: shift-register chains under a slow clock edge (benches/chain.py), the CLK
max_transition derived from them (clocklimit.py, the Liberty, libspec, the datasheets,
the block's SDC), and the flops' toggling hold case (characterize_ff)."""
from __future__ import annotations

import copy
import functools
import json
import re

import pytest

from uvtspcslice import LIB, ROOT, clocklimit
from uvtspcslice import characterize_ff as F
from uvtspcslice.benches import chain
from uvtspcslice.library import get, select
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.verify import libspec



@functools.lru_cache(maxsize=1)
def _committed() -> dict:
    return json.loads((ROOT / "reports" / "chain.json").read_text())


# -- the chains -------------------------------------------------------------------------------

def test_every_clocked_cell_is_in_a_chain_of_its_own_and_in_a_mixed_one():
    clocked = [s.name for s in select(None) if s.kind == "ff" or (s.kind == "logic" and s.clock)]
    names = {c.name: c for c in chain.chains()}
    for cell in clocked:
        assert cell in names and names[cell].cells == [cell]
        var = "conv" if "_conv_" in cell else "dio"
        assert cell in names[f"mixed_{var}"].cells
    assert {"uts_sdffr_conv_x1_scan", "uts_sdffr_dio_x1_scan", chain.KIT_FLOP} <= set(names)
    assert len(names["mixed_conv"].stages) == chain.STAGES


def test_stage_ties_let_the_data_pin_alone_set_the_next_state():
    assert chain.stage("uts_sdffr_conv_x1").ties == (("RN", 1), ("SE", 0), ("SI", 0))
    assert chain.stage("uts_sdffr_dio_x1", "SI").ties == (("D", 0), ("RN", 1), ("SE", 1))
    assert chain.stage("uts_dffe_conv_x1").ties == (("E", 1),)
    assert chain.stage("uts_dffs_dio_x1").ties == (("SN", 1),)
    assert chain.stage("uts_predec2to4_conv_x1") == chain.Stage("uts_predec2to4_conv_x1", "A0", "YN0",
                                                                (("A1", 0),), True)
    assert chain.stage("uts_or4_dio_x1").ties == (("B", 0), ("C", 0), ("D", 0))


def test_a_pin_that_cannot_set_the_state_alone_is_refused():
    with pytest.raises(ValueError, match="alone sets"):
        chain.stage("uts_dffe_conv_x1", "E")


def test_gates_alternate_clock_phases_and_flops_run_on_clk():
    assert [chain.by_name("uts_or2_dio_x1").phase(k) for k in range(5)] == [0, 1, 0, 1, 0]
    mixed = chain.by_name("mixed_conv")
    ph = [mixed.phase(k) for k in range(chain.STAGES + 1)]
    for k, p in enumerate(ph):
        st = mixed.at(k)
        if not st.gate or k == 0:
            assert p == 0, (k, st.cell)
        else:
            assert p == 1 - ph[k - 1], (k, st.cell)
    assert 1 in ph


def test_the_deck_clocks_gates_on_the_inverted_clock(monkeypatch):
    from pathlib import Path
    import uvtspcslice.benches.chain as mod
    monkeypatch.setattr(mod, "subckt_ports", lambda text, name: ["CLK", "A", "B", "X", "VSS", "VDD"])
    d = chain.deck(chain.by_name("uts_or2_conv_x1"), "tt", 0.5, 0.0, {"uts_or2_conv_x1": Path(__file__)})
    v = CORNERS["tt"].vdd
    first = lambda src: next(l for l in d.splitlines() if l.startswith(src + " ")).split("PWL(")[1].split()[1]
    assert float(first("Vclk0")) == 0 and float(first("Vclk1")) == v and float(first("Vclk2")) == 0
    assert "X0 clk0 n0 VSS n1 VSS VDD uts_or2_conv_x1" in d and "X1 clk1 n1 VSS n2 VSS VDD uts_or2_conv_x1" in d


# -- the verdict on the samples: just inside, just past, and inputs that cannot pass -----------------

def _samples(n_wrong: int):
    want = {(k, n): str((k + n) % 2) for k in range(3) for n in range(k, 6)}
    got = {key: (w, 1.0 if w == "1" else 0.0) for key, w in want.items()}
    for key in sorted(got)[:n_wrong]:
        got[key] = ("1" if want[key] == "0" else "0", 0.5)
    return got, want


def test_verdict_just_inside_no_wrong_sample_passes():
    got, want = _samples(0)
    p = chain.verdict(got, want)
    assert p.ok and p.samples == len(want) and p.first == ""


def test_verdict_just_past_one_wrong_sample_fails():
    got, want = _samples(1)
    p = chain.verdict(got, want)
    assert not p.ok and p.wrong == 1 and p.first.startswith("stage 0 after edge 0")


def test_verdict_a_level_between_the_rails_is_wrong():
    got, want = _samples(0)
    key = sorted(got)[3]
    got[key] = ("x", 0.6)
    assert chain.verdict(got, want).wrong == 1


def test_verdict_an_undefined_model_sample_or_a_missing_bench_sample_cannot_pass():
    got, want = _samples(0)
    want2 = dict(want)
    want2[sorted(want)[0]] = "x"
    with pytest.raises(RuntimeError, match="model gives"):
        chain.verdict(got, want2)
    got2 = dict(got)
    del got2[sorted(got)[-1]]
    with pytest.raises(RuntimeError, match="no bench sample"):
        chain.verdict(got2, want)


# -- the search: the grid, then bisections by count ---------------------------------------------

def _search(threshold: float):
    ran = []

    def points(s):
        ran.append(s)
        p = chain.Point(s, 0 if s < threshold else 3, 10, "" if s < threshold else "x")
        return p
    lo, hi, runs = chain.search(points)
    return lo, hi, ran


def test_search_brackets_the_lowest_failing_slew_by_count():
    lo, hi, ran = _search(0.6)
    assert ran[:3] == chain.GRID[:3] and len(ran) == 3 + chain.ROUNDS
    assert lo < 0.6 <= hi and hi - lo == pytest.approx((chain.GRID[2] - chain.GRID[1]) / 2 ** chain.ROUNDS)


def test_search_a_failure_just_at_a_grid_slew_and_just_past_it():
    g = chain.GRID[1]
    lo, hi, _ = _search(g)            # fails at g itself: g is the lowest failing
    assert hi == g and lo < g
    lo, hi, _ = _search(g + 1e-6)     # passes at g
    assert lo >= g and hi > g


def test_search_without_a_failure_gives_the_grid_end_and_below_the_grid_gives_no_pass():
    lo, hi, ran = _search(99.0)
    assert hi is None and lo == chain.GRID[-1] and ran == chain.GRID
    lo, hi, ran = _search(-1.0)
    assert lo is None and hi <= chain.GRID[0] and len(ran) == 1 + chain.ROUNDS


# -- OpenSTA's report read back: the worst of the stage-to-stage hold checks -------------------------

STA_TEXT = """Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
s2/D (uts_dffs_dio_x1)                  0.1497    0.1409   {a} ({ma})
s1/D (uts_dffr_dio_x1)                  0.0944    0.1311    {b} ({mb})
s0/D (uts_dff_dio_x1)                   0.1005    3.7500    -9.0000 (VIOLATED)
"""


def _sta(a, b):
    m = lambda x: "VIOLATED" if x < 0 else "MET"
    return STA_TEXT.format(a=a, b=b, ma=m(a), mb=m(b))


def test_hold_slack_both_orders_is_the_least_of_the_stages():
    c = chain.by_name("mixed_dio")
    assert chain.hold_slack(_sta(-0.0088, 0.0367), c) == -0.0088
    assert chain.hold_slack(_sta(0.0367, -0.0088), c) == -0.0088
    assert chain.hold_slack(_sta(0.02, 0.01), c) == 0.01        # stage 0 (from the port) is not counted


def test_hold_slack_of_a_report_without_stage_checks_fails():
    with pytest.raises(RuntimeError, match="no stage-to-stage hold check"):
        chain.hold_slack("Endpoint Delay Delay Slack\n--------\n", chain.by_name("uts_dff_dio_x1"))
    garbled = _sta(0.1, 0.2).replace("(MET)", "MET")
    with pytest.raises(RuntimeError, match="no stage-to-stage hold check"):
        chain.hold_slack(garbled, chain.by_name("mixed_dio"))


# -- the CLK max_transition derived from the results ---------------------------------------------------

def _results(fails: dict, passes: dict | None = None) -> dict:
    """Synthetic results: chain -> (cells, {skew: fail or None}); passes: chain -> pass."""
    data = {"chains": {}}
    for name, (cells, by_skew) in fails.items():
        stages = [f"{cells[k % len(cells)]}.D" for k in range(chain.STAGES)]
        first = f"stage {len(cells) - 1} after edge 3: model 0, bench 1"      # every cell implicated
        data["chains"][name] = {"cells": cells, "stages": stages, "results": {c: [
            {"skew": k, "fail": f, "pass": (passes or {}).get(name, 0.2 if f is not None else 1.25),
             "runs": [] if f is None else [{"slew": f, "wrong": 1, "samples": 9, "first": first}]}
            for k, f in by_skew.items()] for c in CORNERS}}
    return data


def test_bound_both_orders_is_the_lowest_failing_slew_over_chains_without_skew():
    a = _results({"c1": (["u"], {0.0: 0.9, 0.05: 0.1}), "c2": (["u", "w"], {0.0: 0.8, 0.05: None})})
    b = _results({"c2": (["u", "w"], {0.0: 0.8, 0.05: 0.1}), "c1": (["u"], {0.0: 0.9, 0.05: None})})
    c = _results({"c1": (["u"], {0.0: 0.8, 0.05: 0.1}), "c2": (["u", "w"], {0.0: 0.9, 0.05: None})})
    assert clocklimit.bound("u", "tt", a) == (0.8, "c2 fails")
    assert clocklimit.bound("u", "tt", b) == (0.8, "c2 fails")
    assert clocklimit.bound("u", "tt", c) == (0.8, "c1 fails")
    assert clocklimit.bound("w", "tt", c) == (0.9, "c2 fails")


def test_a_failing_chain_speaks_for_its_stages_up_to_the_first_wrong_one():
    """A mixed chain u, v, w that fails first at stage 1 (v): its failing slew bounds u and
    v, not w; w's own chain then gives w's bound. A failing result without its first wrong
    stage cannot give one."""
    d = _results({"mixed": (["u", "v", "w"], {0.0: 0.3}), "w": (["w"], {0.0: None})}, {"w": 1.25})
    d["chains"]["mixed"]["stages"] = ["u.D", "v.D", "w.A (CLKB)"] * 3
    for c in CORNERS:
        d["chains"]["mixed"]["results"][c][0]["runs"][0]["first"] = "stage 1 after edge 4: model 0, bench 1"
    assert clocklimit.bound("u", "tt", d) == (0.3, "mixed fails")
    assert clocklimit.bound("v", "tt", d) == (0.3, "mixed fails")
    assert clocklimit.bound("w", "tt", d) == (1.25, "w passes")
    d["chains"]["mixed"]["results"]["tt"][0]["runs"][0]["first"] = ""
    with pytest.raises(clocklimit.ChainResultsError, match="first wrong stage"):
        clocklimit.bound("u", "tt", d)


def test_a_failure_with_skew_only_does_not_set_the_slew_limit():
    d = _results({"c1": (["u"], {0.0: None, 0.05: 0.0625})}, {"c1": 1.25})
    assert clocklimit.bound("u", "tt", d) == (1.25, "c1 passes")


def test_clock_limit_is_the_margin_below_the_bound_at_most_the_tables_limit():
    m, top = float(spec("chain.margin_frac")), float(spec("limits.max_transition_clock_ns"))
    for f in (0.5, 0.6875, 1.0):
        d = _results({"c": (["u"], {0.0: f})})
        want = min(top, int(m * f * 1000 + 1e-9) / 1000)
        assert clocklimit.clock_limit("u", "ss", d) == pytest.approx(want)
        assert clocklimit.clock_limit("u", "ss", d) <= m * f + 1e-12
    assert clocklimit.clock_limit("nochain", "ss", _results({"c": (["u"], {0.0: 0.5})})) == top
    assert clocklimit.clock_limit("u", "ss", _results({"c": (["u"], {0.0: 5.0})})) == top


def test_results_missing_empty_or_without_a_corner_cannot_give_a_limit(tmp_path):
    with pytest.raises(clocklimit.ChainResultsError, match="make chain"):
        clocklimit.results(tmp_path / "none.json")
    (tmp_path / "empty.json").write_text('{"chains": {}}')
    with pytest.raises(clocklimit.ChainResultsError, match="no chains"):
        clocklimit.results(tmp_path / "empty.json")
    d = _results({"c": (["u"], {0.0: 0.5})})
    del d["chains"]["c"]["results"]["ff"]
    with pytest.raises(clocklimit.ChainResultsError, match="no result at corner ff"):
        clocklimit.bound("u", "ff", d)
    d = _results({"c": (["u"], {0.0: None})}, {"c": None})
    with pytest.raises(clocklimit.ChainResultsError, match="neither"):
        clocklimit.bound("u", "tt", d)
    d = _results({"c": (["u"], {0.05: 0.5})})
    with pytest.raises(clocklimit.ChainResultsError, match="no result without skew"):
        clocklimit.bound("u", "tt", d)


def test_the_committed_results_cover_every_chain_corner_and_skew():
    names = {c.name for c in chain.chains()}
    assert set(_committed()["chains"]) == names
    for name, ch in _committed()["chains"].items():
        assert ch["cells"] == chain.by_name(name).cells
        for c in CORNERS:
            assert [r["skew"] for r in ch["results"][c]] == chain.SKEWS, (name, c)
    assert _committed()["settings"]["slew_grid_ns"] == chain.GRID and _committed()["settings"]["seed"] == chain.SEED


# -- the Liberty states it; a value past it fails ---------------------------------------------------

def _lib(corner: str) -> str:
    return (LIB / f"uvtspcslice__{CORNERS[corner].liberty}.lib").read_text()


def _clk_tran(text: str, cell: str) -> str:
    block = text[text.index(f"cell ({cell})"):]
    pin = block[block.index("pin (CLK)"):]
    return re.search(r"max_transition : ([^;]+);", pin).group(1)


def _plant(text: str, cell: str, value: str) -> str:
    """A deliberate test bug: a copy of a Liberty text with the CLK max_transition of
    `cell` set to `value` (the tests also write the right value, the passing twin)."""
    start = text.index(f"cell ({cell})")
    pin = text.index("pin (CLK)", start)
    m = re.compile(r"max_transition : [^;]+;").search(text, pin)
    return text[:m.start()] + f"max_transition : {value};" + text[m.end():]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_clk_max_transition_is_the_chain_limit(corner):
    t = _lib(corner)
    for ch in _committed()["chains"].values():
        for cell in ch["cells"]:
            if cell == chain.KIT_FLOP:
                continue
            assert float(_clk_tran(t, cell)) == pytest.approx(clocklimit.clock_limit(cell, corner, _committed())), cell
    assert libspec.pin_limit_problems(t, libspec.CELLS, chains=_committed()) == []


def _lowest_cell(corner):
    cells = {c for n, ch in _committed()["chains"].items() if n != chain.KIT_FLOP for c in ch["cells"]}
    return min(sorted(cells), key=lambda c: clocklimit.clock_limit(c, corner, _committed()))


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_clk_max_transition_just_past_the_chain_limit_fails_one_of_many(corner):
    """The lowest limit of the corner raised by 1 ps (past the margin below the measured
    chain limit) fails, on that pin alone; 1 ps lower fails too (not the derived value);
    the value as derived passes."""
    t = _lib(corner)
    cell = _lowest_cell(corner)
    want = clocklimit.clock_limit(cell, corner, _committed())
    for bad in (want + 0.001, want - 0.001):
        got = libspec.pin_limit_problems(_plant(t, cell, f"{bad:g}"), libspec.CELLS, chains=_committed())
        assert len(got) == 1 and got[0].startswith(f"{cell}/CLK: max_transition"), got
    assert libspec.pin_limit_problems(_plant(t, cell, f"{want:g}"), libspec.CELLS, chains=_committed()) == []


def test_liberty_check_of_a_cell_whose_chain_failed_lower_fails():
    """The results with one chain's failing slew lowered: the committed Liberty, written
    from the real ones, now states a CLK max_transition past the margin for that cell
    alone (the other cells of its mixed chain keep their bound)."""
    d = copy.deepcopy(_committed())
    r = d["chains"]["uts_dff_conv_x1"]["results"]["tt"][0]
    r["fail"], r["pass"] = 0.3, 0.25
    r["runs"].append({"slew": 0.3, "wrong": 2, "samples": 92, "first": "stage 4 after edge 9: model 0, bench 1"})
    got = libspec.pin_limit_problems(_lib("tt"), libspec.CELLS, chains=d)
    assert [p.split(":")[0] for p in got] == ["uts_dff_conv_x1/CLK"], got


# -- the flops' toggling hold case ---------------------------------------------------------------

def test_toggling_hold_cases_exist_where_q_can_switch_at_the_edge():
    """Every hold item has a toggling case but the enable's: with the pins' values before
    the edge fixed, the edge loads the old value from either state only where the pin's
    sensitization does not hold the state (E low holds it)."""
    n = 0
    for s in select(None):
        if s.kind != "ff":
            continue
        for it in F.items(s):
            if it[0] != "hold":
                assert not F.toggles(s, it)
            else:
                assert F.toggles(s, it) == (it[1] != "E"), (s.name, it)
                n += F.toggles(s, it)
    assert n == 32          # D (10 flops x 2 edges) + SI (2 x 2) + SE (2 scan flops x 4 items)


def _tog(d1_ps, xe, d2_ps, ref=(0.15, 0.14), edge="rise"):
    """A toggling probe's results: Q falls (hold of a rising pin) at t1 + d1, level xe at
    t2 - T/8, rises at t2 + d2 (None: no crossing)."""
    edges = [1.5, 4.5, 7.5]
    r = [(edges[1] + d1_ps / 1000) * 1e-9, xe, -1e30 if d2_ps is None else (edges[2] + d2_ps / 1000) * 1e-9]
    item = ("hold", "D", False, {"IQ": 0}, edge)
    return F._item_ok(get("uts_dff_conv_x1"), item, r, edges, ref, 1.2, toggle=True)


def _margin(ref_ns: float) -> float:
    """The push-out margin (ns) over a reference as the spec states it
    (characterization.pushout, 1.10: 10 % of the reference; pushout_floor_ns, 0.005: at
    least 5 ps), computed here from the spec's values, not taken from the product's
    pushout_limit, which the verdicts under test use."""
    frac = float(spec("characterization.pushout")) - 1
    return max(frac * abs(ref_ns), float(spec("characterization.pushout_floor_ns")))


def test_toggling_hold_next_edge_just_inside_and_just_past_either_side():
    lim = _margin(0.14)                              # 14 ps
    assert _tog(150, 0.0, 140 + lim * 1000 - 0.5)[0]
    assert not _tog(150, 0.0, 140 + lim * 1000 + 0.5)[0]
    assert _tog(150, 0.0, 140 - lim * 1000 + 0.5)[0]
    assert not _tog(150, 0.0, 140 - lim * 1000 - 0.5)[0]


def test_toggling_hold_first_edge_late_held_level_lost_or_no_next_edge_fails():
    lim = _margin(0.15)                              # 15 ps
    assert _tog(150 + lim * 1000 - 0.5, 0.0, 140)[0]
    assert not _tog(150 + lim * 1000 + 0.5, 0.0, 140)[0]
    assert not _tog(150, 0.2 * 1.2 + 0.01, 140)[0]   # Q falls, must hold below 20 % VDD
    ok, margins = _tog(150, 0.0, None)
    assert not ok and margins[2] is None and margins[3] is None


# -- the datasheets and the block's SDC state it --------------------------------------------------

def test_datasheets_give_the_clock_slew_limit_per_corner():
    for ch in _committed()["chains"].values():
        for cell in ch["cells"]:
            if cell == chain.KIT_FLOP:
                continue
            page = (ROOT / "docs" / "cells" / f"{cell}.md").read_text()
            assert "## Clock slew" in page, cell
            for c in CORNERS:
                assert re.search(rf"\| {c} \| [^|]+ \| {clocklimit.clock_limit(cell, c, _committed()) * 1000:g} \|",
                                 page), (cell, c)


def test_block_sdc_clock_max_transition_is_within_every_clocked_cells_limit():
    """The block's clock network is held (set_max_transition -clock_path, spec
    sdc.block.clock_max_transition_ns) to at most the lowest CLK max_transition of the
    clocked cells it holds, at every corner."""
    v = (ROOT / "flow" / "block" / "uts_block.v").read_text()
    used = {c for c in re.findall(r"\b(uts_\w+_x\d)\b", v)}
    lim = min(clocklimit.clock_limit(c, k, _committed()) for c in used for k in CORNERS
              if clocklimit.bound(c, k, _committed())[0] is not None)
    assert float(spec("sdc.block.clock_max_transition_ns")) <= lim


# -- the OpenSTA cross-check's verdict: a chain failing where STA passes is listed ---------------

def _sta_data(fail, slack, name="uts_dff_dio_x1"):
    """A chain that never fails without skew (its cells' CLK max_transition is then the
    tables' 1 ns) and fails at `fail` with 50 ps skew, OpenSTA's hold slack there `slack`
    at ff and -10 ps elsewhere (False: no cross-check ran)."""
    d = {"chains": {name: {"cells": [name], "results": {c: [{"skew": 0.0, "fail": None, "pass": 1.25},
                                                             {"skew": 0.05, "fail": fail, "pass": 0.25}]
                                                         for c in CORNERS}}}}
    if slack is not False:
        for c in CORNERS:
            for r in d["chains"][name]["results"][c]:
                r["sta"] = {"fail": (slack if c == "ff" else -0.01) if r["fail"] is not None else None,
                            "pass": 0.01}
    return d


def test_sta_cross_check_just_inside_and_just_past_one_of_many():
    """The chain fails at every corner; STA's hold slack there is negative at tt and ss and,
    at ff, -1 fs (agrees), 0 (misses: a slack of 0 passes) or +1 ps (misses)."""
    assert chain.sta_misses(_sta_data(0.5, -1e-6)) == []
    for s in (0.0, 0.001):
        got = chain.sta_misses(_sta_data(0.5, s))
        assert len(got) == 1 and got[0].startswith("uts_dff_dio_x1 at ff, skew 50 ps: fails at 0.5 ns"), got


def test_sta_cross_check_without_a_result_misses_and_past_the_tables_is_not_judged():
    got = chain.sta_misses(_sta_data(0.5, False))
    assert len(got) == len(CORNERS) and all("no OpenSTA hold check" in g for g in got)
    top = float(spec("limits.max_transition_clock_ns"))
    assert chain.sta_misses(_sta_data(top + 0.01, 0.05)) == []     # beyond the tables' CLK slews
    assert len(chain.sta_misses(_sta_data(top, 0.05))) == 1        # at their end: judged
    assert chain.sta_misses(_sta_data(None, 0.05)) == []            # the chain does not fail


def test_sta_cross_check_above_the_cells_limit_is_the_other_list():
    """A failure without skew lies above its cells' CLK max_transition (the margin below
    it): a passing hold check there is in the second list, not the first."""
    d = _sta_data(None, 0.05)
    for c in CORNERS:
        d["chains"]["uts_dff_dio_x1"]["results"][c][0].update(
            fail=0.5, sta={"fail": 0.002 if c == "ss" else -0.01, "pass": 0.01},
            runs=[{"slew": 0.5, "wrong": 3, "samples": 92, "first": "stage 2 after edge 9: model 0, bench 1"}])
    d["chains"]["uts_dff_dio_x1"]["stages"] = ["uts_dff_dio_x1.D"] * chain.STAGES
    assert chain.chain_limit(d, "uts_dff_dio_x1", "ss") == pytest.approx(0.4)
    assert chain.sta_misses(d) == []
    got = chain.sta_misses(d, above_limit=True)
    assert len(got) == 1 and got[0].startswith("uts_dff_dio_x1 at ss, skew 0 ps: fails at 0.5 ns"), got


# -- the reduced chain in CI: one step past the limit fails, just inside passes, STA agrees ---------

# a chain that fails within the tables' CLK slews, at a corner and skew where OpenSTA's hold
# check agrees with it on both sides of the committed bracket (reports/chain.md)
PLANTED = ("uts_dffs_conv_x1", "ff", 0.05)


def _point(args):
    name, corner, slew, skew = args
    return chain.run_point(chain.by_name(name), corner, slew, skew)


def _planted_result():
    name, corner, skew = PLANTED
    return next(r for r in _committed()["chains"][name]["results"][corner] if r["skew"] == skew)


@pytest.fixture(scope="module")
def planted_points():
    from concurrent.futures import ProcessPoolExecutor
    name, corner, skew = PLANTED
    r = _planted_result()
    assert r["fail"] is not None and r["pass"] is not None, r
    assert r["fail"] <= float(spec("limits.max_transition_clock_ns")), r
    for c in chain.by_name(name).cells:
        chain.netlist_of(c)                     # extracted once, before the two runs
    with ProcessPoolExecutor(2) as ex:
        fail, ok = ex.map(_point, [(name, corner, r["fail"], skew), (name, corner, r["pass"], skew)])
    return r, fail, ok


def test_chain_one_bisection_step_past_its_limit_fails_and_just_inside_passes(planted_points):
    """The committed bracket of the planted chain, run again: its lowest failing slew shifts
    a wrong bit, the highest passing one (one bisection step lower) shifts every bit, as
    committed."""
    r, fail, ok = planted_points
    want = {p["slew"]: p["wrong"] for p in r["runs"]}
    assert not fail.ok and fail.wrong == want[r["fail"]], fail
    assert ok.ok and ok.samples == fail.samples, ok
    assert r["fail"] - r["pass"] == pytest.approx((chain.GRID[1] - chain.GRID[0]) / 2 ** chain.ROUNDS)


def test_sta_hold_check_agrees_with_the_chain_at_both_points(planted_points, tmp_path):
    """OpenSTA on the chain's netlist with the committed Liberty and the same skew: the hold
    check fails at the slew where the chain fails and passes where it passes."""
    r, fail, ok = planted_points
    name, corner, skew = PLANTED
    c = chain.by_name(name)
    assert chain.sta_hold(c, corner, r["fail"], run_dir=tmp_path / "f", skew=skew) < 0
    assert chain.sta_hold(c, corner, r["pass"], run_dir=tmp_path / "p", skew=skew) >= 0


# The chain failures whose OpenSTA hold check passes, within the Liberty's CLK
# max_transition of the chain's cells (STA, slew and hold checks together, passes a
# failing chain) and above it (there only the max_transition check flags them), from the
# committed cross-check. Rows of reports/unmet.md; these tests pass while the lists are
# as listed and fail once they change, so that the rows follow them.
WITHIN_LIMIT_MISSES = ["uts_dffe_conv_x1 at ff, skew 50 ps"]
ABOVE_LIMIT_MISSES = [
    "mixed_dio at ff, skew 0 ps", "mixed_dio at ss, skew 0 ps", "mixed_dio at tt, skew 0 ps",
    "uts_dff_conv_x1 at ff, skew 0 ps", "uts_dff_dio_x1 at tt, skew 50 ps",
    "uts_dffs_conv_x1 at ff, skew 0 ps", "uts_dffs_dio_x1 at ff, skew 0 ps", "uts_dffs_dio_x1 at ss, skew 0 ps",
    "uts_dffs_dio_x1 at ss, skew 50 ps", "uts_dffs_dio_x1 at tt, skew 0 ps", "uts_or2_conv_x1 at ff, skew 50 ps"]


def test_hold_misses_within_the_slew_limit_are_the_listed_ones():
    got = [m.split(": fails")[0] for m in chain.sta_misses(_committed())]
    assert got == WITHIN_LIMIT_MISSES
    row = (ROOT / "reports" / "unmet.md").read_text()
    assert "OpenSTA's hold check of every chain failing within its cells' CLK max_transition (issue 29)" in row


def test_hold_misses_above_the_slew_limit_are_the_listed_ones():
    got = [m.split(": fails")[0] for m in chain.sta_misses(_committed(), above_limit=True)]
    assert got == ABOVE_LIMIT_MISSES
    row = (ROOT / "reports" / "unmet.md").read_text()
    assert "hold check of every failing chain within the tables' CLK slews (issue 29)" in row
