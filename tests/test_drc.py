"""Kit DRC: the whole library clean between taps and in the abutment array (with kit
neighbours), and planted faults caught."""
import klayout.db as db
import pytest

from uvtspcslice import BUILD
from uvtspcslice import slice as S
from uvtspcslice.build import atomic_write_gds, draw
from uvtspcslice.checks import run_drc
from uvtspcslice.library import get, select
from uvtspcslice.verify.drc import parse_lyrdb, run_drc as kit_drc
from tests.cases import damage


def test_library_drc_clean(built):
    rows = run_drc(select(None))
    bad = [f"{r.cell}: {r.detail}" for r in rows if not r.ok]
    assert not bad, bad
    assert any(r.cell == "abutment array" for r in rows)


def test_drc_catches_planted_faults(built, tmp_path):
    """One kit run over a damaged bench: an M1 spacing cut in the OR2, and a run of
    30 fill sites whose tie contacts were stripped (LU.d/LU.d1: 6 um)."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {n: draw(get(n), ly) for n in ("uts_tap", "uts_or2_conv_x1", "uts_fill1")}
    damage.drc_m1_spacing_cut(ly, cells, "uts_or2_conv_x1", gap=0.10)
    damage.strip_tie_contacts(ly, cells["uts_fill1"])
    top = ly.create_cell("neg")
    tapw = get("uts_tap").sites * S.SITE

    def row(names, y):
        x = 0.0
        for n in names:
            top.insert(db.DCellInstArray(cells[n].cell_index(), db.DTrans(x, y)))
            x += get(n).sites * S.SITE
    row(["uts_tap", "uts_or2_conv_x1", "uts_tap"], 0.0)
    row(["uts_tap"] + ["uts_fill1"] * 30 + ["uts_tap"], 4 * S.HEIGHT)
    gds = atomic_write_gds(ly, tmp_path / "neg.gds", top)
    res = kit_drc(gds, "neg", tmp_path / "drc")
    rules_row0 = {i.rule for i in res.items if i.y < 2 * S.HEIGHT}
    rules_row1 = {i.rule for i in res.items if i.y > 3 * S.HEIGHT}
    assert "M1.b" in rules_row0, res.by_rule()
    assert {"LU.d", "LU.d1"} <= rules_row1, res.by_rule()


def test_lyrdb_items_counted_not_summary(tmp_path):
    """The count comes from <item> entries: a report with two items gives two."""
    p = tmp_path / "x.lyrdb"
    p.write_text("""<?xml version="1.0" encoding="utf-8"?>
<report-database><items>
<item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
<item><category>'Gat.b'</category><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
</items></report-database>""")
    items = parse_lyrdb(p)
    assert [i.rule for i in items] == ["M1.b", "Gat.b"]
