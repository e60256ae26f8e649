"""TSPC OR gates: conventional and diode-stacked variants.

Schematics (by hand): netlists/uts_or2_conv_x1.sp, netlists/uts_or2_dio_x1.sp.

Stick plan of uts_or2_conv_x1 (left to right):
  NMOS  VSS |CLK| . |A| DN |B| . |CLK| VSS |DN| nl |CLK| X
  PMOS                          DN |CLK| VDD |DN| X
The footer is split in two (one per input branch) so the NMOS chain is one
unbroken diffusion with DN in its middle. CLK reaches the latch clock device by a
GatPoly line under the DN Metal1; the latch DN gate is split into an NMOS and a
PMOS gate contact so that line can pass between them.
"""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S

OR2_CONV_SITES = 8
OR2_DIO_SITES = 11

PL = 0.13        # gate length
HL = PL / 2


def or2_conv(c: Canvas) -> None:
    wn, wf, wl = 0.8, 0.8, 0.8     # inputs, footers, latch NMOS
    wpp, wpl = 0.5, 0.78           # precharge PMOS, latch PMOS
    n = c.chain("n", 0.15, [
        "VSS", ("CLK", wf), ("~fa", 0.2), ("A", wn), ("DN", 0.08), ("B", wn), ("~fb", 0.3),
        ("CLK", wf), "VSS", ("DN", wl), ("~nl", 0.1), ("CLK", wl), "X"],
        cont_lim={8: (0.0, 1.0)})
    g_clka, g_a, g_b, g_clkb, g_dn, g_clk4 = n["g"]
    d_vss1, _, d_dn, _, d_vss2, _, d_x = n["d"]
    ntop = S.NMOS_BAND[0] + max(n["w"])
    # PMOS chain aligned: its CLK gate on g_clkb, its DN gate on g_dn
    x0p = g_clkb - HL - (0.34 + 0.0)     # left Activ edge so the first gate lands on g_clkb
    p = c.chain("p", x0p, ["DN", ("CLK", wpp), "VDD", ("DN", wpl), "X"],
                cont_lim={4: (2.83, 9.0)})
    pg_clk, pg_dn = p["g"]
    assert abs(pg_clk - g_clkb) < 1e-6 and abs(pg_dn - g_dn) < 1e-6, (p["g"], n["g"])
    dp_dn, dp_vdd, dp_x = p["d"]
    pbot_pp = S.PMOS_BAND[1] - wpp
    pbot_pl = S.PMOS_BAND[1] - wpl

    # rails
    for x in (d_vss1, d_vss2):
        c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, S.NMOS_BAND[0] + 0.2)
    c.m1(dp_vdd - 0.08, S.PMOS_BAND[1] - 0.2, dp_vdd + 0.08, S.VDD_RAIL[0] + 0.02)

    # --- gate contacts -------------------------------------------------------
    y_dn_n, y_clk, y_dn_p, y_in = 1.50, 1.895, 2.29, 2.30
    # CLK: footer A gate contact, shared column (footer B + precharge), latch clock by poly
    c.pcont(g_clka, y_clk, "h")
    c.pcont(g_clkb, y_clk, "h")
    c.poly(g_clka - HL, ntop, g_clka + HL, y_clk)
    c.poly(g_clkb - HL, ntop, g_clkb + HL, pbot_pp)          # shared N/P CLK column
    c.poly(g_clkb, y_clk - HL, g_clk4 + HL, y_clk + HL)       # line to the latch clock
    c.poly(g_clk4 - HL, ntop, g_clk4 + HL, y_clk + HL)
    # DN: latch NMOS and PMOS gates, each its own contact
    c.poly(g_dn - HL, ntop, g_dn + HL, y_dn_n)
    c.pcont(g_dn, y_dn_n, "v")
    c.poly(g_dn - HL, y_dn_p, g_dn + HL, pbot_pl)
    c.pcont(g_dn, y_dn_p, "v")
    # inputs above the CLK wire
    xa = g_a - 0.005
    c.poly(g_a - HL, ntop, g_a + HL, y_in)
    c.pcont(xa, y_in, "v")
    c.poly(g_b - HL, ntop, g_b + HL, y_in)
    c.pcont(g_b, y_in, "v")

    # --- Metal1 ----------------------------------------------------------------
    # CLK wire and pin (track 1)
    c.wire([(g_clka, y_clk), (g_clkb, y_clk)])
    c.vpin("CLK", 1, 1.70, 3.30, "input", "clock")
    # DN: N contact -> latch NMOS gate; P contact -> latch PMOS gate; join
    c.wire([(d_dn, ntop - 0.2), (d_dn, y_dn_n), (g_dn, y_dn_n)])
    c.wire([(dp_dn, S.PMOS_BAND[1] - 0.25), (dp_dn, y_dn_p), (g_dn, y_dn_p)])
    c.wire([(g_dn, y_dn_n), (g_dn, y_dn_p)])
    # inputs: A on track 2, B on track 3
    c.vpin("A", 2, 2.16, 3.30)
    c.vpin("B", 3, 2.16, 3.30)
    c.m1(3 * S.SITE + 0.10, y_in - 0.13, g_b, y_in + 0.13)
    # X on track 7
    c.vpin("X", 7, 0.48, 3.30, "output")
    c.m1(dp_x - 0.08, 2.70, 7 * S.SITE, S.PMOS_BAND[1])


