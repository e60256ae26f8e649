"""TSPC D flip-flops: one generator for five front ends x two stage-2 variants.

Schematics: netlists/uts_{dff,dffr,dffs,dffe,sdffr}_{conv,dio}_x1.sp, written apart from
the layout (kit LVS compares the two).

Circuit (positive edge, Yuan-Svensson TSPC plus a static output inverter):
  stage 1  p-stage, transparent while CLK=0: N1 = !D       (MP1 D, MP2 CLK / MN1 D)
  stage 2  precharged n-stage: N2 = !N1 at the rising edge  (MP3 CLK / MN2 N1, MN3 CLK)
  stage 3  n-latch: QB = !N2 while CLK=1, held while CLK=0  (MP4 N2 / MN4 CLK, MN5 N2)
  output   Q = !QB                                           (MP5 / MN6)
  dio      stage 2 is the diode-stacked stage of uts_or2_dio_x1: TPP, TI (N1),
           TLN/TLP diode pair NN-NF, TEN footer, TS1/TS2 stack.
Front ends (see the schematics for why each device is there):
  plain    as above
  reset    MPR1/MNR1 force N1 high (so N2 is discharged while CLK=1), MPR2/MNR2 force QB high
  set      select inverter SN->S; MPS1/MNS1 force N1 low, MPS3/MNS3 force QB low,
           keeper MPK (gate QB) holds N2 high
  enable   stage 1 is a clocked AOI22, N1 = !(E.D + EB.Q), select inverter E->EB
  scan     clocked AOI22 N1 = !(SE.SI + SEB.D), select inverter SE->SEB, reset as above

Drawing conventions (all blocks):
  * CLK runs as one GatPoly line at y=1.895 from MP2 (stage 1) to MN4 (stage 3). NMOS
    clock gates rise into it, PMOS clock gates drop into it. A gate column that the
    line crosses is split: an NMOS gate contact below it (y<=1.50), a PMOS gate contact
    above it (y>=2.29), joined by Metal1 over the line. Columns left of MP2 or right of
    MN4 are whole GatPoly columns from the NMOS to the PMOS.
  * Metal1 lanes: y=1.11 over the NMOS (VSS contacts kept low), y=1.50/1.55 and
    2.29/2.45 beside the line, y=3.25 under the VDD rail where no VDD strap crosses,
    y=0.69 under NMOS contacts kept high.
  * The reset, set and enable flops need one net to cross the whole cell (RN from stage
    1 to stage 3, S from the select inverter to stage 3, Q back to the enable mux): that
    net is one Metal2 strap with a Via1 at each end. No other Metal2 is used. The strap's
    y leaves every pin bar it crosses (D, CLK) a 0.29 um Via1 landing 0.21 um clear of
    it (pin access for a router; /work/pinaccess_check.py).

Stick plans (left to right; |G| a gate, ~n an uncontacted stack node):
  plain/reset, conv (reset adds the bracketed parts):
    NMOS  N1 [|RN| ~NR1] |D| VSS |CLK| ~N3 |N1| N2            QB |CLK| ~N4 |N2| [~N5 |RN|] VSS |QB| Q
    PMOS  [VDD |RN|] N1 |CLK| ~P1 |D| VDD |CLK| N2             QB |N2| VDD [|RN| QB]   (VDD) |QB| Q
  plain/reset, dio: stage 2 NMOS  VSS |TS2| ~NS |TS1| NN |TI| N2  NN |TLN| NF |TEN| VSS,
    TPP on TS2's column, TLP over TLN; NN joined under the contacts (y=0.69),
    N2 taken to stage 3 along the top lane over TLP.
  set:
    NMOS  S |SN| VSS |S| N1 |D| VSS |CLK| ~N3 |N1| N2     QB |CLK| ~N4 |N2| VSS |S| QB     VSS |QB| Q
    PMOS  S |SN| VDD |S| ~PS |D| ~P1 |CLK| N1  VDD |CLK| N2  N2 |QB| VDD |N2| ~PQ |S| QB  VDD |QB| Q
  enable (A1,A2,B1,B2 = E,D,Q,EB) / scan (= SE,SI,D,SEB, reset bracketed):
    NMOS  VSS |A1| B2   r |A1| ~a |A2| VSS |B1| ~b |B2| r [|RN| N1]    VSS |CLK| ~N3 |N1| N2 ...
    PMOS  VDD |A1| B2   VDD |A1| x |A2| VDD   P1 |B1| x |B2| P1 |CLK| N1 [|RN| VDD]   VDD |CLK| N2
    (r is N1 without reset; stage 3 as plain / reset)
"""
from __future__ import annotations

import math

from ..layout import Canvas
from .. import slice as S

PL = 0.13                # gate length
HL = PL / 2
END, MID, STACK = 0.34, 0.38, 0.18      # chain pitches (Canvas.chain)
Y_CLK = 1.895            # CLK GatPoly line
Y_NP = 1.50              # NMOS-side gate contacts (below the CLK line)
Y_PP = 2.29              # PMOS-side gate contacts (above the CLK line)
Y_N1 = 1.11              # Metal1 lane over the NMOS
Y_TOP = 3.25             # Metal1 lane under the VDD rail (only where no VDD strap crosses)
Y_N2 = 1.55              # N2 wire into stage 3
Y_M2 = 1.98              # Metal2 strap (RN): 0.21 above a Via1 landing on the low end
                         # of the D and CLK pin bars (1.37..1.66)
