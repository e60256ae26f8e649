"""Use case 2: the critical-charge bench (benches/qcrit.py, qcrit_report.py), the storage
list (storage.py) and the committed table (reports/qcrit.md).

CI runs the reduced set: the committed rows of one flop per variant at the first
corner, the decoder macro's row-OR4 dynamic node, and the TS1 gate-cut planted fault;
each checked by the bracket (two runs: the committed Qcrit less its tolerance must not
upset, plus it must). `make qcrit` runs and writes the whole table.
"""
from __future__ import annotations

import math

import pytest

from uvtspcslice import NETLISTS, pdk
from uvtspcslice.benches import qcrit as Q
from uvtspcslice.benches import qcrit_report as R
from uvtspcslice.library import CELLS
from uvtspcslice.spec import spec
from uvtspcslice.storage import STORAGE, Node, candidates, missing, nodes

FIRST = spec("qcrit.corners")[0]


# -- the storage list ------------------------------------------------------------------------
def _kit_cdl() -> str:
    return (pdk.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()


CLOCKED = sorted(n for n, s in CELLS.items() if s.clock)


@pytest.mark.parametrize("cell", CLOCKED)
def test_every_storing_net_is_listed(cell):
    s = CELLS[cell]
    assert missing((NETLISTS / f"{cell}.sp").read_text(), cell, s.clock, s.outputs) == []


def test_every_storing_net_of_the_kit_flop_is_listed():
    assert missing(_kit_cdl(), R.KIT, "CLK", ("Q", "Q_N")) == []


@pytest.mark.parametrize("cell", sorted(STORAGE))
def test_listed_nodes_are_nets_of_the_schematic(cell):
    text = _kit_cdl() if cell == R.KIT else (NETLISTS / f"{cell}.sp").read_text()
    from uvtspcslice.verify.netmatch import mos_devices
    ports, devs = mos_devices(text, cell)
    nets = set(ports) | {n for d in devs for n in (d.d, d.g, d.s)}
    for n in nodes(cell):
        assert n.name in nets, n
        assert n.phases and set(n.phases) <= {0, 1} and n.kind in ("dynamic", "static")


def test_a_list_without_a_storing_net_fails():
    text = (NETLISTS / "uts_dff_dio_x1.sp").read_text()
    listed = tuple(n for n in nodes("uts_dff_dio_x1") if n.name != "QB")
    assert missing(text, "uts_dff_dio_x1", listed=listed) == ["QB"]
    listed = tuple(n for n in nodes("uts_dff_dio_x1") if n.name != "N1")
    assert missing(text, "uts_dff_dio_x1", listed=listed) == ["N1"]


def test_a_loop_and_a_clocked_stage_are_derived_a_static_gate_and_a_diode_are_not():
    text = """.SUBCKT t CLK A X VDD VSS
MP1 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN1 DN A NF VSS sg13_lv_nmos w=0.5u l=0.13u
MN2 NF NF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 AB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN3 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 L1 L2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN4 L1 L2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 L2 L1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN5 L2 L1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP6 X AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN6 X DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS t
"""
    # DN: a clocked stage read by a gate; L1/L2: a loop; AB: a static inverter of an
    # input; NF: read only by its own diode-connected device; X: a static stage's output
    assert candidates(text, "t", "CLK", ("X",)) == {"DN", "L1", "L2"}
    assert missing(text, "t", "CLK", ("X",), listed=(Node("DN", (1,)),)) == ["L1", "L2"]


def test_an_unlisted_cell_is_named_with_the_fix():
    with pytest.raises(KeyError, match="STORAGE in src/uvtspcslice/storage.py"):
        nodes("nokit_cell")


# -- the strike and the bisection ------------------------------------------------------------
def test_the_pulse_carries_its_charge():
    for tf in (Q.TF, Q.TF_SENSITIVITY):
        ts, cur = Q.pulse_points(10.0, 1e-9, Q.TR, tf)
        area = sum((b - a) * (c + d) / 2 for a, b, c, d in zip(ts, ts[1:], cur, cur[1:])) * 1e15
        assert area == pytest.approx(10.0, rel=1e-9)
        assert Q.delivered(10.0, 50 * tf, Q.TR, tf) == pytest.approx(10.0, rel=1e-6)
        # its peak a few tr in, its tail one tf later at 1/e of the peak's order
        k = max(range(len(cur)), key=cur.__getitem__)
        assert Q.TR < ts[k] - 1e-9 < 5 * Q.TR


def test_the_strike_line_points_the_current_by_the_stored_value():
    out = Q.strike_line("s0", "x0.n", 5.0, 1e-9, remove=True).splitlines()
    assert out[0].startswith("Is0 x0.n m_s0 PWL(") and out[1] == "Vs0 m_s0 0 DC 0"
    into = Q.strike_line("s0", "x0.n", 5.0, 1e-9, remove=False).splitlines()
    assert into[0].startswith("Is0 m_s0 x0.n PWL(") and into[1] == "Vs0 0 m_s0 DC 0"
    with pytest.raises(ValueError, match="tf > tr"):
        Q.strike_line("s0", "n", 5.0, 0, tr=Q.TF, tf=Q.TR)


@pytest.mark.parametrize("got,ok", [(10.0, True), (10.0 * (1 + Q.CHARGE_FRAC * 0.99), True),
                                    (10.0 * (1 + Q.CHARGE_FRAC * 1.01), False),
                                    (10.0 * (1 - Q.CHARGE_FRAC * 0.99), True),
                                    (10.0 * (1 - Q.CHARGE_FRAC * 1.01), False), (None, False)])
def test_the_delivered_charge_check(got, ok):
    assert Q.charge_ok(got, 10.0) is ok


@pytest.mark.parametrize("threshold", [0.05, 1.0, 3.33, 12.8, 25.55, 25.65, 40.0])
def test_bisect_finds_a_threshold_to_its_resolution(threshold):
    calls = []

    def run_round(charges):
        calls.append(dict(charges))
        return {k: q >= threshold for k, q in charges.items()}

    got = Q.bisect(run_round, ["a"])["a"]
    step = (Q.Q_HIGH - Q.Q_LOW) / 2 ** Q.ROUNDS
    if threshold > Q.Q_HIGH:
        assert got is None and len(calls) == 1
    else:
        assert threshold <= got < threshold + step
        assert len(calls) == 1 + Q.ROUNDS


def test_bisect_runs_every_key_in_one_round_each():
    th = {"a": 2.0, "b": 7.5, "c": 99.0}
    calls = []

    def run_round(charges):
        calls.append(sorted(charges))
        return {k: q >= th[k] for k, q in charges.items()}

    got = Q.bisect(run_round, list(th))
    assert got["c"] is None and got["a"] >= 2.0 and got["b"] >= 7.5
    assert calls[0] == ["a", "b", "c"] and all(c == ["a", "b"] for c in calls[1:])


def test_the_rounds_reach_the_resolution():
    res = float(spec("qcrit.resolution_fc"))
    assert Q.resolution_ok()
    assert not Q.resolution_ok(rounds=Q.ROUNDS - 1)
    assert Q.resolution_ok(Q.Q_LOW, Q.Q_LOW + res * 2 ** 3, 3, res)
    assert not Q.resolution_ok(Q.Q_LOW, Q.Q_LOW + res * 2 ** 3 * 1.001, 3, res)


# -- the checks' verdicts: each side of each limit ----------------------------------------------
def test_tolerance_takes_the_larger_term():
    big = 10 * Q.TOL_FC / Q.TOL_FRAC
    assert Q.tolerance(big) == pytest.approx(Q.TOL_FRAC * big)
    assert Q.tolerance(0.1 * Q.TOL_FC / Q.TOL_FRAC) == Q.TOL_FC


@pytest.mark.parametrize("q", [1.0, 20.0])        # the absolute term, then the fraction
@pytest.mark.parametrize("sign", [1, -1])
def test_the_table_check_just_inside_and_just_past(q, sign):
    d = Q.tolerance(q)
    k = ("N1", 0, 1)
    assert Q.table_problems({k: q + sign * d * 0.99}, {k: q}) == []
    assert len(Q.table_problems({k: q + sign * d * 1.01}, {k: q})) == 1


def test_the_table_check_one_row_of_many():
    com = {("N1", 0, 1): 3.0, ("N2", 1, 1): 4.0, ("QB", 0, 0): None}
    good = dict(com)
    assert Q.table_problems(good, com) == []
    for k in com:
        bad = dict(com)
        bad[k] = 10.0 if com[k] is None else None
        probs = Q.table_problems(bad, com)
        assert len(probs) == 1 and str(k) in probs[0]
    assert Q.table_problems({k: v for k, v in com.items() if k[0] != "N2"}, com)[0].endswith("not measured")
    assert "not in the committed" in Q.table_problems({**com, ("X", 1, 0): 3.0}, com)[0]


def test_the_floor_just_inside_and_just_past_one_of_many():
    t = {("N1", 0, 1): 3.0, ("N2", 1, 1): None, ("QB", 0, 0): Q.FLOOR}
    assert Q.floor_problems(t) == []
    t[("QB", 1, 0)] = Q.FLOOR * 0.999
    assert len(Q.floor_problems(t)) == 1 and "QB" in Q.floor_problems(t)[0]


def test_the_report_floor_names_the_cell():
    tab = {"cellA": {("N1", 0, 1): {"tt": 3.0, "ss": Q.FLOOR / 2}}, "cellB": {("X", 1, 0): {"tt": None}}}
    probs = R.report_problems(tab)
    assert len(probs) == 1 and probs[0].startswith("cellA")


@pytest.mark.parametrize("q,low,high,ok", [
    (3.0, False, True, True),        # holds
    (3.0, True, True, False),        # upsets below the bracket: Qcrit lower than the table's
    (3.0, False, False, False),      # no upset above it: Qcrit higher
    (None, False, False, True),      # above the bound, as the table says
    (None, False, True, False)])     # the bound upsets: the table's "above" is wrong
def test_the_bracket_verdict(q, low, high, ok):
    assert (Q.bracket_problem(("N1", 0, 1), q, low, high) is None) is ok


def test_the_bracket_spans_the_tolerance():
    lo, hi = Q.bracket_charges(3.0)
    assert (lo, hi) == (pytest.approx(3.0 - Q.tolerance(3.0)), pytest.approx(3.0 + Q.tolerance(3.0)))
    assert Q.bracket_charges(None) == (None, Q.Q_HIGH)
    assert Q.bracket_charges(0.1)[0] == 0.0


# -- the committed table -----------------------------------------------------------------
@pytest.fixture(scope="module")
def table():
    return R.committed()


def test_the_report_holds_every_cell_and_macro(table):
    names = R.FLOPS + R.GATES + [R.KIT] + [R.macro_spec(v).name for v in R.MACRO_VARIANTS]
    assert sorted(table) == sorted(names)


@pytest.mark.parametrize("cell", R.FLOPS + R.GATES + [R.KIT])
def test_every_listed_node_and_phase_has_a_row_in_every_column(table, cell):
    cols = [c.name for c in R.columns()]
    rows = table[cell]
    for n in nodes(cell):
        for ph in n.phases:
            mine = [k for k in rows if k[0] == n.name and k[2] == ph]
            assert mine, (cell, n.name, ph)
            for k in mine:
                want = [c.name for c in R.columns() if not (c.dynamic_only and n.kind != "dynamic")]
                assert sorted(rows[k]) == sorted(want), (cell, k)
                assert set(want) <= set(cols)


def test_the_committed_table_meets_the_floor(table):
    assert R.report_problems(table) == []


def test_the_report_reads_back_what_it_wrote(tmp_path):
    col = [c.name for c in R.columns()]
    res = {"cells": {"uts_dff_conv_x1": {
        col[0]: [{"node": "N1", "value": 0, "phase": 1, "qcrit": 2.8, "config": "D=1 then D=0", "kind": "dynamic"},
                 {"node": "N1", "value": 1, "phase": 1, "qcrit": None, "config": "D=0", "kind": "dynamic"}],
        col[1]: [{"node": "N1", "value": 0, "phase": 1, "qcrit": 3.1, "config": "x", "kind": "dynamic"},
                 {"node": "N1", "value": 0, "phase": 1, "qcrit": 2.9, "config": "y", "kind": "dynamic"}]}},
        "macros": {}, "physical": {"uts_dff_conv_x1": {"N1": {"cap": 0.9, "spacing": 0.95, "nearest": "N2"}}}}
    path = R.write_report(res, tmp_path / "q.md")
    back = R.committed(path.read_text())
    assert back == {"uts_dff_conv_x1": {("N1", 0, 1): {col[0]: 2.8, col[1]: 2.9}, ("N1", 1, 1): {col[0]: None}}}


# -- CI's reduced runs: one flop per variant, the decoder node, the TS1 fault -----------------
# Each run is a job of its own (one ngspice process at a time), all started together and
# shared among the cores; the tests below read their outcomes.
FLOPS_CI = ["uts_dff_conv_x1", "uts_dff_dio_x1"]


def _flop_job(cell, com, run_dir):
    from uvtspcslice.benches.qcrit_report import cell_inputs
    spec_, net, _, _ = cell_inputs(cell)
    return Q.CellStrikes(spec_, net, FIRST, run_dir).bracket(com)


def _planted_table_job(cell, com, run_dir):
    """A deliberate test bug: the same runs against a copy of the table with one row moved
    past its tolerance each way."""
    from uvtspcslice.benches.qcrit_report import cell_inputs
    spec_, net, _, _ = cell_inputs(cell)
    key = next(k for k, q in com.items() if q is not None)
    cs = Q.CellStrikes(spec_, net, FIRST, run_dir, only=(key[0],))
    mine = {k: q for k, q in com.items() if k[0] == key[0]}
    q = com[key]
    return key, [cs.bracket({**mine, key: moved}) for moved in (q + 3 * Q.tolerance(q), q - 3 * Q.tolerance(q))]


def _macro_job(q, run_dir):
    """The diode-stacked macro's row-OR4 DN holding 1 (the row selected) while CLK is high."""
    from uvtspcslice.macro import macro_dir
    from uvtspcslice.verify.extract import netlist_path
    ms = R.macro_spec("dio")
    net = netlist_path(ms.name, macro_dir(ms) / "pex")      # the session's extraction (conftest._extracted)
    mb = Q.MacroBench(ms, net)
    case = next(c for c in mb.cases if c.inst == mb.row and c.node == "DN" and c.address == mb.word)
    return Q.macro_bracket(ms, net, case, FIRST, q, run_dir, mb)


def _ts1_job(com, run_dir):
    """The diode-stacked OR4's DN, intact and with TS1's gate cut (a layout copy,
    re-extracted), each through the ordinary bench (CellStrikes, its reference check
    on): the intact cell's bracket; the error the bench stops on for the cut copy (the
    catch); which of the copy's configurations the bench refuses, each run alone; and,
    on the ones it takes, the copy's DN rows and their bracket against the committed
    table."""
    from tests.cases import ts1_cut
    from uvtspcslice.benches.qcrit_report import cell_inputs
    from uvtspcslice.sim import SimError
    from uvtspcslice.verify.extract import extract
    cell = ts1_cut.CELL
    spec_, net, _, _ = cell_inputs(cell)
    intact = Q.CellStrikes(spec_, net, FIRST, run_dir / "intact", only=("DN",)).bracket(com)
    cut = extract(ts1_cut.cut_ts1_layout(run_dir / f"{cell}.gds"), cell, run_dir / "pex")
    sch = ts1_cut.cut_schematic()
    try:
        Q.CellStrikes(spec_, cut, FIRST, run_dir / "cut", schematic=sch, only=("DN",))
        caught = None
    except SimError as e:
        caught = str(e)
    dn = next(n for n in nodes(cell) if n.name == "DN")
    taken, refused = [], []
    for k, cfg in enumerate(c for c in Q.gate_configs(spec_) if c.phase in dn.phases):
        try:
            Q.CellStrikes(spec_, cut, FIRST, run_dir / f"alone{k}", schematic=sch, configs=[cfg], only=("DN",))
            taken.append(cfg)
        except SimError:
            refused.append(cfg)
    rows, bracket = None, None
    if taken:
        cs = Q.CellStrikes(spec_, cut, FIRST, run_dir / "taken", schematic=sch, configs=taken, only=("DN",))
        rows = {(r.node, r.value, r.phase): r.qcrit for r in cs.rows()}
        bracket = cs.bracket(com)
    return {"intact": intact, "caught": caught, "taken": [c.label for c in taken],
            "refused": [c.label for c in refused], "rows": rows, "bracket": bracket}


@pytest.fixture(scope="module")
def ci(table, extracted_records, tmp_path_factory):
    from concurrent.futures import ProcessPoolExecutor
    from uvtspcslice.util import cpus
    d = tmp_path_factory.mktemp("qcrit")
    col = lambda cell: R.column_table(table[cell], FIRST)
    dn = {k: q for k, q in col("uts_or4_dio_x1").items() if k[0] == "DN"}
    ms = R.macro_spec("dio")
    mq = table[ms.name][("row OR4 DN", 1, 1)][FIRST]
    with ProcessPoolExecutor(max_workers=cpus()) as ex:
        futs = {"macro": ex.submit(_macro_job, mq, d / "macro"),
                "ts1": ex.submit(_ts1_job, dn, d / "ts1"),
                "planted": ex.submit(_planted_table_job, FLOPS_CI[0], col(FLOPS_CI[0]), d / "planted"),
                **{c: ex.submit(_flop_job, c, col(c), d / c) for c in FLOPS_CI}}
        out = {k: f.result() for k, f in futs.items()}
    out["dn"] = dn
    return out


@pytest.mark.parametrize("cell", FLOPS_CI)
def test_a_flop_holds_its_committed_qcrit(ci, cell):
    assert ci[cell] == []


def test_a_flop_against_a_planted_table_fails_on_each_side(ci):
    key, found = ci["planted"]
    for probs in found:
        assert len(probs) == 1 and str(key) in probs[0], probs


def test_the_decoder_node_holds_its_committed_qcrit(ci):
    assert ci["macro"] is None


def test_the_intact_or4_holds_its_committed_dn_rows(ci):
    assert ci["dn"] and ci["ts1"]["intact"] == []


def test_the_bench_stops_on_the_ts1_cut_before_any_strike(ci):
    """The planted fault is caught by the ordinary bench: its reference run (no strike)
    differs from the model, and the bench stops there."""
    caught = ci["ts1"]["caught"]
    assert caught and "without a strike" in caught, caught


def test_the_ts1_cut_fails_every_setting_with_an_input_high(ci):
    """Each of the cut copy's configurations run alone through the ordinary bench: without
    TS1 the evaluating stack no longer pulls DN to 0, so the model's X is not reached in
    the settings with an input high, which the bench refuses; the one with every input
    low it takes."""
    r = ci["ts1"]
    spec_ = CELLS["uts_or4_dio_x1"]
    dn = next(n for n in nodes("uts_or4_dio_x1") if n.name == "DN")
    cfgs = [c for c in Q.gate_configs(spec_) if c.phase in dn.phases]
    high = [c.label for c in cfgs if any(v for _, v in c.init)]
    assert r["refused"] == high and r["taken"] == [c.label for c in cfgs if c.label not in high], r


def test_the_ts1_cut_changes_the_dn_table_and_fails_its_check(ci):
    """On the settings the bench takes, the cut copy's DN never holds a 0 (its row is
    gone) while DN at 1, which the cut does not touch, stays within its tolerance; the
    table and the bracket against the committed rows both fail."""
    r = ci["ts1"]
    assert r["rows"] is not None, r
    assert ("DN", 0, 1) not in r["rows"] and ("DN", 1, 1) in r["rows"], r["rows"]
    probs = Q.table_problems(r["rows"], ci["dn"])
    assert probs and not [p for p in probs if p.startswith("('DN', 1,")], probs
    assert r["bracket"] and all(p.startswith("('DN', 0,") for p in r["bracket"]), r["bracket"]


def test_the_node_capacitance_reads_the_extracted_net():
    text = "C0 a b 1.5f\nC1 b c 0.25f\nC2 c d 2e-15\nX0 b g s VSS sg13_lv_nmos w=1u l=0.13u\n"
    assert Q.node_cap(text, "b") == pytest.approx(1.75)
    assert Q.node_cap(text, "d") == pytest.approx(2.0)
    assert Q.node_cap(text, "z") == 0.0
    assert math.isfinite(Q.node_cap(text, "c"))


def test_the_columns_name_corners_of_the_spec():
    from uvtspcslice.sim import CORNERS
    cols = R.columns()
    assert {c.corner for c in cols} <= set(CORNERS)
    assert [c.name for c in cols if not c.dynamic_only and c.tf == Q.TF] == list(spec("qcrit.corners"))
    dyn = [c for c in cols if c.dynamic_only]
    assert len(dyn) == 1 and dyn[0].temp == float(spec("qcrit.dynamic_temp_c"))
    assert [c.tf for c in cols if c.tf != Q.TF] == [Q.TF_SENSITIVITY]


def test_a_regenerated_table_is_compared_with_the_committed_one(table):
    """`make qcrit` fails on a figure that moved past its tolerance, naming cell and
    column; one cell moved, the rest equal."""
    import copy
    assert R.changes(table, table) == []
    cell, col = "uts_dff_dio_x1", FIRST
    key = next(k for k, v in table[cell].items() if v.get(col) is not None)
    q = table[cell][key][col]
    for moved, bad in ((q + 0.99 * Q.tolerance(q), False), (q + 1.01 * Q.tolerance(q), True),
                       (q - 1.01 * Q.tolerance(q), True), (None, True)):
        new = copy.deepcopy(table)
        new[cell][key][col] = moved
        found = R.changes(new, table)
        assert bool(found) is bad and all(f.startswith(f"{cell}, {col}:") for f in found), found
    fewer = {k: v for k, v in table.items() if k != cell}
    assert R.changes(fewer, table) == [f"{cell}: in the committed table, not measured"]


# -- docs/qcrit.md's summary against the committed table --------------------------------
def _least_cells(md: str, heading: str) -> dict[str, list[str]]:
    """The first table after `heading` in a page: {first cell: the other cells}."""
    if heading not in md:
        return {}
    lines = md.split(heading, 1)[1].splitlines()
    rows, started = {}, False
    for line in lines:
        if line.startswith("|"):
            started = True
            cells = [c.strip() for c in line.strip("|").split("|")]
            if cells[0] != "cell" and not set(cells[0]) <= set("-"):
                rows[cells[0]] = cells[1:]
        elif started:
            break
    return rows


def docs_summary_problems(doc: str, report: str) -> list[str]:
    """Each figure of docs/qcrit.md's least-Qcrit table (rows 'conv_cell / dio', each
    column 'a / b'; a single cell, one figure) against the summary of reports/qcrit.md
    (the figure before the node in brackets)."""
    rep = {k: [v.split(" (")[0] for v in vals]
           for k, vals in _least_cells(report, "## Summary").items()}
    doc_rows = _least_cells(doc, "## Results")
    if not doc_rows or not rep:
        return [f"no table to compare (docs: {len(doc_rows)} rows, report: {len(rep)} rows)"]
    bad = []
    for head, vals in doc_rows.items():
        name = head.split(" (")[0]
        cells = name.split(" / ")
        names = [cells[0]] + [cells[0].replace("_conv", f"_{c}") for c in cells[1:]]
        for col, v in enumerate(vals[:len(next(iter(rep.values())))]):
            figs = [f.strip() for f in v.split(" / ")]
            if len(figs) != len(names):
                bad.append(f"{head}, column {col + 1}: {v!r} against {len(names)} cells")
                continue
            for n, f in zip(names, figs):
                want = rep.get(n, [None] * (col + 1))[col]
                if f != want:
                    bad.append(f"{n}, column {col + 1}: docs/qcrit.md {f}, reports/qcrit.md {want}")
    return bad


def test_the_docs_summary_quotes_the_committed_table():
    from uvtspcslice import ROOT
    doc = (ROOT / "docs" / "qcrit.md").read_text()
    report = (ROOT / "reports" / "qcrit.md").read_text()
    assert docs_summary_problems(doc, report) == []


def test_the_docs_summary_check_fails_on_one_figure_and_on_a_missing_table():
    from uvtspcslice import ROOT
    doc = (ROOT / "docs" / "qcrit.md").read_text()
    report = (ROOT / "reports" / "qcrit.md").read_text()
    row = next(line for line in report.splitlines() if line.startswith("| uts_dff_dio_x1 |"))
    first = row.split("|")[2].strip().split(" (")[0]
    for step in (0.1, -0.1):
        moved = f"{float(first) + step:.1f}"
        bad = docs_summary_problems(doc, report.replace(row, row.replace(f"| {first} (", f"| {moved} (", 1)))
        assert len(bad) == 1 and bad[0].startswith("uts_dff_dio_x1, column 1:"), (step, bad)
    assert docs_summary_problems(doc, report.replace("## Summary", "## Other")) != []
    assert docs_summary_problems(doc.replace("## Results", "## Other"), report) != []
