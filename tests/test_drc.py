"""Kit DRC: the whole library clean between taps and in the abutment array (with kit
neighbours), and planted faults caught."""
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice import BUILD
from tests import background
from uvtspcslice import slice as S
from uvtspcslice.build import atomic_write_gds, draw
from uvtspcslice.checks import run_drc
from uvtspcslice.library import get, select
from uvtspcslice.verify.drc import DrcItem, DrcResult, parse_lyrdb, run_drc as kit_drc
from tests.cases import damage
from tests.cases.layouts import placed_gds


RUN = BUILD / "test_drc"


def _library():
    return run_drc(select(None))


def background_jobs():
    return [("library drc", _library, [()], "test_library_drc_clean"),
            ("planted drc", _planted_run, [(RUN / "planted",)], "test_drc_catches_planted_faults")]


def test_library_drc_clean(built):
    rows = background.results("library drc", _library, [()])[0]
    bad = [f"{r.cell}: {r.detail}" for r in rows if not r.ok]
    assert not bad, bad
    assert any(r.cell == "abutment array" for r in rows)


def test_planted_limits_are_the_kits():
    """The limits the planted DRC faults sit one step past are the kit rule deck's."""
    assert damage.GRID_UM == damage.kit_rule("grid")
    assert damage.M1_WIDTH_UM == damage.kit_rule("M1_a")
    assert damage.M1_SPACE_UM == damage.kit_rule("M1_b")


