"""lib/uvtspcslice.lef: one MACRO per cell, read from the generated layout.

Pins, OBS and antenna areas are taken from the layout by code (klayout.db
LayoutToNetlist on Activ/GatPoly/Cont/Metal1 and the Metal1 labels), never typed.
The kit's technology LEF (sg13g2_tech.lef) supplies the layers and SITE CoreSite.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import LIB
from .. import slice as S
from ..build import draw
from ..library import CELLS, CellSpec
from ..util import atomic_write

CLASS = {"logic": "CORE", "comb": "CORE", "domino": "CORE", "ff": "CORE", "tie": None, "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
UM = 1000


@dataclass
class PinGeom:
    name: str
    direction: str
    use: str
    rects: list[tuple[float, float, float, float]]
    gate_area: float = 0.0
    diff_area: float = 0.0
    # the pin net's own Via1/Metal2/Via2/Metal3 (a flop's Metal2 strap joining two parts
    # of RN, a tile's buses): part of the pin, never an obstruction, or a router finds
    # no access to a pin whose Metal1 lies under it; the cuts are listed so that a
    # router's Via1 lands on them or keeps its spacing (V1.a / M2.c1 otherwise)
    upper: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)


@dataclass
class MacroGeom:
    name: str
    width: float
    height: float
    pins: dict[str, PinGeom] = field(default_factory=dict)
    obs: list[tuple[float, float, float, float]] = field(default_factory=list)
    obs_upper: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)


def _rects(region: db.Region) -> list[tuple[float, float, float, float]]:
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = trap.bbox()
            out.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
    out.sort(key=lambda r: (r[1], r[0], r[3], r[2]))
    return out


def analyse(layout: db.Layout, cell: db.Cell, spec: CellSpec) -> MacroGeom:
    """Pin shapes, obstructions and antenna areas of one cell's layout."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def mk(l, d, n):
        return l2n.make_layer(layout.layer(l, d), n)

    activ, poly, cont, m1 = mk(1, 0, "activ"), mk(5, 0, "poly"), mk(6, 0, "cont"), mk(8, 0, "m1")
    # tiles route on Metal2/Metal3 (Via1/Via2 stacks, Metal3 buses)
    via1, m2, via2, m3 = mk(19, 0, "via1"), mk(10, 0, "m2"), mk(29, 0, "via2"), mk(30, 0, "m3")
    text = l2n.make_text_layer(layout.layer(*S.M1_TEXT), "m1t")
    gate = activ & poly
    sd = activ - poly
    poly_wire = poly - activ
    for name, r in (("gate", gate), ("sd", sd), ("polyw", poly_wire)):
        l2n.register(r, name)
    for a, b in ((gate, poly_wire), (poly_wire, cont), (sd, cont), (cont, m1), (m1, text),
                 (m1, via1), (via1, m2), (m2, via2), (via2, m3)):
        l2n.connect(a, b)
    for r in (gate, poly_wire, sd, cont, m1, via1, m2, via2, m3):
        l2n.connect(r)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    pr = db.Region(cell.begin_shapes_rec(layout.layer(*S.PRBOUNDARY))).bbox()
    g = MacroGeom(cell.name, pr.width() / UM, pr.height() / UM)
    pin_m1 = db.Region()
    pin_upper = {"Via1": db.Region(), "Metal2": db.Region(), "Via2": db.Region(),
                 "Metal3": db.Region()}
    dirs = {p.name: (p.direction, p.use) for p in getattr(spec, "_pins", [])}
    for net in circ.each_net():
        name = net.expanded_name()
        if name not in spec.pins:
            continue
        shapes = l2n.shapes_of_net(net, m1, True)
        if shapes.is_empty():
            continue
        pin_m1 += shapes
        if name == "VDD":
            d, u = "INOUT", "POWER"
        elif name == "VSS":
            d, u = "INOUT", "GROUND"
        elif name in spec.outputs:
            d, u = "OUTPUT", "SIGNAL"
        else:
            d, u = "INPUT", "CLOCK" if name == spec.clock else "SIGNAL"
        pg = g.pins.setdefault(name, PinGeom(name, d, u, []))
        pg.rects += _rects(shapes)
        for lname, lay in (("Via1", via1), ("Metal2", m2), ("Via2", via2), ("Metal3", m3)):
            up = l2n.shapes_of_net(net, lay, True)
            if not up.is_empty():
                pin_upper[lname] += up
                pg.upper[lname] = pg.upper.get(lname, []) + _rects(up)
        pg.gate_area += l2n.shapes_of_net(net, gate, True).area() / UM ** 2
        pg.diff_area += l2n.shapes_of_net(net, sd, True).area() / UM ** 2
    all_m1 = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    g.obs = _rects(all_m1 - pin_m1)
    for lname, (l, d) in (("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
                          ("Metal3", (30, 0))):
        reg = db.Region(cell.begin_shapes_rec(layout.layer(l, d))).merged() - pin_upper[lname]
        if not reg.is_empty():
            g.obs_upper[lname] = _rects(reg)
    missing = [p for p in spec.pins if p not in g.pins]
    if missing:
        raise ValueError(f"{cell.name}: no Metal1 found for pins {missing}")
    return g


def _f(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def macro_text(spec: CellSpec, g: MacroGeom) -> str:
    cls = CLASS[spec.kind]
    if spec.kind == "tie":
        cls = "CORE TIEHIGH" if "HI" in spec.pins else "CORE TIELOW"
    lines = [f"MACRO {spec.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {spec.name} 0 0 ;", f"  SIZE {_f(g.width)} BY {_f(g.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {S.SITE_NAME} ;"]
    order = [p for p in spec.pins if p not in ("VDD", "VSS")] + ["VDD", "VSS"]
    for name in order:
        p = g.pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        elif p.direction == "INPUT" and p.gate_area > 0:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"    ANTENNAGATEAREA {p.gate_area:.4f} LAYER Metal1 ;"]
        elif p.direction == "OUTPUT" and p.diff_area > 0:
            lines.append(f"    ANTENNADIFFAREA {p.diff_area:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in p.rects]
        for lname in ("Via1", "Metal2", "Via2", "Metal3"):
            rects = p.upper.get(lname)
            if not rects:
                continue
            lines.append(f"      LAYER {lname} ;")
            lines += [f"        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in rects]
        lines += ["    END", f"  END {name}"]
    if g.obs or g.obs_upper:
        lines.append("  OBS")
        for lname, rects in [("Metal1", g.obs)] + [(n, g.obs_upper.get(n)) for n in
                                                   ("Via1", "Metal2", "Via2", "Metal3")]:
            if rects:
                lines.append(f"    LAYER {lname} ;")
                lines += [f"      RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in rects]
        lines.append("  END")
    lines.append(f"END {spec.name}")
    return "\n".join(lines) + "\n"


HEADER = """\
# uvtspcslice cell LEF (generated by uvtspcslice.views.lef from the layout; do not edit)
# Use with the kit's technology LEF: libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

"""


def text(specs: list[CellSpec] | None = None) -> str:
    specs = specs or list(CELLS.values())
    out = [HEADER]
    for spec in specs:
        ly = db.Layout()
        ly.dbu = 0.001
        cell = draw(spec, ly)
        out.append(macro_text(spec, analyse(ly, cell, spec)) + "\n")
    out.append("END LIBRARY\n")
    return "".join(out)


def write(path: Path | None = None) -> Path:
    return atomic_write(path or LIB / "uvtspcslice.lef", text())


# --- check: LEF against layout ------------------------------------------------

def parse(lef: str) -> dict[str, dict]:
    """{macro: {'size': (w,h), 'pins': {name: [rects]}, 'pins_upper': {name: {layer:
    [rects]}}, 'obs': [rects]}} of a LEF text ('pins' holds the Metal1 rects)."""
    out: dict[str, dict] = {}
    cur = pin = None
    in_obs = False
    layer = "Metal1"
    for raw in lef.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = out.setdefault(t[1], {"size": None, "pins": {}, "pins_upper": {}, "obs": []})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
            cur["pins"][pin] = []
            layer = "Metal1"
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "OBS":
            in_obs = True
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) == 1 and in_obs:
            in_obs = False
        elif t[0] == "RECT":
            r = tuple(float(x) for x in t[1:5])
            if in_obs:
                cur["obs"].append(r)
            elif pin and layer == "Metal1":
                cur["pins"][pin].append(r)
            elif pin:
                cur["pins_upper"].setdefault(pin, {}).setdefault(layer, []).append(r)
        elif t[0] == "END" and len(t) > 1 and t[1] in out:
            cur = None
    return out


def check_against_layout(lef: str, specs: list[CellSpec]) -> list[str]:
    """Problems found: every pin rect must lie on the layout's Metal1 of that pin's net,
    every pin's layout label must lie inside one of its rects, SIZE must equal the
    prBoundary. Returns a list of problems (empty = consistent)."""
    parsed = parse(lef)
    bad = []
    for spec in specs:
        m = parsed.get(spec.name)
        if m is None:
            bad.append(f"{spec.name}: no MACRO")
            continue
        ly = db.Layout()
        ly.dbu = 0.001
        cell = draw(spec, ly)
        g = analyse(ly, cell, spec)
        if m["size"] != (round(g.width, 3), round(g.height, 3)):
            bad.append(f"{spec.name}: SIZE {m['size']} != layout {g.width} x {g.height}")
        labels = {s.text.string: s.text.trans.disp for s in
                  cell.shapes(ly.layer(*S.M1_TEXT)).each() if s.is_text()}
        for pname, rects in m["pins"].items():
            if pname not in g.pins:
                bad.append(f"{spec.name}.{pname}: not a pin of the layout")
                continue
            net = db.Region([db.Box(*(round(v * UM) for v in r)) for r in g.pins[pname].rects]).merged()
            lr = db.Region([db.Box(*(round(v * UM) for v in r)) for r in rects]).merged()
            if not (lr - net).is_empty():
                bad.append(f"{spec.name}.{pname}: LEF shape off the pin's Metal1")
            for lname, urects in m["pins_upper"].get(pname, {}).items():
                own = db.Region([db.Box(*(round(v * UM) for v in r))
                                 for r in g.pins[pname].upper.get(lname, [])]).merged()
                ur = db.Region([db.Box(*(round(v * UM) for v in r)) for r in urects]).merged()
                if not (ur - own).is_empty():
                    bad.append(f"{spec.name}.{pname}: LEF {lname} shape off the pin's {lname}")
            pt = labels.get(pname)
            if pt is not None and lr.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).is_empty():
                bad.append(f"{spec.name}.{pname}: layout label not inside the LEF pin")
        for p in spec.pins:
            if p not in m["pins"]:
                bad.append(f"{spec.name}.{p}: missing from LEF")
    return bad
