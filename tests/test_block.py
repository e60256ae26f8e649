"""Our row cells and the decoder macro in a block placed and routed by OpenROAD (ORFS,
ihp-sg13g2), checked by the kit's DRC and LVS and timed by OpenSTA from our Liberty
(benches/block.py; flow/block/). The flow runs once (skipped when its inputs are
unchanged); each check reads its result.

Planted faults: one of our cell schematics damaged in a copy of the LVS schematic
(LVS must fail), a Metal1 sliver planted in a copy of the routed GDS (DRC must report
it, and only it). The verdict (block.verdict) reads its limits from the spec's
[tolerances]: each is tried just past and just inside, at each corner with the others
passing."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice import BUILD
from uvtspcslice.benches import block
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import load, spec
from tests import background
from tests.cases import damage


RUN = BUILD / "test_block"


def _flow_and_drc(d: Path) -> dict:
    """The flow (ORFS, skipped when current), the kit DRC of the routed block and of the
    planted sliver's copy (test_block_drc_catches_planted_sliver)."""
    block.run_flow()
    return {"drc": block.drc(), "sliver": _sliver_drc(d / "sliver")}


def _checks(d: Path) -> dict:
    """After the flow (block.run_flow waits for it, or finds it current): the block's six
    kit LVS comparisons (the intact schematic, a cell's device dropped, each BLOCK_SWAPS
    swap) and OpenSTA at every corner."""
    block.run_flow()
    return {"lvs": _lvs_runs(d / "lvs"), "sta": {c: block.sta(c, run_dir=d / f"sta_{c}") for c in CORNERS}}


def background_jobs():
    return [("block flow", _flow_and_drc, [(RUN,)], "flow"), ("block checks", _checks, [(RUN,)], "checks")]


@pytest.fixture(scope="module")
def flow():
    return background.results("block flow", _flow_and_drc, [(RUN,)])[0]


@pytest.fixture(scope="module")
def checks(flow):
    return background.results("block checks", _checks, [(RUN,)])[0]


@pytest.fixture(scope="module")
def drc_result(flow):
    return flow["drc"]


@pytest.fixture(scope="module", params=list(CORNERS))
def sta(request, checks):
    return checks["sta"][request.param]


def test_block_holds_every_row_cell_and_the_macro(flow):
    st = block.stats()
    assert st["missing_row_cells"] == [], f"row cells not in the routed block: {st['missing_row_cells']}"
    assert st["macro"] == 1
    assert block.verdict(_passing(stats=st)) == [], "no kit logic around our cells"
    assert st["other"] == {}, f"cells of unknown origin: {st['other']}"


def test_block_routes_without_drc(flow):
    n = block.route_drc()
    assert block.verdict(_passing(route_drc=n)) == []


def test_block_kit_drc_clean(drc_result):
    res = _passing(drc_items=len(drc_result.items), drc_rules=drc_result.by_rule(), drc_log=str(drc_result.log))
    assert block.verdict(res) == []


def _lvs_runs(d: Path) -> dict:
    """The kit LVS of the routed block against its schematic and against each damaged copy
    below (a cell's last device dropped; each BLOCK_SWAPS swap), one kit run each, one
    after the other in this job (the batch of verify/lvs.run_lvs_batch does not match the
    intact block: 14 nets of the renamed copy pair with none of the schematic's, not
    looked into): {name: (the cell schematics' text changed, LvsResult)}."""
    from tests.test_lvs import swapped_subckt
    text = block.cells_cdl_path().read_text()
    copies = {"intact": text, "damaged": _damage_cell(text, "uts_or2_dio_x1")}
    copies.update({swap: swapped_subckt(text, *swap) for swap in BLOCK_SWAPS})
    out = {}
    for k, (name, t) in enumerate(copies.items()):
        run = d / f"run{k}"
        run.mkdir(parents=True, exist_ok=True)
        cells = None
        if name != "intact":
            cells = run / "cells.cdl"
            cells.write_text(t)
        out[name] = (t != text, block.lvs(block.lvs_schematic(cells, out=run / "sch.cdl"), run_dir=run / "lvs"))
    return out