Y_M2S = 2.03             # Metal2 strap in the set flops (S)

# widths (um)
W = dict(n1=0.5, p1=0.78,              # stage 1
         n2=0.8, p3=0.5, dio=0.4,      # stage 2 (dio: diode pair and TEN)
         n4=0.4, p4=0.78, n6=0.6,      # stage 3, output inverter NMOS (PMOS p4)
         nr=0.5, pr=0.4, nr2=0.5,      # reset: stage-1 NMOS, PMOS, stage-3 stack
         aoi_n=0.5, sel_n=0.4, sel_p=0.5, keep=0.30)


# --- helpers -------------------------------------------------------------------

def positions(items: list, x0: float = 0.0) -> tuple[list, list, float]:
    """Gate and contact x of a Canvas.chain item list, without drawing."""
    x = x0
    gates, diffs = [], []
    n = len(items)
    for i, it in enumerate(items):
        if i % 2 == 0:
            name, gap = it if isinstance(it, tuple) else (it, 0.0)
            contacted = not name.startswith("~")
            if i == 0:
                diffs.append(x + 0.15)
                x += END + gap
            elif i == n - 1:
                diffs.append(x + 0.19)
                x += END + gap
            elif contacted:
                diffs.append(x + 0.19 + gap / 2)
                x += MID + gap
            else:
                diffs.append(None)
                x += STACK + gap
        else:
            l = it[2] if len(it) > 2 else PL
            gates.append(x + l / 2)
            x += l
    return gates, diffs, x


def at_gate(items: list, k: int, xg: float) -> float:
    """x0 that puts gate k of a chain at xg."""
    return round(xg - positions(items)[0][k], 4)


def vss(c: Canvas, x: float, top: float = S.NMOS_BAND[0] + 0.2) -> None:
    c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, top)


def vdd(c: Canvas, x: float, bot: float = S.PMOS_BAND[1] - 0.2) -> None:
    c.m1(x - 0.08, bot, x + 0.08, S.VDD_RAIL[0] + 0.02)


def nb(w: float) -> float:
    """Top of an NMOS of width w."""
    return S.NMOS_BAND[0] + w


def pb(w: float) -> float:
    """Bottom of a PMOS of width w."""
    return S.PMOS_BAND[1] - w


def via1(c: Canvas, x: float, y: float, mw: float = 0.31) -> None:
    """Via1 with Metal1 (mw x 0.29; mw=0.31 alone meets M1.d) and Metal2 landing pads."""
    h = 0.095
    c.box("Via1", x - h, y - h, x + h, y + h)
    c.m1(x - mw / 2, y - h - 0.05, x + mw / 2, y + h + 0.05)
    c.box("Metal2", x - h - 0.05, y - 0.10, x + h + 0.05, y + 0.10)


def strap(c: Canvas, y: float, xs: list[float], mws: list[float]) -> None:
    """The cell's one Metal2 strap at y, joining Via1s at xs."""
    for x, mw in zip(xs, mws):
        via1(c, x, y, mw)
    c.box("Metal2", min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)


def pin_bar(c: Canvas, name: str, xpad: float, ypad: float, y0: float, y1: float,
            xlo: float, xhi: float, direction: str = "input", use: str = "signal") -> float:
    """An input pin bar on the 0.48 um track nearest a gate contact at (xpad, ypad),
    kept inside [xlo, xhi] (the neighbours' Metal1 less M1.b), joined to the pad.
    Returns the track's x."""
    for k in sorted(range(1, c.sites), key=lambda k: abs(k * S.SITE - xpad)):
        t = k * S.SITE
        x0, x1 = max(t - 0.12, xlo), min(t + 0.12, xhi)
        if x0 <= t - 0.005 and x1 >= t + 0.005 and x1 - x0 >= 0.16:
            c.pin(name, x0, y0, x1, y1, direction, use)
            lo, hi = sorted((t, xpad))
            c.m1(lo, ypad - 0.13, hi, ypad + 0.13)
            return t
    raise ValueError(f"{c.name}: no track for pin {name}")


def out_pin(c: Canvas, name: str, xq: float, xlim: float, y0: float, y1: float) -> None:
    """Output pin over a contact column at xq: a box from the column to the nearest
    0.48 um track, kept right of xlim (the neighbour's Metal1 + M1.b)."""
    best = None
    for k in range(1, c.sites):
        t = k * S.SITE
        x0 = max(min(t - 0.12, xq - 0.08), xlim)
        x1 = max(t + 0.12, xq + 0.08)
        if x0 > t - 0.005 or x1 > c.w - 0.09:
            continue
        if best is None or abs(t - xq) < abs(best[0] - xq):
            best = (t, x0, x1)
    assert best, f"{c.name}: no track for {name}"
    c.pin(name, best[1], y0, best[2], y1, "output")


# --- stage 2, diode-stacked part -------------------------------------------------

