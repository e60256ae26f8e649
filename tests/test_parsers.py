"""The parsers of tool output, on real outputs of the tools kept in tests/fixtures/
(provenance in tests/fixtures/README.md). Each parser reads a good and a bad run and
must judge them apart."""
import math
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice.benches.block import parse_route_drc, parse_sta_log
from uvtspcslice.library import get
from uvtspcslice.verify import sta
from uvtspcslice.verify.drc import DrcResult, parse_lyrdb
from uvtspcslice.verify.lvs import parse_verdict
from tests.cases.layouts import placed_gds

FIX = Path(__file__).resolve().parent / "fixtures"
HEIGHT = 3.78
OR2_W = 3.84        # uts_or2_conv_x1: 8 sites of 0.48 um
CELLS = [("uts_or2_conv_x1", "X"), ("uts_dff_conv_x1", "Q")]    # the cells of the sta_cells_* runs


def text(name: str) -> str:
    return (FIX / name).read_text()


# -- kit DRC (run_drc.py lyrdb) ------------------------------------------------------

def test_drc_lyrdb_clean_has_no_items():
    """tap | uts_tap | tap: the report lists every rule category but no item."""
    assert text("drc_tap_clean_full.lyrdb").count("<category>") > 800
    items = parse_lyrdb(FIX / "drc_tap_clean_full.lyrdb")
    assert items == []
    assert DrcResult(items, FIX / "drc_tap_clean_full.lyrdb").ok


