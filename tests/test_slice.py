"""The slice's numbers and every cell's conformance to them."""
import klayout.db as db

from uvtspcslice import slice as S
from uvtspcslice.build import gds_path
from uvtspcslice.library import select


def test_slice_numbers_follow_the_rules():
    assert S.check_slice() == []


def test_slice_check_catches_a_bad_band(monkeypatch):
    monkeypatch.setattr(S, "NMOS_BAND", (0.48, 1.50))
    assert S.check_slice()


def _shapes(ly, cell, l, d):
    return db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged()


def test_cells_on_the_slice(built):
    for spec in select(None):
        ly = db.Layout()
        ly.read(str(gds_path(spec.name)))
        c = ly.cell(spec.name)
        assert c is not None and c.is_top(), spec.name
        pr = _shapes(ly, c, *S.PRBOUNDARY).bbox()
        assert (pr.left, pr.bottom) == (0, 0), spec.name
        assert pr.height() == round(S.HEIGHT * 1000)
        assert pr.width() == round(spec.sites * S.SITE * 1000)
        m1 = _shapes(ly, c, 8, 0)
        for y0, y1 in (S.VSS_RAIL, S.VDD_RAIL):
            rail = db.Region(db.Box(0, round(y0 * 1000), pr.width(), round(y1 * 1000)))
            assert (rail - m1).is_empty(), f"{spec.name}: rail not full width"
        # signal pins: Metal1 pin shapes that contain a 0.48 um track
        pins = _shapes(ly, c, 8, 2)
        texts = [s.text.string for s in c.shapes(ly.layer(*S.M1_TEXT)).each() if s.is_text()]
        assert sorted(set(texts)) == sorted(set(spec.pins)), spec.name
        for p in pins.each():
            b = p.bbox()
            if b.width() >= pr.width():
                continue  # rails
            tracks = [k * 480 for k in range(1, spec.sites + 1)]
            assert any(b.left <= t <= b.right for t in tracks), f"{spec.name}: pin off track {b}"