@pytest.fixture(scope="module")
def lvs_runs(checks):
    return checks["lvs"]


def test_block_kit_lvs_matches(lvs_runs):
    _, r = lvs_runs["intact"]
    assert r.match, f"LVS {r.verdict}; see {r.log}"


def test_block_timing_positive_slack(sta):
    """Setup and hold WNS above the spec's limit, no OpenSTA warning, no slew or load
    violator, and timed with what the spec says: 6_final.sdc against [sdc.block], the
    SPEF's RC rules against the corner's, at least tolerances.block_endpoints_min endpoints
    timed (block.timing_problems)."""
    assert block.timing_problems(sta) == []


def test_block_our_cells_are_timed(sta):
    """Every data output of our logic cells and of the macro lies on a timed path
    (finite slack), so the positive slack above covers them."""
    from uvtspcslice.library import get
    untimed = [p for p, v in sta["pins"].items()
               if v["master"] == block.MACRO.name or get(v["master"]).kind in ("logic", "domino", "ff")
               if not (v["max"] < float("inf") and v["min"] < float("inf"))]
    assert untimed == []
    masters = {v["master"] for v in sta["pins"].values()}
    assert set(block.row_cells()) <= masters | {"uts_tiehi", "uts_tielo"}


# -- planted faults ----------------------------------------------------------------------

def _damage_cell(cells_text: str, cell: str) -> str:
    """A deliberate test bug: the last device of one of our subckts dropped from a copy of
    the cell schematics."""
    m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", cells_text, re.S | re.M | re.I)
    assert m, cell
    body = m.group(0)
    devs = [ln for ln in body.splitlines() if re.match(r"^M\w*\s", ln)]
    assert devs, f"no M device in {cell}"
    damaged = body.replace(devs[-1] + "\n", "", 1)
    assert damaged != body
    return cells_text[:m.start()] + damaged + cells_text[m.end():]


def test_block_lvs_catches_damaged_cell_schematic(lvs_runs):
    changed, r = lvs_runs["damaged"]
    assert changed
    assert not r.match and r.verdict == "mismatch", r.verdict


# one swap per cell kind the macro does not hold (tests/test_macro.py swaps its leaves): the
# block instantiates every row cell by position in 6_final.cdl
BLOCK_SWAPS = [("uts_and2_dio_x1", "CLK", "X"), ("uts_dff_conv_x1", "CLK", "D"), ("uts_or2_conv_x1", "A", "X"),
               ("uts_tielo", "LO", "VSS")]


@pytest.mark.parametrize("cell,a,b", BLOCK_SWAPS)
def test_block_lvs_fails_a_cell_with_two_ports_swapped(lvs_runs, cell, a, b):
    """A copy of the cell schematics with two ports of one cell's .SUBCKT line swapped (a
    deliberate test bug, tests/test_lvs.py): the cell alone would still match, the block,
    which instantiates it by position, must not."""
    changed, r = lvs_runs[(cell, a, b)]
    assert changed
    assert r.verdict == "mismatch", f"{cell} {a}/{b}: LVS says {r.verdict} (log {r.log})"


