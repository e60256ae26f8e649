"""A deliberate test bug: uts_or4_dio_x1 with TS1's gate cut off CLK, a planted fault the
tests apply to a copy of the generated layout (kit LVS and the critical-charge bench must
catch it). Nothing of the product uses it.

What is cut. In the diode-stacked OR4 (netlists/uts_or4_dio_x1.sp) the evaluate stack
is TS1 (`MTS1 NN CLK NS VSS w=0.80u`, the upper device) over TS2 (`MTS2 NS CLK VSS VSS
w=0.80u`), one Activ strip  NN |TS1| ns |TS2| VSS  (cells/or_tspc.py, or_dio). TS1's gate
has no contact of its own: it reaches CLK only through a short horizontal GatPoly bridge
to TS2's gate column, which carries the CLK gate contact and goes on to the precharge
PMOS. The fault removes the part of that bridge that lies between the two gate columns:

    removed GatPoly box (um, cell frame): x 5.000 .. 5.180, y 1.360 .. 1.490
    (0.180 x 0.130 um = 0.0234 um2), TS1 gate centre x = 4.935, TS1 channel
    x 4.870 .. 5.000, y 0.480 .. 1.280 (0.13 x 0.80 um over Activ); TS2's gate
    column starts at x 5.180

The gap equals the kit's GatPoly space rule (Gat.b = 0.18 um, read from the kit's
rule-deck JSON), so the cut is a clean open: the remaining TS1 gate is one rectangle
x 4.870 .. 5.000, y 0.300 .. 1.490 (0.18 um end cap below the channel, 0.21 above),
no narrower than Gat.a, with no Cont on it, 0.18 um from TS2's column. TS1 stays a
transistor (channel and poly over Activ untouched); only its gate floats. Every
other layer is unchanged. The numbers above are what cut_ts1_layout computes from
the committed generator (plan_cut returns them; tests/test_ts1_cut.py checks them).

Why this is the planted fault. With TS1's gate floating the stacked pair no longer
follows CLK: TS1 sits at whatever its gate couples or leaks to, near off, so the
evaluate path of the dynamic node DN (DN -> input device -> NN -> TS1 -> NS -> TS2 ->
VSS) loses TS1/TS2. NN then reaches VSS only through the diode TLN and the footer TEN,
so DN's low level after evaluation and the charge needed to upset DN/X (the critical
charge) change. LVS must flag it (MTS1's gate is no longer CLK) and the extracted
netlist carries TS1 with a gate node of its own, which a critical-charge bench can
compare against the intact cell. What the tests run on it: the kit LVS reports the
mismatch and Magic's extraction shows TS1's gate floating (tests/test_ts1_cut.py); the
critical-charge bench's reference run (Magic netlist in ngspice, no strike, against the
Verilog model) differs from the model in every setting with an input high, X not
reaching the model's 1, so the bench stops before any strike (tests/test_qcrit.py).

How TS1 is found (never from a committed GDS): the cell is drawn from its generator
into a fresh klayout.db Layout through a Canvas that records every diffusion chain it
draws. TS1 is the gate k of an NMOS chain with
  - the clock as gate net at k and k+1, the diffusion between them uncontacted (a stack
    node) and the diffusion after k+1 the VSS rail (so k+1 is TS2),
  - the diffusion before k named as TS1's far net in the schematic (NN), and
  - the width of the schematic's TS1 (an NMOS gated by the clock between NN and a stack
    node NS that only TS1 and TS2 touch, TS2 going to VSS).
The GatPoly over Activ at that gate must then be one 0.13 x w channel. Anything else
raises Ts1NotFound naming what was looked for.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from uvtspcslice import NETLISTS, pdk
from uvtspcslice.build import atomic_write_gds
from uvtspcslice.layout import Canvas, gds_layers
from uvtspcslice.library import get
from uvtspcslice.netlist import devices

CELL = "uts_or4_dio_x1"


class Ts1NotFound(LookupError):
    """The cell has no identifiable TS1 (upper device of a CLK-gated NMOS stack to VSS)."""


@dataclass(frozen=True)
class Ts1Cut:
    cell: str
    device: str                                   # schematic name of TS1 (e.g. MTS1)
    nets: tuple[str, str]                         # (far net NN, stack node NS) in the schematic
    gate_x: float                                 # um, TS1 gate centre
    channel: tuple[float, float, float, float]    # um, TS1 GatPoly over Activ
    cuts: tuple[tuple[float, float, float, float], ...]   # um, GatPoly boxes removed
    gap: float                                    # um, Gat.b: each cut's width
    removed_area: float                           # um2, GatPoly area removed
    gate_poly: tuple[float, float, float, float]  # um, bbox of TS1's floating GatPoly after the cut


class _Recorder(Canvas):
    """The project's Canvas, recording each chain() call: (kind, items, result)."""

    def chain(self, kind, x0, items, y_edge=None, cont_lim=None):
        res = super().chain(kind, x0, items, y_edge=y_edge, cont_lim=cont_lim)
        self.__dict__.setdefault("chains", []).append((kind, list(items), res))
        return res


