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


def dff_conv(c: Canvas) -> None:
    xD = 0.845
    wn1, wp1, wn2, wp3 = 0.5, 0.78, 0.8, 0.5
    wn4, wn6, wp4 = 0.4, 0.6, 0.78
    # --- stage 1 + stage 2 -------------------------------------------------------
    itn = ["N1", ("D", wn1), "VSS", ("CLK", wn2), ("~N3", 0.3), ("N1", wn2), "N2"]
    n = c.chain("n", at_gate(itn, 0, xD), itn, cont_lim={2: (0.63, 0.70)})
    _, xN3clk, xN2g = n["g"]
    xn_n1, xn_vss, _, xn_n2 = n["d"]
    itp = ["N1", ("CLK", wp1), "~P1", ("D", wp1), "VDD", ("CLK", wp3), "N2"]
    p = c.chain("p", at_gate(itp, 1, xD), itp, cont_lim={4: (2.73, 3.2)})
    xMP2, _, xMP3 = p["g"]
    assert abs(xMP3 - xN3clk) < 1e-6
    xp_n1, _, xp_vdd, xp_n2 = p["d"]
    vss(c, xn_vss)
    vdd(c, xp_vdd)
    # CLK: MP2 column down to the line; MN3/MP3 one column
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(wp1))
    c.poly(xN3clk - HL, nb(wn2), xN3clk + HL, pb(wp3))
    # D: split gate, pin bar joins both contacts
    xdp = xD + 0.10
    c.poly(xD - HL, nb(wn1), xD + HL, Y_NP)
    c.pcont(xdp, Y_NP, "v")
    c.poly(xD - HL, Y_PP, xD + HL, pb(wp1))
    c.pcont(xdp, Y_PP, "v")
    c.pin("D", xdp - 0.12, Y_NP - 0.13, xdp + 0.12, Y_PP + 0.13)
    # N1: P contact down, N contact up, along y=1.11 to MN2's gate contact
    y_n1 = 1.11
    xg2p = xN2g - 0.085
    c.wire([(xp_n1, S.PMOS_BAND[1] - 0.3), (xp_n1, y_n1), (xg2p, y_n1), (xg2p, Y_NP)])
    c.wire([(xn_n1, 0.8), (xn_n1, y_n1)])
    c.poly(xN2g - HL, nb(wn2), xN2g + HL, Y_NP)
    c.pcont(xg2p, Y_NP, "v")
    # CLK pin on the MN3/MP3 column
    xck = xN3clk + 0.07
    c.pcont(xck, Y_CLK, "v")
    c.pin("CLK", xck - 0.12, Y_NP - 0.13, xck + 0.12, 2.03, "input", "clock")
    # N2: N contact up to y=2.29, P contact down to it
    y_n2p = 2.29
    c.wire([(xn_n2, 0.8), (xn_n2, y_n2p), (xp_n2, y_n2p), (xp_n2, pb(wp3) + 0.2)])
    # --- stage 3 + output inverter ----------------------------------------------------
    it3 = ["QB", ("CLK", wn4), "~N4", ("N2", wn4), "VSS", ("QB", wn6), "Q"]
    x03 = n["x1"] + 0.21
    m = c.chain("n", x03, it3)
    xMN4, xN2c, xQBc = m["g"]
    xn_qb, _, xn_vss3, xn_q = m["d"]
    it3p = ["QB", ("N2", wp4), "VDD", ("QB", wp4), "Q"]
    q = c.chain("p", at_gate(it3p, 0, xN2c), it3p, cont_lim={2: (2.73, 3.2)})
    xp_qb, xp_vdd3, xp_q = q["d"]
    vss(c, xn_vss3)
    vdd(c, xp_vdd3)
    # CLK line from MP2 to MN4
    c.poly(xMP2 - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(wn4), xMN4 + HL, Y_CLK)
    # N2 gate column (whole), contact right of the column, N2 wire at 1.55
    y_n2 = 1.55
    c.poly(xN2c - HL, nb(wn4), xN2c + HL, pb(wp4))
    c.pcont(xN2c + 0.085, y_n2, "v")
    c.wire([(xn_n2, y_n2), (xN2c + 0.085, y_n2)])
    # QB: N contact along 1.11, P contact along 2.30, vertical left of the QB column
    y_qbn, y_qbp, y_qbc = 1.11, 2.30, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(wn6), xQBc + HL, pb(wp4))
    c.pcont(xqv, y_qbc, "v")
    c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xp_qb, y_qbp),
            (xp_qb, pb(wp4) + 0.2)])
    # Q
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    kq = int(xn_q / S.SITE)            # the track left of the Q contacts
    c.pin("Q", kq * S.SITE - 0.02, 2.62, xn_q + 0.08, 3.18, "output")