def diode_pair(c: Canvas, x0: float, xn_nn: float, xn_n2: float) -> float:
    """TLN/TEN chain NN |TLN| NF |TEN| VSS from x0, TLP over TLN, NN joined at y=0.69
    from the TS1/TI contact, N2 taken up to the top lane. Returns the chain's end."""
    wd = W["dio"]
    itd = ["NN", ("NN", wd), "NF", ("CLK", wd), "VSS"]
    dch = c.chain("n", x0, itd)
    xTLN, xTEN = dch["g"]
    xd_nn, xd_nf, xd_vss = dch["d"]
    vss(c, xd_vss)
    ytop_tlp = round(Y_PP + 0.08 + 0.14 + wd, 3)   # TLP sits low: its gate contact at 2.29
    itl = ["NN", ("NF", wd), "NF"]
    c.chain("p", at_gate(itl, 0, xTLN), itl, y_edge=ytop_tlp)
    c.wire([(xn_nn, 0.69), (xd_nn, 0.69), (xd_nn, ytop_tlp - 0.2)])
    c.poly(xTLN - HL, nb(wd), xTLN + HL, 1.30)                 # TLN gate = NN
    c.pcont(xTLN - 0.085, 1.30, "v")
    c.m1(xd_nn, 1.17, xTLN - 0.085, 1.43)
    c.wire([(xd_nf, 0.7), (xd_nf, ytop_tlp - 0.2)])           # NF up to TLP
    c.poly(xTLN - HL, Y_PP, xTLN + HL, ytop_tlp - wd)          # TLP gate = NF
    c.pcont(xTLN + 0.085, Y_PP, "v")
    c.m1(xTLN + 0.085, Y_PP - 0.13, xd_nf, Y_PP + 0.13)
    c.poly(xTEN - HL, nb(wd), xTEN + HL, Y_CLK)
    c.wire([(xn_n2, 1.1), (xn_n2, Y_TOP)])
    return dch["x1"]


# --- front ends ----------------------------------------------------------------

def front_plain(c: Canvas, reset: bool, dio: bool) -> dict:
    """Stage 1 and stage 2 sharing one NMOS and one PMOS diffusion (plain, reset).

    The D gate is split by the CLK line (it comes from MP2, left of D) and joined by
    the D pin bar. Reset: MNR1's gate is an L of GatPoly under the N1 wire to MPR1's
    column; the RN pin sits left of it."""
    w = W
    xD = 0.48 * (4 if reset else 2) - 0.10 - (0.0 if reset else 0.015)
    itn = ["N1"] + ([("RN", w["nr"]), "~NR1"] if reset else []) + [("D", w["n1"]), "VSS"]
    if dio:
        itn += [("CLK", w["n2"]), "~NS", ("CLK", w["n2"]), "NN", ("N1", w["n2"]), "N2"]
    else:
        itn += [("CLK", w["n2"]), ("~N3", 0.3), ("N1", w["n2"]), "N2"]
    kD = 2 if reset else 1
    lim = {2 * kD: (0.63, 0.70)}
    if dio:
        lim[2 * kD + 4] = (0.63, 0.70)      # NN: under the N1 lane, joined below
        lim[2 * kD + 6] = (1.09, 1.13)      # N2: above the NN lane
    n = c.chain("n", at_gate(itn, kD - 1, xD), itn, cont_lim=lim)
    g, d = n["g"], n["d"]
    xn_n1, xn_vss, xn_n2 = d[0], d[kD], d[-1]
    xN3, xN2g = g[kD], g[-1]          # MN3 / TS2 (column shared with MP3 / TPP); MN2 / TI
    itp = (["VDD", ("RN", w["pr"])] if reset else []) + \
          ["N1", ("CLK", w["p1"]), "~P1", ("D", w["p1"]), "VDD", ("CLK", w["p3"]), "N2"]
    kp = 2 if reset else 1
    p = c.chain("p", at_gate(itp, kp, xD), itp, cont_lim={2 * kp + 2: (2.73, 3.2)})
    pg, pd = p["g"], p["d"]
    xMP2, xMP3 = pg[kp - 1], pg[kp + 1]
    assert abs(xMP3 - xN3) < 1e-6
    xp_n1, xp_vdd, xp_n2 = pd[kp - 1], pd[kp + 1], pd[-1]
    vss(c, xn_vss)
    vdd(c, xp_vdd)
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(w["p1"]))
    c.poly(xN3 - HL, nb(w["n2"]), xN3 + HL, pb(w["p3"]))
    if dio:
        c.poly(g[kD + 1] - HL, nb(w["n2"]), g[kD + 1] + HL, Y_CLK)
    # D: split gate, joined by the D pin bar
    xdp = xD + 0.10
    c.poly(xD - HL, nb(w["n1"]), xD + HL, Y_NP)
    c.pcont(xdp, Y_NP, "v")
    c.poly(xD - HL, Y_PP, xD + HL, pb(w["p1"]))
    c.pcont(xdp, Y_PP, "v")
    c.pin("D", xdp - 0.12, Y_NP - 0.13, xdp + 0.12, Y_PP + 0.13)
    out = {"xclk0": xMP2}
    # N1: to the MN2 (TI) gate contact along y=1.11
    xg2p = xN2g - 0.085
    if reset:
        assert abs(xn_n1 - xp_n1) < 1e-6
        vdd(c, pd[0])
        c.wire([(xp_n1, 3.0), (xp_n1, 0.8)])
        c.wire([(xp_n1, Y_N1), (xg2p, Y_N1), (xg2p, Y_NP)])
    else:
        c.wire([(xp_n1, pb(w["p1"]) + 0.2), (xp_n1, Y_N1), (xg2p, Y_N1), (xg2p, Y_NP)])
        c.wire([(xn_n1, 0.8), (xn_n1, Y_N1)])
    c.poly(xN2g - HL, nb(w["n2"]), xN2g + HL, Y_NP)
    c.pcont(xg2p, Y_NP, "v")
    if reset:
        xnr, xpr = g[0], pg[0]
        c.poly(xnr - HL, nb(w["nr"]), xnr + HL, Y_NP + HL)
        c.poly(xpr - HL, Y_NP - HL, xnr + HL, Y_NP + HL)
        c.poly(xpr - HL, Y_NP - HL, xpr + HL, pb(w["pr"]))
        y_rn = 2.0
        c.pcont(xpr - 0.085, y_rn, "v")
        xt = int((xp_n1 - 0.08 - 0.18 - 0.12) / S.SITE + 1e-6) * S.SITE
        c.m1(xt, y_rn - 0.08, xpr - 0.085, y_rn + 0.08)
        c.pin("RN", xt - 0.12, 1.55, xt + 0.12, 2.55)
        out["via"] = xt
    # CLK pin on the MN3/MP3 column (dio: the pad bridges TS2 and TS1)
    if dio:
        xck = (xN3 + g[kD + 1]) / 2
        c.pcont(xck, Y_CLK, "v", pad=(g[kD + 1] - xN3 + PL, 0.30))
    else:
        xck = xN3 + 0.07
        c.pcont(xck, Y_CLK, "v")
    c.pin("CLK", xck - 0.12, Y_NP - 0.13, xck + 0.12, 2.03, "input", "clock")
    if not dio:
        c.wire([(xn_n2, 0.8), (xn_n2, Y_PP), (xp_n2, Y_PP), (xp_n2, pb(w["p3"]) + 0.2)])
        out.update(x1=n["x1"], n2=xn_n2, n2_top=False)
        return out
    # N2: P contact along 2.29 to the N contact, then over TLP along the top lane
    c.wire([(xp_n2, pb(w["p3"]) + 0.2), (xp_n2, Y_PP), (xn_n2, Y_PP)])
    x1 = diode_pair(c, n["x1"] + 0.21, d[kD + 2], xn_n2)
    out.update(x1=x1, n2=xn_n2, n2_top=True)
    return out


