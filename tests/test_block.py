"""Our row cells and the decoder macro in a block placed and routed by OpenROAD (ORFS,
ihp-sg13g2), checked by the kit's DRC and LVS and timed by OpenSTA from our Liberty
(benches/block.py; flow/block/). The flow runs once (skipped when its inputs are
unchanged); each check reads its result.

Planted faults: one of our cell schematics damaged in a copy of the LVS schematic
(LVS must fail), a Metal1 sliver planted in a copy of the routed GDS (DRC must report
it, and only it)."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from uvtspcslice.benches import block
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec


@pytest.fixture(scope="module")
def flow():
    return block.run_flow()


@pytest.fixture(scope="module")
def drc_result(flow):
    return block.drc()


@pytest.fixture(scope="module", params=list(CORNERS))
def sta(request, flow):
    return block.sta(request.param)


def test_block_holds_every_row_cell_and_the_macro(flow):
    st = block.stats()
    assert st["missing_row_cells"] == [], f"row cells not in the routed block: {st['missing_row_cells']}"
    assert st["macro"] == 1
    assert st["kit_count"] > 20, "no kit logic around our cells"
    assert st["other"] == {}, f"cells of unknown origin: {st['other']}"


def test_block_routes_without_drc(flow):
    assert block.route_drc() <= spec("tolerances.route_drc_max")


def test_block_kit_drc_clean(drc_result):
    assert len(drc_result.items) <= spec("tolerances.drc_items_max"), \
        f"kit DRC on the routed block: {drc_result.by_rule()} ({drc_result.log})"


def test_block_kit_lvs_matches(flow, tmp_path):
    r = block.lvs(block.lvs_schematic(out=tmp_path / "sch.cdl"), run_dir=tmp_path / "lvs")
    assert r.match, f"LVS {r.verdict}; see {r.log}"


def test_block_timing_positive_slack(sta):
    assert sta["problems"] == [], sta["problems"]
    assert sta["endpoints"] > 50
    wns = spec("tolerances.wns_min_ns")
    assert sta["setup_ws"] > wns, f"setup WNS {sta['setup_ws']} ns at {sta['corner']} ({sta['log']})"
    assert sta["hold_ws"] > wns, f"hold WNS {sta['hold_ws']} ns at {sta['corner']} ({sta['log']})"
    assert sta["drv_violations"] == 0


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
    """Drop the last device of one of our subckts in the cell schematics."""
    m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", cells_text, re.S | re.M | re.I)
    assert m, cell
    body = m.group(0)
    devs = [ln for ln in body.splitlines() if re.match(r"^M\w*\s", ln)]
    assert devs, f"no M device in {cell}"
    damaged = body.replace(devs[-1] + "\n", "", 1)
    assert damaged != body
    return cells_text[:m.start()] + damaged + cells_text[m.end():]


def test_block_lvs_catches_damaged_cell_schematic(flow, tmp_path):
    text = block.cells_cdl_path().read_text()
    bad = _damage_cell(text, "uts_or2_dio_x1")
    r = block.lvs(block.lvs_schematic(bad, out=tmp_path / "sch.cdl"), run_dir=tmp_path / "lvs")
    assert not r.match and r.verdict == "mismatch", r.verdict


def test_block_drc_catches_planted_sliver(flow, drc_result, tmp_path):
    """A 0.10 um Metal1 sliver (M1.a: 0.16 um) planted in a copy of the routed GDS, in a
    free spot between the die edge and the power ring."""
    assert drc_result.items == []
    ly = db.Layout()
    ly.read(str(block.paths()["gds"]))
    top = ly.cell(block.NAME)
    top.shapes(ly.layer(8, 0)).insert(db.DBox(3.0, 3.0, 3.1, 4.0))
    gds = tmp_path / "planted.gds"
    ly.write(str(gds))
    r = block.drc(gds, tmp_path / "drc")
    assert r.items, "planted M1 sliver not reported"
    assert {it.rule for it in r.items} == {"M1.a"}, r.by_rule()
    assert all(2.9 <= it.x <= 3.2 and 2.9 <= it.y <= 4.1 for it in r.items)