def gat_rules() -> tuple[float, float]:
    """(Gat.a min width, Gat.b min space) in um from the kit's KLayout rule-deck JSON."""
    from tests.cases.damage import kit_rule
    return kit_rule("Gat_a"), kit_rule("Gat_b")


def _schematic_ts1(cell: str, clock: str) -> tuple[str, str, str, float]:
    """(device, NN, NS, w um) of TS1 in netlists/<cell>.sp: an NMOS gated by `clock`
    whose one S/D net NS is touched by exactly one other device, TS2, an NMOS gated by
    `clock` from NS to VSS."""
    sch = NETLISTS / f"{cell}.sp"
    if not sch.exists():
        raise Ts1NotFound(f"{cell}: no schematic {sch} to identify TS1 in")
    text = sch.read_text()
    # names and widths come from the M lines; netlist.devices gives the terminals
    names, widths = [], []
    inside = False
    for raw in text.splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = tok[1] == cell
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok[0][0] in "Mm":
            names.append(tok[0])
            w = [t for t in tok if t.lower().startswith("w=")]
            widths.append(float(w[0][2:].lower().rstrip("u")) if w else None)
    devs = devices(text, cell)
    if len(devs) != len(names):
        raise Ts1NotFound(f"{cell}: could not read the devices of {sch}")
    nmos = [(n, w, d) for n, w, d in zip(names, widths, devs) if "nmos" in d[4]]
    found = []
    for name, w, (d, g, s, b, m) in nmos:
        if g != clock:
            continue
        for ns, nn in ((d, s), (s, d)):
            users = [x for x in zip(names, devs) if ns in (x[1][0], x[1][2])]
            if len(users) != 2 or ns in ("VSS", "VDD", clock):
                continue
            (n2, (d2, g2, s2, b2, m2)), = [u for u in users if u[0] != name]
            if "nmos" in m2 and g2 == clock and {d2, s2} == {ns, "VSS"} and nn != "VSS":
                found.append((name, nn, ns, w))
    if len(found) != 1:
        raise Ts1NotFound(
            f"{cell}: TS1 not found in {sch}: looked for one NMOS gated by {clock} between a "
            f"net NN and a stack node NS that only it and TS2 (NMOS gated by {clock}, NS to "
            f"VSS) touch; found {len(found)}")
    return found[0]


def _generator_ts1(cell: str, chains, clock: str, nn: str, w: float, l0: float) -> tuple[float, float]:
    """(gate x, gate length) in um of TS1 in the recorded chains (l0: default length)."""
    hits = []
    for kind, items, res in chains:
        if kind != "n":
            continue
        name = lambda it: it[0] if isinstance(it, tuple) else it
        for k in range(len(res["g"]) - 1):
            left, g1, mid, g2, right = items[2 * k:2 * k + 5]
            if (name(g1) == clock and name(g2) == clock and name(mid).startswith("~")
                    and name(right) == "VSS" and name(left) == nn
                    and abs(g1[1] - w) < 1e-6 and abs(g2[1] - w) < 1e-6):
                hits.append((res["g"][k], g1[2] if len(g1) > 2 else l0))
    if len(hits) != 1:
        raise Ts1NotFound(
            f"{cell}: TS1 not found in the generator: looked for an NMOS chain  {nn} |{clock} w={w}| "
            f"~stack |{clock} w={w}| VSS  (TS1 then TS2); found {len(hits)}")
    return hits[0]


def _um(b: db.Box) -> tuple[float, float, float, float]:
    return (round(b.left / 1000, 3), round(b.bottom / 1000, 3),
            round(b.right / 1000, 3), round(b.top / 1000, 3))


def _component(region: db.Region, seed: db.Region) -> db.Region:
    """The polygons of `region` (merged) that touch or overlap `seed`."""
    return region.merged().interacting(seed.sized(1))