def stage2(c: Canvas, prefix: list, x0: float, lim: dict, dio: bool, gap: float,
           x_mp2: float | None = None) -> dict:
    """Stage 2 drawn after a stage-1 NMOS prefix that ends in a VSS contact.

    NMOS: prefix + [CLK | ~N3 | N1 | N2] (conv) or [TS2 | ~NS | TS1 | NN | TI | N2] (dio);
    PMOS: [VDD | CLK | N2] with its N2 contact over the NMOS N2 contact. N1 must reach
    the MN2 (TI) gate contact along y=1.11 from the left and rise at 'xg2p'. The CLK
    pin's pad on the line is bridged to MP2's column when that is close (x_mp2)."""
    w = W
    k0 = len(prefix)
    if dio:
        its = [("CLK", w["n2"]), "~NS", ("CLK", w["n2"]), "NN", ("N1", w["n2"]), "N2"]
        lim = dict(lim)
        lim[k0 + 3] = (0.63, 0.70)
        lim[k0 + 5] = (1.09, 1.13)
    else:
        its = [("CLK", w["n2"]), ("~N3", gap), ("N1", w["n2"]), "N2"]
    n = c.chain("n", x0, prefix + its, cont_lim=lim)
    g, d = n["g"], n["d"]
    gs = g[(k0 - 1) // 2:]           # stage-2 gates
    xN3, xN2g, xn_n2 = gs[0], gs[-1], d[-1]
    itp = ["VDD", ("CLK", w["p3"]), "N2"]
    p = c.chain("p", at_gate(itp, 0, xn_n2 - 0.255), itp)
    xMP3 = p["g"][0]
    xp_vdd = p["d"][0]
    vdd(c, xp_vdd)
    c.poly(xMP3 - HL, Y_CLK - HL, xMP3 + HL, pb(w["p3"]))
    c.poly(xN3 - HL, nb(w["n2"]), xN3 + HL, Y_CLK)
    if dio:
        c.poly(gs[1] - HL, nb(w["n2"]), gs[1] + HL, Y_CLK)
    xg2p = xN2g - 0.085
    c.poly(xN2g - HL, nb(w["n2"]), xN2g + HL, Y_NP)
    c.pcont(xg2p, Y_NP, "v")
    out = {"g": g, "d": d, "xg2p": xg2p, "p_x0": xp_vdd - 0.15}
    xl = xN3 - HL if x_mp2 is None or xN3 - x_mp2 > 0.5 else x_mp2 - HL
    if dio:
        xck = (gs[0] + gs[1]) / 2
        c.poly(xl, Y_CLK - 0.15, gs[1] + HL, Y_CLK + 0.15)
    else:
        xck = xN3 + 0.07
        c.poly(xl, Y_CLK - 0.15, xN3 + 0.40, Y_CLK + 0.15)
    c.pcont(xck, Y_CLK, "v")
    out["xck"] = xck
    if not dio:
        c.wire([(xn_n2, 0.8), (xn_n2, pb(w["p3"]) + 0.2)])
        out.update(x1=n["x1"], n2=xn_n2, n2_top=False)
        return out
    x1 = diode_pair(c, n["x1"] + 0.21, d[-2], xn_n2)
    out.update(x1=x1, n2=xn_n2, n2_top=True)
    return out


def front_set(c: Canvas, dio: bool) -> dict:
    """Select inverter SN -> S, stage 1 with MNS1/MPS1, then stage 2 (VSS shared).

    The SN, S and D columns are left of the CLK line's start (MP2), so they are whole
    GatPoly columns. S crosses to its column at y=2.03 and takes the Metal2 via."""
    w = W
    xc = 0.835                        # SN column: its pin lands on the 0.96 track
    pre = ["S", ("SN", w["sel_n"]), "VSS", ("S", 0.4), "N1", ("D", w["n1"]), "VSS"]
    x0 = at_gate(pre, 0, xc)
    s2 = stage2(c, pre, x0, {2: (0.63, 0.70), 6: (0.63, 0.70)}, dio, 0.51,
                x_mp2=xc + 1.33)
    g, d = s2["g"], s2["d"]
    xSN, xS, xD = g[0], g[1], g[2]
    xn_s, xn_vss1, xn_n1, xn_vss2 = d[0], d[1], d[2], d[3]
    itp = ["S", ("SN", w["sel_p"]), "VDD", ("S", w["p1"]), ("~PS", 0.2), ("D", w["p1"]),
           "~P1", ("CLK", w["p1"]), "N1"]
    p = c.chain("p", at_gate(itp, 0, xSN), itp)
    pg, pd = p["g"], p["d"]
    assert abs(pg[1] - xS) < 1e-6 and abs(pg[2] - xD) < 1e-6, (pg, g)
    assert abs(pg[3] - (xc + 1.33)) < 1e-6
    assert p["x1"] + 0.21 <= s2["p_x0"] + 1e-6, (p["x1"], s2["p_x0"])
    xMP2 = pg[3]
    xp_vdd, xp_n1 = pd[1], pd[-1]
    vss(c, xn_vss1)
    vss(c, xn_vss2)
    vdd(c, xp_vdd)
    for x, wn, wp in ((xSN, w["sel_n"], w["sel_p"]), (xS, 0.4, w["p1"]),
                      (xD, w["n1"], w["p1"])):
        c.poly(x - HL, nb(wn), x + HL, pb(wp))
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(w["p1"]))
    # S: inverter output column, across to the S gate column
    c.wire([(xn_s, 0.7), (xn_s, 3.0)])
    c.wire([(xn_s, Y_M2S), (xS - 0.085, Y_M2S)])
    c.pcont(xS - 0.085, Y_M2S, "h")
    c.pcont(xSN + 0.085, 1.55, "v")
    pin_bar(c, "SN", xSN + 0.085, 1.55, 1.20, 1.70, xn_s + 0.26, xn_n1 - 0.26)
    c.pcont(xD - 0.085, Y_NP, "v")
    # (the N1 wire passes under the D pin; S's gate contact is the nearest Metal1 left)
    pin_bar(c, "D", xD - 0.085, Y_NP, Y_NP - 0.13, 2.10, xS - 0.085 + 0.13 + 0.18,
            s2["xck"] - 0.26)
    # N1: N contact along 1.11, P contact along 2.40, both to the MN2 (TI) gate contact
    y_n1p = 2.40
    c.wire([(xn_n1, 0.8), (xn_n1, Y_N1), (s2["xg2p"], Y_N1), (s2["xg2p"], y_n1p),
            (xp_n1, y_n1p), (xp_n1, 3.0)])
    pin_bar(c, "CLK", s2["xck"], Y_CLK, 1.37, 2.14, s2["xck"] - 0.30, s2["xg2p"] - 0.26,
            "input", "clock")
    s2.update(xclk0=xMP2, via=xn_s)
    return s2