def or2_dio(c: Canvas) -> None:
    """Stick plan (left to right):
      NMOS VSS |TEN| NF |TLN| NN |A| DN |B| NN |TS1| ns |TS2| VSS |DN| nl |CLK| X
      PMOS        NF |TLP| NN              DN |TPP| VDD |DN| X
    CLK reaches TEN by a GatPoly line (under the NN and NF Metal1); TS1/TS2 are
    bridged in GatPoly; the latch clock is reached as in the conventional cell.
    """
    wf, wd, wi, ws, wl = 0.4, 0.4, 0.7, 0.8, 0.8   # footer, diode, inputs, stack, latch
    wpp, wpl, wtlp = 0.5, 0.78, 0.4
    n = c.chain("n", 0.15, [
        "VSS", ("CLK", wf), "NF", ("NN", wd), ("NN", 0.30), ("A", wi), ("DN", 0.36),
        ("B", wi), "NN", ("CLK", ws), "~ns", ("CLK", ws), "VSS", ("DN", wl), ("~nl", 0.1),
        ("CLK", wl), "X"],
        cont_lim={4: (0.63, 0.63), 6: (1.02, 1.03), 8: (0.63, 1.2), 12: (0.0, 1.0)})
    g_ten, g_tln, g_a, g_b, g_ts1, g_ts2, g_dn, g_clk4 = n["g"]
    d_vss1, d_nf, d_nn2, d_dn, d_nn1, _, d_vss2, _, d_x = n["d"]
    nt = {k: S.NMOS_BAND[0] + w for k, w in zip(
        ("ten", "tln", "a", "b", "ts1", "ts2", "dn", "clk4"), n["w"])}
    # PMOS: precharge + latch, aligned on TS2 / latch DN
    p = c.chain("p", g_ts2 - HL - 0.34, ["DN", ("CLK", wpp), "VDD", ("DN", wpl), "X"],
                cont_lim={4: (2.83, 9.0)})
    pg_clk, pg_dn = p["g"]
    assert abs(pg_clk - g_ts2) < 1e-6 and abs(pg_dn - g_dn) < 1e-6
    dp_dn, dp_vdd, dp_x = p["d"]
    # PMOS diode TLP over TLN
    q = c.chain("p", g_tln - HL - 0.34, ["NF", ("NF", wtlp), "NN"])
    (qg_tlp,) = q["g"]
    dq_nf, dq_nn = q["d"][0], q["d"][1]
    pb = {"pp": S.PMOS_BAND[1] - wpp, "pl": S.PMOS_BAND[1] - wpl, "tlp": S.PMOS_BAND[1] - wtlp}

    # rails
    for x in (d_vss1, d_vss2):
        c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, S.NMOS_BAND[0] + 0.2)
    c.m1(dp_vdd - 0.08, S.PMOS_BAND[1] - 0.2, dp_vdd + 0.08, S.VDD_RAIL[0] + 0.02)

    y_dn_n, y_clk, y_dn_p, y_b = 1.50, 1.895, 2.29, 2.30
    # --- CLK ------------------------------------------------------------------
    c.pcont(g_ts2, y_clk, "h")
    c.poly(g_ts2 - HL, nt["ts2"], g_ts2 + HL, pb["pp"])                 # TS2 + TPP column
    c.poly(g_ts1 - HL, nt["ts1"] + 0.08, g_ts2 + HL, nt["ts1"] + 0.08 + PL)  # TS1-TS2 bridge
    c.poly(g_ts2, y_clk - HL, g_clk4 + HL, y_clk + HL)                   # to latch clock
    c.poly(g_clk4 - HL, nt["clk4"], g_clk4 + HL, y_clk + HL)
    x_j = 2.32                                                           # jumper contact
    c.pcont(x_j, y_clk, "v")
    c.poly(g_ten - HL, y_clk - HL, x_j, y_clk + HL)                     # line to TEN
    c.poly(g_ten - HL, nt["ten"], g_ten + HL, y_clk + HL)
    c.wire([(x_j, y_clk), (g_ts2, y_clk)])
    c.vpin("CLK", 5, 1.76, 3.30, "input", "clock")
    # --- DN ---------------------------------------------------------------------
    c.poly(g_dn - HL, nt["dn"], g_dn + HL, y_dn_n)
    c.pcont(g_dn, y_dn_n, "v")
    c.poly(g_dn - HL, y_dn_p, g_dn + HL, pb["pl"])
    c.pcont(g_dn, y_dn_p, "v")
    c.wire([(d_dn, nt["a"] - 0.2), (d_dn, y_dn_n), (g_dn, y_dn_n)])
    c.wire([(dp_dn, S.PMOS_BAND[1] - 0.25), (dp_dn, y_dn_p), (g_dn, y_dn_p)])
    c.wire([(g_dn, y_dn_n), (g_dn, y_dn_p)])
    # --- inputs -------------------------------------------------------------------
    y_a = nt["a"] + 0.22
    c.poly(g_a - HL, nt["a"], g_a + HL, y_a)
    c.pcont(4 * S.SITE, y_a, "v")
    c.vpin("A", 4, y_a - 0.13, 3.30)
    c.poly(g_b - HL, nt["b"], g_b + HL, y_b)
    c.pcont(2.80, y_b, "v")
    c.vpin("B", 6, 2.16, 3.30)
    # --- NN: bottom wire NN1-NN2, up to TLP source, TLN gate ----------------------
    c.wire([(d_nn2, 0.63), (d_nn1, 0.63)])
    y_tln = nt["tln"] + 0.22
    c.poly(g_tln - HL, nt["tln"], g_tln + HL, y_tln)
    c.pcont(1.15, y_tln, "v")
    c.m1(1.15, y_tln - 0.13, d_nn2, y_tln + 0.13)
    c.wire([(d_nn2, 0.63), (d_nn2, 3.10), (dq_nn, 3.10)])
    # --- NF: N contact up to TLP drain, TLP gate ----------------------------------
    y_tlp = 2.29
    c.poly(qg_tlp - HL, y_tlp, qg_tlp + HL, pb["tlp"])
    c.pcont(0.98, y_tlp, "v")
    c.wire([(d_nf, 0.63), (d_nf, 3.10)])
    c.m1(d_nf, y_tlp - 0.13, 0.98, y_tlp + 0.13)
    # --- X --------------------------------------------------------------------------
    xb = 10 * S.SITE
    c.vpin("X", 10, 0.48, 3.30, "output")
    c.m1(dp_x - 0.08, 2.70, xb, S.PMOS_BAND[1])


