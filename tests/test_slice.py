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


from tests.cases.damage import GRID_UM as STEP      # one grid step (the kit's, tests/test_drc.py)


def _moved(name: str, i: int, d: float):
    t = list(getattr(S, name))
    t[i] = round(t[i] + d, 6)
    return tuple(t)


# each rule of check_slice alone, one grid step past its limit (the one-sided ones inside too;
# the PMOS band's bottom moved down breaks its pSD enclosure too: both named)
RULES = [
    ("NMOS band top != NWell edge - NW.d", "NMOS_BAND", 1, +STEP),
    ("NMOS band top != NWell edge - NW.d", "NMOS_BAND", 1, -STEP),
    ("PMOS band bottom != NWell edge + NW.c", "PMOS_BAND", 0, +STEP),
    (["PMOS band bottom != NWell edge + NW.c", "pSD bottom edge violates pSD.i"], "PMOS_BAND", 0, -STEP),
    ("PMOS band top violates pSD.i", "PSD_TOP", 1, -STEP),
    ("NMOS band bottom violates pSD.j", "PSD_BOT", 1, +STEP),
    ("pSD bottom edge violates pSD.i", "PSD_TOP", 0, +STEP),
]


def test_slice_rules_each_alone_just_past(monkeypatch):
    for want, name, i, d in RULES:
        with monkeypatch.context() as m:
            m.setattr(S, name, _moved(name, i, d))
            assert S.check_slice() == (want if isinstance(want, list) else [want]), (name, i, d, S.check_slice())


def test_slice_one_sided_rules_just_inside(monkeypatch):
    """The pSD edges moved a grid step the other (safe) way: still clean."""
    for name, i, d in (("PSD_TOP", 1, +STEP), ("PSD_BOT", 1, -STEP), ("PSD_TOP", 0, -STEP)):
        with monkeypatch.context() as m:
            m.setattr(S, name, _moved(name, i, d))
            assert S.check_slice() == [], (name, i, d)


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
