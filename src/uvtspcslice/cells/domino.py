"""Domino AND2 (second reference paper, Fig. 4): conventional footed domino and the
footed-diode variant.

Both: precharge PMOS (CLK), series inputs A and B, a clocked footer, and a static
output inverter, X = CLK & A & B (X low while CLK is low). No keeper: the dynamic
node sits on a three-high NMOS stack and holds for microseconds (datasheet).

Footed-diode variant, our reading for SG13G2 at 1.2 V (docs/domino.md): the diode
M6 (G = D = NX) sits between the footer's source NX and VSS as in the paper, with
a clocked NMOS M7 in parallel. The paper's own circuit (M6 alone, the inverter's
NMOS source on NX) does not evaluate at 1.08 V in our simulations; M7 restores full
swing while CLK is high, and while CLK is low the diode holds NX a little above
VSS, so the off footer sees a negative gate-source voltage (stack effect).

Stick plan (conventional):
  NMOS  DN |A| . |B| . |CLK| VSS |DN| X
  PMOS              DN |CLK| VDD |DN| X
Footed-diode:
  NMOS  DN |A| . |B| . |CLK| NX |M6| VSS |M7| NX |... latch on its own diffusion
"""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S

PL = 0.13
HL = PL / 2
SITES_CONV = 7
SITES_DIO = 10


def _pin_bar(c: Canvas, name: str, k: int, y0: float, y1: float, xpad: float, ypad: float,
             direction="input", use="signal") -> None:
    x = k * S.SITE
    c.vpin(name, k, y0, y1, direction, use)
    lo, hi = sorted((x, xpad))
    c.m1(lo, ypad - 0.13, hi, ypad + 0.13)


