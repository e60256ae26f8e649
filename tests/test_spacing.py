"""verify/spacing.py: S/D diffusion of each schematic net (klayout extraction named by
comparison with the cell's schematic, netlists/) and the spacing between storage nodes."""
import math
from pathlib import Path

import klayout.db as db
import pytest

from uvtspcslice import NETLISTS
from uvtspcslice.build import atomic_write_gds, draw, gds_path
from uvtspcslice.layout import gds_layers
from uvtspcslice.library import get
from uvtspcslice.verify.spacing import (net_diffusions, node_spacing, region_distance,
                                        spacing_of)

CELLS = ["uts_dff_conv_x1", "uts_dff_dio_x1"]
NODES = ["N1", "N2", "QB"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """cell -> its GDS: build/gds/<cell>.gds, or drawn here from the committed code when
    build/gds has none (written to a temporary folder, build/ is left alone)."""
    out = {}
    for name in CELLS:
        p = gds_path(name)
        if not p.exists():
            ly = db.Layout()
            ly.dbu = 0.001
            cell = draw(get(name), ly)
            p = atomic_write_gds(ly, tmp_path_factory.mktemp("spacing") / f"{name}.gds", cell)
        out[name] = p
    return out


def _sch(name):
    return (NETLISTS / f"{name}.sp").read_text()


# -- the flops --------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_every_storage_node_has_diffusion(gds, name):
    diff = net_diffusions(gds[name], name, _sch(name))
    for n in NODES:
        assert n in diff, f"{name}: no net {n} in {sorted(diff)}"
        assert not diff[n].is_empty(), f"{name}: net {n} has no S/D diffusion"
    assert diff["CLK"].is_empty(), f"{name}: CLK (gates only) got diffusion {diff['CLK']}"
    r = node_spacing(gds[name], name, _sch(name), NODES)
    assert set(r) == set(NODES)
    for n, (d, near) in r.items():
        assert math.isfinite(d) and d > 0 and near in NODES and near != n, (name, n, d, near)


def test_uncontacted_series_node_has_diffusion(gds):
    """N3 (between MN2 and MN3 on one Activ strip, no contact) is a net with diffusion,
    0.13 um (the gate of MN2) from N2; a gate-only node gets (inf, '')."""
    name = "uts_dff_conv_x1"
    diff = net_diffusions(gds[name], name, _sch(name))
    assert not diff["N3"].is_empty()
    # N3's diffusion touches no contact: it is the strip between two gates
    ly = db.Layout()
    ly.read(str(gds[name]))
    cont = db.Region(ly.cell(name).begin_shapes_rec(ly.layer(*gds_layers()["Cont"])))
    assert diff["N3"].interacting(cont).is_empty()
    r = node_spacing(gds[name], name, _sch(name), NODES + ["N3", "CLK"])
    assert r["N2"] == (0.13, "N3"), r
    assert r["N3"] == (0.13, "N2"), r
    assert r["CLK"] == (math.inf, ""), r


@pytest.mark.parametrize("name", CELLS)
def test_spacing_is_symmetric(gds, name):
    sch = _sch(name)
    full = node_spacing(gds[name], name, sch, NODES)
    for i, a in enumerate(NODES):
        for b in NODES[i + 1:]:
            two = node_spacing(gds[name], name, sch, [a, b])
            assert two[a][0] == two[b][0], f"{name}: d({a},{b})={two[a][0]} but d({b},{a})={two[b][0]}"
            assert two[a][1] == b and two[b][1] == a
            # the nearest among all is never farther than any one pair
            assert full[a][0] <= two[a][0] and full[b][0] <= two[b][0]
    for a, (d, b) in full.items():
        assert full[b][0] <= d, f"{name}: {a} is {d} um from {b}, but {b} reports {full[b]}"


@pytest.mark.parametrize("name", CELLS)
def test_distance_agrees_with_klayout_separation_check(gds, name):
    diff = net_diffusions(gds[name], name, _sch(name))
    r = node_spacing(gds[name], name, _sch(name), NODES)
    for a, (d, b) in r.items():
        ep = diff[a].separation_check(diff[b], 10000, False, db.Metrics.Euclidian,
                                      None, None, None, False)
        assert ep.count(), (a, b)
        assert abs(min(e.distance() for e in ep.each()) * 0.001 - d) <= 0.001, (a, b, d)


# -- failures ---------------------------------------------------------------------------
def test_unknown_node_fails_clearly(gds):
    name = "uts_dff_conv_x1"
    with pytest.raises(ValueError, match=r"uts_dff_conv_x1: node\(s\) NX9 not nets of the "
                                         r"schematic .*N1.*list nets of \.SUBCKT"):
        node_spacing(gds[name], name, _sch(name), ["N1", "NX9"])


@pytest.mark.parametrize("drop", ["MN3", "MP4"])
def test_schematic_not_matching_layout_fails(gds, drop):
    name = "uts_dff_conv_x1"
    text = "\n".join(ln for ln in _sch(name).splitlines() if ln.split()[:1] != [drop])
    assert text != _sch(name)
    with pytest.raises(ValueError, match=r"uts_dff_conv_x1: layout and schematic do not match; "
                                         r"first unmatched: layout device .* has no schematic "
                                         r"partner.*re-run LVS"):
        node_spacing(gds[name], name, text, NODES)


def test_schematic_with_wrong_gate_fails(gds):
    name = "uts_dff_conv_x1"
    text = _sch(name).replace("MN5  N4  N2  VSS", "MN5  N4  N1  VSS")
    assert text != _sch(name)
    with pytest.raises(ValueError, match=r"first unmatched: schematic device MN5 .*re-run LVS"):
        net_diffusions(gds[name], name, text)


def test_bad_cell_name_fails_clearly(gds):
    name = "uts_dff_conv_x1"
    with pytest.raises(ValueError, match=r"cell 'uts_nosuch' is not in .*uts_dff_conv_x1\.gds "
                                         r"\(it holds: uts_dff_conv_x1\); pass the name"):
        node_spacing(gds[name], "uts_nosuch", _sch(name), NODES)
    with pytest.raises(ValueError, match=r"schematic has no \.SUBCKT uts_dff_conv_x1 .*"
                                         r"uts_dff_dio_x1"):
        node_spacing(gds[name], name, _sch("uts_dff_dio_x1"), NODES)
    with pytest.raises(FileNotFoundError, match=r"does not exist; build it"):
        node_spacing(Path(str(gds[name]) + ".none"), name, _sch(name), NODES)


# -- planted: a layout drawn in this test, whose distances are known exactly ---------------
PLANT_SCH = """.SUBCKT plant A B C D G1 G2
M1 A G1 B VSS sg13_lv_nmos w=0.50u l=0.13u
M2 C G2 D VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS plant
"""


def _planted(path: Path, dx: float, dy: float) -> Path:
    """Two NMOS (W 0.5, L 0.13) on Activ strips 0..1.0 x 0..0.5 um; the second strip moved
    right so that its left edge is dx past the first's right edge, and up by dy. Nets
    A|B and C|D are the S/D sides, G1/G2 the gates; all contacted and labelled on Metal1."""
    L = gds_layers()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("plant")

    def box(layer, x0, y0, x1, y1):
        top.shapes(ly.layer(*L[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(s, x, y):
        top.shapes(ly.layer(*L["Metal1.text"])).insert(db.DText(s, x, y))

    for ox, oy, (s, g, d) in ((0.0, 0.0, ("A", "G1", "B")), (1.0 + dx, dy, ("C", "G2", "D"))):
        box("Activ", ox, oy, ox + 1.0, oy + 0.5)
        box("GatPoly", ox + 0.435, oy - 0.18, ox + 0.565, oy + 1.2)
        box("Cont", ox + 0.42, oy + 0.9, ox + 0.58, oy + 1.06)
        box("Metal1", ox + 0.37, oy + 0.85, ox + 0.63, oy + 1.11)
        label(g, ox + 0.5, oy + 0.98)
        for net, x in ((s, 0.22), (d, 0.78)):
            box("Cont", ox + x - 0.08, oy + 0.17, ox + x + 0.08, oy + 0.33)
            box("Metal1", ox + x - 0.12, oy + 0.13, ox + x + 0.12, oy + 0.37)
            label(net, ox + x, oy + 0.25)
    return atomic_write_gds(ly, path, top)


@pytest.mark.parametrize("gap", [0.209, 0.211])
def test_planted_gap_just_inside_and_past(tmp_path, gap):
    """Gap of the strips 1 nm inside / past 0.21 um: B-C is exactly the gap, A-B the gate
    length."""
    gds_file = _planted(tmp_path / "plant.gds", gap, 0.0)
    r = node_spacing(gds_file, "plant", PLANT_SCH, ["A", "B", "C", "D", "G1"])
    assert r["B"] == (0.13, "A"), r
    assert r["C"] == (0.13, "D"), r
    assert r["G1"] == (math.inf, "")
    two = node_spacing(gds_file, "plant", PLANT_SCH, ["B", "C"])
    assert two == {"B": (gap, "C"), "C": (gap, "B")}, two
    assert (two["B"][0] < 0.21) == (gap < 0.21)
    assert node_spacing(gds_file, "plant", PLANT_SCH, ["A", "D"])["A"] == (round(gap + 1.13, 6), "D")


def test_planted_diagonal_gap_is_euclidean(tmp_path):
    """Second strip 0.3 um right and 0.4 um above the first's top: corner to corner 0.5."""
    gds_file = _planted(tmp_path / "plant.gds", 0.3, 0.5 + 0.4)
    assert node_spacing(gds_file, "plant", PLANT_SCH, ["B", "C"]) == {"B": (0.5, "C"),
                                                                     "C": (0.5, "B")}


def test_planted_mismatch_names_the_device(tmp_path):
    gds_file = _planted(tmp_path / "plant.gds", 0.3, 0.0)
    with pytest.raises(ValueError, match=r"plant: layout and schematic do not match; first "
                                         r"unmatched: layout device .*re-run LVS"):
        node_spacing(gds_file, "plant", PLANT_SCH.replace("M2 C G2 D VSS sg13_lv_nmos w=0.50u "
                                                          "l=0.13u\n", ""), ["B"])


def test_region_distance_on_regions():
    a = db.Region(db.Box(0, 0, 100, 100))
    assert region_distance(a, db.Region(db.Box(130, 140, 200, 200))) == 50.0
    assert region_distance(a, db.Region(db.Box(100, 0, 200, 100))) == 0.0        # abutting
    assert region_distance(a, db.Region(db.Box(50, 50, 200, 200))) == 0.0        # overlapping
    assert region_distance(a, db.Region()) == math.inf
    # inside a ring: the distance to the hole's edge
    ring = db.Region(db.Box(-300, -300, 400, 400)) - db.Region(db.Box(-20, -30, 150, 130))
    assert region_distance(a, ring) == 20.0
    r = spacing_of({"a": a, "b": db.Region(db.Box(310, 0, 400, 100)),
                    "c": db.Region(db.Box(0, 309, 100, 400)), "e": db.Region()},
                   ["a", "b", "c", "e"], dbu=0.001)
    assert r == {"a": (0.209, "c"), "b": (0.21, "a"), "c": (0.209, "a"), "e": (math.inf, "")}
