"""TSPC D flip-flops (draft)."""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S

PL = 0.13
HL = PL / 2
END, MID, STACK = 0.34, 0.38, 0.18      # chain pitches (see Canvas.chain)
Y_CLK = 1.895       # CLK GatPoly line
Y_NP = 1.50         # NMOS-side gate contacts (below the CLK line)
Y_PP = 2.29         # PMOS-side gate contacts (above the CLK line)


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
    """top of an NMOS of width w"""
    return S.NMOS_BAND[0] + w


def pb(w: float) -> float:
    """bottom of a PMOS of width w"""
    return S.PMOS_BAND[1] - w



def via1(c: Canvas, x: float, y: float) -> None:
    """Via1 with Metal1 and Metal2 landing pads (V1.c/c1, M2.c/c1)."""
    h = 0.095
    c.box("Via1", x - h, y - h, x + h, y + h)
    c.m1(x - h - 0.01, y - h - 0.05, x + h + 0.01, y + h + 0.05)
    c.box("Metal2", x - h - 0.05, y - 0.10, x + h + 0.05, y + 0.10)


def strap(c: Canvas, y: float, xs: list[float]) -> None:
    """A Metal2 strap at y joining Via1s at xs."""
    for x in xs:
        via1(c, x, y)
    c.box("Metal2", min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)


# widths (um): stage 1, stage 2, stage 3, output inverter, reset devices
W = dict(n1=0.5, p1=0.78, n2=0.8, p3=0.5, dio=0.4, n4=0.4, n6=0.6, p4=0.78,
         nr=0.5, pr=0.4, nr2=0.5)


