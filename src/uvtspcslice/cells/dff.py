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



def via1(c: Canvas, x: float, y: float, mw: float = 0.31) -> None:
    """Via1 with Metal1 (mw x 0.29, M1.d with mw=0.31) and Metal2 landing pads."""
    h = 0.095
    c.box("Via1", x - h, y - h, x + h, y + h)
    c.m1(x - mw / 2, y - h - 0.05, x + mw / 2, y + h + 0.05)
    c.box("Metal2", x - h - 0.05, y - 0.10, x + h + 0.05, y + 0.10)


def strap(c: Canvas, y: float, xs: list[float], mw: float = 0.31) -> None:
    """A Metal2 strap at y joining Via1s at xs."""
    for x in xs:
        via1(c, x, y, mw)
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
    out["q"] = xn_q
    return out



def pin_bar(c: Canvas, name: str, xpad: float, ypad: float, y0: float, y1: float,
            xlo: float, xhi: float, direction: str = "input", use: str = "signal") -> None:
    """An input pin bar on the 0.48 um track nearest a gate contact at (xpad, ypad),
    kept inside [xlo, xhi] (the neighbours' Metal1 less M1.b), joined to the pad."""
    ks = sorted(range(1, c.sites), key=lambda k: abs(k * S.SITE - xpad))
    for k in ks:
        t = k * S.SITE
        x0, x1 = max(t - 0.12, xlo), min(t + 0.12, xhi)
        if x0 <= t - 0.005 and x1 >= t + 0.005 and x1 - x0 >= 0.16:
            c.pin(name, x0, y0, x1, y1, direction, use)
            lo, hi = sorted((t, xpad))
            c.m1(lo, ypad - 0.13, hi, ypad + 0.13)
            return t
    raise ValueError(f"{c.name}: no track for pin {name}")