def and2(c: Canvas, dio: bool) -> None:
    wi, wf, wn, wpp, wpi = 0.8, 0.8, 0.5, 0.5, 0.8
    items = [("DN", 0.2), ("A", wi), "~n1", ("B", wi), "~nf", ("CLK", wf)]
    if dio:
        # footer M2 | NX | M7 (clocked, bridged to M2 in GatPoly) | VSS | M6 diode | NX
        items += ["NX", ("CLK", wf), "VSS", ("NX", 0.4), "NX"]
    else:
        items += [("VSS", 0.26), ("DN", wn), "X"]
    lim = {}
    kinds = [it[0] if isinstance(it, tuple) else it for it in items]
    for k in range(0, len(items), 2):
        if kinds[k] == "VSS":
            lim[k] = (0.0, 0.63) if dio else (0.0, 1.0)
        if kinds[k] == "NX" and k < len(items) - 1:
            lim[k] = (1.03, 1.13)
    n = c.chain("n", 0.15, items, cont_lim=lim)
    g, d = n["g"], n["d"]
    nb = S.NMOS_BAND[0]
    g_a, g_b, g_clk = g[0], g[1], g[2]
    d_dn = d[0]
    if dio:
        g_m7, g_m6 = g[3], g[4]
        d_nx1, d_vss, d_nx2 = d[3], d[4], d[5]
        inv = c.chain("n", n["x1"] + 0.21, ["VSS", ("DN", wn), "X"])
        g_inv, d_vss2, d_x = inv["g"][0], inv["d"][0], inv["d"][1]
        vss_list = [d_vss, d_vss2]
    else:
        g_inv, d_vss, d_x = g[3], d[3], d[4]
        vss_list = [d_vss]
    # PMOS: precharge on the footer's column, inverter on the inverter's column
    gap = round(g_inv - g_clk - 0.51, 4)
    p = c.chain("p", g_clk - HL - 0.34, ["DN", ("CLK", wpp), ("VDD", gap), ("DN", wpi), "X"])
    assert abs(p["g"][1] - g_inv) < 1e-6, (p["g"], g_inv)
    dp_dn, dp_vdd, dp_x = p["d"]
    pb_pp, pb_pi = S.PMOS_BAND[1] - wpp, S.PMOS_BAND[1] - wpi
    for x in vss_list:
        c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, nb + 0.2)
    c.m1(dp_vdd - 0.08, S.PMOS_BAND[1] - 0.2, dp_vdd + 0.08, S.VDD_RAIL[0] + 0.02)

    y_dn, y_clk, y_a, y_b = 1.50, 1.95, 1.95, 2.45
    ntop_i = nb + wi
    # --- DN: left contact up the side and over the top to the precharge drain;
    #     across at y_dn to the inverter gate
    c.wire([(d_dn, nb + 0.3), (d_dn, 3.05), (dp_dn, 3.05)])
    c.wire([(d_dn, y_dn), (g_inv, y_dn)])
    c.poly(g_inv - HL, nb + wn, g_inv + HL, pb_pi)
    c.pcont(g_inv, y_dn, "v")
    # --- CLK: footer(s) and precharge share the first footer's column
    c.poly(g_clk - HL, nb + wf, g_clk + HL, pb_pp)
    c.pcont(g_clk + 0.085, y_clk, "v")                  # clear of B's gate
    kc = int(round(g_clk / S.SITE))
    xk = kc * S.SITE      # 0.26 wide: Metal1 minimum area on a short pin
    c.pin("CLK", xk - 0.13, 1.76, xk + 0.13, 2.12, "input", "clock")
    if dio:
        # M7 joins the footer's gate by a GatPoly bridge over the NX contact
        yb = nb + wf + 0.08
        c.poly(g_clk - HL, yb, g_m7 + HL, yb + PL)
        c.poly(g_m7 - HL, nb + wf, g_m7 + HL, yb + PL)
        # NX: both NX contacts joined above the low VSS contact; the diode's gate
        # contact sits on that wire
        y_nx = 1.08
        c.wire([(d_nx1, y_nx), (d_nx2, y_nx)])
        c.wire([(d_nx2, nb + 0.2), (d_nx2, y_nx)])
        c.poly(g_m6 - HL, nb + 0.4, g_m6 + HL, y_nx + 0.17)
        c.pcont(g_m6 + 0.085, y_nx + 0.02, "h")      # clear of M7's taller Activ
    # --- inputs
    c.poly(g_a - HL, ntop_i, g_a + HL, y_a)
    xa = g_a - 0.085
    c.pcont(xa, y_a, "v")
    _pin_bar(c, "A", int(round(g_a / S.SITE)), 1.76, 2.09, xa, y_a)
    c.poly(g_b - HL, ntop_i, g_b + HL, y_b)
    xb = g_b - 0.085
    c.pcont(xb, y_b, "v")
    _pin_bar(c, "B", int(round(g_clk / S.SITE)), 2.30, 2.75, xb, y_b)
    # --- X: N and P drains to a bar on the next track right
    kx = int(round(d_x / S.SITE)) + 1
    xx = kx * S.SITE
    c.vpin("X", kx, 0.55, 3.20, "output")
    c.m1(d_x - 0.08, nb + 0.1, xx, nb + 0.26)
    c.m1(dp_x - 0.08, 3.0, xx, 3.16)


def and2_conv(c: Canvas) -> None:
    and2(c, dio=False)


def and2_dio(c: Canvas) -> None:
    and2(c, dio=True)


def verilog(spec, t: dict | None = None) -> str:
    """Domino AND2: X low while CLK is low; while CLK is high X rises once A & B are
    both high and stays high until CLK falls (the dynamic node cannot recharge)."""
    t = t or {"clk_rise": 0.0, "clk_fall": 0.0, "in_rise": 0.0}
    f = lambda x: f"{x:.4f}"
    return f"""\
`celldefine
module {spec.name} (CLK, A, B, X);
  input CLK, A, B;
  output X;
  reg q;
  always @(CLK or A or B)
    if (CLK !== 1'b1) q = 1'b0;
    else if (A === 1'b1 && B === 1'b1) q = 1'b1;
  assign X = q;
  specify
    (CLK => X) = ({f(t['clk_rise'])}, {f(t['clk_fall'])});
    (A => X) = ({f(t['in_rise'])}, {f(t['in_rise'])});
    (B => X) = ({f(t['in_rise'])}, {f(t['in_rise'])});
  endspecify
endmodule
`endcelldefine
"""