def stage12(c: Canvas, xD: float, front: str, dio: bool) -> dict:
    """Stage 1 (p-stage) and stage 2 (precharged n-stage), left to right.

    Returns positions for stage 3: 'x1' right end of the NMOS diffusion, 'n2' (x, y)
    where the N2 wire leaves for stage 3 at y=1.55, 'xclk0' the CLK line's left end.
    """
    w = W
    rst = front in ("reset", "scan")
    # ---- NMOS chain: [N1 |(RN ~NR1)| D | VSS | CLK ... ]
    itn = ["N1"] + ([("RN", w["nr"]), "~NR1"] if rst else []) + [("D", w["n1"]), "VSS"]
    if dio:
        itn += [("CLK", w["n2"]), "~NS", ("CLK", w["n2"]), "NN", ("N1", w["n2"]), "N2"]
    else:
        itn += [("CLK", w["n2"]), ("~N3", 0.3), ("N1", w["n2"]), "N2"]
    kD = 2 if rst else 1
    lim = {2 * kD: (0.63, 0.70)}
    if dio:
        lim[2 * kD + 4] = (0.63, 0.70)
        lim[2 * kD + 6] = (1.09, 1.13)
    n = c.chain("n", at_gate(itn, kD - 1, xD), itn, cont_lim=lim)
    g, d = n["g"], n["d"]
    xn_n1, xn_vss, xn_n2 = d[0], d[kD], d[-1]
    xN3 = g[kD]                      # MN3 / TS2 (shares its column with MP3 / TPP)
    xN2g = g[-1]                     # MN2 / TI: gate N1
    # ---- PMOS chain: [(VDD |RN|) N1 |CLK| ~P1 |D| VDD |CLK| N2]
    itp = ([ "VDD", ("RN", w["pr"])] if rst else []) + \
          ["N1", ("CLK", w["p1"]), "~P1", ("D", w["p1"]), "VDD", ("CLK", w["p3"]), "N2"]
    kp = 2 if rst else 1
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
    out = {"xD": xD, "xdp": xdp}
    # N1: P contact down / N contact up to y=1.11, along to the MN2 (TI) gate contact
    y_n1 = 1.11
    xg2p = xN2g - 0.085
    if rst:
        assert abs(xn_n1 - xp_n1) < 1e-6
        vdd(c, pd[0])
        c.wire([(xp_n1, 3.0), (xp_n1, 0.8)])
        c.wire([(xp_n1, y_n1), (xg2p, y_n1), (xg2p, Y_NP)])
    else:
        c.wire([(xp_n1, pb(w["p1"]) + 0.2), (xp_n1, y_n1), (xg2p, y_n1), (xg2p, Y_NP)])
        c.wire([(xn_n1, 0.8), (xn_n1, y_n1)])
    c.poly(xN2g - HL, nb(w["n2"]), xN2g + HL, Y_NP)
    c.pcont(xg2p, Y_NP, "v")
    if rst:
        # RN: MNR1 gate up to an L of GatPoly under the N1 wire to MPR1's column
        xnr, xpr = g[0], pg[0]
        y_l = Y_NP
        c.poly(xnr - HL, nb(w["nr"]), xnr + HL, y_l + HL)
        c.poly(xpr - HL, y_l - HL, xnr + HL, y_l + HL)
        c.poly(xpr - HL, y_l - HL, xpr + HL, pb(w["pr"]))
        y_rn = 2.0
        c.pcont(xpr - 0.085, y_rn, "v")
        xt = (round((xp_n1 - 0.08 - 0.18 - 0.12) / S.SITE - 0.5)) * S.SITE
        xt = int((xp_n1 - 0.08 - 0.18 - 0.12) / S.SITE + 1e-6) * S.SITE
        c.m1(xt, y_rn - 0.08, xpr - 0.085, y_rn + 0.08)
        c.pin("RN", xt - 0.12, 1.55, xt + 0.12, 2.55)
        out["rn_via"] = (xt, Y_M2)
    # CLK pin on the MN3/MP3 column (dio: pad bridged to TS1)
    if dio:
        xck = (xN3 + g[kD + 1]) / 2
        c.pcont(xck, Y_CLK, "v", pad=(g[kD + 1] - xN3 + PL, 0.30))
    else:
        xck = xN3 + 0.07
        c.pcont(xck, Y_CLK, "v")
    c.pin("CLK", xck - 0.12, Y_NP - 0.13, xck + 0.12, 2.03, "input", "clock")
    out["xclk0"] = xMP2
    if not dio:
        y_n2p = 2.29
        c.wire([(xn_n2, 0.8), (xn_n2, y_n2p), (xp_n2, y_n2p), (xp_n2, pb(w["p3"]) + 0.2)])
        out["x1"] = n["x1"]
        out["n2"] = xn_n2
        out["n2_top"] = None
        return out
    # ---- dio: diode chain NN |TLN| NF |TEN| VSS and TLP above TLN
    wd = w["dio"]
    xn_nn = d[kD + 2]
    itd = ["NN", ("NN", wd), "NF", ("CLK", wd), "VSS"]
    dch = c.chain("n", n["x1"] + 0.21, itd)
    xTLN, xTEN = dch["g"]
    xd_nn, xd_nf, xd_vss = dch["d"]
    vss(c, xd_vss)
    ytop_tlp = round(Y_PP + 0.08 + 0.14 + wd, 3)
    itl = ["NN", ("NF", wd), "NF"]
    c.chain("p", at_gate(itl, 0, xTLN), itl, y_edge=ytop_tlp)
    y_nn = 0.69
    c.wire([(xn_nn, y_nn), (xd_nn, y_nn), (xd_nn, ytop_tlp - 0.2)])
    c.poly(xTLN - HL, nb(wd), xTLN + HL, 1.30)
    c.pcont(xTLN - 0.085, 1.30, "v")
    c.m1(xd_nn, 1.17, xTLN - 0.085, 1.43)
    c.wire([(xd_nf, 0.7), (xd_nf, ytop_tlp - 0.2)])
    c.poly(xTLN - HL, Y_PP, xTLN + HL, ytop_tlp - wd)
    c.pcont(xTLN + 0.085, Y_PP, "v")
    c.m1(xTLN + 0.085, Y_PP - 0.13, xd_nf, Y_PP + 0.13)
    c.poly(xTEN - HL, nb(wd), xTEN + HL, Y_CLK)
    # N2: P contact along 2.29 to the N contact, up to the top lane (over TLP)
    c.wire([(xp_n2, pb(w["p3"]) + 0.2), (xp_n2, Y_PP), (xn_n2, Y_PP)])
    c.wire([(xn_n2, 1.1), (xn_n2, Y_TOP)])
    out["x1"] = dch["x1"]
    out["n2"] = xn_n2
    out["n2_top"] = True
    return out


Y_TOP = 3.25        # Metal1 lane under the VDD rail (used where no VDD strap crosses)
Y_N2 = 1.55         # N2 wire into stage 3
Y_M2 = 1.80         # the one Metal2 strap (RN, S or Q feedback)