def stage2_sep(c: Canvas, prefix: list, x0: float, lim: dict, dio: bool, gap: float,
               x_mp2: float | None = None) -> dict:
    """Stage 2 drawn after a stage-1 NMOS prefix that ends in a VSS contact.

    NMOS: prefix + [CLK | ~N3 | N1 | N2] (conv) or [TS2 | ~NS | TS1 | NN | TI | N2] (dio);
    PMOS: [VDD | CLK | N2] with its N2 contact over the NMOS N2 contact. N1 reaches
    the MN2 (TI) gate along y=1.11 from the left and rises at 'xg2p'."""
    w = W
    k0 = len(prefix)
    if dio:
        its = [("CLK", w["n2"]), "~NS", ("CLK", w["n2"]), "NN", ("N1", w["n2"]), "N2"]
        lim = dict(lim)
        lim[k0 + 3] = (0.63, 0.70)
        lim[k0 + 5] = (1.09, 1.13)
    else:
        its = [("CLK", w["n2"]), ("~N3", gap), ("N1", w["n2"]), "N2"]
    itn = prefix + its
    n = c.chain("n", x0, itn, cont_lim=lim)
    g, d = n["g"], n["d"]
    gs = g[(k0 - 1) // 2:]           # stage-2 gates
    xN3, xN2g, xn_n2 = gs[0], gs[-1], d[-1]
    itp = ["VDD", ("CLK", w["p3"]), "N2"]
    p = c.chain("p", at_gate(itp, 0, xn_n2 - 0.255), itp)
    xMP3 = p["g"][0]
    xp_vdd, xp_n2 = p["d"][0], p["d"][1]
    vdd(c, xp_vdd)
    c.poly(xMP3 - HL, Y_CLK - HL, xMP3 + HL, pb(w["p3"]))
    c.poly(xN3 - HL, nb(w["n2"]), xN3 + HL, Y_CLK)
    if dio:
        c.poly(gs[1] - HL, nb(w["n2"]), gs[1] + HL, Y_CLK)
    xg2p = xN2g - 0.085
    c.poly(xN2g - HL, nb(w["n2"]), xN2g + HL, Y_NP)
    c.pcont(xg2p, Y_NP, "v")
    out = {"n": n, "g": g, "d": d, "xg2p": xg2p, "xN3": xN3, "p_x0": xp_vdd - 0.15,
           "xMP3": xMP3}
    # CLK pin on MN3 (TS2) just above the line
    xl = xN3 - HL if x_mp2 is None or xN3 - x_mp2 > 0.5 else x_mp2 - HL
    if dio:
        xck = (gs[0] + gs[1]) / 2
        c.poly(xl, Y_CLK - 0.15, gs[1] + HL, Y_CLK + 0.15)
        c.pcont(xck, Y_CLK, "v")
    else:
        xr = xN3 + 0.40
        xck = xN3 + 0.07
        c.poly(xl, Y_CLK - 0.15, xr, Y_CLK + 0.15)
        c.pcont(xck, Y_CLK, "v")
    out["xck"] = xck
    if not dio:
        c.wire([(xn_n2, 0.8), (xn_n2, pb(w["p3"]) + 0.2)])
        out.update(x1=n["x1"], n2=xn_n2, n2_top=None)
        return out
    wd = w["dio"]
    xn_nn = d[-2]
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
    c.wire([(xn_n2, 1.1), (xn_n2, Y_TOP)])
    out.update(x1=dch["x1"], n2=xn_n2, n2_top=True)
    return out


def front_set(c: Canvas, xc: float, dio: bool) -> dict:
    """Set front: select inverter SN -> S, stage 1 with MNS1/MPS1, then stage 2.

      NMOS  S |SN| VSS |S| N1 |D| VSS |CLK| ~N3 |N1| N2      (stage 2 continues)
      PMOS  S |SN| VDD |S| ~PS |D| ~P1 |CLK| N1     VDD |CLK| N2
    The SN, S and D columns are left of the CLK line's start (MP2), so they are whole
    GatPoly columns from NMOS to PMOS."""
    w = W
    pre = ["S", ("SN", 0.4), "VSS", ("S", 0.4), "N1", ("D", w["n1"]), "VSS"]
    lim = {2: (0.63, 0.70), 6: (0.63, 0.70)}
    x0 = at_gate(pre, 0, xc)
    s2 = stage2_sep(c, pre, x0, lim, dio, 0.51, x_mp2=x0 + 0.405 + 1.33)
    g, d = s2["g"], s2["d"]
    xSN, xS, xD = g[0], g[1], g[2]
    xn_s, xn_vss1, xn_n1, xn_vss2 = d[0], d[1], d[2], d[3]
    itp = ["S", ("SN", 0.5), "VDD", ("S", w["p1"]), ("~PS", 0.2), ("D", w["p1"]), "~P1",
           ("CLK", w["p1"]), "N1"]
    p = c.chain("p", at_gate(itp, 0, xSN), itp)
    pg, pd = p["g"], p["d"]
    assert abs(pg[1] - xS) < 1e-6 and abs(pg[2] - xD) < 1e-6, (pg, g)
    assert p["x1"] + 0.21 <= s2["p_x0"] + 1e-6, (p["x1"], s2["p_x0"])
    xMP2 = pg[3]
    xp_s, xp_vdd, xp_n1 = pd[0], pd[1], pd[-1]
    vss(c, xn_vss1)
    vss(c, xn_vss2)
    vdd(c, xp_vdd)
    for x, wn, wp in ((xSN, 0.4, 0.5), (xS, 0.4, w["p1"]), (xD, w["n1"], w["p1"])):
        c.poly(x - HL, nb(wn), x + HL, pb(wp))
    c.poly(xMP2 - HL, Y_CLK - HL, xMP2 + HL, pb(w["p1"]))
    # S: inverter output column, across to the S gate column; Metal2 via on it
    y_s = Y_M2S
    c.wire([(xn_s, 0.7), (xn_s, 3.0)])
    c.wire([(xn_s, y_s), (xS - 0.085, y_s)])
    c.pcont(xS - 0.085, y_s, "h")
    # SN pin on the SN column
    c.pcont(xSN + 0.085, 1.55, "v")
    pin_bar(c, "SN", xSN + 0.085, 1.55, 1.20, 1.70, xn_s + 0.26, xn_n1 - 0.26)
    # D pin on the D column
    c.pcont(xD - 0.085, Y_NP, "v")
    pin_bar(c, "D", xD - 0.085, Y_NP, Y_NP - 0.13, 2.10, xn_n1 + 0.26, s2["xck"] - 0.08 - 0.18)
    # N1: N contact along 1.11, P contact along 2.40, both to the MN2 (TI) gate contact
    y_n1p = 2.40
    c.wire([(xn_n1, 0.8), (xn_n1, 1.11), (s2["xg2p"], 1.11), (s2["xg2p"], y_n1p),
            (xp_n1, y_n1p), (xp_n1, 3.0)])
    # CLK pin
    pin_bar(c, "CLK", s2["xck"], Y_CLK, 1.37, 2.14, s2["xck"] - 0.30, s2["xg2p"] - 0.08 - 0.18,
            "input", "clock")
    s2.update(xclk0=xMP2, s_via=(xn_s, y_s))
    return s2



def front_aoi(c: Canvas, scan: bool, dio: bool) -> dict:
    """Enable / scan front: select inverter, then stage 1 as a clocked AOI22.

    Enable: A1=E, A2=D, B1=Q (fed back over Metal2), B2=EB.
    Scan:   A1=SE, A2=SI, B1=D, B2=SEB, with the reset devices MNR1/MPR1.
      NMOS  VSS |SEL| SELB   r |A1| ~a |A2| VSS |B1| ~b |B2| r (|RN| N1)   VSS |CLK| ..
      PMOS  VDD |SEL| SELB   VDD |A1| x |A2| VDD   P1 |B1| x |B2| P1 |CLK| N1 (|RN| VDD)
    (without reset r is N1).  r is joined along y=1.11 over the NMOS, the two x
    contacts along y=2.45 under the PMOS, the two P1 contacts along the top lane.
    SELB runs at y=2.05 to the B2 gate; SEL reaches A1 by a GatPoly bridge at y=1.50.
    Everything left of MP2 is a whole GatPoly column (the CLK line starts at MP2)."""
    w = W
    a1, a2, b1, b2 = ("SE", "SI", "D", "SEB") if scan else ("E", "D", "Q", "EB")
    sel, selb = a1, b2
    wn, wp = 0.5, w["p1"]
    xi = 0.60                       # select inverter column
    xa = xi + 1.02                  # A1 column
    # select inverter
    ii = c.chain("n", at_gate(["VSS", (sel, 0.4), selb], 0, xi), ["VSS", (sel, 0.4), selb])
    ip = c.chain("p", at_gate(["VDD", (sel, 0.5), selb], 0, xi), ["VDD", (sel, 0.5), selb])
    vss(c, ii["d"][0])
    vdd(c, ip["d"][0])
    xsb = ii["d"][1]
    c.poly(xi - HL, nb(0.4), xi + HL, pb(0.5))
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
    # AOI PMOS: chain A and chain B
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
    # joins: r along 1.11, x along 2.45, P1 along the top lane
    c.wire([(xr0, 0.8), (xr0, 1.11), (xr1, 1.11), (xr1, 0.8)])
    c.wire([(xpa_x, 2.8), (xpa_x, 2.45), (xpx, 2.45), (xpx, 2.8)])
    c.wire([(xp1a, 2.9), (xp1a, Y_TOP), (xp1b, Y_TOP), (xp1b, 2.9)])
    # SEL: bridge to A1 at 1.50, pin on the inverter column
    c.poly(xi - HL, Y_NP - HL, xA1 + HL, Y_NP + HL)
    c.pcont(xi - 0.085, 1.95, "v")
    pin_bar(c, sel, xi - 0.085, 1.95, 1.35, 2.45, S.EDGE_M1, xsb - 0.26)
    # SELB along 2.05 to the B2 column
    y_sb = 2.05
    c.pcont(xB2 - 0.085, y_sb, "h")
    c.wire([(xsb, y_sb), (xB2 - 0.085, y_sb)])
    # A2, B1 gate contacts below the SELB wire
    c.pcont(xA2 - 0.085, Y_NP, "v")
    pin_bar(c, a2, xA2 - 0.085, Y_NP, 1.37, 1.79, xA1 + 0.25, xB1 - 0.3)
    c.pcont(xB1 - 0.085, Y_NP, "v")
    out = {"xclk0": xMP2}
    if scan:
        pin_bar(c, b1, xB1 - 0.085, Y_NP, 1.37, 1.79, xvss + 0.1, xB2 - 0.3)
    else:
        via1(c, xB1 - 0.085, 1.62, 0.31)
        out["q_via"] = (xB1 - 0.085, 1.62)
    # N1
    if scan:
        xnr, xn_n1 = g[4], d[5]
        xpr = pbch["g"][3]
        xp_vdd2 = pbch["d"][-1]
        vdd(c, xp_vdd2)
        assert abs(xn_n1 - xp_n1) < 1e-6
        c.wire([(xn_n1, 0.8), (xn_n1, 3.0)])
        # RN: MNR1 gate L under the N1 wire to a contact, up to MPR1's gate contact
        xrn = xn_n1 + 0.34
        c.poly(xnr - HL, nb(w["nr"]), xnr + HL, Y_NP + HL)
        c.poly(xnr - HL, Y_NP - HL, xrn, Y_NP + HL)
        c.pcont(xrn, Y_NP, "v")
        c.poly(xpr - HL, Y_PP, xpr + HL, pb(w["pr"]))
        c.pcont(xrn, Y_PP, "v")
        c.wire([(xrn, Y_NP), (xrn, Y_PP)])
        x_s2 = max(n["x1"], pbch["x1"] - 0.3) + 0.21
        xlo_clk = xrn + 0.26
        out["rn"] = (xrn, xn_n1 + 0.26)
    else:
        xn_n1 = xr1
        x_s2 = xp_n1 + 0.36
        xlo_clk = xp_n1 + 0.26
    s2 = stage2_sep(c, ["VSS"], x_s2, {0: (0.63, 0.70)}, dio, 0.51)
    vss(c, s2["d"][0])
    assert s2["p_x0"] >= pbch["x1"] + 0.21 - 1e-6, (s2["p_x0"], pbch["x1"])
    # N1: NMOS side along 1.11 (r lane when there is no reset), PMOS contact down to it
    c.wire([(xn_n1, 1.11), (s2["xg2p"], 1.11), (s2["xg2p"], Y_NP)])
    if not scan:
        c.wire([(xp_n1, 3.0), (xp_n1, 1.11)])
    pin_bar(c, "CLK", s2["xck"], Y_CLK, 1.37, 2.14, xlo_clk, s2["xg2p"] - 0.26, "input", "clock")
    if scan:
        xrn, xlo = out["rn"]
        t = pin_bar(c, "RN", xrn, 2.0, 1.55, 2.45, xlo, s2["xck"] - 0.26)
        out["rn"] = (t, xlo)
    s2.update(out)
    return s2


Y_M2S = 2.03        # Metal2 strap height in the set flops


def stage3_set(c: Canvas, x03: float, s12: dict) -> dict:
    """n-latch with the set devices and the N2 keeper, then the output inverter.

      NMOS  QB |CLK| ~N4 |N2| VSS |S| QB     VSS |QB| Q
      PMOS  N2 |QB(keeper)| VDD |N2| ~PQ |S| QB     VDD |QB| Q
    The CLK line ends at MN4, so the N2, S and QB columns are whole GatPoly columns."""
    w = W
    itn = ["QB", ("CLK", w["n4"]), "~N4", ("N2", w["n4"]), "VSS", ("S", w["n4"]), "QB"]
    m = c.chain("n", x03, itn, cont_lim={4: (0.63, 0.70)})
    xMN4, xN2c, xSc = m["g"]
    xn_qb, _, xn_vss, xn_qb2 = m["d"]
    vss(c, xn_vss)
    itp = ["N2", ("QB", 0.30, 0.30), "VDD", ("N2", w["p4"]), ("~PQ", 0.2), ("S", w["p4"]), "QB"]
    q = c.chain("p", at_gate(itp, 1, xN2c), itp)
    xMPK = q["g"][0]
    assert abs(q["g"][2] - xSc) < 1e-6
    xp_n2k, xp_vdd, _, xp_qb = q["d"]
    vdd(c, xp_vdd, S.PMOS_BAND[1] - 0.1)
    x0i = max(m["x1"], q["x1"]) + 0.21
    itn2 = ["VSS", ("QB", w["n6"]), "Q"]
    mi = c.chain("n", x0i, itn2, cont_lim={0: (0.63, 0.70)})
    xQBc = mi["g"][0]
    xn_vss2, xn_q = mi["d"]
    vss(c, xn_vss2)
    ipv = ["VDD", ("QB", w["p4"]), "Q"]
    iv = c.chain("p", at_gate(ipv, 0, xQBc), ipv, cont_lim={0: (2.86, 3.2)})
    xp_vdd2, xp_q = iv["d"]
    vdd(c, xp_vdd2)
    c.poly(s12["xclk0"] - HL, Y_CLK - HL, xMN4 + HL, Y_CLK + HL)
    c.poly(xMN4 - HL, nb(w["n4"]), xMN4 + HL, Y_CLK)
    # N2 into the N2 column; the keeper's drain comes down to the same wire
    xn2p = xN2c + 0.085
    if s12["n2_top"]:
        c.wire([(s12["n2"], Y_TOP), (xp_n2k, Y_TOP), (xp_n2k, Y_N2), (xn2p, Y_N2)])
    else:
        c.wire([(s12["n2"], Y_N2), (xn2p, Y_N2)])
        c.wire([(xp_n2k, 3.15), (xp_n2k, Y_N2)])
    c.poly(xN2c - HL, nb(w["n4"]), xN2c + HL, pb(w["p4"]))
    c.pcont(xn2p, Y_N2, "v")
    # S column: gate contact and the Metal2 via
    c.poly(xSc - HL, nb(w["n4"]), xSc + HL, pb(w["p4"]))
    c.pcont(xSc - 0.085, Y_M2S, "h")
    # QB: N contacts along 1.11, P contact and keeper gate along 2.45, vertical at the QB column
    y_qbn, y_qbp, y_qbc = 1.11, 2.45, 2.05
    xqv = xQBc - 0.085
    c.poly(xQBc - HL, nb(w["n6"]), xQBc + HL, pb(w["p4"]))
    c.pcont(xqv, y_qbc, "v")
    xkp = xMPK
    c.poly(xMPK - 0.15, y_qbp, xMPK + 0.15, pb(0.30))
    c.pcont(xkp, y_qbp, "v")
    c.wire([(xn_qb, 0.8), (xn_qb, y_qbn), (xqv, y_qbn), (xqv, y_qbp), (xkp, y_qbp)])
    c.wire([(xn_qb2, 0.8), (xn_qb2, y_qbn)])
    c.wire([(xp_qb, 3.0), (xp_qb, y_qbp)])
    c.wire([(xn_q, 0.8), (xn_q, 3.1)])
    out_pin(c, "Q", xn_q, xQBc + 0.005, 2.72, 3.18)
    return {"x1": mi["x1"], "s_via": (xSc - 0.12, Y_M2S)}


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
    if front == "set":
        s12 = front_set(c, 0.835, dio)
        x03 = s12["x1"] + 0.21
        # the keeper's PMOS chain starts 0.775 left of MN4's column: keep Act.b to stage 2
        x03 = max(x03, s12["p_x0"] + 0.915 + 0.21 + 0.775 - 0.405)
        s3 = stage3_set(c, x03, s12)
        strap(c, Y_M2S, [s12["s_via"][0], s3["s_via"][0]])
        return
    if front in ("enable", "scan"):
        s12 = front_aoi(c, front == "scan", dio)
        x03 = s12["x1"] + 0.21
        s3 = stage3(c, x03, s12, "reset" if front == "scan" else "plain")
        if front == "scan":
            strap(c, Y_M2, [s12["rn"][0], s3["rn_via"][0]], 0.21)
        else:
            via1(c, s3["q"] + 0.05, s12["q_via"][1], 0.21)
            c.box("Metal2", s12["q_via"][0] - 0.145, s12["q_via"][1] - 0.10,
                  s3["q"] + 0.05 + 0.145, s12["q_via"][1] + 0.10)
        return
    rst = front in ("reset", "scan")
    xD = 0.48 * (4 if rst else 2) - 0.10 - (0.0 if rst else 0.015)
    s12 = stage12(c, xD, front, dio)
    c.pin("D", s12["xdp"] - 0.12, Y_NP - 0.13, s12["xdp"] + 0.12, Y_PP + 0.13)
    x03 = s12["x1"] + 0.21
    s3 = stage3(c, x03, s12, front)
    if rst:
        strap(c, Y_M2, [s12["rn_via"][0], s3["rn_via"][0]], 0.21)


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