def front_aoi(c: Canvas, scan: bool, dio: bool) -> dict:
    """Select inverter, stage 1 as a clocked AOI22 (enable: A1,A2,B1,B2 = E,D,Q,EB;
    scan: SE,SI,D,SEB plus MNR1/MPR1), then stage 2 on its own diffusion.

    r is joined along y=1.11 over the NMOS, the two x contacts along y=2.45 under the
    PMOS, the two P1 contacts along the top lane. SELB runs at y=2.05 to the B2 gate,
    SEL reaches A1 by a GatPoly bridge at y=1.50. Left of MP2 every column is whole.
    Enable: B1's gate contact takes the Metal2 via of the Q feedback."""
    w = W
    a1, a2, b1, b2 = ("SE", "SI", "D", "SEB") if scan else ("E", "D", "Q", "EB")
    sel, selb = a1, b2
    wn, wp = w["aoi_n"], w["p1"]
    xi = 0.60                       # select inverter column: pin on the 0.48 track
    xa = xi + 1.02                  # A1 column
    itsn, itsp = ["VSS", (sel, w["sel_n"]), selb], ["VDD", (sel, w["sel_p"]), selb]
    ii = c.chain("n", at_gate(itsn, 0, xi), itsn)
    ip = c.chain("p", at_gate(itsp, 0, xi), itsp)
    vss(c, ii["d"][0])
    vdd(c, ip["d"][0])
    xsb = ii["d"][1]
    c.poly(xi - HL, nb(w["sel_n"]), xi + HL, pb(w["sel_p"]))
    c.wire([(xsb, 0.7), (xsb, 3.0)])
    # AOI NMOS
    r = "r" if scan else "N1"
    itn = [r, (a1, wn), ("~a", 0.2), (a2, wn), ("VSS", 0.51), (b1, wn), ("~b", 0.2), (b2, wn), r]
    if scan:
        itn += [("RN", w["nr"]), "N1"]
    n = c.chain("n", at_gate(itn, 0, xa), itn, cont_lim={4: (0.63, 0.70)})
    g, d = n["g"], n["d"]
    xA1, xA2, xB1, xB2 = g[:4]
    xr0, xvss, xr1 = d[0], d[2], d[4]
    vss(c, xvss)
    # AOI PMOS: chain A (A1 || A2) and chain B (B1 || B2, MP2, MPR1)
    ita = ["VDD", (a1, wp), "x", (a2, wp), "VDD"]
    pa = c.chain("p", at_gate(ita, 0, xA1), ita, cont_lim={0: (2.86, 3.2), 4: (2.86, 3.2)})
    assert abs(pa["g"][1] - xA2) < 1e-6
    itb = ["P1", (b1, wp), "x", (b2, wp), "P1", ("CLK", wp), "N1"]
    if scan:
        itb += [("RN", w["pr"]), "VDD"]
    pbch = c.chain("p", at_gate(itb, 0, xB1), itb,
                   cont_lim={0: (2.86, 3.2), 2: (2.67, 2.86), 4: (2.86, 3.2)})
    assert abs(pbch["g"][1] - xB2) < 1e-6
    assert pa["x1"] + 0.21 <= pbch["d"][0] - 0.15 + 1e-6
    xMP2 = pbch["g"][2]
    xpa_vdd0, xpa_x, xpa_vdd1 = pa["d"]
    xp1a, xpx, xp1b, xp_n1 = pbch["d"][:4]
    vdd(c, xpa_vdd0)
    vdd(c, xpa_vdd1)
    for x in (xA1, xA2, xB1, xB2):
        c.poly(x - HL, nb(wn), x + HL, pb(wp))
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(wp))
    c.wire([(xr0, 0.8), (xr0, Y_N1), (xr1, Y_N1), (xr1, 0.8)])
    c.wire([(xpa_x, 2.8), (xpa_x, 2.45), (xpx, 2.45), (xpx, 2.8)])
    c.wire([(xp1a, 2.9), (xp1a, Y_TOP), (xp1b, Y_TOP), (xp1b, 2.9)])
    c.poly(xi - HL, Y_NP - HL, xA1 + HL, Y_NP + HL)
    c.pcont(xi - 0.085, 1.95, "v")
    pin_bar(c, sel, xi - 0.085, 1.95, 1.35, 2.45, S.EDGE_M1, xsb - 0.26)
    y_sb = 2.05
    c.pcont(xB2 - 0.085, y_sb, "h")
    c.wire([(xsb, y_sb), (xB2 - 0.085, y_sb)])
    c.pcont(xA2 - 0.085, Y_NP, "v")
    pin_bar(c, a2, xA2 - 0.085, Y_NP, 1.37, 1.79, xsb + 0.26, xB1 - 0.3)
    c.pcont(xB1 - 0.085, Y_NP, "v")
    out = {"xclk0": xMP2}
    if scan:
        pin_bar(c, b1, xB1 - 0.085, Y_NP, 1.37, 1.79, xvss + 0.1, xB2 - 0.3)
    else:
        # the Q feedback strap (1.43..1.63) leaves CLK's bar free from 1.84 up
        out["via"] = (xB1 - 0.085, 1.53)
    if scan:
        xnr, xn_n1 = g[4], d[5]
        xpr = pbch["g"][3]
        vdd(c, pbch["d"][-1])
        assert abs(xn_n1 - xp_n1) < 1e-6
        c.wire([(xn_n1, 0.8), (xn_n1, 3.0)])
        # RN: MNR1's gate is an L under the N1 wire to a contact, Metal1 up to MPR1's
        xrn = xn_n1 + 0.34
        c.poly(xnr - HL, nb(w["nr"]), xnr + HL, Y_NP + HL)
        c.poly(xnr - HL, Y_NP - HL, xrn, Y_NP + HL)
        c.pcont(xrn, Y_NP, "v")
        c.poly(xpr - HL, Y_PP, xpr + HL, pb(w["pr"]))
        c.pcont(xrn, Y_PP, "v")
        c.wire([(xrn, Y_NP), (xrn, Y_PP)])
        x_s2 = max(n["x1"], pbch["x1"] - 0.3) + 0.21
        xlo_clk = xrn + 0.26
    else:
        xn_n1 = xr1
        x_s2 = xp_n1 + 0.36
        xlo_clk = xp_n1 + 0.26
    s2 = stage2(c, ["VSS"], x_s2, {0: (0.63, 0.70)}, dio, 0.51)
    vss(c, s2["d"][0])
    assert s2["p_x0"] >= pbch["x1"] + 0.21 - 1e-6, (s2["p_x0"], pbch["x1"])
    c.wire([(xn_n1, Y_N1), (s2["xg2p"], Y_N1), (s2["xg2p"], Y_NP)])
    if not scan:
        c.wire([(xp_n1, 3.0), (xp_n1, Y_N1)])
    pin_bar(c, "CLK", s2["xck"], Y_CLK, 1.37, 2.14, xlo_clk, s2["xg2p"] - 0.26, "input", "clock")
    if scan:
        out["via"] = pin_bar(c, "RN", xrn, 2.0, 1.55, 2.45, xn_n1 + 0.26, s2["xck"] - 0.26)
    s2.update(out)
    return s2