def stage3(c: Canvas, x03: float, s12: dict, front: str) -> dict:
    """n-latch and output inverter, left to right from x03 (left Activ edge)."""
    w = W
    rst = front in ("reset", "scan")
    if rst:
        itn = ["QB", ("CLK", w["nr2"]), "~N4", ("N2", w["nr2"]), ("~N5", 0.2), ("RN", w["nr2"]),
               ("VSS", 0.51), ("QB", w["n6"]), "Q"]
    else:
        itn = ["QB", ("CLK", w["n4"]), "~N4", ("N2", w["n4"]), "VSS", ("QB", w["n6"]), "Q"]
    m = c.chain("n", x03, itn, cont_lim={len(itn) - 3: (0.63, 0.70)})
    g, d = m["g"], m["d"]
    xMN4, xN2c, xQBc = g[0], g[1], g[-1]
    xn_qb, xn_vss, xn_q = d[0], d[-2], d[-1]
    vss(c, xn_vss)
    if rst:
        xRN = g[2]
        itp = ["QB", ("N2", w["p4"]), "VDD", ("RN", w["pr"]), "QB"]
        q = c.chain("p", at_gate(itp, 0, xN2c), itp, cont_lim={2: (2.73, 3.2)})
        assert abs(q["g"][1] - xRN) < 1e-6, (q["g"], xRN)
        xp_qb, xp_vdd, xp_qb2 = q["d"]
        ipv = ["VDD", ("QB", w["p4"]), "Q"]
        iv = c.chain("p", at_gate(ipv, 0, xQBc), ipv, cont_lim={0: (2.73, 3.2)})
        xp_vdd2, xp_q = iv["d"]
        vdd(c, xp_vdd)
        vdd(c, xp_vdd2)
    else:
        itp = ["QB", ("N2", w["p4"]), "VDD", ("QB", w["p4"]), "Q"]
        q = c.chain("p", at_gate(itp, 0, xN2c), itp, cont_lim={2: (2.73, 3.2)})
        xp_qb, xp_vdd, xp_q = q["d"]
        vdd(c, xp_vdd)
    # CLK line from stage 1's MP2 to MN4
    c.poly(s12["xclk0"] - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(w["n4"]), xMN4 + HL, Y_CLK)
    # N2 into the N2 column
    xn2p = xN2c + 0.085
    if s12["n2_top"]:
        x_d = xn_qb - 0.34
        c.wire([(s12["n2"], Y_TOP), (x_d, Y_TOP), (x_d, Y_N2), (xn2p, Y_N2)])
    else:
        c.wire([(s12["n2"], Y_N2), (xn2p, Y_N2)])
    c.poly(xN2c - HL, nb(w["n4"]), xN2c + HL, pb(w["p4"]))
    c.pcont(xn2p, Y_N2, "v")
    # QB: N contact along 1.11, P contact(s) along 2.30, vertical left of the QB column
    y_qbn, y_qbp, y_qbc = 1.11, 2.30, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(w["n6"]), xQBc + HL, pb(w["p4"]))
    c.pcont(xqv, y_qbc, "v")
    c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xp_qb, y_qbp),
            (xp_qb, pb(w["p4"]) + 0.2)])
    out = {}
    if rst:
        c.wire([(xp_qb2, 3.0), (xp_qb2, y_qbp)])
        c.poly(xRN - HL, nb(w["n4"]), xRN + HL, pb(w["pr"]))
        c.pcont(xRN + 0.085, Y_M2, "v")
        c.m1(xRN + 0.085 - 0.105, Y_M2 - 0.23, xRN + 0.085 + 0.105, Y_M2 + 0.23)
        out["rn_via"] = (xRN + 0.085, Y_M2)
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    out_pin(c, "Q", xn_q, xQBc + 0.005, 2.62, 3.18)
    out["x1"] = m["x1"]
    return out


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


def draw(c: Canvas, front: str, dio: bool) -> None:
    rst = front in ("reset", "scan")
    xD = 0.48 * (4 if rst else 2) - 0.10 - (0.0 if rst else 0.015)
    s12 = stage12(c, xD, front, dio)
    c.pin("D", s12["xdp"] - 0.12, Y_NP - 0.13, s12["xdp"] + 0.12, Y_PP + 0.13)
    x03 = s12["x1"] + 0.21
    s3 = stage3(c, x03, s12, front)
    if rst:
        strap(c, Y_M2, [s12["rn_via"][0], s3["rn_via"][0]])


def dff_conv(c: Canvas) -> None:
    draw(c, "plain", False)


def dff_dio(c: Canvas) -> None:
    draw(c, "plain", True)


def dffr_conv(c: Canvas) -> None:
    draw(c, "reset", False)


def dffr_dio(c: Canvas) -> None:
    draw(c, "reset", True)


def min_sites(draw_fn) -> int:
    """Smallest whole number of sites that holds a drawing with the edge keep-outs."""
    import math
    c = Canvas("scratch", 64)
    draw_fn(c)
    need = 0.0
    for layer, edge in (("Activ", S.EDGE_ACT), ("GatPoly", S.EDGE_POLY), ("Metal1", S.EDGE_M1),
                        ("Metal2", 0.1)):
        bb = c.cell.bbox_per_layer(c._li[layer])
        if not bb.empty():
            need = max(need, bb.right / 1000 + edge)
    return math.ceil(need / S.SITE - 1e-6)
