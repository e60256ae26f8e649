"""Physical cells: tap, tie-hi, tie-lo, fill.

Tap policy (docs/slice.md): every logic cell carries abutted ties under both rails
with one contact per site. Fill cells carry the tie diffusion without contacts;
uts_tap restores contacts inside long fill runs (LU.c/LU.c1: an abutted tie may not
extend more than 6 um beyond a Cont).
"""
from __future__ import annotations

from ..layout import Canvas
from .. import slice as S


def tap(c: Canvas) -> None:
    """Only the slice: rails, ties with contacts, wells."""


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
    """Rails and tie diffusion, no contacts."""


def verilog(name: str) -> str:
    if name == "uts_tiehi":
        return f"`celldefine\nmodule {name} (HI);\n  output HI;\n  assign HI = 1'b1;\nendmodule\n`endcelldefine\n"
    if name == "uts_tielo":
        return f"`celldefine\nmodule {name} (LO);\n  output LO;\n  assign LO = 1'b0;\nendmodule\n`endcelldefine\n"
    return f"`celldefine\nmodule {name} ();\nendmodule\n`endcelldefine\n"