# --- stage 3 and the output inverter ---------------------------------------------

def latch(c: Canvas, x03: float, f: dict, reset: bool) -> dict:
    """n-latch and output inverter from x03 (left Activ edge), plain or with reset.

    The N2 column is whole (the CLK line ends at MN4); QB runs along 1.11 from the
    NMOS and along 2.30 from the PMOS to a vertical left of the QB column. Reset: MNR2
    sits under MPR2 on one whole RN column, whose gate contact takes the Metal2 via at
    Y_M2; the PMOS QB lane is raised to 2.40 over that via's Metal1 pad."""
    w = W
    wn4 = w["nr2"] if reset else w["n4"]
    if reset:
        itn = ["QB", ("CLK", wn4), "~N4", ("N2", wn4), ("~N5", 0.2), ("RN", wn4),
               ("VSS", 0.51), ("QB", w["n6"]), "Q"]
    else:
        itn = ["QB", ("CLK", wn4), "~N4", ("N2", wn4), "VSS", ("QB", w["n6"]), "Q"]
    m = c.chain("n", x03, itn, cont_lim={len(itn) - 3: (0.63, 0.70)})
    g, d = m["g"], m["d"]
    xMN4, xN2c, xQBc = g[0], g[1], g[-1]
    xn_qb, xn_vss, xn_q = d[0], d[-2], d[-1]
    vss(c, xn_vss)
    if reset:
        xRN = g[2]
        itp = ["QB", ("N2", w["p4"]), "VDD", ("RN", w["pr"]), "QB"]
        q = c.chain("p", at_gate(itp, 0, xN2c), itp, cont_lim={2: (2.73, 3.2)})
        assert abs(q["g"][1] - xRN) < 1e-6, (q["g"], xRN)
        xp_qb, xp_vdd, xp_qb2 = q["d"]
        ipv = ["VDD", ("QB", w["p4"]), "Q"]
        iv = c.chain("p", at_gate(ipv, 0, xQBc), ipv, cont_lim={0: (2.73, 3.2)})
        vdd(c, xp_vdd)
        vdd(c, iv["d"][0])
    else:
        itp = ["QB", ("N2", w["p4"]), "VDD", ("QB", w["p4"]), "Q"]
        q = c.chain("p", at_gate(itp, 0, xN2c), itp, cont_lim={2: (2.73, 3.2)})
        xp_qb, xp_vdd, _ = q["d"]
        vdd(c, xp_vdd)
    # CLK line from stage 1's MP2 to MN4
    c.poly(f["xclk0"] - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(wn4), xMN4 + HL, Y_CLK)
    # N2 into the N2 column
    xn2p = xN2c + 0.085
    if f["n2_top"]:
        x_d = xn_qb - 0.34
        c.wire([(f["n2"], Y_TOP), (x_d, Y_TOP), (x_d, Y_N2), (xn2p, Y_N2)])
    else:
        c.wire([(f["n2"], Y_N2), (xn2p, Y_N2)])
    c.poly(xN2c - HL, nb(wn4), xN2c + HL, pb(w["p4"]))
    c.pcont(xn2p, Y_N2, "v")
    y_qbn, y_qbp, y_qbc = Y_N1, 2.30, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(w["n6"]), xQBc + HL, pb(w["p4"]))
    c.pcont(xqv, y_qbc, "v")
    out = {"x1": m["x1"], "q": xn_q}
    if not reset:
        c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xp_qb, y_qbp),
                (xp_qb, pb(w["p4"]) + 0.2)])
    else:
        # The RN via (strap at Y_M2) sits on the RN column under a QB lane raised to
        # 2.40 from xp_qb past xp_qb2 (MPR2 is narrow: its diffusion starts high); the
        # lane drops back to 2.30 before the output inverter's VDD contact.
        y_hi, xj = 2.40, xRN + 0.43
        c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xj, y_qbp),
                (xj, y_hi), (xp_qb, y_hi), (xp_qb, pb(w["p4"]) + 0.2)])
        c.wire([(xp_qb2, 3.0), (xp_qb2, y_hi)])
        c.poly(xRN - HL, nb(wn4), xRN + HL, pb(w["pr"]))
        xv = xRN
        c.pcont(xv, Y_M2, "v")
        # Metal1 pad 0.30 x 0.31 (M1.d), 0.18 below the raised lane
        c.m1(xv - 0.15, y_hi - 0.08 - 0.18 - 0.31, xv + 0.15, y_hi - 0.08 - 0.18)
        out["via"] = xv
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    out_pin(c, "Q", xn_q, xQBc + 0.005, 2.62, 3.18)
    return out