def verilog(name: str, t: dict | None = None) -> str:
    """Behavioural model: X takes A|B at the rising CLK edge and holds it while CLK is
    low. While CLK is high the dynamic node can only fall, so an input that rises
    during evaluation drives X high, one that falls cannot bring it back.

    t: specify numbers (ns) from the typical Liberty: rise, fall (CLK->X), and per
    input setup, hold_r (after the rising edge, input falling), hold_f (after the
    falling edge, input rising). Negative holds are written as $setuphold limits."""
    t = t or {"rise": 0, "fall": 0, **{f"{p}_{k}": 0 for p in "AB"
                                       for k in ("setup", "hold_r", "hold_f")}}
    f = lambda x: f"{x:.4f}"
    checks = []
    for p in "AB":
        checks.append(f"    $setuphold(posedge CLK, {p}, {f(t[p + '_setup'])}, {f(t[p + '_hold_r'])}, notifier);")
        checks.append(f"    $hold(negedge CLK, {p}, {f(max(0.0, t[p + '_hold_f']))}, notifier);")
    return f"""\
`celldefine
module {name} (CLK, A, B, X);
  input CLK, A, B;
  output X;
  reg q;
  reg notifier;
  always @(posedge CLK) q <= A | B;
  always @(A or B) if (CLK === 1'b1 && (A | B) === 1'b1) q <= 1'b1;
  always @(notifier) q <= 1'bx;
  assign X = q;
  specify
    (posedge CLK => (X +: 1'b1)) = ({f(t['rise'])}, {f(t['fall'])});
""" + "\n".join(checks) + """
  endspecify
endmodule
`endcelldefine
"""
