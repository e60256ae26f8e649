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
    kit = db.Layout()
    kit.read(str(pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell("uts_or2_fake")
    c.copy_tree(kit.cell("sg13g2_or2_1"))
    c.transform(db.ICplxTrans(1, 180, True, 2400, 0))   # FN flip about its own box
    p = tmp_path / "fake.gds"
    ly.write(str(p))
    (r,) = compare_gds(p, ["uts_or2_fake"])
    assert not r.ok and "sg13g2_or2_1" in r.equal_to