def latch_set(c: Canvas, x03: float, f: dict) -> dict:
    """n-latch with MNS3/MPS3 and the N2 keeper MPK, then the output inverter.

    The keeper's drain N2 drops to the N2 wire left of the latch; its gate (QB) is on
    the PMOS-side QB lane at 2.45. The N2, S and QB columns are whole GatPoly columns;
    S's gate contact takes the Metal2 via."""
    w = W
    itn = ["QB", ("CLK", w["n4"]), "~N4", ("N2", w["n4"]), "VSS", ("S", w["n4"]), "QB"]
    m = c.chain("n", x03, itn, cont_lim={4: (0.63, 0.70)})
    xMN4, xN2c, xSc = m["g"]
    xn_qb, _, xn_vss, xn_qb2 = m["d"]
    vss(c, xn_vss)
    itp = ["N2", ("QB", w["keep"], 0.30), "VDD", ("N2", w["p4"]), ("~PQ", 0.2),
           ("S", w["p4"]), "QB"]
    q = c.chain("p", at_gate(itp, 1, xN2c), itp)
    xMPK = q["g"][0]
    assert abs(q["g"][2] - xSc) < 1e-6
    xp_n2k, xp_vdd, _, xp_qb = q["d"]
    vdd(c, xp_vdd, S.PMOS_BAND[1] - 0.1)
    mi = c.chain("n", max(m["x1"], q["x1"]) + 0.21, ["VSS", ("QB", w["n6"]), "Q"],
                 cont_lim={0: (0.63, 0.70)})
    xQBc = mi["g"][0]
    xn_vss2, xn_q = mi["d"]
    vss(c, xn_vss2)
    ipv = ["VDD", ("QB", w["p4"]), "Q"]
    iv = c.chain("p", at_gate(ipv, 0, xQBc), ipv, cont_lim={0: (2.86, 3.2)})
    vdd(c, iv["d"][0])
    c.poly(f["xclk0"] - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(w["n4"]), xMN4 + HL, Y_CLK)
    xn2p = xN2c + 0.085
    if f["n2_top"]:
        c.wire([(f["n2"], Y_TOP), (xp_n2k, Y_TOP), (xp_n2k, Y_N2), (xn2p, Y_N2)])
    else:
        c.wire([(f["n2"], Y_N2), (xn2p, Y_N2)])
        c.wire([(xp_n2k, 3.15), (xp_n2k, Y_N2)])
    c.poly(xN2c - HL, nb(w["n4"]), xN2c + HL, pb(w["p4"]))
    c.pcont(xn2p, Y_N2, "v")
    c.poly(xSc - HL, nb(w["n4"]), xSc + HL, pb(w["p4"]))
    c.pcont(xSc - 0.085, Y_M2S, "h")
    y_qbn, y_qbp, y_qbc = Y_N1, 2.45, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(w["n6"]), xQBc + HL, pb(w["p4"]))
    c.pcont(xqv, y_qbc, "v")
    c.poly(xMPK - 0.15, y_qbp, xMPK + 0.15, pb(w["keep"]))
    c.pcont(xMPK, y_qbp, "v")
    c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xMPK, y_qbp)])
    c.wire([(xn_qb2, 0.8), (xn_qb2, y_qbn)])
    c.wire([(xp_qb, 3.0), (xp_qb, y_qbp)])
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    out_pin(c, "Q", xn_q, xQBc + 0.005, 2.72, 3.18)
    return {"x1": mi["x1"], "via": xSc - 0.12}


