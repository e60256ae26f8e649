"""The planted TS1 gate cut in uts_or4_dio_x1 (tests/cases/ts1_cut.py): the kit LVS sees it,
Magic extracts TS1 with a floating gate, and nothing but a small piece of GatPoly
changed."""
import re

import klayout.db as db
import pytest

from uvtspcslice import NETLISTS
from tests.cases import ts1_cut
from tests.cases.ts1_cut import CELL, Ts1NotFound, cut_ts1_layout, plan_cut
from uvtspcslice.build import atomic_write_gds, draw
from uvtspcslice.layout import gds_layers
from uvtspcslice.library import get
from uvtspcslice.netlist import subckt_ports
from uvtspcslice.verify.extract import extract
from uvtspcslice.verify.lvs import batch_name, run_lvs_batch

TS_W = 4 / 5        # um, TS1/TS2 width in netlists/uts_or4_dio_x1.sp
MAX_CUT_UM2 = 0.03  # GatPoly removed: one Gat.b (0.18) x gate length (0.13) box = 0.0234


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("ts1")
    ly = db.Layout()
    ly.dbu = 0.001
    intact = atomic_write_gds(ly, d / "intact" / f"{CELL}.gds", draw(get(CELL), ly))
    cut = cut_ts1_layout(d / "cut" / f"{CELL}.gds")
    return {"dir": d, "intact": intact, "cut": cut}