def plan_cut(cell: str = CELL, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell, Ts1Cut]:
    """A deliberate test bug: draw `cell` from its generator into `layout` (default a
    fresh one), cut TS1's gate off the clock in its GatPoly and return (layout, cell,
    what was cut)."""
    spec = get(cell)
    if spec.clock is None:
        raise Ts1NotFound(f"{cell}: no clock pin, so no CLK-gated stack TS1/TS2")
    name, nn, ns, w = _schematic_ts1(cell, spec.clock)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    c = _Recorder(spec.name, spec.sites, layout=layout, tie_contacts=spec.tie_contacts)
    spec.draw(c)
    top = c.finish()
    gx, l = _generator_ts1(cell, c.__dict__.get("chains", []), spec.clock, nn, w, c.r.poly_w)
    if top.child_instances():
        raise Ts1NotFound(f"{cell}: drawn with sub-cells; TS1 is looked for in a flat cell")

    L = gds_layers()
    li = {n: layout.layer(*L[n]) for n in ("GatPoly", "Activ", "Cont")}
    poly = db.Region(top.shapes(li["GatPoly"])).merged()
    act = db.Region(top.shapes(li["Activ"])).merged()
    cont = db.Region(top.shapes(li["Cont"]))
    nm = lambda x: int(round(x * 1000))
    # TS1's channel: the GatPoly over Activ at its gate (within half a gate length)
    probe = db.Region(db.Box(nm(gx - l / 4), 0, nm(gx + l / 4), nm(3.78)))
    chan = (poly & act).interacting(probe)
    chans = list(chan.each())
    want_w, want_l = nm(w), nm(l)
    if len(chans) != 1 or not chans[0].is_box() or \
            (chans[0].bbox().width(), chans[0].bbox().height()) != (want_l, want_w):
        raise Ts1NotFound(
            f"{cell}: TS1 not found in the layout: looked for one GatPoly-over-Activ channel "
            f"{l} x {w} um at x = {gx:.3f}; found {[_um(p.bbox()) for p in chans]}")
    cb = chans[0].bbox()

    a_min, gap = gat_rules()
    g = nm(gap)
    # TS1's gate column: the GatPoly in the channel's x range that holds the channel
    strip = db.Region(db.Box(cb.left, poly.bbox().bottom - 1, cb.right, poly.bbox().top + 1))
    col = _component(poly & strip, chan)
    colb = col.bbox()
    if cont.interacting(col).count():
        raise Ts1NotFound(f"{cell}: TS1's gate column {_um(colb)} carries a contact; "
                          f"cutting GatPoly alone would not open it")
    # where the rest of the gate net's GatPoly attaches to the column: edges shared with
    # the column's left / right sides; cut a gap-wide box outside each
    rest = poly - col
    touch = rest.edges() & col.edges()
    cuts = []
    for e in touch.each():
        y0, y1 = sorted((e.p1.y, e.p2.y))
        if e.p1.x != e.p2.x or y0 == y1:
            raise Ts1NotFound(f"{cell}: GatPoly joins TS1's gate column {_um(colb)} along a "
                              f"non-vertical edge {e}; no side cut possible")
        x = e.p1.x
        if x == colb.right:
            cuts.append(db.Box(x, y0, x + g, y1))
        elif x == colb.left:
            cuts.append(db.Box(x - g, y0, x, y1))
    if not cuts:
        raise Ts1NotFound(f"{cell}: TS1's gate column {_um(colb)} touches no other GatPoly; "
                          f"it is not connected to {spec.clock} through GatPoly")
    cut = db.Region()
    for b in cuts:
        cut.insert(b)
    if (cut & act).count():
        raise Ts1NotFound(f"{cell}: a cut {[_um(b) for b in cuts]} would touch Activ")
    new = (poly - cut).merged()
    # checks: TS1's gate is now alone (only its own channel, no contact), the channel is
    # intact, the rest keeps gap, and no new width/space violation appears
    gate = _component(new, chan)
    others = new - gate
    if not ((gate & act) ^ chan).is_empty() or cont.interacting(gate).count():
        raise Ts1NotFound(f"{cell}: the cut did not isolate TS1's gate {_um(gate.bbox())}")
    if gate.separation_check(others, g).count():
        raise Ts1NotFound(f"{cell}: TS1's cut gate is closer than Gat.b {gap} um to other GatPoly")
    for chk in ("width_check", "space_check"):
        lim = nm(a_min) if chk == "width_check" else g
        if getattr(new, chk)(lim).count() > getattr(poly, chk)(lim).count():
            raise Ts1NotFound(f"{cell}: the cut would add a GatPoly {chk} violation")
    shapes = top.shapes(li["GatPoly"])
    shapes.clear()
    shapes.insert(new)
    removed = (poly - new).area() / 1e6
    info = Ts1Cut(cell, name, (nn, ns), round(gx, 3), _um(cb), tuple(_um(b) for b in cuts),
                  gap, round(removed, 6), _um(gate.bbox()))
    return layout, top, info


def cut_ts1_layout(out_gds: Path, cell: str = CELL) -> Path:
    """A deliberate test bug: write a copy of `cell` (default uts_or4_dio_x1) with TS1's
    gate cut off CLK to out_gds (cell name unchanged, written to a temporary name then
    os.replace). Ts1NotFound when the cell has no TS1."""
    layout, top, _ = plan_cut(cell)
    return atomic_write_gds(layout, Path(out_gds), top)


FLOATING_GATE = "TS1G"


def cut_schematic(cell: str = CELL, clock: str = "CLK") -> str:
    """A deliberate test bug: the fault's own schematic, netlists/<cell>.sp (the
    schematic written apart from the layout, never derived from it) with TS1's gate on
    a net of its own (FLOATING_GATE), so that a bench can name the nets of the cut
    copy's extraction."""
    name = _schematic_ts1(cell, clock)[0]
    out = []
    for raw in (NETLISTS / f"{cell}.sp").read_text().splitlines():
        tok = raw.split()
        if tok and tok[0] == name:
            if tok[2] != clock:
                raise Ts1NotFound(f"{cell}: {name}'s gate is {tok[2]}, not {clock}")
            tok[2] = FLOATING_GATE
            raw = " ".join(tok)
        out.append(raw)
    return "\n".join(out) + "\n"