def test_drc_lyrdb_missing_truncated_or_garbled_fails(tmp_path):
    """No report, half a report, and a report whose rule categories or top cell were cut
    out: each an error, never a clean DRC."""
    import xml.etree.ElementTree as ET
    with pytest.raises(FileNotFoundError):
        parse_lyrdb(tmp_path / "none.lyrdb")
    whole = text("drc_tap_clean_full.lyrdb")
    half = tmp_path / "half.lyrdb"
    half.write_text(whole[:len(whole) // 2])
    with pytest.raises(ET.ParseError):
        parse_lyrdb(half)
    for cut in ("categories", "top-cell"):
        root = ET.fromstring(whole)
        root.remove(root.find(cut))
        g = tmp_path / f"no_{cut}.lyrdb"
        g.write_text(ET.tostring(root, encoding="unicode"))
        with pytest.raises(ValueError, match="not a whole KLayout report database"):
            parse_lyrdb(g)


def test_drc_lyrdb_planted_m1_spacing_gives_two_m1b_items():
    """tap | uts_or2_conv_x1 with a Metal1 bar 0.10 um from X | tap."""
    items = parse_lyrdb(FIX / "drc_or2_m1cut_full.lyrdb")
    res = DrcResult(items, FIX / "drc_or2_m1cut_full.lyrdb")
    assert not res.ok
    assert res.by_rule() == {"M1.b": 2}
    # the report gives each item in the frame of the cell it lies in (<cell>uts_or2_conv_x1
    # </cell>), placed by <trans>r0 *1 0.96,0</trans> in the top: the location is the mean of
    # the edge pair's points moved into the top, inside the OR2's box (x 0.96..4.80)
    local = [(3.55, 1.13), (3.53, 1.63)]
    assert [(round(i.x, 3), round(i.y, 3)) for i in items] == [(4.51, 1.13), (4.49, 1.63)]
    assert [tuple(round(v, 3) for v in i.local) for i in items] == local
    assert all(0.96 <= i.x <= 0.96 + OR2_W and 0 <= i.y <= HEIGHT for i in items)
    assert {(i.cell, i.trans, i.complete) for i in items} == {("uts_or2_conv_x1", "r0 *1 0.96,0", False)}


# fx_placed (drc_or2_placed_full.lyrdb): the same OR2 fault in two placements, one Metal1
# fault in the top; its layout is drawn here from the generator (no GDS is committed)
PLACED_RDB = FIX / "drc_or2_placed_full.lyrdb"
OR2_TOP = {"row0": [(8.35, 1.13), (8.33, 1.63)],          # r0 at (4.80, 0)
           "row3": [(14.11, 13.99), (14.09, 13.49)]}      # m0 at (10.56, 15.12): y = 15.12 - y
TOP_ITEM = (2.35, 24.18)    # mean of (2.4,23.68;2.4,24.68)|(2.3,24.68;2.3,23.68), in the top
LAYOUT_FILES = re.compile(r"\.(gds|gds2|gdsii|oas|oasis)(\.gz)?$", re.I)


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """(report, layout it was made on): the layout drawn now by tests/cases/layouts.py."""
    return PLACED_RDB, placed_gds(tmp_path_factory.mktemp("placed") / "fx_placed.gds")


def edges_off_metal1(rdb: Path, gds: Path) -> list[str]:
    """The report's edge pairs that do not lie on the Metal1 outline of the cell they are
    reported in (in that cell's frame): empty when `gds` is the layout the kit checked."""
    ly = db.Layout()
    ly.read(str(gds))
    m1 = ly.layer(8, 0)
    out = []
    for item in ET.parse(rdb).getroot().iter("item"):
        name = (item.findtext("cell") or "").strip().split(":")[0]
        cell = ly.cell(name)
        outline = db.Region(cell.begin_shapes_rec(m1)).merged().edges() if cell else db.Edges()
        for v in item.iter("value"):
            for e in re.findall(r"\(([^()]*;[^()]*)\)", v.text or ""):
                edge = db.Edges(db.DEdge.from_s(f"({e})").to_itype(ly.dbu))
                if not (edge - outline).is_empty():
                    out.append(f"{name}: ({e})")
    return out


def test_the_drawn_layout_is_the_one_the_report_was_made_on(placed, tmp_path):
    """Every edge the kit reported lies on the drawn layout's Metal1, in the cell it names;
    a drawing with the OR2's bar 0.12 um from X (another layout) leaves them off it."""
    assert edges_off_metal1(*placed) == []
    other = placed_gds(tmp_path / "fx_placed.gds", gap=0.12)
    off = edges_off_metal1(PLACED_RDB, other)
    assert off and all(o.startswith("uts_or2_conv_x1:") for o in off), off


def layout_files(paths: list[str]) -> list[str]:
    return [p for p in paths if LAYOUT_FILES.search(p)]


def test_no_layout_file_is_committed():
    """The project commits no GDS or OASIS (its layouts are drawn by code)."""
    tracked = subprocess.run(["git", "ls-files"], capture_output=True, text=True, check=True,
                             cwd=FIX.parents[1]).stdout.splitlines()
    assert len(tracked) > 100 and "tests/fixtures/drc_or2_placed_full.lyrdb" in tracked
    assert layout_files(tracked) == []
    planted = ["tests/fixtures/drc_or2_placed.gds", "a/b.OAS", "c.gds.gz", "d.oasis"]
    assert layout_files(tracked + planted) == planted
    assert layout_files(["tests/fixtures/drc_or2_placed_full.lyrdb", "gds/readme.md", "x.gdsx"]) == []


def _xy(items):
    return sorted((round(i.x, 3), round(i.y, 3)) for i in items)


def test_drc_lyrdb_cell_placed_twice_gives_both_placements(placed):
    """The report's <references> list ONE placement of uts_or2_conv_x1 (KLayout records the
    first instance it meets); with the checked layout every placement is listed."""
    t = text(PLACED_RDB.name)
    assert t.count("<ref>") == 2 and "<trans>r0 *1 4.8,0</trans>" in t and "10.56" not in t
    items = [i for i in parse_lyrdb(*placed) if i.cell]
    assert _xy(items) == sorted(OR2_TOP["row0"] + OR2_TOP["row3"])
    assert {i.trans for i in items} == {"r0 *1 4.8,0", "m0 *1 10.56,15.12"}
    assert all(i.complete and i.rule == "M1.b" and i.cell == "uts_or2_conv_x1" for i in items)
    # without the layout only the recorded placement, flagged incomplete
    alone = [i for i in parse_lyrdb(PLACED_RDB) if i.cell]
    assert _xy(alone) == sorted(OR2_TOP["row0"]) and not any(i.complete for i in alone)


def test_drc_lyrdb_top_cell_item_unchanged(placed):
    """An item the kit reports in the top cell keeps the report's coordinates."""
    for args in (placed, placed[:1]):
        top = [i for i in parse_lyrdb(*args) if not i.cell]
        assert len(top) == 1 and _xy(top) == [TOP_ITEM]
        assert (top[0].rule, top[0].local, top[0].trans, top[0].complete) == ("M1.b", None, "", True)


def _edited(tmp_path, old: str, new: str, count: int = -1):
    """A copy of the real fx_placed report with one edit (a case the kit did not give us)."""
    t = text(PLACED_RDB.name)
    assert t.count(old) >= 1
    p = tmp_path / "edited.lyrdb"
    p.write_text(t.replace(old, new, count))
    return p


def test_drc_lyrdb_variant_cell_keeps_recorded_placement(placed, tmp_path):
    """A cell variant ("name:variant", KLayout's qname) holds only in its own placements,
    which the GDS cannot tell apart: the recorded one is used, flagged incomplete. Hand
    edit of the real report (the kit gave no variant here)."""
    p = _edited(tmp_path, "<cell>uts_or2_conv_x1</cell>", "<cell>uts_or2_conv_x1:1</cell>")
    p.write_text(p.read_text().replace(
        "<name>uts_or2_conv_x1</name>\n   <variant />", "<name>uts_or2_conv_x1</name>\n   <variant>1</variant>"))
    items = [i for i in parse_lyrdb(p, placed[1]) if i.cell]
    assert _xy(items) == sorted(OR2_TOP["row0"])
    assert {(i.cell, i.complete) for i in items} == {("uts_or2_conv_x1:1", False)}


def test_drc_lyrdb_placement_not_in_layout_is_an_error(placed, tmp_path):
    """A report whose recorded placement is absent from the given GDS (another layout) and
    an item naming a cell missing from <cells> are refused, not located somewhere."""
    p = _edited(tmp_path, "<trans>r0 *1 4.8,0</trans>", "<trans>r0 *1 4.32,0</trans>")
    with pytest.raises(ValueError, match="not in"):
        parse_lyrdb(p, placed[1])
    assert _xy(i for i in parse_lyrdb(p) if i.cell) == sorted((round(x - 0.48, 3), y) for x, y in OR2_TOP["row0"])
    q = _edited(tmp_path, "<cell>uts_or2_conv_x1</cell>", "<cell>uts_nand9</cell>")
    with pytest.raises(ValueError, match="not in <cells>"):
        parse_lyrdb(q)


# -- kit LVS (run_lvs.py log) --------------------------------------------------------

def test_lvs_log_match():
    assert parse_verdict(text("lvs_or2_match.log")) == (True, "match")


def test_lvs_log_mismatch_although_the_run_exits_zero():
    t = text("lvs_or2_mismatch.log")
    assert "Comparison mode: FAIL (netlists do not match)." in t
    assert parse_verdict(t) == (False, "mismatch")


def test_lvs_log_error_despite_status_pass():
    """The kit script prints "Status | PASS" when KLayout fails; it is an error."""
    t = text("lvs_topcell_error.log")
    assert "| Status           | PASS" in t and "Netlists match" not in t
    ok, verdict = parse_verdict(t)
    assert not ok
    assert verdict.startswith("error: ERROR: In ") and \
        "Cell name uts_or2_dio_x1 not found in input layout" in verdict


# -- OpenSTA, one-cell designs (verify/sta.py) -----------------------------------------

def test_sta_cells_clean_log():
    problems, paths = sta.parse_report(text("sta_cells_typ.log"), CELLS)
    assert problems == []
    assert paths == {"uts_or2_conv_x1": 0.43, "uts_dff_conv_x1": 0.51}


def test_sta_cells_liberty_fault_gives_warnings_and_a_lost_path():
    """related_pin "CLKX" planted in uts_or2_conv_x1 of a copy of the typical Liberty."""
    problems, paths = sta.parse_report(text("sta_cells_typ_badpin.log"), CELLS)
    assert [p.split(":")[0] for p in problems] == ["Warning 1294", "Warning 1216", "uts_or2_conv_x1"]
    assert "port CLKX not found" in problems[0]
    assert problems[2] == "uts_or2_conv_x1: no timed path through the cell"
    assert paths == {"uts_dff_conv_x1": 0.51}


def test_sta_cells_exit_code_and_absent_cell_are_problems():
    t = text("sta_cells_typ.log")
    assert sta.parse_report(t, CELLS, exit_code=1)[0] == ["sta exit 1"]
    problems, paths = sta.parse_report(t, [("uts_and2_conv_x1", "X")])
    assert problems == ["uts_and2_conv_x1: no timed path through the cell"] and paths == {}


@pytest.mark.parametrize("cut", ["empty", "half"])
def test_sta_cells_log_missing_or_cut_short_loses_paths(cut):
    """No log, or half of it: the cells whose blocks are gone have no timed path, a problem each."""
    t = text("sta_cells_typ.log")
    t = "" if cut == "empty" else t[:t.index("== uts_dff_conv_x1")]
    problems, paths = sta.parse_report(t, CELLS)
    lost = ["uts_or2_conv_x1", "uts_dff_conv_x1"] if cut == "empty" else ["uts_dff_conv_x1"]
    assert problems == [f"{c}: no timed path through the cell" for c in lost], problems


@pytest.mark.parametrize("order", [0, 1])
def test_sta_cells_least_slack_both_orders(order):
    a, b = ("0.90", "0.20") if order == 0 else ("0.20", "0.90")
    block = f"== uts_or2_conv_x1\nu0/X\n  {a} slack (MET)\n  0.50 slack (MET)\n  {b} slack (MET)\n"
    assert sta.parse_report(block, [("uts_or2_conv_x1", "X")])[1] == {"uts_or2_conv_x1": 0.20}


def test_sta_check_runs_sta_with_no_init(monkeypatch, tmp_path):
    """check() starts OpenSTA with -no_init (else ~/.sta is sourced) and judges its
    output with parse_report (the tool is replaced by the recorded log)."""
    calls = []

    def fake_run(cmd, **kw):
        calls.append(cmd)
        return subprocess.CompletedProcess(cmd, 0, text("sta_cells_typ.log"), "")
    monkeypatch.setattr(sta.subprocess, "run", fake_run)
    r = sta.check(tmp_path / "x.lib", [get(n) for n, _ in CELLS], tmp_path)
    assert len(calls) == 1 and calls[0][1:] == ["-no_init", "-no_splash", "-exit",
                                                str(tmp_path / "run.tcl")]
    assert r.ok and r.paths == {"uts_or2_conv_x1": 0.43, "uts_dff_conv_x1": 0.51}
    assert (tmp_path / "sta.log").read_text() == text("sta_cells_typ.log")


# -- the routed block (benches/block.py) --------------------------------------------------

def test_block_route_drc_zero():
    """ORFS run of flow/block: metric 0, empty 5_route_drc.rpt."""
    j = text("block_5_2_route.json")
    assert text("block_5_route_drc.rpt") == ""
    assert parse_route_drc(j, text("block_5_route_drc.rpt")) == 0
    assert parse_route_drc(j) == 0


def test_block_route_drc_with_violations():
    """The detailed router stopped after iteration 2 on the same block: 26 left."""
    j, rpt = text("block_drt_iter2_5_2_route.json"), text("block_drt_iter2_5_route_drc.rpt")
    assert parse_route_drc(j, rpt) == 26
    assert parse_route_drc(j) == 26
    # the report's entries count even where the metric says 0 (texts of two runs)
    assert parse_route_drc(text("block_5_2_route.json"), rpt) == 26


def test_block_sta_log_tt():
    r = parse_sta_log(text("block_sta_tt.log"))
    assert (r["setup_ws"], r["hold_ws"], r["setup_tns"], r["hold_tns"]) == (0.6932, 0.0836, 0.0, 0.0)
    assert r["endpoints"] == 140
    assert r["problems"] == [] and r["drv_violations"] == 0
    assert len(r["pins"]) == 70
    assert r["pins"]["u_dec/WL[31]"] == {"master": "uts_dec5to32_conv", "max": 1.500878, "min": 0.500717}
    assert r["pins"]["u_or2_conv/X"] == {"master": "uts_or2_conv_x1", "max": 0.853621, "min": 1.438021}
    assert math.isinf(r["pins"]["u_tiehi/HI"]["max"]) and math.isinf(r["pins"]["u_tielo/LO"]["min"])


def test_block_sta_log_tight_clock_fails_each_way():
    """Same Tcl, SDC at 1.2 ns with max transition 0.1 ns and a constraint on a
    missing port: negative setup slack and TNS, a Warning, slew violators."""
    t = text("block_sta_tt_tight.log")
    r = parse_sta_log(t)
    assert (r["setup_ws"], r["hold_ws"], r["setup_tns"]) == (-0.064, 0.0836, -0.7537)
    assert r["endpoints"] == 140
    assert r["problems"] == ["Warning 366: tight.sdc line 82, port 'NOPE' not found."]
    # 145 (VIOLATED) in the log: one is the setup path above @drv, 144 slew violators
    assert t.count("(VIOLATED)") == 145 and r["drv_violations"] == 144
    assert r["pins"]["u_dec/WL[31]"]["max"] == 0.200878


def test_block_sta_log_cut_short_raises():
    t = text("block_sta_tt.log")
    with pytest.raises(ValueError, match="no endpoints"):
        parse_sta_log(t[:t.index("@endpoints")])
    with pytest.raises(ValueError, match="no drv"):
        parse_sta_log(t[:t.index("@drv")])
