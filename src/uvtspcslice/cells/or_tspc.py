"""TSPC OR gates: conventional and diode-stacked variants.

Schematics: netlists/uts_or2_conv_x1.sp, netlists/uts_or2_dio_x1.sp, written apart from
the layout (kit LVS compares the two).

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
OR2_DIO_2F_SITES = 13     # the diode pair in two fingers (or_dio fingers=2)
OR4_CONV_SITES = 13
OR4_DIO_SITES = 14

PL = 0.13        # gate length
HL = PL / 2


def _input_pins(c: Canvas, ins: list[str], gates: list[float], y_in: float,
                taken: set[int], pull: bool = False) -> None:
    """A gate contact at y_in on each input gate and a pin bar on the nearest free
    Metal1 track, joined by a Metal1 patch."""
    for name, g in zip(ins, gates):
        k = min((t for t in range(1, 64) if t not in taken), key=lambda t: abs(t * S.SITE - g))
        taken.add(k)
        xt = k * S.SITE
        # pull: move the pad towards its bar as far as it still covers the gate
        xp = round(min(max(xt, g - 0.085), g + 0.085), 3) if pull else (g - 0.005 if xt < g else g)
        c.pcont(xp, y_in, "v")
        c.vpin(name, k, 2.16, 3.30)
        lo, hi = sorted((xt, xp))
        c.m1(lo, y_in - 0.13, hi, y_in + 0.13)


def or_conv(c: Canvas, ins: list[str]) -> None:
    """Conventional TSPC OR of len(ins) inputs (2 or 4): input pairs, each pair
    VSS |CLK| . |I1| DN |I2| . |CLK| VSS sharing its VSS with the next pair, then the
    n-latch. Precharge and latch PMOS as in the OR2."""
    wn, wf, wl = 0.8, 0.8, 0.8     # inputs, footers, latch NMOS
    wpp, wpl = 0.5, 0.78           # precharge PMOS, latch PMOS
    items = ["VSS"]
    for k in range(0, len(ins), 2):
        items += [("CLK", wf), ("~fa", 0.2), (ins[k], wn), ("DN", 0.08), (ins[k + 1], wn),
                  ("~fb", 0.3), ("CLK", wf), "VSS"]
    # the DN wire (y 1.50) passes over every VSS contact but the first: keep them low
    low = {k: (0.0, 1.0) for k, it in enumerate(items) if it == "VSS" and k > 0}
    items += [("DN", wl), ("~nl", 0.1), ("CLK", wl), "X"]
    n = c.chain("n", 0.15, items, cont_lim=low)
    g = n["g"]
    npair = len(ins) // 2
    g_clk_foot = [g[4 * k] for k in range(npair)] + [g[4 * k + 3] for k in range(npair)]
    g_in = [x for k in range(npair) for x in (g[4 * k + 1], g[4 * k + 2])]
    g_clkb, g_dn, g_clk4 = g[4 * npair - 1], g[4 * npair], g[4 * npair + 1]
    d = n["d"]
    d_vss = [x for x, it in zip(d, items[0::2]) if it == "VSS"]
    d_dns = [x for x, it in zip(d, items[0::2]) if (it[0] if isinstance(it, tuple) else it) == "DN"][:npair]
    d_x = d[-1]
    ntop = S.NMOS_BAND[0] + max(n["w"])
    # PMOS chain aligned: its CLK gate on the last footer, its DN gate on the latch DN
    p = c.chain("p", g_clkb - HL - 0.34, ["DN", ("CLK", wpp), "VDD", ("DN", wpl), "X"],
                cont_lim={4: (2.83, 9.0)})
    pg_clk, pg_dn = p["g"]
    assert abs(pg_clk - g_clkb) < 1e-6 and abs(pg_dn - g_dn) < 1e-6, (p["g"], n["g"])
    dp_dn, dp_vdd, dp_x = p["d"]
    pbot_pp = S.PMOS_BAND[1] - wpp
    pbot_pl = S.PMOS_BAND[1] - wpl

    for x in d_vss:
        c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, S.NMOS_BAND[0] + 0.2)
    c.m1(dp_vdd - 0.08, S.PMOS_BAND[1] - 0.2, dp_vdd + 0.08, S.VDD_RAIL[0] + 0.02)

    y_dn_n, y_clk, y_dn_p, y_in = 1.50, 1.895, 2.29, 2.30
    # CLK: a contact on every footer gate, one Metal1 wire; the last footer's gate is
    # shared with the precharge PMOS; the latch clock is reached in GatPoly
    for x in g_clk_foot:
        c.pcont(x, y_clk, "h")
        if x != g_clkb:
            c.poly(x - HL, ntop, x + HL, y_clk)
    c.poly(g_clkb - HL, ntop, g_clkb + HL, pbot_pp)
    c.poly(g_clkb, y_clk - HL, g_clk4 + HL, y_clk + HL)
    c.poly(g_clk4 - HL, ntop, g_clk4 + HL, y_clk + HL)
    c.wire([(min(g_clk_foot), y_clk), (max(g_clk_foot), y_clk)])
    c.vpin("CLK", 1, 1.70, 3.30, "input", "clock")
    # DN: latch NMOS and PMOS gates, each its own contact
    c.poly(g_dn - HL, ntop, g_dn + HL, y_dn_n)
    c.pcont(g_dn, y_dn_n, "v")
    c.poly(g_dn - HL, y_dn_p, g_dn + HL, pbot_pl)
    c.pcont(g_dn, y_dn_p, "v")
    for x in d_dns:
        c.wire([(x, ntop - 0.2), (x, y_dn_n)])
    c.wire([(min(d_dns), y_dn_n), (g_dn, y_dn_n)])
    c.wire([(dp_dn, S.PMOS_BAND[1] - 0.25), (dp_dn, y_dn_p), (g_dn, y_dn_p)])
    c.wire([(g_dn, y_dn_n), (g_dn, y_dn_p)])
    # inputs: gate contacts above the CLK wire, pins on free tracks
    for x in g_in:
        c.poly(x - HL, ntop, x + HL, y_in)
    _input_pins(c, ins, g_in, y_in, {1})
    # X on the first track right of the latch
    kx = int(round(d_x / S.SITE))
    c.vpin("X", kx, 0.48, 3.30, "output")
    c.m1(dp_x - 0.08, 2.70, kx * S.SITE, S.PMOS_BAND[1])


def or2_conv(c: Canvas) -> None:
    or_conv(c, ["A", "B"])


def or4_conv(c: Canvas) -> None:
    or_conv(c, ["A", "B", "C", "D"])


def or_dio(c: Canvas, ins: list[str], wl: float = 0.4, wd: float = 0.4, wtlp: float = 0.4,
           fingers: int = 1) -> None:
    """Diode-stacked TSPC OR of len(ins) inputs (2 or 4). Stick plan (OR2):
      NMOS VSS |TEN| NF |TLN| NN |A| DN |B| NN |TS1| ns |TS2| VSS |DN| nl |CLK| X
      PMOS        NF |TLP| NN              DN |TPP| VDD |DN| X
    OR4 repeats |I| DN |I| NN before TS1. CLK reaches TEN by a GatPoly line (under the
    NN and NF Metal1); TS1/TS2 are bridged in GatPoly; the latch clock is reached as in
    the conventional cell. The first input's gate contact sits below that line.

    wl: width of the latch NMOS pair MN4/MN5. 0.4 in the OR cells (docs/macro.md, word-line
    glitch): at the rising edge MN4/MN5 pull X down until DN has discharged through the
    TS1/TS2 stack, and 0.8 devices let an unselected row's X dip to 0.2 V. The predecoder
    keeps 0.8 (its outputs drive up to 16 row inputs; see predec2_dio).

    wd, wtlp: widths of the diode pair TLN (NMOS) and TLP (PMOS), each device's total; 0.4 in
    the library's cells, the footer TEN's width (the diode-sizing sweep draws 0.6, 0.8 and
    1.0, benches/diode_sizing.py). One finger each holds TLP up to 0.78 (its gate contact at
    y 2.29 clears its Activ) and TLN up to 0.8 (its gate contact clears the CLK GatPoly line).

    fingers: 1, or 2 for wider diodes: each of TLN and TLP as two fingers of half the width,
    the cell 13 sites wide (the OR2). Stick plan of the two-finger OR2's left part (the rest
    as above, shifted right by one island):
      NMOS NN |TLN| NF   VSS |TEN| NF |TLN| NN |A| ...
      PMOS NN |TLP| NF |TLP| NN
    The left island's NN and the PMOS island's NN-left share one Metal1 column; the PMOS
    NN-right joins that column by a Metal1 wire below the PMOS island and the chain's NN
    above it (as the one-finger TLP's NN does). The NF nets cannot cross that wire in Metal1:
    the PMOS NF reaches the NMOS NF through GatPoly, both TLP gates on a GatPoly plate below
    the PMOS island (a contact joins the PMOS NF to it), from it a GatPoly line down past the
    NN wire to a gate contact on the Metal1 wire that joins the left island's NF to TEN's NF
    (a jumper carrying only the PMOS diode's current).
    """
    if fingers not in (1, 2):
        raise ValueError(f"or_dio: fingers must be 1 or 2, not {fingers}")
    wf, wi, ws = 0.4, 0.7, 0.8            # footer, inputs, stack
    wpp, wpl = 0.5, 0.78
    items = ["VSS", ("CLK", wf), "NF", ("NN", wd), ("NN", 0.30)]
    for k in range(0, len(ins), 2):
        last = k + 2 == len(ins)
        items += [(ins[k], wi), ("DN", 0.36), (ins[k + 1], wi), ("NN", 0.0 if len(ins) == 2 or not last else 0.3)]
    items += [("CLK", ws), "~ns", ("CLK", ws), "VSS", ("DN", wl), ("~nl", 0.1), ("CLK", wl), "X"]
    kind = [it[0] if isinstance(it, tuple) else it for it in items]
    lim = {}
    for k in range(0, len(items), 2):
        if kind[k] == "NN":
            lim[k] = (0.63, 0.63) if k == 4 else (0.63, 1.2)
        elif kind[k] == "DN":
            lim[k] = (1.02, 1.03)
        elif kind[k] == "VSS" and k > 0:
            lim[k] = (0.0, 1.0)
    x_main = 0.15
    if fingers == 2:
        isl = c.chain("n", 0.15, ["NN", ("NN", wd / 2), "NF"])
        x_main = isl["x1"] + c.r.act_s
        items[3] = ("NN", wd / 2)
    n = c.chain("n", x_main, items, cont_lim=lim)
    g, d, w = n["g"], n["d"], n["w"]
    g_ten, g_tln = g[0], g[1]
    g_in = g[2:2 + len(ins)]
    g_ts1, g_ts2, g_dn, g_clk4 = g[-4:]
    w_in, w_ts, w_dn, w_clk4 = w[2], w[-3], w[-2], w[-1]
    dk = list(zip(d, kind[0::2]))
    d_vss = [x for x, k in dk if k == "VSS"]
    d_nf = [x for x, k in dk if k == "NF"][0]
    d_nns = [x for x, k in dk if k == "NN"]
    d_dns = [x for x, k in dk if k == "DN"]
    d_x = d[-1]
    nb = S.NMOS_BAND[0]
    # PMOS: precharge + latch, aligned on TS2 / latch DN
    p = c.chain("p", g_ts2 - HL - 0.34, ["DN", ("CLK", wpp), "VDD", ("DN", wpl), "X"],
                cont_lim={4: (2.83, 9.0)})
    pg_clk, pg_dn = p["g"]
    assert abs(pg_clk - g_ts2) < 1e-6 and abs(pg_dn - g_dn) < 1e-6
    dp_dn, dp_vdd, dp_x = p["d"]
    # PMOS diode TLP over TLN (two fingers: over the left island)
    if fingers == 1:
        q = c.chain("p", g_tln - HL - 0.34, ["NF", ("NF", wtlp), "NN"])
        (qg_tlp,) = q["g"]
        dq_nn = q["d"][1]
    else:
        q = c.chain("p", 0.15, ["NN", ("NF", wtlp / 2), "NF", ("NF", wtlp / 2), "NN"])
        dq_nn = q["d"][2]
    pb = {"pp": S.PMOS_BAND[1] - wpp, "pl": S.PMOS_BAND[1] - wpl, "tlp": S.PMOS_BAND[1] - wtlp / fingers}

    for x in d_vss:
        c.m1(x - 0.08, S.VSS_RAIL[1] - 0.02, x + 0.08, S.NMOS_BAND[0] + 0.2)
    c.m1(dp_vdd - 0.08, S.PMOS_BAND[1] - 0.2, dp_vdd + 0.08, S.VDD_RAIL[0] + 0.02)

    y_dn_n, y_clk, y_dn_p, y_in = 1.50, 1.895, 2.29, 2.30
    # --- CLK ------------------------------------------------------------------
    c.pcont(g_ts2, y_clk, "h")
    c.poly(g_ts2 - HL, nb + w_ts, g_ts2 + HL, pb["pp"])                  # TS2 + TPP column
    c.poly(g_ts1 - HL, nb + w_ts + 0.08, g_ts2 + HL, nb + w_ts + 0.08 + PL)  # TS1-TS2 bridge
    c.poly(g_ts2, y_clk - HL, g_clk4 + HL, y_clk + HL)                   # to latch clock
    c.poly(g_clk4 - HL, nb + w_clk4, g_clk4 + HL, y_clk + HL)
    x_j = d_dns[0] + 0.01                                                # jumper contact
    c.pcont(x_j, y_clk, "v")
    c.poly(g_ten - HL, y_clk - HL, x_j, y_clk + HL)                     # line to TEN
    c.poly(g_ten - HL, nb + wf, g_ten + HL, y_clk + HL)
    c.wire([(x_j, y_clk), (g_ts2, y_clk)])
    k_clk = int(round(x_j / S.SITE))
    c.vpin("CLK", k_clk, 1.76, 3.30, "input", "clock")
    # --- DN ---------------------------------------------------------------------
    c.poly(g_dn - HL, nb + w_dn, g_dn + HL, y_dn_n)
    c.pcont(g_dn, y_dn_n, "v")
    c.poly(g_dn - HL, y_dn_p, g_dn + HL, pb["pl"])
    c.pcont(g_dn, y_dn_p, "v")
    for x in d_dns:
        c.wire([(x, nb + w_in - 0.2), (x, y_dn_n)])
    c.wire([(d_dns[0], y_dn_n), (g_dn, y_dn_n)])
    c.wire([(dp_dn, S.PMOS_BAND[1] - 0.25), (dp_dn, y_dn_p), (g_dn, y_dn_p)])
    c.wire([(g_dn, y_dn_n), (g_dn, y_dn_p)])
    # --- inputs: the first below the CLK line, the others above the CLK wire -------
    y_a = nb + w_in + 0.22
    k_a = int(round(g_in[0] / S.SITE))
    c.poly(g_in[0] - HL, nb + w_in, g_in[0] + HL, y_a)
    c.pcont(k_a * S.SITE, y_a, "v")
    c.vpin(ins[0], k_a, y_a - 0.13, 3.30)
    for x in g_in[1:]:
        c.poly(x - HL, nb + w_in, x + HL, y_in)
    _input_pins(c, ins[1:], g_in[1:], y_in, {k_clk, k_a}, pull=True)
    # --- NN: bottom wire, up to TLP source, TLN gate ------------------------------
    wdf = wd / fingers
    c.wire([(d_nns[0], 0.63), (d_nns[-1], 0.63)])
    y_tln = nb + wdf + 0.22
    x_tln = g_tln + 0.085
    c.poly(g_tln - HL, nb + wdf, g_tln + HL, y_tln)
    c.pcont(x_tln, y_tln, "v")
    c.m1(x_tln, y_tln - 0.13, d_nns[0], y_tln + 0.13)
    c.wire([(d_nns[0], 0.63), (d_nns[0], 3.10), (dq_nn, 3.10)])
    if fingers == 1:
        # --- NF: N contact up to TLP drain, TLP gate ------------------------------
        y_tlp = 2.29
        x_tlp = qg_tlp - 0.085
        c.poly(qg_tlp - HL, y_tlp, qg_tlp + HL, pb["tlp"])
        c.pcont(x_tlp, y_tlp, "v")
        c.wire([(d_nf, 0.63), (d_nf, 3.10)])
        c.m1(d_nf, y_tlp - 0.13, x_tlp, y_tlp + 0.13)
    else:
        _second_fingers(c, isl, q, d_nf, pb["tlp"], y_tln)
    # --- X --------------------------------------------------------------------------
    kx = int(round(d_x / S.SITE))
    c.vpin("X", kx, 0.48, 3.30, "output")
    c.m1(dp_x - 0.08, 2.70, kx * S.SITE, S.PMOS_BAND[1])


def _second_fingers(c: Canvas, isl: dict, q: dict, d_nf: float, y_tlp_act: float, y_tln: float) -> None:
    """The two-finger diode pair's left island (NN |TLN| NF) and PMOS island
    (NN |TLP| NF |TLP| NN), wired as or_dio's docstring says. y_tlp_act: the PMOS Activ's
    bottom; y_tln: the TLN gate contacts' y."""
    nb = S.NMOS_BAND[0]
    (ig,) = isl["g"]
    i_nn, i_nf = isl["d"]
    q_nn, q_nf, q_nn2 = q["d"]
    assert abs(i_nn - q_nn) < 1e-6 and abs(i_nf - q_nf) < 1e-6, (isl["d"], q["d"])
    # NN: one column from the island up to the PMOS NN-left; the island's TLN gate on it;
    # across below the PMOS island to its NN-right (joined to the chain's NN at y 3.10)
    y_nn = 2.17
    c.wire([(i_nn, 0.63), (i_nn, 3.10)])
    x_g = ig - 0.085
    c.poly(ig - HL, isl["y"][0][1], ig + HL, y_tln)
    c.pcont(x_g, y_tln, "v")
    c.m1(i_nn, y_tln - 0.13, x_g, y_tln + 0.13)
    c.wire([(i_nn, y_nn), (q_nn2, y_nn), (q_nn2, 3.10)])
    # NF: the TLP gates on a GatPoly plate below the PMOS island; a contact on it joins the
    # PMOS NF; a GatPoly line down to a contact joined to the island's NF and TEN's NF
    y_br = y_tlp_act - 0.23
    g1, g2 = q["g"]
    for g in (g1, g2):
        c.poly(g - HL, y_br - HL, g + HL, y_tlp_act)
    c.poly(g1 - HL, y_br - 0.15, g2 + HL, y_br + 0.15)      # as tall as the contact's pad: no notch
    c.pcont(q_nf, y_br, "v")
    c.wire([(q_nf, y_br), (q_nf, 3.10)])
    y_lo = 1.70
    c.poly(q_nf - HL, y_lo, q_nf + HL, y_br)
    c.pcont(q_nf, y_lo, "v")
    c.wire([(i_nf, 0.63), (i_nf, y_lo), (d_nf, y_lo), (d_nf, 0.63)])


def or2_dio(c: Canvas) -> None:
    or_dio(c, ["A", "B"])


def predec2_dio(c: Canvas) -> None:
    """The OR2 stage of the diode-stacked predecoder: as or2_dio with the 0.8 latch NMOS."""
    or_dio(c, ["A", "B"], wl=0.8)


def or4_dio(c: Canvas) -> None:
    or_dio(c, ["A", "B", "C", "D"])


def verilog(spec, t: dict | None = None) -> str:
    """Behavioural model of a TSPC cell (one or more outputs, each a function of the
    inputs): an output takes its function at the rising CLK edge and holds it while
    CLK is low. The inputs must hold from the setup time before the rising edge until
    CLK falls, as the Liberty states it (setup_rising, hold_rising, hold_falling): an
    input that rises while CLK is high may discharge the dynamic node part-way, so the
    model makes the output x (an input that falls after the rising edge's hold time
    changes nothing: the dynamic node only falls while CLK is high).

    t: specify numbers (ns) from the typical Liberty: rise, fall (CLK->first output),
    <out>_rise/<out>_fall for further outputs, and per input <pin>_setup, <pin>_hold_r
    (after the rising edge), <pin>_hold_f (after the falling edge)."""
    ins = list(spec.inputs)
    outs = list(spec.outputs)
    funcs = spec.funcs
    t = t or {"rise": 0, "fall": 0, **{f"{o}_{k}": 0 for o in outs for k in ("rise", "fall")},
              **{f"{p}_{k}": 0 for p in ins for k in ("setup", "hold_r", "hold_f")}}
    f = lambda x: f"{x:.4f}"
    vexpr = lambda fn: fn.replace("!", "~")
    q = {o: "q" if len(outs) == 1 else f"q_{o}" for o in outs}
    body = [f"  reg {', '.join(q.values())};", "  reg notifier;"]
    for o in outs:
        e = vexpr(funcs[o])
        body += [f"  always @(posedge CLK) {q[o]} <= {e};",
                 f"  always @({' or '.join(f'posedge {p}' for p in ins)}) if (CLK !== 1'b0) {q[o]} <= 1'bx;",
                 f"  always @(notifier) {q[o]} <= 1'bx;",
                 f"  assign {o} = {q[o]};"]
    paths = []
    for k, o in enumerate(outs):
        r, fa = (t["rise"], t["fall"]) if k == 0 else (t[f"{o}_rise"], t[f"{o}_fall"])
        paths.append(f"    (posedge CLK => ({o} +: 1'b1)) = ({f(r)}, {f(fa)});")
    checks = []
    for p in ins:
        checks.append(f"    $setuphold(posedge CLK, {p}, {f(t[p + '_setup'])}, {f(t[p + '_hold_r'])}, notifier);")
        checks.append(f"    $hold(negedge CLK, {p}, {f(max(0.0, t[p + '_hold_f']))}, notifier);")
    return "\n".join([
        "`celldefine",
        f"module {spec.name} (CLK, {', '.join(ins)}, {', '.join(outs)});",
        f"  input CLK, {', '.join(ins)};",
        f"  output {', '.join(outs)};"] + body + ["  specify"] + paths + checks +
        ["  endspecify", "endmodule", "`endcelldefine", ""])