def _joined(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined, comments dropped ('$' is part of a kit
    LVS name such as M$9, not a comment)."""
    out: list[str] = []
    for raw in text.splitlines():
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.strip())
    return out


def _mos(text: str, top: str) -> list[dict]:
    """MOS devices of `top` in a SPICE text (Magic X lines or kit LVS M lines): name,
    d, g, s, b, model, w (um)."""
    out, inside = [], False
    for line in _joined(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1] == top
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "mx" and len(tok) >= 6 and "mos" in tok[5]:
            w = re.search(r"\bw=([\d.]+)u", line, re.I)
            out.append(dict(name=tok[0], d=tok[1], g=tok[2], s=tok[3], b=tok[4],
                            model=tok[5], w=float(w.group(1)) if w else None))
    return out


def _ts1(text: str, top: str) -> dict:
    """TS1 by topology: of the NMOS of width TS_W, TS2 has VSS on one side (the other
    side is the stack node NS); TS1 is the other one on NS (its far side is NN)."""
    ts = [m for m in _mos(text, top) if "nmos" in m["model"] and abs(m["w"] - TS_W) < 1e-6]
    ts2 = [m for m in ts if "VSS" in (m["d"], m["s"])]
    assert len(ts2) == 1, ts
    ts2 = ts2[0]
    ns = ts2["s"] if ts2["d"] == "VSS" else ts2["d"]
    ts1 = [m for m in ts if m is not ts2 and ns in (m["d"], m["s"])]
    assert len(ts1) == 1, ts
    ts1 = dict(ts1[0], ns=ns, ts2_gate=ts2["g"])
    ts1["nn"] = ts1["s"] if ts1["d"] == ns else ts1["d"]
    return ts1


def test_lvs_intact_matches_cut_mismatches(gds):
    """The intact cell and the cut copy against the cell's schematic, two items of one kit
    LVS run (verify/lvs.run_lvs_batch, each item's circuit judged on its own, as
    tests/test_lvs.py's planted copies): the intact one matches, the cut one does not;
    and the kit's own extraction of the cut copy shows why: TS1's gate is a net of its
    own, TS2's is CLK."""
    sch = NETLISTS / f"{CELL}.sp"
    res = run_lvs_batch([("intact", gds["intact"], CELL, sch), ("cut", gds["cut"], CELL, sch)], gds["dir"] / "lvs")
    ok, bad = res["intact"], res["cut"]
    assert ok.match and ok.verdict == "match", (ok.verdict, ok.detail, ok.log)
    assert not bad.match and bad.verdict == "mismatch", (bad.verdict, bad.detail, bad.log)
    cir = list((gds["dir"] / "lvs" / "run").glob("*_extracted.cir"))
    assert len(cir) == 1, cir
    text = cir[0].read_text()
    t = _ts1(text, batch_name(CELL, 1))       # the cut copy, item 1
    assert t["g"] != "CLK" and t["ts2_gate"] == "CLK", t
    assert _ts1(text, batch_name(CELL, 0))["g"] == "CLK"      # the intact one


def test_extraction_ts1_gate_floats(gds):
    nets = {k: extract(gds[k], CELL, gds["dir"] / f"pex_{k}").read_text() for k in ("intact", "cut")}
    t_in, t_cut = _ts1(nets["intact"], CELL), _ts1(nets["cut"], CELL)
    assert t_in["g"] == "CLK", t_in
    ports = subckt_ports(nets["cut"], CELL)
    assert t_cut["g"] != "CLK" and t_cut["g"] not in ports, t_cut
    assert t_cut["ts2_gate"] == "CLK", t_cut
    # the floating gate drives TS1 only and is no device's drain, source or bulk
    users = [m for m in _mos(nets["cut"], CELL) if t_cut["g"] in (m["d"], m["g"], m["s"], m["b"])]
    assert [m["name"] for m in users] == [t_cut["name"]], users
    # every device else as in the intact cell; TS1 with CLK back on its gate as well
    key = lambda ms: sorted((m["model"], m["w"], m["g"], m["b"], *sorted((m["d"], m["s"])))
                            for m in ms)
    healed = [dict(m, g="CLK") if m["name"] == t_cut["name"] else m
              for m in _mos(nets["cut"], CELL)]
    assert key(healed) == key(_mos(nets["intact"], CELL))


def test_only_gatpoly_changes(gds):
    lys = {}
    for k in ("intact", "cut"):
        ly = db.Layout()
        ly.read(str(gds[k]))
        assert [c.name for c in ly.top_cells()] == [CELL], k
        lys[k] = ly
    a, b = lys["intact"], lys["cut"]
    infos = {(i.layer, i.datatype) for ly in (a, b) for i in ly.layer_infos()}
    gat = gds_layers()["GatPoly"]
    act = gds_layers()["Activ"]

    def region(ly, ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(ly.top_cells()[0].begin_shapes_rec(li))

    def texts(ly, ld):
        li = ly.find_layer(*ld)
        if li is None:
            return []
        return sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
                      for s in ly.top_cells()[0].shapes(li).each() if s.is_text())

    assert gat in infos and act in infos
    for ld in sorted(infos - {gat}):
        x = region(a, ld) ^ region(b, ld)
        assert x.is_empty(), (ld, [p.bbox() for p in x.each()][:5])
        assert texts(a, ld) == texts(b, ld), ld
    pa, pb = region(a, gat), region(b, gat)
    assert (pb - pa).is_empty(), "the cut only removes GatPoly"
    diff = (pa ^ pb).merged()
    area = diff.area() * 1e-6
    assert 0 < area <= MAX_CUT_UM2, area
    assert diff.count() == 1 and diff.bbox().width() >= 180, diff.bbox()   # Gat.b
    # TS1 stays a transistor: every gate-over-Activ is unchanged
    assert ((pa & region(a, act)) ^ (pb & region(b, act))).is_empty()
    # what plan_cut reports is the GDS difference, and the module docstring states it
    _, _, info = plan_cut()
    assert len(info.cuts) == 1
    x0, y0, x1, y1 = info.cuts[0]
    bb = diff.bbox()
    assert (bb.left, bb.bottom, bb.right, bb.top) == tuple(round(c * 1000) for c in info.cuts[0])
    assert f"x {x0:.3f} .. {x1:.3f}, y {y0:.3f} .. {y1:.3f}" in ts1_cut.__doc__, info
    assert abs(info.removed_area - area) < 1e-9 and info.gap == 0.18, info


@pytest.mark.parametrize("cell", ["uts_or4_conv_x1", "uts_dff_dio_x1"])
def test_no_ts1_raises(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    with pytest.raises(Ts1NotFound, match=rf"{cell}: TS1 not found .*looked for"):
        cut_ts1_layout(out, cell=cell)
    assert not out.exists() and not list(tmp_path.iterdir())
