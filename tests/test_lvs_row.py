"""Kit LVS of the tap and fill cells in row test structures (verify/lvs_row.py), and the
planted faults it must catch: a rail short in a fill, a tap or fill without its tie
contacts, a schematic missing an instance."""
import klayout.db as db
import pytest

from uvtspcslice import slice as S
from uvtspcslice.verify import lvs_row
from tests.cases import damage

CELLS = lvs_row.tapfill_cells()


def test_rows_hold_every_tap_and_fill_at_real_widths(tmp_path):
    assert set(CELLS) == {"uts_tap", "uts_fill1", "uts_fill2", "uts_fill4", "uts_fill8"}
    assert set(CELLS) <= set(lvs_row.ALL_ROW) and set(lvs_row.TIES) <= set(lvs_row.ALL_ROW)
    for row, specs in lvs_row.rows().items():
        ly = db.Layout()
        ly.read(str(lvs_row.build_row(row, tmp_path / f"{row}.gds")))
        top = ly.cell(lvs_row.TOP)
        width = db.Region(top.begin_shapes_rec(ly.layer(*S.PRBOUNDARY))).merged().bbox().width()
        assert width == S.nm(sum(S.width(s.sites) for s in specs)), row


@pytest.mark.parametrize("cell", CELLS)
def test_sole_row_contacts_the_ties_only_through_its_cell(cell, tmp_path):
    """In sole_<cell> the only contacts on the tie diffusion under the rails are the
    cell's: the tie cells around it are drawn without theirs."""
    specs = lvs_row.rows()[f"sole_{cell}"]
    x0 = S.nm(S.width(specs[0].sites))
    x1 = x0 + S.nm(S.width(specs[1].sites))
    ly = db.Layout()
    ly.read(str(lvs_row.build_row(f"sole_{cell}", tmp_path / "row.gds")))
    cont = db.Region(ly.cell(lvs_row.TOP).begin_shapes_rec(ly.layer(6, 0)))
    ties = db.Region()
    for y0, y1 in (S.TIE_VSS, S.TIE_VDD):
        ties.insert(db.Box(-1000, S.nm(y0), 100000, S.nm(y1)))
    on_ties = cont.interacting(ties)
    assert on_ties.count() >= 2
    assert all(x0 <= b.bbox().left and b.bbox().right <= x1 for b in on_ties.each())


def test_good_rows_match(tmp_path):
    res = lvs_row.check_rows(list(lvs_row.rows()), tmp_path)
    for row, r in res.items():
        assert r.match and not r.findings, f"{row}: {r.text()} (log {r.lvs.log})"


@pytest.mark.parametrize("fill", [c for c in CELLS if c.startswith("uts_fill")])
def test_fill_rail_bridge_caught(fill, tmp_path):
    r = lvs_row.check_row("all", tmp_path, damage={fill: damage.fill_rail_bridge})
    assert not r.match, f"bridge in {fill}: LVS still says {r.text()}"
    assert any(f.startswith("VDD and VSS one net") for f in r.findings), r.text()


@pytest.mark.parametrize("cell", CELLS)
def test_stripped_tie_contacts_caught(cell, tmp_path):
    """Planted fault (b): the tap (or a fill) without its tie contacts, in the row where
    its contacts are the only ones: the ties' bulks float off VDD and VSS."""
    r = lvs_row.check_row(f"sole_{cell}", tmp_path, damage={cell: damage.strip_tie_contacts})
    assert not r.match, f"{cell} without contacts: LVS still says {r.text()}"
    text = "; ".join(r.findings)
    assert "sg13_lv_pmos bulk on" in text and "not VDD" in text, r.text()
    assert "sg13_lv_nmos bulk on" in text and "not VSS" in text, r.text()


def test_schematic_missing_instance_caught(tmp_path):
    good = lvs_row.SCHEMATIC.read_text()
    cut = "\n".join(l for l in good.splitlines() if not l.startswith("XLO "))
    assert cut != good
    r = lvs_row.check_row("all", tmp_path, row_schematic=cut)
    assert not r.match, f"schematic without XLO: LVS still says {r.text()}"
    assert "layout 4 devices, schematic 2" in r.findings, r.text()
