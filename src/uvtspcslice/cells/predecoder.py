"""2-to-4 predecoder slice: the tile the decoder macro repeats for each address pair.

  YN0 = A1 | A0      YN1 = A1 | !A0      YN2 = !A1 | A0      YN3 = !A1 | !A0

YNi is low when the address A1A0 equals i (active-low predecoded lines, as the row
OR gates of the macro want them). Built from the library's own drawings: two static
inverters make !A0 and !A1, four TSPC OR2 (conventional or diode-stacked) make the
lines, all clocked by CLK. In the macro the tile is clocked on the opposite phase to
the row OR gates, so its outputs are latched while the rows evaluate (docs/predecoder.md).

Plan (left to right, abutted in one row):
  | INV A0 | INV A1 | OR2 -> YN0 | OR2 -> YN1 | OR2 -> YN2 | OR2 -> YN3 |
The literals A0, !A0, A1, !A1 and CLK run as five Metal3 buses over the tile (y 0.60 to
2.28; Metal3 at y 0.18, 2.70, 3.12 and 3.54 stays free for the macro); each
OR2 input, each OR2 clock and each inverter pin reaches its bus by a Via1/Metal2/Via2
stack on its own Metal1 pin bar. Pins (Metal1): A0, A1 (the inverter inputs), CLK (the
first OR2's clock bar), YN0..YN3 (the OR2 outputs).
"""
from __future__ import annotations

from ..layout import Canvas, sub_canvas
from . import drivers, or_tspc

INV_SITES = 4
OUTS = ("YN0", "YN1", "YN2", "YN3")
FUNCTIONS = {"YN0": "(A1|A0)", "YN1": "(A1|!A0)", "YN2": "(!A1|A0)", "YN3": "(!A1|!A0)"}
# Metal3 bus heights (um), 0.42 apart (M3 0.20 wide, 0.21 space), packed low so that
# four Metal3 tracks stay free across the tile for a macro to take the outputs away
BUS_Y = {"A0": 0.60, "A0N": 1.02, "A1": 1.44, "A1N": 1.86, "CLK": 2.28}
FREE_M3_Y = (0.18, 2.70, 3.12, 3.54)
# literal on each OR2's A (address bit 1) and B (address bit 0) input
LITERALS = {"YN0": ("A1", "A0"), "YN1": ("A1", "A0N"), "YN2": ("A1N", "A0"), "YN3": ("A1N", "A0N")}


def sites(dio: bool) -> int:
    return 2 * INV_SITES + 4 * (or_tspc.OR2_DIO_SITES if dio else or_tspc.OR2_CONV_SITES)


def _inverter(c: Canvas) -> None:
    drivers.inverter(c, 1, 0.74, 1.10)


def _stack(c: Canvas, box, bus: str, xs: dict) -> None:
    """Via stack from a Metal1 pin bar to a bus; the via sits on the bar as close to
    the bus as the bar allows (Via1 end cap 0.05 on Metal1)."""
    x0, y0, x1, y1 = box
    x = round((x0 + x1) / 2, 3)
    yb = BUS_Y[bus]
    y1v = min(max(yb, y0 + 0.145), y1 - 0.145)
    c.via_stack(x, round(y1v, 3), yb)
    xs.setdefault(bus, []).append(x)


def predecoder(c: Canvas, dio: bool) -> None:
    S_OR = or_tspc.OR2_DIO_SITES if dio else or_tspc.OR2_CONV_SITES
    draw_or = or_tspc.predec2_dio if dio else or_tspc.or2_conv
    inv = sub_canvas(f"{c.name}__inv", INV_SITES, _inverter)
    orc = sub_canvas(f"{c.name}__or2", S_OR, draw_or)
    xs: dict[str, list[float]] = {}
    x = 0.0
    for bit in ("A0", "A1"):
        p = c.paste(inv, x)
        c.label(bit, p["A"])
        _stack(c, p["A"], bit, xs)
        _stack(c, p["Y"], bit + "N", xs)
        x += INV_SITES * 0.48
    first = True
    for out in OUTS:
        p = c.paste(orc, x)
        la, lb = LITERALS[out]
        _stack(c, p["A"], la, xs)
        _stack(c, p["B"], lb, xs)
        _stack(c, p["CLK"], "CLK", xs)
        if first:
            c.label("CLK", p["CLK"], "input", "clock")
            first = False
        c.label(out, p["X"], "output")
        x += S_OR * 0.48
    for bus, xb in xs.items():
        c.bus(BUS_Y[bus], xb)


def predec_conv(c: Canvas) -> None:
    predecoder(c, dio=False)


def predec_dio(c: Canvas) -> None:
    predecoder(c, dio=True)