# --- cells ---------------------------------------------------------------------

def draw(c: Canvas, front: str, dio: bool) -> None:
    """front: plain | reset | set | enable | scan; dio: diode-stacked stage 2."""
    if front in ("plain", "reset"):
        f = front_plain(c, front == "reset", dio)
        s3 = latch(c, f["x1"] + 0.21, f, front == "reset")
        if front == "reset":
            strap(c, Y_M2, [f["via"], s3["via"]], [0.21, 0.21])
    elif front == "set":
        f = front_set(c, dio)
        # the keeper's PMOS starts 0.775 left of MN4's column: Act.b to stage 2's PMOS
        x03 = max(f["x1"] + 0.21, f["p_x0"] + 0.915 + 0.21 + 0.775 - 0.405)
        s3 = latch_set(c, x03, f)
        strap(c, Y_M2S, [f["via"], s3["via"]], [0.31, 0.31])
    elif front in ("enable", "scan"):
        scan = front == "scan"
        f = front_aoi(c, scan, dio)
        s3 = latch(c, f["x1"] + 0.21, f, scan)
        if scan:
            strap(c, Y_M2, [f["via"], s3["via"]], [0.21, 0.21])
        else:
            # Q feedback: from the right of the Q column to B1's gate contact
            xb, yb = f["via"]
            strap(c, yb, [xb, s3["q"] + 0.05], [0.31, 0.21])
    else:
        raise ValueError(front)


def dff_conv(c: Canvas) -> None:
    draw(c, "plain", False)


def dff_dio(c: Canvas) -> None:
    draw(c, "plain", True)


def dffr_conv(c: Canvas) -> None:
    draw(c, "reset", False)


def dffr_dio(c: Canvas) -> None:
    draw(c, "reset", True)


def dffs_conv(c: Canvas) -> None:
    draw(c, "set", False)


def dffs_dio(c: Canvas) -> None:
    draw(c, "set", True)


def dffe_conv(c: Canvas) -> None:
    draw(c, "enable", False)


def dffe_dio(c: Canvas) -> None:
    draw(c, "enable", True)


def sdffr_conv(c: Canvas) -> None:
    draw(c, "scan", False)


def sdffr_dio(c: Canvas) -> None:
    draw(c, "scan", True)


def min_sites(draw_fn) -> int:
    """Smallest whole number of sites that holds a drawing with the edge keep-outs."""
    c = Canvas("scratch", 64)
    draw_fn(c)
    need = 0.0
    for layer, edge in (("Activ", S.EDGE_ACT), ("GatPoly", S.EDGE_POLY), ("Metal1", S.EDGE_M1),
                        ("Metal2", 0.1)):
        bb = c.cell.bbox_per_layer(c._li[layer])
        if not bb.empty():
            need = max(need, bb.right / 1000 + edge)
    return math.ceil(need / S.SITE - 1e-6)