def _sliver_drc(d: Path):
    """A deliberate test bug in a copy of the routed GDS: a Metal1 sliver one grid step
    narrower than M1.a (0.155 um against 0.16 um) in a free spot between the die edge and
    the power ring, beside a twin sliver of exactly M1.a's width 2 um above it, which must
    pass. The kit DRC runs on the Metal1 of the copy's corner that holds them."""
    from uvtspcslice.build import atomic_write_gds
    ly = db.Layout()
    ly.read(str(block.paths()["gds"]))
    top = ly.cell(block.NAME)
    w = damage.M1_WIDTH_UM
    top.shapes(ly.layer(8, 0)).insert(db.DBox(3.0, 3.0, 3.0 + w - damage.GRID_UM, 4.0))
    top.shapes(ly.layer(8, 0)).insert(db.DBox(3.0, 6.0, 3.0 + w, 7.0))
    # the kit DRC of the whole block runs beside it (drc_result); here the Metal1 of the
    # copy around both slivers, clipped out under the block's name (the clip cuts the top
    # metals' ring, which would read as width errors of the clip's own making)
    corner = ly.cell(ly.clip(top.cell_index(), db.DBox(2.5, 2.5, 4.0, 7.5)))
    corner.flatten(True)
    m1 = ly.layer(8, 0)
    for li in ly.layer_indexes():
        if li != m1:
            corner.shapes(li).clear()
    top.name = f"{block.NAME}_whole"
    corner.name = block.NAME
    d.mkdir(parents=True, exist_ok=True)
    gds = atomic_write_gds(ly, d / "planted.gds", corner)
    return block.drc(gds, d / "drc")


def test_block_drc_catches_planted_sliver(flow, drc_result):
    """The planted sliver's copy (_sliver_drc): only M1.a, only at the narrow sliver."""
    assert drc_result.items == []
    r = flow["sliver"]
    assert r.items, "planted M1 sliver not reported"
    assert {it.rule for it in r.items} == {"M1.a"}, r.by_rule()
    assert all(2.9 <= it.x <= 3.2 and 2.9 <= it.y <= 4.1 for it in r.items), "the twin of M1.a's width was flagged"


# -- the verdict: the spec's limits, just past and just inside ------------------------------

PS = 0.001          # 1 ps


def _sta(corner: str, data: dict | None = None) -> dict:
    tol = (data or load())["tolerances"]
    return {"corner": corner, "setup_ws": tol["wns_min_ns"] + PS, "hold_ws": tol["wns_min_ns"] + PS,
            "problems": [], "drv_violations": tol["drv_violations_max"], "spec_problems": [],
            "endpoints": tol["block_endpoints_min"]}


def _passing(data: dict | None = None, **kw) -> dict:
    """A block result just inside every limit of the spec (or of a spec copy)."""
    data = data or load()
    tol = data["tolerances"]
    from uvtspcslice.sim import corners_from
    res = {"drc_items": tol["drc_items_max"], "route_drc": tol["route_drc_max"], "lvs": "match",
           "stats": {"kit_count": tol["block_kit_cells_min"]},
           "sta": {c: _sta(c, data) for c in corners_from(data)}}
    res.update(kw)
    return res


def test_verdict_just_inside_passes():
    assert block.verdict(_passing()) == []


@pytest.mark.parametrize("item,key", [("drc_items", "drc_items_max"), ("route_drc", "route_drc_max")])
def test_verdict_one_item_too_many_fails(item, key):
    res = _passing()
    res[item] = spec(f"tolerances.{key}") + 1
    bad = block.verdict(res)
    assert len(bad) == 1 and f"tolerances.{key}" in bad[0], bad


def test_verdict_lvs_mismatch_fails():
    assert block.verdict(_passing(lvs="mismatch"))


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_verdict_wns_at_one_corner(corner, kind):
    """WNS 1 ps below the spec's limit at one corner fails (the others passing); at the
    limit itself it fails (it must exceed it); 1 ps above passes."""
    wns = spec("tolerances.wns_min_ns")
    for got, ok in ((wns - PS, False), (wns, False), (wns + PS, True)):
        res = _passing()
        res["sta"][corner][f"{kind}_ws"] = got
        bad = block.verdict(res)
        assert (bad == []) == ok, (got, bad)
        if not ok:
            assert len(bad) == 1 and bad[0].startswith(f"{corner}: {kind} WNS"), bad


