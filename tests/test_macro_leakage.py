"""Use case 3, the macro's half (issue 16): where the decoder macros' idle supply current
flows (benches/macro_leakage.py, reports/macro_leakage.md). CI runs the fine run of the
diode-stacked macro at 25 C with the clock stopped low again and holds it to the committed
figures; a deck of this file's own re-derives the total and each role's current; the
verdicts (the current sum, the word lines' hold time) meet their edge cases."""
from __future__ import annotations


import numpy as np
import pytest

from uvtspcslice import BUILD, pdk
from uvtspcslice.benches import macro_leakage as ML
from uvtspcslice.macro import MacroSpec, macro_dir
from uvtspcslice.spec import spec
from uvtspcslice.verify.extract import netlist_path
from tests import background
from tests.own import ngspice

RUN = {"command": "python -m uvtspcslice x", "commit": "0000000", "diff": "", "started": "2026-12-18 00:00 UTC"}

V = float(spec("corners.tt.vdd_v"))
RECHECK = float(spec("macro_leakage.recheck_tolerance_frac"))
OWN = float(spec("macro_leakage.own_bench_tolerance_frac"))


@pytest.fixture(scope="module")
def committed():
    return {r.key: r for r in ML.load()}


TOP = "uts_dec5to32_dio"


RUN_DIR = BUILD / "test_macro_leakage"


def _netlist():
    """The diode-stacked macro's netlist, extracted once a session (conftest._extracted)."""
    ms = MacroSpec(5, "dio")
    assert ms.name == TOP
    return netlist_path(ms.name, macro_dir(ms) / "pex")


@pytest.fixture(scope="module")
def netlist(extracted_records):
    return _netlist()


def _fine_run(netlist, run_dir):
    return ML.run_one("dio", 25.0, 0, netlist=netlist, run_dir=run_dir, spans=ML.SPANS[:1], long=False)


def _own_run(netlist, run_dir):
    return _own_macro_deck(netlist, TOP, run_dir)


def background_jobs():
    """The bench's fine run and this file's own deck, one ngspice process each, each in
    its own folder."""
    return [("macro leakage fine", _fine_run, [(_netlist(), RUN_DIR / "leak")], "runs"),
            ("macro leakage own", _own_run, [(_netlist(), RUN_DIR / "own")], "runs")]


@pytest.fixture(scope="module")
def runs(netlist):
    """{"again": (Run, its folder), "own": ({role: nA}, nA)}."""
    fine = background.results("macro leakage fine", _fine_run, [(netlist, RUN_DIR / "leak")])[0]
    own = background.results("macro leakage own", _own_run, [(netlist, RUN_DIR / "own")])[0]
    return {"again": (fine, RUN_DIR / "leak"), "own": own}


@pytest.fixture(scope="module")
def again(runs):
    """The diode-stacked macro at tt, 25 C, clock stopped low: the fine run (the first span)."""
    return runs["again"]


def test_the_fine_run_again_equals_the_committed_figures(again, committed):
    """Total, each role's current and every recorded level at the first span, within
    macro_leakage.recheck_tolerance_frac (levels: of VDD)."""
    again, _ = again
    old = committed[again.key]
    k = ML.span_key(ML.SPANS[0])
    assert again.total_na[k] == pytest.approx(old.total_na[k], rel=RECHECK)
    new_roles, old_roles = ML.by_role(again, k), ML.by_role(old, k)
    assert set(new_roles) == set(old_roles)
    for role, (n, i) in new_roles.items():
        assert n == old_roles[role][0]
        assert abs(i - old_roles[role][1]) <= RECHECK * abs(old.total_na[k]), (role, i, old_roles[role])
    for inst, nets in again.nets_v[k].items():
        for p, lv in nets.items():
            assert abs(lv - old.nets_v[k][inst][p]) <= RECHECK * V, (inst, p, lv)
    assert again.selected[k] == old.selected[k] == [22]


ROLES = (("uts_or", "row OR4"), ("uts_predec", "predecoder"), ("uts_sdffr", "register flop"),
         ("uts_clkbuf", "clock buffer"), ("uts_wldrv_x4", "CLKB inverter"), ("uts_wldrv_x2", "word-line driver"),
         ("uts_tielo", "tie-low"))


