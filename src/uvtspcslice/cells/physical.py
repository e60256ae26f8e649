"""Physical cells: tap, tie-hi, tie-lo, fill.

Tap policy (docs/slice.md): every cell, fills included, carries abutted ties under
both rails with one contact per site, so any row of our cells and sg13g2_stdcell
cells is tied everywhere (LU.a/LU.b, 20 um) and no tie diffusion runs more than
0.24 um past a contact (LU.c/LU.d, 6 um). No tap insertion is needed. uts_tap is a
stronger tie (two contacts on a taller tie under each rail) for macro edges.
"""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S


def tap(c: Canvas) -> None:
    """Two sites; in the middle the ties grow into the cell with a second contact each:
    p+ up to y=0.49, n+ down to y=3.29, both 0.33 um from the cell edges, so they keep
    Act.b and pSD.d from any neighbour's devices."""
    x0, x1 = 0.33, 0.63
    xc = (x0 + x1) / 2
    c.box("Activ", x0, 0.0, x1, 0.49)
    c.box("pSD", x0 - 0.03, 0.0, x1 + 0.03, 0.52)
    c.box("Activ", x0, 3.29, x1, S.HEIGHT)
    c.psd_cuts.append((x0 - 0.03, 3.26, x1 + 0.03, S.HEIGHT))   # n+ stays out of pSD
    c.box("Cont", xc - 0.08, 0.26, xc + 0.08, 0.42)
    c.box("Cont", xc - 0.08, 3.36, xc + 0.08, 3.52)
    c.m1(xc - 0.08, 0.0, xc + 0.08, 0.47)
    c.m1(xc - 0.08, 3.31, xc + 0.08, S.HEIGHT)


def _tie(c: Canvas, hi: bool) -> None:
    """Tie cell: a diode-connected transistor biases the gate of the output device.

    tiehi: MN (S=VSS, G=D=NL) keeps NL low; MP (S=VDD, G=NL) drives HI.
    tielo: MP (S=VDD, G=D=NH) keeps NH high; MN (S=VSS, G=NH) drives LO.
    The output device never has its gate on the output pin (ESD-safe tie).
    """
    r = c.r
    xs = 0.20  # left Activ edge
    wn, wp = 0.50, 0.50
    n = c.chain("n", xs, ["VSS", ("NL" if hi else "NH", wn), "NL" if hi else "LO"])
    p = c.chain("p", xs, ["VDD", ("NL" if hi else "NH", wp), "HI" if hi else "NH"])
    xg, xs_c, xd = n["g"][0], n["d"][0], n["d"][1]
    # sources to the rails
    c.m1(xs_c - 0.08, S.VSS_RAIL[1] - 0.01, xs_c + 0.08, n["y"][0][0] + 0.3)
    c.m1(xs_c - 0.08, p["y"][0][1] - 0.3, xs_c + 0.08, S.VDD_RAIL[0] + 0.01)
    # one gate poly for both devices, contacted in the middle band
    c.poly(xg - 0.065, n["y"][0][1], xg + 0.065, p["y"][0][0])
    yc = 1.75
    c.pcont(xg, yc)
    if hi:
        # NL: NMOS drain up to the gate contact
        c.wire([(xd, n["y"][0][0] + 0.25), (xd, yc), (xg, yc)])
        c.vpin("HI", 2, 2.2, 3.30, "output")
        c.wire([(xd, p["y"][0][0] + 0.2), (2 * S.SITE, p["y"][0][0] + 0.2)])
    else:
        c.wire([(xd, p["y"][0][1] - 0.25), (xd, yc), (xg, yc)])
        c.vpin("LO", 2, 0.48, 1.40, "output")
        c.wire([(xd, n["y"][0][1] - 0.2), (2 * S.SITE, n["y"][0][1] - 0.2)])


def tiehi(c: Canvas) -> None:
    _tie(c, True)


def tielo(c: Canvas) -> None:
    _tie(c, False)


def fill(c: Canvas) -> None:
    """Rails and contacted ties only."""


def verilog(spec) -> str:
    name = spec.name
    if name == "uts_tiehi":
        return f"`celldefine\nmodule {name} (HI);\n  output HI;\n  assign HI = 1'b1;\nendmodule\n`endcelldefine\n"
    if name == "uts_tielo":
        return f"`celldefine\nmodule {name} (LO);\n  output LO;\n  assign LO = 1'b0;\nendmodule\n`endcelldefine\n"
    return f"`celldefine\nmodule {name} ();\nendmodule\n`endcelldefine\n"