def _planted_run(d: Path):
    """The kit DRC of the damaged bench of test_drc_catches_planted_faults (a deliberate
    test bug: see there)."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {n: draw(get(n), ly) for n in ("uts_tap", "uts_or2_conv_x1", "uts_fill1")}
    twin = ly.create_cell("uts_or2_conv_x1_twin")
    twin.copy_tree(cells["uts_or2_conv_x1"])
    cells["twin"] = twin
    rule = damage.M1_SPACE_UM
    damage.drc_m1_spacing_cut(ly, cells, "uts_or2_conv_x1", gap=rule - damage.GRID_UM)
    damage.drc_m1_spacing_cut(ly, cells, "twin", gap=rule)
    damage.strip_tie_contacts(ly, cells["uts_fill1"])
    top = ly.create_cell("neg")
    tapw = get("uts_tap").sites * S.SITE

    def row(names, y):
        x = 0.0
        for n in names:
            top.insert(db.DCellInstArray(cells[n].cell_index(), db.DTrans(x, y)))
            x += get(n if n != "twin" else "uts_or2_conv_x1").sites * S.SITE
    row(["uts_tap", "uts_or2_conv_x1", "uts_tap"], 0.0)
    row(["uts_tap"] + ["uts_fill1"] * 25 + ["uts_tap"], 4 * S.HEIGHT)
    row(["uts_tap", "twin", "uts_tap"], 8 * S.HEIGHT)
    row(["uts_tap"] + ["uts_fill1"] * 24 + ["uts_tap"], 12 * S.HEIGHT)
    gds = atomic_write_gds(ly, d / "neg.gds", top)
    return kit_drc(gds, "neg", d / "drc")


def test_drc_catches_planted_faults(built):
    """One kit run over a damaged bench: a Metal1 bar one grid step (5 nm) closer to the
    OR2's X than M1.b allows (0.175 um against 0.18 um), beside a twin OR2 whose bar sits at
    exactly 0.18 um and must pass, and runs of fill sites whose tie contacts were stripped
    between two uts_tap (LU.d/LU.d1: an abutted tie at most 6 um beyond a contact): 25 sites
    (12.0 um, 6.0 um to the middle) must give both, 24 sites (11.52 um) must pass."""
    tapw = get("uts_tap").sites * S.SITE
    res = background.results("planted drc", _planted_run, [(RUN / "planted",)])[0]
    rules_row0 = {i.rule for i in res.items if i.y < 2 * S.HEIGHT}
    rules_row1 = {i.rule for i in res.items if 3 * S.HEIGHT < i.y < 6 * S.HEIGHT}
    assert "M1.b" in rules_row0, res.by_rule()
    assert {"LU.d", "LU.d1"} <= rules_row1, res.by_rule()
    assert [i for i in res.items if 7 * S.HEIGHT < i.y < 10 * S.HEIGHT] == [], \
        "the twin at exactly M1.b's space was flagged"
    assert [i for i in res.items if i.y > 11 * S.HEIGHT] == [], \
        "24 contact-free fill sites (11.52 um between the taps' contacts) were flagged"
    # located in the top's frame through the checked GDS: inside the OR2 at x = tapw
    m1b = [i for i in res.items if i.rule == "M1.b"]
    orw = get("uts_or2_conv_x1").sites * S.SITE
    assert m1b and all(i.cell == "uts_or2_conv_x1" and i.complete for i in m1b), m1b
    assert all(tapw < i.x < tapw + orw and 0 < i.y < S.HEIGHT for i in m1b), m1b


FIX = Path(__file__).resolve().parent / "fixtures"


def _attribution(res: DrcResult) -> dict[str, int]:
    """Items per region, and the items that fall in no region or in more than one."""
    out = {k: len(res.for_region(k)) for k in res.regions}
    hits = [sum(i in res.for_region(k) for k in res.regions) for i in res.items]
    out["(none)"], out["(several)"] = hits.count(0), sum(h > 1 for h in hits)
    return out


def _cell_frame(items: list[DrcItem]) -> list[DrcItem]:
    """The old parser's answer: each item at the report's numbers (the cell's frame)."""
    return [DrcItem(i.rule, *i.local) if i.cell else i for i in items]


def test_for_region_attributes_items_to_their_placement(tmp_path):
    """Real reports (tests/fixtures/README.md). fx_placed: the damaged OR2 at x = 4.80 after
    five taps (row 0) and mirrored inside fx_pair at (10.56, 15.12) (row 3), one Metal1
    fault drawn in the top (row 6). Each fault lands in its placement's box and in no
    neighbour's; the old cell-frame answer puts the OR2 faults among row 0's taps."""
    H = S.HEIGHT
    gds = placed_gds(tmp_path / "fx_placed.gds")       # drawn: no GDS is committed
    res = DrcResult(parse_lyrdb(FIX / "drc_or2_placed_full.lyrdb", gds), FIX / "drc_or2_placed_full.lyrdb")
    res.regions = {"row0:taps": [(0, 0, 4.8, H)], "row0:or2": [(4.8, 0, 8.64, H)],
                   "row0:tap": [(8.64, 0, 9.6, H)], "row3:tap": [(9.6, 3 * H, 10.56, 4 * H)],
                   "row3:or2": [(10.56, 3 * H, 14.4, 4 * H)], "row3:tap2": [(14.4, 3 * H, 15.36, 4 * H)],
                   "row6:top": [(0, 6 * H, 9.6, 7 * H)]}
    want = {k: 0 for k in res.regions} | {"row0:or2": 2, "row3:or2": 2, "row6:top": 1,
                                          "(none)": 0, "(several)": 0}
    assert _attribution(res) == want
    assert {i.trans for i in res.for_region("row3:or2")} == {"m0 *1 10.56,15.12"}
    old = DrcResult(_cell_frame(res.items), res.log, res.regions)
    assert _attribution(old) != want
    assert len(old.for_region("row0:taps")) == 4 and not old.for_region("row3:or2")

    # drc_or2_m1cut: tap | OR2 at x = 0.96 | tap (no GDS kept: the recorded placement)
    m1 = DrcResult(parse_lyrdb(FIX / "drc_or2_m1cut_full.lyrdb"), FIX / "drc_or2_m1cut_full.lyrdb",
                   {"tap": [(0, 0, 0.96, H)], "or2": [(0.96, 0, 4.8, H)], "tap2": [(4.8, 0, 5.76, H)]})
    assert _attribution(m1) == {"tap": 0, "or2": 2, "tap2": 0, "(none)": 0, "(several)": 0}


def test_lyrdb_items_counted_not_summary(tmp_path):
    """The count comes from <item> entries: a report with two items gives two."""
    p = tmp_path / "x.lyrdb"
    p.write_text("""<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>t</top-cell>
<categories><category><name>M1.b</name></category><category><name>Gat.b</name></category></categories><items>
<item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
<item><category>'Gat.b'</category><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
</items></report-database>""")
    items = parse_lyrdb(p)
    assert [i.rule for i in items] == ["M1.b", "Gat.b"]