def _own_macro_deck(netlist, top: str, run_dir) -> tuple[dict, float]:
    """This test's own bench of the extracted macro: the top cell's body at the top level,
    every instance's VDD pin fed through one 0 V source per role (its own table above), the
    wiring capacitance to VDD through one more; two reset cycles, then addresses 0, 11 and 22
    (EN high) at the macro clock, the clock stopped low after its falling edge; each
    source's mean current over the first span's last third. Returns {role: nA} and the
    VDD source's nA."""
    P = float(spec("clocks.macro_period_ns"))
    tr = float(spec("clocks.clock_transition_ns"))
    ti = float(spec("clocks.input_transition_ns"))
    span = float(spec("macro_bench.idle_full_ns"))
    text = netlist.read_text()
    ports, body, inside, cells = {}, [], False, {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            ports[t[1]] = t[2:]
            inside = t[1] == top
            continue
        if inside and t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0][0] == "X":
            cells[t[0]] = t[-1]
            body.append(t)
        elif inside and t and t[0][0] == "C":
            body.append(t)
    fix = lambda n: n.replace("#", "_h").replace("/", "_s_").replace("[", "_").replace("]", "")
    role = lambda c: next(r for pre, r in ROLES if c.startswith(pre))
    out = []
    for t in body:
        if t[0][0] == "X":
            nets = [f"vr_{role(t[-1]).replace(' ', '_').replace('-', '_')}" if p == "VDD" else fix(n)
                    for p, n in zip(ports[t[-1]], t[1:-1])]
            out.append(" ".join([t[0], *nets, t[-1]]))
        else:
            out.append(" ".join([t[0], *("vr_wiring" if n == "VDD" else fix(n) for n in t[1:3]), t[3]]))
    addr = [None, None, 0, 11, 22]                   # None: a reset cycle
    n = len(addr)
    clk = ["0 0"] + [f"{k * P + P / 2:g}n 0 {k * P + P / 2 + tr:g}n {V} {(k + 1) * P:g}n {V} {(k + 1) * P + tr:g}n 0"
                     for k in range(n + 1)]
    stop = (n + 1) * P + tr

    def src(name, bits):
        pts, prev = ["0 0"], bits[0]
        for k, b in enumerate(bits):
            pts.append(f"{k * P + P / 4:g}n {prev * V} {k * P + P / 4 + ti:g}n {b * V}")
            prev = b
        return f"V{name} {name} 0 PWL({' '.join(pts)})"
    L = [f"* own bench of {top}: idle supply current by role", f".lib {pdk.models_lib()} {spec('corners.tt.model')}",
         f".temp {spec('leakage.temps_c')[0]}", f".include {netlist.resolve()}", f"Vvdd VDD 0 {V}", "Vvss VSS 0 0",
         f"Vclk CLK 0 PWL({' '.join(clk)})",
         src("RN", [0 if a is None else 1 for a in addr]), src("EN", [0 if a is None else 1 for a in addr]),
         "VSE SE 0 0", "VSI SI 0 0"]
    L += [src(f"A{b}", [0 if a is None else (a >> b) & 1 for a in addr]) for b in range(5)]
    rnames = sorted({r for _, r in ROLES}) + ["wiring"]
    sid = {r: f"Vs{k}" for k, r in enumerate(rnames)}
    L += [f"{sid[r]} VDD vr_{r.replace(' ', '_').replace('-', '_')} 0" for r in rnames]
    L += out + [f"Cw{k} WL_{k} 0 {spec('loads.word_line_pf')}p" for k in range(32)] + [f"Cso SO 0 {spec('loads.so_pf')}p"]
    win = f"from={stop + span * 2 / 3:g}n to={stop + span:g}n"
    # KLU: every figure the same as with Sparse to 6 digits, 1.3x faster (153 s of CPU against 200 s, one core)
    L += [".options klu", ".control", f"tran {spec('macro_bench.tstep_reduced_ns')}n {stop + span + 0.01:g}n",
          f"meas tran tot avg i(Vvdd) {win}"] + [f"meas tran m{k} avg i({sid[r]}) {win}" for k, r in enumerate(rnames)]
    L += ["echo OWN $&tot " + " ".join(f"$&m{k}" for k in range(len(rnames))), ".endc", ".end"]
    out = ngspice(L, run_dir)
    vals = [float(x) for x in next(l for l in out.splitlines() if l.startswith("OWN")).split()[1:]]
    got = {r: vals[1 + k] * 1e9 for k, r in enumerate(rnames)}
    got["wiring capacitance to VDD (top cell)"] = got.pop("wiring")
    return got, -vals[0] * 1e9


@pytest.fixture(scope="module")
def own(runs):
    return runs["own"]


def test_own_bench_gives_each_role_its_current(own, committed):
    """The diode-stacked macro at 25 C, clock stopped low, first span: the total and each
    role's current by this file's own deck within macro_leakage.own_bench_tolerance_frac of
    the committed one, which a current given to the wrong role, a factor of 2 or a swapped
    sign is not (the row OR4s carry most of it, the predecoders return current)."""
    roles, total = own
    r = committed[f"uts_dec5to32_dio/{spec('macro_leakage.corner')}/{spec('leakage.temps_c')[0]:g}/low"]
    k = ML.span_key(ML.SPANS[0])
    assert total == pytest.approx(r.total_na[k], rel=OWN)
    theirs = {role: i for role, (_, i) in ML.by_role(r, k).items()}
    assert set(theirs) == set(roles)
    for role, i in roles.items():
        assert abs(i - theirs[role]) <= OWN * abs(theirs[role]), (role, i, theirs[role])


