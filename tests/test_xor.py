"""No cell of ours equals a cell of sg13g2_stdcell (Activ, GatPoly, Metal1 XOR)."""
import klayout.db as db

from uvtspcslice import pdk
from uvtspcslice.build import build_library
from uvtspcslice.library import select
from uvtspcslice.verify.xor import compare_gds


def test_no_cell_equals_a_kit_cell(built):
    lib = build_library(select(None))
    res = compare_gds(lib, [s.name for s in select(None)])
    bad = [f"{r.cell} == {r.equal_to}" for r in res if not r.ok]
    assert not bad, bad


def test_xor_catches_a_renamed_kit_cell(tmp_path):
    """A kit cell copied under one of our names (a test object only), mirrored as a
    placer would flip it, is found equal."""
    p = _kit_copy(tmp_path, db.ICplxTrans(1, 180, True, 2400, 0))   # FN flip about its own box
    (r,) = compare_gds(p, ["uts_or2_fake"])
    assert not r.ok and "sg13g2_or2_1" in r.equal_to


def _kit_copy(tmp_path, trans: db.ICplxTrans, move_dbu: int = 0):
    """sg13g2_or2_1 copied as uts_or2_fake (a test object only) under `trans`; with move_dbu
    one Metal1 box of the copy moved right by that many database units."""
    kit = db.Layout()
    kit.read(str(pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell("uts_or2_fake")
    c.copy_tree(kit.cell("sg13g2_or2_1"))
    c.flatten(True)
    if move_dbu:
        m1 = ly.find_layer(8, 0)
        s = next(iter(c.shapes(m1).each()))
        s.transform(db.Trans(move_dbu, 0))
    c.transform(trans)
    p = tmp_path / "fake.gds"
    ly.write(str(p))
    return p


def test_xor_equal_just_inside_and_just_past(tmp_path):
    """The copy as it is: equal (just inside); one Metal1 box moved by one database unit:
    distinct (just past), the kit cell still the nearest."""
    (r,) = compare_gds(_kit_copy(tmp_path, db.ICplxTrans()), ["uts_or2_fake"])
    assert not r.ok and r.equal_to == ["sg13g2_or2_1"], r
    (r,) = compare_gds(_kit_copy(tmp_path, db.ICplxTrans(), move_dbu=1), ["uts_or2_fake"])
    assert r.ok and r.closest[0] == "sg13g2_or2_1" and r.closest[1] > 0, r


def test_xor_catches_the_kit_cell_in_each_placement(tmp_path):
    """N, FS, FN and S, each planted alone: found equal in every one."""
    kit = db.Layout()
    kit.read(str(pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    b = kit.cell("sg13g2_or2_1").bbox()
    w, h = b.width(), b.height()
    for name, t in {"N": db.ICplxTrans(), "FS": db.ICplxTrans(1, 0, True, 0, h),
                    "FN": db.ICplxTrans(1, 180, True, w, 0), "S": db.ICplxTrans(1, 180, False, w, h)}.items():
        (r,) = compare_gds(_kit_copy(tmp_path, t), ["uts_or2_fake"])
        assert not r.ok and "sg13g2_or2_1" in r.equal_to, (name, r)
