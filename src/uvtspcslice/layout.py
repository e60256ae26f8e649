"""Drawing primitives for cells on the slice, on klayout.db.

flexcell cannot build a 3.78 um row (see docs/slice.md), so cells are drawn here:
the rule values and layer numbers come from PDKMaster (`slice.rules()`,
`ihp.gds_layers`), the shapes from klayout.db. A cell's author writes a stick
layout in um with these helpers; the slice (rails, ties, wells, implant,
boundary) is added by `Canvas.finish()`.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import slice as S
from .slice import nm


def gds_layers() -> dict[str, tuple[int, int]]:
    layers = dict(S._tech().gds_layers)
    layers["prBoundary"] = S.PRBOUNDARY
    layers["Metal1.text"] = S.M1_TEXT
    return layers


@dataclass
class Pin:
    name: str
    direction: str          # input / output / inout
    use: str = "signal"     # signal / power / ground / clock


@dataclass
class Canvas:
    name: str
    sites: int
    layout: db.Layout = field(default=None)
    pins: list[Pin] = field(default_factory=list)
    tie_contacts: bool = True
    psd_cuts: list = field(default_factory=list)   # (x0, y0, x1, y1) removed from pSD

    def __post_init__(self):
        if self.layout is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)
        self._li = {}
        for lname, (l, d) in gds_layers().items():
            self._li[lname] = self.layout.layer(l, d)
        self.r = S.rules()
        self.w = S.width(self.sites)

    # -- raw shapes ---------------------------------------------------------
    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        b = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.cell.shapes(self._li[layer]).insert(b)
        return b

    def text(self, layer: str, s: str, x: float, y: float):
        self.cell.shapes(self._li[layer]).insert(db.Text(s, db.Trans(nm(x), nm(y))))

    # -- devices ------------------------------------------------------------
    def activ(self, x0, x1, y0, y1):
        return self.box("Activ", x0, y0, x1, y1)

    def gate(self, xc: float, y0: float, y1: float, l: float | None = None):
        """Vertical GatPoly of length l centred at xc spanning y0..y1."""
        l = l or self.r.poly_w
        return self.box("GatPoly", xc - l / 2, y0, xc + l / 2, y1)

    def poly(self, x0, y0, x1, y1):
        return self.box("GatPoly", x0, y0, x1, y1)

    def dcont(self, xc: float, y0: float, y1: float, m1: bool = True, n: int | None = None,
              grow: bool = True):
        """A column of diffusion contacts centred at xc, centres spread over y0..y1.

        Metal1 covers the column with the end-cap enclosure. Returns the Metal1 box (um).
        """
        r = self.r
        pitch = r.cont_w + r.cont_s
        span = y1 - y0
        if n is None:
            n = max(1, int(span / pitch + 1e-6) + 1)
        ys = [y0 + i * (span / (n - 1) if n > 1 else 0) for i in range(n)] if n > 1 else [(y0 + y1) / 2]
        # keep the centres on the 5 nm grid and at least one pitch apart
        for y in ys:
            h = r.cont_w / 2
            self.box("Cont", xc - h, y - h, xc + h, y + h)
        if m1:
            h = r.cont_w / 2
            e = r.m1_cont_endcap
            lo, hi = min(ys) - h - e, max(ys) + h + e
            # Metal1 minimum area
            if grow and (hi - lo) * r.m1_w < r.m1_area:
                grow = (r.m1_area / r.m1_w - (hi - lo)) / 2 + 0.005
                lo -= grow
                hi += grow
            self.box("Metal1", xc - h, lo, xc + h, hi)
            return (xc - h, lo, xc + h, hi)
        return None

    def pcont(self, xc: float, yc: float, m1: str = "h", pad: tuple[float, float] | None = None):
        """Gate contact: GatPoly pad, Cont, Metal1 pad.

        m1 = 'h': Metal1 pad 0.26 wide x 0.16 high (end caps left/right);
        'v': 0.16 x 0.26. pad = (w, h) of the poly pad, default cont + 2*enclosure.
        """
        r = self.r
        h = r.cont_w / 2
        pw, ph = pad or (r.cont_w + 2 * r.cont_poly_enc, r.cont_w + 2 * r.cont_poly_enc)
        self.box("GatPoly", xc - pw / 2, yc - ph / 2, xc + pw / 2, yc + ph / 2)
        self.box("Cont", xc - h, yc - h, xc + h, yc + h)
        e = r.m1_cont_endcap
        if m1 == "h":
            return self.box("Metal1", xc - h - e, yc - h, xc + h + e, yc + h)
        return self.box("Metal1", xc - h, yc - h - e, xc + h, yc + h + e)

    def chain(self, kind: str, x0: float, items: list, y_edge: float | None = None,
              cont_lim: dict | None = None) -> dict:
        """A diffusion chain (a stick of series/shared transistors).

        kind: 'n' (grows up from the NMOS band bottom) or 'p' (grows down from the
        PMOS band top). items alternate diffusion and gate entries:
          diffusion: net name; '~name' = no contact (a stack node);
                     ('name', gap) = contacted with extra room gap (um) for routing
          gate:      (gate_net, w) or (gate_net, w, l)
        x0 is the left Activ edge. cont_lim maps a diffusion's index (in items) to
        (ylo, yhi) limits on its contact centres, to leave room for wires.
        Returns {'g': [x of gates], 'd': [x of diffusions (None if not contacted)],
                 'x1': right Activ edge, 'w': [gate widths], 'y': (ylo,yhi) of each gate's Activ}.
        """
        r = self.r
        cont_lim = cont_lim or {}
        ch = r.cont_w / 2
        end = r.cont_act_enc + r.cont_w + r.cont_gate_s      # Activ edge -> gate edge
        mid = 2 * r.cont_gate_s + r.cont_w                  # gate edge -> gate edge, contacted
        stack = r.poly_s                                     # gate edge -> gate edge, stack
        if y_edge is None:
            y_edge = S.NMOS_BAND[0] if kind == "n" else S.PMOS_BAND[1]

        def yr(w):
            return (y_edge, y_edge + w) if kind == "n" else (y_edge - w, y_edge)

        gates, diffs, widths = [], [], []
        x = x0
        n = len(items)
        for i, it in enumerate(items):
            if i % 2 == 0:      # diffusion
                name, gap = (it if isinstance(it, tuple) else (it, 0.0))
                contacted = not name.startswith("~")
                if i == 0:
                    xc = x + r.cont_act_enc + ch
                    x = x + end + gap
                elif i == n - 1:
                    xc = x + r.cont_gate_s + ch
                    x = x + end + gap
                else:
                    if contacted:
                        xc = x + r.cont_gate_s + ch + gap / 2
                        x = x + mid + gap
                    else:
                        xc = None
                        x = x + stack + gap
                diffs.append(xc if contacted else None)
            else:               # gate
                g = it
                l = g[2] if len(g) > 2 else r.poly_w
                gates.append(x + l / 2)
                widths.append(g[1])
                x = x + l
        x1 = x
        # Activ: one rectangle per gate from neighbour-diffusion centre to centre,
        # end regions to the chain's edges
        ng = len(gates)
        # boundary between gate k and k+1: midpoint for equal widths; at a width step
        # the wider device keeps Act.c (0.23 um) of drain/source beyond its gate
        bounds = []
        for k in range(ng - 1):
            wa, wb = widths[k], widths[k + 1]
            if abs(wa - wb) < 1e-9:
                bounds.append((gates[k] + gates[k + 1]) / 2)
                continue
            if diffs[k + 1] is None:
                raise ValueError(f"{self.name}: width step at a stack node (gate {k})")
            ext = 0.28
            if wa > wb:
                bounds.append(gates[k] + r.poly_w / 2 + ext)
            else:
                bounds.append(gates[k + 1] - r.poly_w / 2 - ext)
        for k in range(ng):
            lo = x0 if k == 0 else bounds[k - 1]
            hi = x1 if k == ng - 1 else bounds[k]
            y0, y1 = yr(widths[k])
            self.box("Activ", lo, y0, hi, y1)
        for k, xg in enumerate(gates):
            y0, y1 = yr(widths[k])
            l = items[2 * k + 1][2] if len(items[2 * k + 1]) > 2 else r.poly_w
            self.gate(xg, y0 - r.poly_endcap, y1 + r.poly_endcap, l)
        # contacts
        for i, xc in enumerate(diffs):
            if xc is None:
                continue
            ws = []
            if i > 0:
                ws.append(widths[i - 1])
            if i < ng:
                ws.append(widths[i])
            w = min(ws)
            y0, y1 = yr(w)
            lo, hi = y0 + r.cont_act_enc + ch, y1 - r.cont_act_enc - ch
            if 2 * i in cont_lim:
                a, b = cont_lim[2 * i]
                lo, hi = max(lo, a), min(hi, b)
            if hi < lo - 1e-9:
                raise ValueError(f"{self.name}: no room for a contact at diffusion {i}")
            self.dcont(xc, lo, hi, grow=False)
        return {"g": gates, "d": diffs, "x1": x1, "w": widths,
                "y": [yr(w) for w in widths]}

    # -- Metal1 -------------------------------------------------------------
    def m1(self, x0, y0, x1, y1):
        return self.box("Metal1", x0, y0, x1, y1)

    def wire(self, pts: list[tuple[float, float]], w: float | None = None, layer: str = "Metal1"):
        """Manhattan path through pts, width w, ends extended by w/2."""
        w = w or self.r.m1_w
        h = w / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire segment not Manhattan {pts}")
            self.box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def pin(self, name: str, x0, y0, x1, y1, direction: str = "input", use: str = "signal"):
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.text("Metal1.text", name, (x0 + x1) / 2, (y0 + y1) / 2)
        self.pins.append(Pin(name, direction, use))

    def vpin(self, name: str, track: int, y0: float, y1: float, direction="input", use="signal"):
        """Vertical pin bar on Metal1 track `track` (x = track*0.48)."""
        x = track * S.SITE
        self.pin(name, x - S.PIN_W / 2, y0, x + S.PIN_W / 2, y1, direction, use)
        return x

    # -- tiles (cells composed of drawn sub-cells) ------------------------------
    def paste(self, sub: "Canvas", dx: float) -> dict[str, tuple[float, float, float, float]]:
        """Copy a finished sub-canvas's shapes into this canvas, moved right by dx (um).
        Returns the sub-cell's pin boxes in this canvas's coordinates."""
        t = db.Trans(nm(dx), 0)
        for lname, li in sub._li.items():
            if lname in _NO_PASTE:
                continue
            shapes = sub.cell.shapes(li)
            if shapes.is_empty():
                continue
            self.cell.shapes(self._li[lname]).insert(db.Region(shapes).transformed(t))
        self.psd_cuts += [(a + dx, b, c_ + dx, d) for a, b, c_, d in sub.psd_cuts]
        return {k: (a + dx, b, c_ + dx, d) for k, (a, b, c_, d) in pin_boxes(sub).items()}

    def via_stack(self, x: float, y1: float, y3: float) -> None:
        """Metal1 (a pin bar at x) up to a Metal3 bus at y3: Via1 at (x, y1), a vertical
        Metal2 stub, Via2 at (x, y3). The stub keeps Via1/Via2 end caps (0.05) and the
        Metal2 minimum area."""
        h = 0.095            # Via1/Via2 0.19 square
        self.box("Via1", x - h, y1 - h, x + h, y1 + h)
        self.box("Via2", x - h, y3 - h, x + h, y3 + h)
        lo, hi = min(y1, y3) - h - 0.05, max(y1, y3) + h + 0.05
        wm2 = 0.20
        amin = 0.144
        if (hi - lo) * wm2 < amin:
            grow = (amin / wm2 - (hi - lo)) / 2 + 0.005
            lo, hi = lo - grow, hi + grow
        self.box("Metal2", x - wm2 / 2, lo, x + wm2 / 2, hi)

    def bus(self, y: float, xs: list[float], w: float = 0.20, layer: str = "Metal3") -> None:
        """A horizontal bus joining the via stacks at xs (Via2 end caps 0.05 kept)."""
        self.box(layer, min(xs) - 0.095 - 0.05, y - w / 2, max(xs) + 0.095 + 0.05, y + w / 2)

    def label(self, name: str, box, direction: str = "input", use: str = "signal") -> None:
        """Make an existing Metal1 shape (a pasted sub-cell's pin bar) a pin of this canvas."""
        x0, y0, x1, y1 = box
        self.pin(name, x0, y0, x1, y1, direction, use)

    # -- the slice ----------------------------------------------------------
    def finish(self) -> db.Cell:
        w = self.w
        H = S.HEIGHT
        # rails and power pins
        self.box("Metal1", 0, S.VSS_RAIL[0], w, S.VSS_RAIL[1])
        self.box("Metal1", 0, S.VDD_RAIL[0], w, S.VDD_RAIL[1])
        self.box("Metal1.pin", 0, S.VSS_RAIL[0], w, S.VSS_RAIL[1])
        self.box("Metal1.pin", 0, S.VDD_RAIL[0], w, S.VDD_RAIL[1])
        self.text("Metal1.text", "VSS", w / 2, 0)
        self.text("Metal1.text", "VDD", w / 2, H)
        self.pins.append(Pin("VDD", "inout", "power"))
        self.pins.append(Pin("VSS", "inout", "ground"))
        # ties under the rails
        self.box("Activ", 0, S.TIE_VSS[0], w, S.TIE_VSS[1])
        self.box("Activ", 0, S.TIE_VDD[0], w, S.TIE_VDD[1])
        if self.tie_contacts:
            h = self.r.cont_w / 2
            for k in range(self.sites):
                x = S.SITE / 2 + k * S.SITE
                self.box("Cont", x - h, -h, x + h, h)
                self.box("Cont", x - h, H - h, x + h, H + h)
        # well and implant
        self.box("NWell", -S.NWELL_X_EXT, S.NWELL_Y0, w + S.NWELL_X_EXT, S.NWELL_Y1)
        # a 1-site cell's tie pSD would be below pSD.k (0.25 um2) on its own: widen it
        ext = S.PSD_X_EXT if self.sites > 1 else 0.18
        self.box("pSD", -ext, S.PSD_BOT[0], w + ext, S.PSD_BOT[1])
        self.box("pSD", -S.PSD_X_EXT, S.PSD_TOP[0], w + S.PSD_X_EXT, S.PSD_TOP[1])
        self.box("prBoundary", 0, 0, w, H)
        # merge each layer so the GDS holds clean polygons
        for lname, li in self._li.items():
            if lname.endswith(".text"):
                continue
            shapes = self.cell.shapes(li)
            if shapes.is_empty():
                continue
            reg = db.Region(shapes).merged()
            if lname == "pSD":
                for b in self.psd_cuts:
                    reg -= db.Region(db.Box(*(nm(v) for v in b)))
            shapes.clear()
            shapes.insert(reg)
        return self.cell


# -- tiles: cells composed of other drawn cells ---------------------------------
# Layers a pasted sub-cell does not pass on: its labels, pin marks and boundary (the
# tile labels its own pins; its boundary is the tile's).
_NO_PASTE = ("Metal1.pin", "Metal1.text", "prBoundary")


def sub_canvas(name: str, sites: int, draw_fn, tie_contacts: bool = True) -> "Canvas":
    """Draw a sub-cell in a scratch layout (for Canvas.paste)."""
    sub = Canvas(name, sites, tie_contacts=tie_contacts)
    draw_fn(sub)
    sub.finish()
    return sub


def pin_boxes(c: "Canvas") -> dict[str, tuple[float, float, float, float]]:
    """{pin name: Metal1.pin box (um)} of a finished canvas (one box per signal pin)."""
    out = {}
    li_pin = c._li["Metal1.pin"]
    li_txt = c._li["Metal1.text"]
    for s in c.cell.shapes(li_txt).each():
        if not s.is_text():
            continue
        p = s.text.trans.disp
        for b in db.Region(c.cell.shapes(li_pin)).each():
            bb = b.bbox()
            if bb.contains(p):
                out[s.text.string] = (bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000)
    return out