def test_sum_check_edges():
    parts = {"a": 60.0, "b": 40.0}
    tol = ML.SUM_TOL
    assert ML.sum_problem(100.0, parts) is None
    assert ML.sum_problem(100.0 * (1 + 0.9 * tol), parts) is None
    assert ML.sum_problem(100.0 * (1 - 0.9 * tol), parts) is None
    assert ML.sum_problem(100.0 * (1 + 1.1 * tol), parts)          # the source draws more than the parts
    assert ML.sum_problem(100.0 * (1 - 1.1 * tol), parts)          # ... or less
    assert ML.sum_problem(-100.0, {"a": -60.0, "b": -40.0}) is None   # an idle returning current
    assert ML.sum_problem(100.0, {"a": 60.0})                       # a part lost


def _lines(t, **ys):
    return {"time": np.asarray(t), **{k: np.asarray(v) for k, v in ys.items()}}


def test_hold_time_edges_and_both_orders_the_first_line_wins():
    P = ML.MB.PERIOD
    d = ML.DRIFT * V
    t = [0.0, 1e-9, 1e-9 + P / 2 + 1e-12, 2e-6, 4e-6, 6e-6]
    stop = 1e-9
    inside_low = _lines(t, WL_0=[0, 0, 0, 0.99 * d, 0.99 * d, 0.99 * d], WL_1=[V] * 6)
    assert ML.hold_time(inside_low, stop, V, {1}) == (None, "")
    past_low = _lines(t, WL_0=[0, 0, 0, 0, 1.01 * d, 1.01 * d], WL_1=[V] * 6)
    h, what = ML.hold_time(past_low, stop, V, {1})
    assert h == pytest.approx((2e-6 - stop) * 1e9) and what == "WL[0] rose"   # the last instant within
    inside_high = _lines(t, WL_0=[0] * 6, WL_1=[V, V, V, V - 0.99 * d, V - 0.99 * d, V - 0.99 * d])
    assert ML.hold_time(inside_high, stop, V, {1}) == (None, "")
    past_high = _lines(t, WL_0=[0] * 6, WL_1=[V, V, V, V, V, V - 1.01 * d])
    h, what = ML.hold_time(past_high, stop, V, {1})
    assert h == pytest.approx((4e-6 - stop) * 1e9) and what == "WL[1] fell"
    # the earlier of two lines, whichever comes first in the record
    a = dict(WL_0=[0, 0, 0, 0, 1.01 * d, 1.01 * d], WL_1=[V, V, V, V, V, V - 1.01 * d])
    for order in (a, dict(reversed(list(a.items())))):
        h, what = ML.hold_time(_lines(t, **order), stop, V, {1})
        assert what == "WL[0] rose", order
    b = dict(WL_0=[0, 0, 0, 0, 0, 1.01 * d], WL_1=[V, V, V, V, V - 1.01 * d, V - 1.01 * d])
    for order in (b, dict(reversed(list(b.items())))):
        h, what = ML.hold_time(_lines(t, **order), stop, V, {1})
        assert what == "WL[1] fell", order
    # off its rail before the last evaluation settled (half a period after the stop): not counted
    early = _lines(t, WL_0=[0, 1.5 * d, 0, 0, 0, 0], WL_1=[V] * 6)
    assert ML.hold_time(early, stop, V, {1}) == (None, "")


def test_report_is_written_from_the_committed_data(committed):
    text = ML.REPORT.read_text()
    body = lambda s: s[s.index("## Totals"):]
    assert body(ML.report(list(committed.values()), RUN)) == body(text)


def test_missing_data_fails_with_its_fix(tmp_path):
    with pytest.raises(FileNotFoundError, match="make macro-leakage"):
        ML.load(tmp_path / "none.json")
    with pytest.raises(FileNotFoundError, match="make macro"):
        ML.run_one("dio", 25.0, 0, netlist=tmp_path / "none.pex.spice", run_dir=tmp_path / "r")


def test_a_garbled_log_fails(again):
    """The CI run's log with a measurement lost, a value garbled, a value cut off: each an
    error, not a zero."""
    r, d = again
    log = d / "fine.log"
    text = log.read_text()
    lines = [l for l in text.splitlines() if l.startswith("R ")]
    names = [t for l in lines for t in l.split()[1::2]]
    assert ML.read_values(log, names)                     # as written, every value is there
    first = lines[0].split()
    for bad, what in ((text.replace(f" {first[1]} ", f" {first[1]}_x ", 1), "missing"),
                      (text.replace(f" {first[2]}", " nan_x", 1), "not a number"),
                      (text.replace(lines[0], " ".join(first[:-1]), 1), "unpaired")):
        log.write_text(bad)
        with pytest.raises(RuntimeError, match=what):
            ML.read_values(log, names)
    log.write_text(text)