@pytest.mark.parametrize("corner", list(CORNERS))
def test_verdict_sta_warning_violator_or_spec_problem_at_one_corner(corner):
    for field, val, key in (("problems", ["Warning: x"], "sta_warnings_max"),
                            ("drv_violations", spec("tolerances.drv_violations_max") + 1, "drv_violations_max"),
                            ("spec_problems", ["6_final.sdc: timing derate -late 1.05, spec 1"], None)):
        res = _passing()
        res["sta"][corner][field] = val
        bad = block.verdict(res)
        assert len(bad) == 1 and bad[0].startswith(f"{corner}:") and (key is None or key in bad[0]), bad


def test_verdict_reads_the_spec():
    """A spec copy with other limits moves the verdict: one DRC item, one router
    violation and a WNS of -1 ps pass where the copy allows them; a corner the copy adds
    has no STA and fails (a new spec corner is not skipped)."""
    d = copy.deepcopy(load())
    d["tolerances"]["drc_items_max"] = 1
    d["tolerances"]["route_drc_max"] = 1
    d["tolerances"]["wns_min_ns"] = -0.002
    res = _passing(drc_items=1, route_drc=1)
    for c in res["sta"].values():
        c["setup_ws"] = c["hold_ws"] = -PS
    assert block.verdict(res, d) == []
    assert len(block.verdict(res)) == 2 + 2 * len(CORNERS)
    d = copy.deepcopy(load())
    d["corners"]["sf"] = dict(d["corners"]["tt"], model="mos_sf")
    assert block.verdict(_passing(), d) == ["no STA at the spec corner sf"]


# -- what the verdict cannot read fails ---------------------------------------------------------

def test_verdict_kit_cells_and_endpoints_just_inside_and_just_past():
    tol = load()["tolerances"]
    assert block.verdict(_passing(stats={"kit_count": tol["block_kit_cells_min"]})) == []
    bad = block.verdict(_passing(stats={"kit_count": tol["block_kit_cells_min"] - 1}))
    assert len(bad) == 1 and "block_kit_cells_min" in bad[0], bad
    res = _passing()
    c = list(CORNERS)[-1]
    res["sta"][c]["endpoints"] = tol["block_endpoints_min"] - 1
    bad = block.verdict(res)
    assert len(bad) == 1 and bad[0].startswith(f"{c}: ") and "block_endpoints_min" in bad[0], bad

@pytest.mark.parametrize("value", [float("inf"), float("nan"), None, "missing"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_verdict_fails_a_worst_slack_it_cannot_read(kind, value):
    """Nothing constrained gives OpenSTA's infinite worst slack; a lost key or a value not
    read is as bad: each fails, at one corner, the others passing."""
    res = _passing()
    c = list(CORNERS)[0]
    if value == "missing":
        del res["sta"][c][f"{kind}_ws"]
    else:
        res["sta"][c][f"{kind}_ws"] = value
    bad = block.verdict(res)
    assert len(bad) == 1 and bad[0].startswith(f"{c}: no {kind} worst slack"), bad


ROUTE_KEY = "detailedroute__route__drc_errors"


@pytest.mark.parametrize("json_n,listed", [(3, 1), (1, 3)])
def test_route_drc_both_orders_is_the_greater_of_the_metric_and_the_report(json_n, listed):
    import json
    rpt = "".join(f"violation type: Short\n  srcs: x\n" for _ in range(listed))
    assert block.parse_route_drc(json.dumps({ROUTE_KEY: json_n}), rpt) == 3


def test_route_drc_without_its_metric_or_with_a_garbled_one_fails():
    import json
    with pytest.raises(ValueError, match=ROUTE_KEY):
        block.parse_route_drc(json.dumps({"other": 0}), None)
    with pytest.raises(json.JSONDecodeError):
        block.parse_route_drc('{"' + ROUTE_KEY + '": 0', None)        # cut short
    with pytest.raises(ValueError):
        block.parse_route_drc(json.dumps({ROUTE_KEY: "many"}), None)
