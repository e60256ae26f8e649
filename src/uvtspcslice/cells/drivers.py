"""Static drivers: word-line drivers (inverters) and the clock buffer.

A plain static CMOS driver has no dynamic node, so the conventional/diode-stacked
variants do not apply to it (the datasheets say so).

Stick plan of an f-finger inverter (f even), gates shared by NMOS and PMOS:
  NMOS  VSS |A| Y |A| VSS |A| Y |A| VSS ...
  PMOS  VDD |A| Y |A| VDD |A| Y |A| VDD ...
The gates are tied by a GatPoly bridge in the middle band; the Y contacts are tied
by vertical Metal1 joined by one horizontal Metal1 wire below the bridge.
"""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S

PL = 0.13
HL = PL / 2
Y_WIRE = 1.52      # Y strap (Metal1)
Y_BRIDGE = 1.965   # gate bridge (GatPoly), gate contacts on it


def stage(c: Canvas, x0: float, a: str, y: str, fingers: int, wn: float, wp: float,
          first: bool = True) -> dict:
    """One inverter stage of `fingers` fingers starting at x0 (left Activ edge)."""
    items_n, items_p = ["VSS"], ["VDD"]
    for k in range(fingers):
        d = y if k % 2 == 0 else "VSS"
        items_n += [(a, wn), d]
        items_p += [(a, wp), y if k % 2 == 0 else "VDD"]
    n = c.chain("n", x0, items_n)
    p = c.chain("p", x0, items_p)
    assert all(abs(a_ - b_) < 1e-9 for a_, b_ in zip(n["g"], p["g"]))
    ntop = S.NMOS_BAND[0] + wn
    pbot = S.PMOS_BAND[1] - wp
    for xg in n["g"]:
        c.gate(xg, ntop, pbot)
    # gate bridge
    c.poly(n["g"][0] - HL, Y_BRIDGE - HL, n["g"][-1] + HL, Y_BRIDGE + HL)
    # rails
    for xd, name in zip(n["d"], items_n[0::2]):
        if name == "VSS":
            c.m1(xd - 0.08, S.VSS_RAIL[1] - 0.02, xd + 0.08, S.NMOS_BAND[0] + 0.2)
    for xd, name in zip(p["d"], items_p[0::2]):
        if name == "VDD":
            c.m1(xd - 0.08, S.PMOS_BAND[1] - 0.2, xd + 0.08, S.VDD_RAIL[0] + 0.02)
    ys = [xd for xd, name in zip(n["d"], items_n[0::2]) if name == y]
    for xd in ys:
        c.wire([(xd, ntop - 0.25), (xd, pbot + 0.25)])
    if len(ys) > 1:
        c.wire([(ys[0], Y_WIRE), (ys[-1], Y_WIRE)])
    return {"g": n["g"], "y": ys, "x1": n["x1"], "ntop": ntop, "pbot": pbot}


X0 = 0.78     # first stage's left Activ edge: its first output column lands on track 3


def _input(c: Canvas, st: dict) -> None:
    """Gate contact on track 1, left of the stage, reached by extending the gate bridge
    over the first VSS/VDD contact column (those columns stay out of the middle band)."""
    xa = S.SITE
    c.poly(xa, Y_BRIDGE - HL, st["g"][0], Y_BRIDGE + HL)
    c.pcont(xa, Y_BRIDGE, "v")
    c.vpin("A", 1, 1.45, 2.10)


def inverter(c: Canvas, fingers: int, wn: float, wp: float) -> None:
    st = stage(c, X0, "A", "Y", fingers, wn, wp)
    _input(c, st)
    # output pin: the Y column nearest a track
    ky = min(range(1, 64), key=lambda k: min(abs(k * S.SITE - x) for x in st["y"]))
    xy = min(st["y"], key=lambda x: abs(ky * S.SITE - x))
    c.vpin("Y", ky, st["ntop"] - 0.25, st["pbot"] + 0.25, "output")


def wldrv_x2(c: Canvas) -> None:
    inverter(c, 2, 0.74, 1.10)


def wldrv_x4(c: Canvas) -> None:
    inverter(c, 4, 0.74, 1.10)


def clkbuf_x4(c: Canvas) -> None:
    """Two stages: 1 finger (A -> N1), 4 fingers (N1 -> Y)."""
    s1 = stage(c, X0, "A", "N1", 1, 0.74, 1.0)
    _input(c, s1)
    s2 = stage(c, s1["x1"] + 0.21, "N1", "Y", 4, 0.74, 1.0)
    # N1 (stage-1 drain column) -> stage-2 gate bridge: a contact flush with the first
    # stage-2 gate (no GatPoly notch)
    xn1 = s1["y"][0]
    xc = s2["g"][0] + HL - 0.15
    c.pcont(xc, Y_BRIDGE, "v")
    c.m1(xn1, Y_BRIDGE - 0.08, xc, Y_BRIDGE + 0.08)
    ky = int(round(s2["y"][-1] / S.SITE))        # last output column, away from N1
    c.vpin("Y", ky, s2["ntop"] - 0.25, s2["pbot"] + 0.25, "output")


def verilog(spec, t: dict | None = None) -> str:
    t = t or {"rise": 0.0, "fall": 0.0}
    inv = spec.name.startswith("uts_wldrv")
    body = "assign Y = ~A;" if inv else "assign Y = A;"
    return f"""\
`celldefine
module {spec.name} (A, Y);
  input A;
  output Y;
  {body}
  specify
    (A => Y) = ({t["rise"]:.4f}, {t["fall"]:.4f});
  endspecify
endmodule
`endcelldefine
"""