def dff_dio(c: Canvas) -> None:
    xD = 0.845
    wn1, wp1, wn2, wp3 = 0.5, 0.78, 0.8, 0.5
    wd = 0.4
    wn4, wn6, wp4 = 0.4, 0.6, 0.78
    # --- stage 1 + TS2/TS1/TI -------------------------------------------------------
    itn = ["N1", ("D", wn1), "VSS", ("CLK", wn2), "~NS", ("CLK", wn2), "NN", ("N1", wn2), "N2"]
    n = c.chain("n", at_gate(itn, 0, xD), itn,
                cont_lim={2: (0.63, 0.70), 6: (0.63, 0.70), 8: (1.09, 1.13)})
    _, xTS2, xTS1, xTI = n["g"]
    xn_n1, xn_vss, _, xn_nn, xn_n2 = n["d"]
    itp = ["N1", ("CLK", wp1), "~P1", ("D", wp1), "VDD", ("CLK", wp3), "N2"]
    p = c.chain("p", at_gate(itp, 1, xD), itp, cont_lim={4: (2.73, 3.2)})
    xMP2, _, xTPP = p["g"]
    assert abs(xTPP - xTS2) < 1e-6
    xp_n1, _, xp_vdd, xp_n2 = p["d"]
    vss(c, xn_vss)
    vdd(c, xp_vdd)
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(wp1))
    c.poly(xTS2 - HL, nb(wn2), xTS2 + HL, pb(wp3))
    c.poly(xTS1 - HL, nb(wn2), xTS1 + HL, Y_CLK)
    xdp = xD + 0.10
    c.poly(xD - HL, nb(wn1), xD + HL, Y_NP)
    c.pcont(xdp, Y_NP, "v")
    c.poly(xD - HL, Y_PP, xD + HL, pb(wp1))
    c.pcont(xdp, Y_PP, "v")
    c.pin("D", xdp - 0.12, Y_NP - 0.13, xdp + 0.12, Y_PP + 0.13)
    y_n1 = 1.11
    xtip = xTI - 0.085
    c.wire([(xp_n1, S.PMOS_BAND[1] - 0.3), (xp_n1, y_n1), (xtip, y_n1), (xtip, Y_NP)])
    c.wire([(xn_n1, 0.8), (xn_n1, y_n1)])
    c.poly(xTI - HL, nb(wn2), xTI + HL, Y_NP)
    c.pcont(xtip, Y_NP, "v")
    # CLK pin on the TS2/TPP column, pad bridged to TS1's column
    xck = (xTS2 + xTS1) / 2
    c.pcont(xck, Y_CLK, "v", pad=(xTS1 - xTS2 + PL, 0.30))
    c.pin("CLK", xck - 0.12, Y_NP - 0.13, xck + 0.12, 2.03, "input", "clock")
    # --- diode chain and TLP ----------------------------------------------------------
    itd = ["NN", ("NN", wd), "NF", ("CLK", wd), "VSS"]
    dch = c.chain("n", n["x1"] + 0.21, itd)
    xTLN, xTEN = dch["g"]
    xd_nn, xd_nf, xd_vss = dch["d"]
    vss(c, xd_vss)
    y_tlp = Y_PP + 0.22 + 0.0    # TLP Activ bottom = contact row + Cnt.e
    ytop_tlp = round(Y_PP + 0.08 + 0.14 + wd, 3)
    itl = ["NN", ("NF", wd), "NF"]
    tl = c.chain("p", at_gate(itl, 0, xTLN), itl, y_edge=ytop_tlp)
    xp_nn, xp_nf = tl["d"]
    # NN: bottom lane from the TS1/TI contact to the diode chain, up to TLP
    y_nn = 0.69
    c.wire([(xn_nn, y_nn), (xd_nn, y_nn), (xd_nn, ytop_tlp - 0.2)])
    c.poly(xTLN - HL, nb(wd), xTLN + HL, 1.30)
    c.pcont(xTLN - 0.085, 1.30, "v")
    c.m1(xd_nn, 1.17, xTLN - 0.085, 1.43)
    # NF: N contact up to TLP drain and gate
    c.wire([(xd_nf, 0.7), (xd_nf, ytop_tlp - 0.2)])
    c.poly(xTLN - HL, Y_PP, xTLN + HL, ytop_tlp - wd)
    c.pcont(xTLN + 0.085, Y_PP, "v")
    c.m1(xTLN + 0.085, Y_PP - 0.13, xd_nf, Y_PP + 0.13)
    c.poly(xTEN - HL, nb(wd), xTEN + HL, Y_CLK)
    # --- stage 3 + output inverter ----------------------------------------------------
    it3 = ["QB", ("CLK", wn4), "~N4", ("N2", wn4), "VSS", ("QB", wn6), "Q"]
    x03 = dch["x1"] + 0.21
    m = c.chain("n", x03, it3)
    xMN4, xN2c, xQBc = m["g"]
    xn_qb, _, xn_vss3, xn_q = m["d"]
    it3p = ["QB", ("N2", wp4), "VDD", ("QB", wp4), "Q"]
    q = c.chain("p", at_gate(it3p, 0, xN2c), it3p, cont_lim={2: (2.73, 3.2)})
    xp_qb, xp_vdd3, xp_q = q["d"]
    vss(c, xn_vss3)
    vdd(c, xp_vdd3)
    c.poly(xMP2 - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(wn4), xMN4 + HL, Y_CLK)
    # N2: N contact up to the top lane, P contact along 2.29; down again before stage 3
    y_top, y_n2 = 3.25, 1.55
    x_n2d = xn_qb - 0.34
    c.wire([(xp_n2, pb(wp3) + 0.2), (xp_n2, Y_PP), (xn_n2, Y_PP)])
    c.wire([(xn_n2, 1.1), (xn_n2, y_top), (x_n2d, y_top), (x_n2d, y_n2), (xN2c + 0.085, y_n2)])
    c.poly(xN2c - HL, nb(wn4), xN2c + HL, pb(wp4))
    c.pcont(xN2c + 0.085, y_n2, "v")
    y_qbn, y_qbp, y_qbc = 1.11, 2.30, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(wn6), xQBc + HL, pb(wp4))
    c.pcont(xqv, y_qbc, "v")
    c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xp_qb, y_qbp),
            (xp_qb, pb(wp4) + 0.2)])
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    kq = int(xn_q / S.SITE)
    c.pin("Q", kq * S.SITE - 0.02, 2.62, xn_q + 0.08, 3.18, "output")
