"""The decoder macro tiler: an n-to-2^n line decoder from the library's own cells.

Circuit (docs/macro.md):
  input register  scan flip-flops (uts_sdffr) for A[n-1:0] and EN, one scan chain
                  SI -> A0 -> ... -> EN -> SO, clocked by CLKR (rising edge)
  predecoders     uts_predec2to4 tiles, one per pair of register bits, clocked by CLKB
                  (= !CLKR): they evaluate while CLK is low, when the register's outputs
                  are stable, and hold their active-low lines while CLK is high
  row gates       one TSPC OR per word line (uts_or2 / uts_or4, one input tied low by
                  uts_tielo where the groups are fewer), clocked by CLKR: X is low for
                  the selected row, evaluated while CLK is high, held while CLK is low
  word drivers    uts_wldrv_x2: WL = !X
  clocks          CLK -> uts_clkbuf_x4 -> CLKR; CLKR -> uts_wldrv_x4 (an inverter) -> CLKB
The enable EN is one bit of the last predecoder group (with the odd address bit, or
alone), so a disabled macro drives every word line low.

Floorplan, bottom to top, every row 3.78 um, rows alternately N and FS:
  register rows   flip-flops, the clock buffer and the clock inverter
  predecoder rows one tile each
  word rows       two word lines each: [tap | drv | tie | OR | channel | OR | tie | drv | tap],
                  the left half mirrored, so each OR's inputs face the channel
Routing: Metal1 inside the cells; a pin reaches Metal3 through a Via1 / Metal2 stub /
Via2 stack on its Metal1 bar; Metal3 runs horizontally inside a row on allocated tracks;
Metal4 runs vertically (one track per net); the macro's signal pins are Metal4 (inputs,
SO, at the bottom edge) and Metal3 (word lines, at the left/right edges). VDD/VSS:
Metal5 straps over every rail, tied to the Metal1 rails by via stacks in the edge taps.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import BUILD
from . import slice as S
from .build import atomic_write_gds, draw
from .layout import Canvas, pin_boxes
from .library import get
from .slice import nm

H = S.HEIGHT
SITE = S.SITE
VIA = 0.19
HV = VIA / 2
MW = 0.20                 # Metal2..Metal5 line width
MIN_LEN = 0.75            # Metal2..Metal5 minimum area 0.144 um2 at 0.20 wide (+ grid margin)
# Metal3 tracks of a row (cell-local y) where no cell has Metal3 and no power stack
# comes near (the stacks sit on the rails, +-0.19)
ROW_M3 = (0.63, 1.05, 1.47, 1.89, 2.31, 2.73, 3.15)
M5_STRAP = 0.64           # Metal5 power strap width over an inner rail
# Metal5 jog tracks of a row (cell-local y), clear of the Metal5 power straps on the rails
M5_TRACKS = (0.72, 1.20, 1.68, 2.16, 2.64, 3.12)
INTERNAL_LABELS = ("CLKR", "CLKB")
N_CLKINV = 3                                # uts_wldrv_x4 in parallel driving CLKB        # internal nets named by a Metal4 text
LAYER = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
         "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0)}
PIN = {"M3": (30, 2), "M4": (50, 2), "M5": (67, 2)}
TEXT = {"M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}


@dataclass(frozen=True)
class MacroSpec:
    bits: int = 5
    variant: str = "conv"         # conv | dio
    register: bool = True

    @property
    def name(self) -> str:
        return f"uts_dec{self.bits}to{2 ** self.bits}_{self.variant}"

    @property
    def words(self) -> int:
        return 2 ** self.bits

    def groups(self) -> list[tuple[str, str | None]]:
        """Predecoder inputs (A1, A0) per tile, register bit names; None = tied low."""
        g = [(f"A{k + 1}", f"A{k}") for k in range(0, self.bits - 1, 2)]
        g.append(("EN", f"A{self.bits - 1}") if self.bits % 2 else ("EN", None))
        return g

    def lines(self, word: int) -> list[tuple[int, str]]:
        """(group, predecoder output) whose lines select word `word` (all low = selected)."""
        out = []
        for gi, (hi, lo) in enumerate(self.groups()):
            if hi == "EN":
                b = (word >> (self.bits - 1)) & 1 if lo else 0
                out.append((gi, f"YN{2 + b}"))
            else:
                k = int(lo[1:])
                v = ((word >> (k + 1)) & 1) * 2 + ((word >> k) & 1)
                out.append((gi, f"YN{v}"))
        return out

    def row_gate(self) -> str:
        n = len(self.groups())
        return f"uts_or{2 if n <= 2 else 4}_{self.variant}_x1"

    def flops(self) -> list[str]:
        """Register bits in scan order."""
        return [f"A{k}" for k in range(self.bits)] + ["EN"]


@dataclass
class Inst:
    cell: str
    name: str
    row: int
    x: float
    width: float
    hflip: bool
    pins: dict = field(default_factory=dict)      # pin -> box (macro um)


class Builder:
    def __init__(self, ms: MacroSpec, layout: db.Layout | None = None):
        self.ms = ms
        self.ly = layout or db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(ms.name)
        self.cells: dict[str, db.Cell] = {}
        self.local_pins: dict[str, dict] = {}
        self.insts: list[Inst] = []
        self.m3: dict[int, list[tuple[float, float, float]]] = {}   # row -> (y, x0, x1) used
        self.m5: dict[int, list[tuple[float, float, float]]] = {}
        self.keys: dict[tuple[str, str], dict] = {}                   # (net, region) -> M4 line
        self.regions: dict[str, tuple[int, int]] = {}                 # region -> rows (incl.)
        self.bottom: dict[str, str] = {}                              # bottom pin -> region
        self._inner: dict = {}
        self.width = 0.0
        self.rows = 0
        self.schematic: list[str] = []                                # X lines

    # -- cells and placement ---------------------------------------------------
    def leaf(self, name: str) -> db.Cell:
        if name not in self.cells:
            spec = get(name)
            c = Canvas(spec.name, spec.sites, tie_contacts=spec.tie_contacts)
            spec.draw(c)
            c.finish()
            self.local_pins[name] = pin_boxes(c)
            self.cells[name] = draw(spec, self.ly)
        return self.cells[name]

    def trans(self, row: int, x: float, w: float, hflip: bool) -> db.Trans:
        fs = row % 2 == 1
        if not fs and not hflip:
            return db.Trans(0, False, nm(x), nm(row * H))
        if not fs and hflip:
            return db.Trans(2, True, nm(x + w), nm(row * H))        # mirror at the y axis
        if fs and not hflip:
            return db.Trans(0, True, nm(x), nm((row + 1) * H))      # mirror at the x axis
        return db.Trans(2, False, nm(x + w), nm((row + 1) * H))     # rotate 180

    def place(self, cell: str, row: int, x: float, name: str, hflip: bool = False,
              conn: dict[str, str] | None = None) -> Inst:
        c = self.leaf(cell)
        spec = get(cell)
        w = S.width(spec.sites)
        t = self.trans(row, x, w, hflip)
        self.top.insert(db.CellInstArray(c.cell_index(), t))
        pins = {}
        for p, (x0, y0, x1, y1) in self.local_pins[cell].items():
            b = db.Box(nm(x0), nm(y0), nm(x1), nm(y1)).transformed(t)
            pins[p] = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        inst = Inst(cell, name, row, x, w, hflip, pins)
        self.insts.append(inst)
        if conn is not None:
            ports = [conn.get(p, p) for p in spec.pins]
            self.schematic.append(f"X{name} {' '.join(ports)} {cell}")
        return inst

    def fill(self, row: int, x0: float, x1: float) -> None:
        """Fill cells over [x0, x1) (whole sites)."""
        n = round((x1 - x0) / SITE)
        x = x0
        for size in (8, 4, 2, 1):
            while n >= size:
                self.place(f"uts_fill{size}", row, x, f"fill_{row}_{round(x / SITE)}")
                x += size * SITE
                n -= size

    # -- shapes ------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*layer)
        self.top.shapes(li).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def via(self, n: int, x: float, y: float):
        self.box(LAYER[f"V{n}"], x - HV, y - HV, x + HV, y + HV)

    def hseg(self, m: str, y: float, x0: float, x1: float):
        """Horizontal line with Via end caps (0.05 past the via centres +-0.095), at
        least the minimum area."""
        lo, hi = min(x0, x1) - HV - 0.05, max(x0, x1) + HV + 0.05
        if hi - lo < MIN_LEN:
            g = (MIN_LEN - (hi - lo)) / 2
            lo, hi = lo - g, hi + g
        self.box(LAYER[m], lo, y - MW / 2, hi, y + MW / 2)

    @staticmethod
    def seg_extent(a: float, b: float) -> tuple[float, float]:
        """Extent of a line between two via centres: end caps, then the minimum area."""
        lo, hi = min(a, b) - HV - 0.05, max(a, b) + HV + 0.05
        if hi - lo < MIN_LEN:
            g = (MIN_LEN - (hi - lo)) / 2
            lo, hi = lo - g, hi + g
        return lo, hi

    def vseg(self, m: str, x: float, y0: float, y1: float):
        lo, hi = self.seg_extent(y0, y1)
        self.box(LAYER[m], x - MW / 2, lo, x + MW / 2, hi)

    def label(self, m: str, name: str, x0, y0, x1, y1):
        self.box(PIN[m], x0, y0, x1, y1)
        li = self.ly.layer(*TEXT[m])
        self.top.shapes(li).insert(db.Text(name, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))

    # -- routing -------------------------------------------------------------------
    # A net's Metal4 is one vertical line per region it touches ("reg": register and
    # clock rows, "pre": predecoder rows, "word": word rows); consecutive lines of a net
    # are joined by a Metal5 jog in the top row of the lower region. Lines whose row
    # ranges overlap never share an x.
    def row_tracks(self, inst: Inst) -> list[float]:
        """Global Metal3 y of the tracks usable over an instance's row."""
        local = ROW_M3
        if inst.cell.startswith("uts_predec"):
            from .cells.predecoder import FREE_M3_Y
            local = FREE_M3_Y
        return self.row_y(inst.row, local)

    def row_y(self, r: int, local) -> list[float]:
        if r % 2:
            return [round((r + 1) * H - y, 3) for y in local]
        return [round(r * H + y, 3) for y in local]

    def alloc(self, table: dict, row: int, tracks: list[float], x0: float, x1: float,
              prefer: float, what: str, net: str | None = None, ok=None) -> float:
        """A track y in `row` free over x0..x1 (plus spacing); a wire of the same net
        may overlap (they merge)."""
        lo, hi = min(x0, x1) - 0.5, max(x0, x1) + 0.5
        used = table.setdefault(row, [])
        for y in sorted(tracks, key=lambda t: (abs(t - prefer), t)):
            if ok is not None and not ok(y):
                continue
            if all(not (uy == y and ux0 < hi and lo < ux1) or (net is not None and un == net)
                   for uy, ux0, ux1, un in used):
                used.append((y, lo, hi, net))
                return y
        raise RuntimeError(f"{self.ms.name}: no free {what} track in row {row} "
                           f"for x {x0:.2f}..{x1:.2f}")

    def key_rows(self, net: str, region: str) -> tuple[int, int]:
        """Rows a net's Metal4 line may occupy: its region, and the whole region of the
        net's line below it (the jog joining them may sit in any of its rows). Lines
        are made bottom-up (register, predecoders, word rows), so the lower one exists."""
        r0, r1 = self.regions[region]
        lower = [self.regions[reg] for (n, reg) in self.keys if n == net and self.regions[reg][1] < r0]
        if lower:
            r0 = max(lower, key=lambda rr: rr[1])[0]
        if net in self.bottom and region == self.bottom[net]:
            r0 = 0
        return r0, r1

    def m4_track(self, net: str, region: str, near: float) -> float:
        key = (net, region)
        if key in self.keys:
            return self.keys[key]["x"]
        r0, r1 = self.key_rows(net, region)
        k0 = round(near / SITE - 0.5)
        for d in range(0, 400):
            for k in (k0 + d, k0 - d):
                x = round(k * SITE + SITE / 2, 3)
                if not (1.2 < x < self.width - 1.2):
                    continue
                if any(abs(v["x"] - x) < 1e-6 and not (v["rows"][1] < r0 or r1 < v["rows"][0])
                       for v in self.keys.values()):
                    continue
                self.keys[key] = {"x": x, "rows": (r0, r1), "pts": []}
                return x
        raise RuntimeError(f"{self.ms.name}: no Metal4 track for {net} in {region}")

    def inner(self, inst: Inst, layer: str) -> list[tuple[float, float, float, float]]:
        """An instance's own shapes on a layer (macro um): flops may carry a Metal2 strap."""
        key = (inst.name, layer)
        if key not in self._inner:
            t = self.trans(inst.row, inst.x, inst.width, inst.hflip)
            cell = self.leaf(inst.cell)
            r = db.Region(cell.begin_shapes_rec(self.ly.layer(*LAYER[layer])))
            self._inner[key] = [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                                for b in (p.bbox().transformed(t) for p in r.each())]
        return self._inner[key]

    def _via_y(self, inst: Inst | None, x: float, bar: tuple, y3: float) -> tuple[float, bool]:
        """Where the Via1 on a pin bar goes, and whether the cell already has it there."""
        x0, y0, x1, y1 = bar
        if inst is not None:
            for (a, b, c, d) in self.inner(inst, "V1"):
                if x0 - 1e-6 <= a and c <= x1 + 1e-6 and y0 - 1e-6 <= b and d <= y1 + 1e-6:
                    return round((b + d) / 2, 3), True
        return min(max(y3, y0 + HV + 0.05), y1 - HV - 0.05), False

    def stub_ok(self, inst: Inst | None, x: float, bar: tuple, y3: float) -> bool:
        """The Metal2 stub from the bar's Via1 to y3 keeps 0.21 from the cell's own Metal2
        (other than the shape its Via1 already lands on)."""
        if inst is None:
            return True
        yv, have = self._via_y(inst, x, bar, y3)
        lo, hi = self.seg_extent(yv, y3)
        lo, hi = lo - 0.21, hi + 0.21
        for (a, b, c, d) in self.inner(inst, "M2"):
            if have and a <= x <= c and b <= yv <= d:
                continue                          # the pin's own strap, on the cell's Via1
            if a < x + 0.1 + 0.21 and x - 0.1 - 0.21 < c and b < hi and lo < d:
                return False
        return True

    def _stack_to_m3(self, x: float, bar: tuple, y3: float, inst: Inst | None = None) -> None:
        yv, have = self._via_y(inst, x, bar, y3)
        if not have:
            self.via(1, x, yv)
        self.vseg("M2", x, yv, y3)
        self.via(2, x, y3)

    def connect(self, inst: Inst, pin: str, net: str, region: str, near: float | None = None) -> None:
        """Pin (a Metal1 bar) -> Metal3 on its row -> the net's Metal4 line of the region."""
        bar = inst.pins[pin]
        px = round((bar[0] + bar[2]) / 2, 3)
        tx = self.m4_track(net, region, px if near is None else near)
        y3 = self.alloc(self.m3, inst.row, self.row_tracks(inst), px, tx, (bar[1] + bar[3]) / 2,
                        "Metal3", net, ok=lambda y: self.stub_ok(inst, px, bar, y))
        self._stack_to_m3(px, bar, y3, inst)
        self.hseg("M3", y3, px, tx)
        self.via(3, tx, y3)
        self.keys[(net, region)]["pts"].append(y3)

    def connect_bus(self, inst: Inst, bus: str, net: str, region: str) -> None:
        """A tile input whose pin already has the tile's own Via stack: land the net's
        Metal4 line on the tile's Metal3 bus of that input (Via3), in its middle."""
        from .cells.predecoder import BUS_Y
        t = self.trans(inst.row, inst.x, inst.width, inst.hflip)
        cell = self.leaf(inst.cell)
        ly0 = nm(BUS_Y[bus])
        boxes = [b for b in db.Region(cell.shapes(self.ly.layer(*LAYER["M3"]))).each()
                 if b.bbox().bottom < ly0 < b.bbox().top]
        if len(boxes) != 1:
            raise RuntimeError(f"{inst.cell}: no single Metal3 bus {bus}")
        bb = boxes[0].bbox().transformed(t)
        y3 = (bb.bottom + bb.top) / 2000
        lo, hi = bb.left / 1000 + 0.3, bb.right / 1000 - 0.3
        tx = self.m4_track(net, region, (lo + hi) / 2)
        if not lo <= tx <= hi:
            raise RuntimeError(f"{self.ms.name}: Metal4 of {net} misses the {bus} bus")
        self.via(3, tx, y3)
        self.keys[(net, region)]["pts"].append(y3)

    def tie_bus(self, t: Inst, pt: str, inst: Inst, bus: str) -> None:
        """A tie cell's output joined to a tile's Metal3 input bus (the tile's pin already
        carries the tile's own Via stack): a stack on the tie's bar at the bus height and
        Metal3 from there into the bus."""
        from .cells.predecoder import BUS_Y
        tr = self.trans(inst.row, inst.x, inst.width, inst.hflip)
        cell = self.leaf(inst.cell)
        ly0 = nm(BUS_Y[bus])
        bb = [b for b in db.Region(cell.shapes(self.ly.layer(*LAYER["M3"]))).each()
              if b.bbox().bottom < ly0 < b.bbox().top][0].bbox().transformed(tr)
        y3 = (bb.bottom + bb.top) / 2000
        bar = t.pins[pt]
        x = round((bar[0] + bar[2]) / 2, 3)
        self._stack_to_m3(x, bar, y3)
        self.hseg("M3", y3, x, bb.left / 1000 + 0.3)

    def local(self, a: Inst, pa: str, c: Inst, pc: str) -> None:
        """Two pin bars in one row joined on Metal3."""
        ba, bc = a.pins[pa], c.pins[pc]
        xa, xc = round((ba[0] + ba[2]) / 2, 3), round((bc[0] + bc[2]) / 2, 3)
        y3 = self.alloc(self.m3, a.row, self.row_tracks(a), xa, xc, (ba[1] + ba[3]) / 2, "Metal3",
                        ok=lambda y: self.stub_ok(a, xa, ba, y) and self.stub_ok(c, xc, bc, y))
        self._stack_to_m3(xa, ba, y3, a)
        self._stack_to_m3(xc, bc, y3, c)
        self.hseg("M3", y3, xa, xc)

    def edge_pin(self, inst: Inst, pin: str, net: str, side: str) -> None:
        """An output bar taken to the left/right edge on Metal3: the macro pin."""
        bar = inst.pins[pin]
        px = round((bar[0] + bar[2]) / 2, 3)
        ex = 0.0 if side == "left" else self.width
        y3 = self.alloc(self.m3, inst.row, self.row_tracks(inst), px, ex, (bar[1] + bar[3]) / 2, "Metal3",
                        ok=lambda y: self.stub_ok(inst, px, bar, y))
        self._stack_to_m3(px, bar, y3, inst)
        if side == "left":
            self.box(LAYER["M3"], 0.0, y3 - MW / 2, px + HV + 0.05, y3 + MW / 2)
            self.label("M3", net, 0.0, y3 - MW / 2, 0.4, y3 + MW / 2)
        else:
            self.box(LAYER["M3"], px - HV - 0.05, y3 - MW / 2, self.width, y3 + MW / 2)
            self.label("M3", net, self.width - 0.4, y3 - MW / 2, self.width, y3 + MW / 2)

    def bottom_pin(self, net: str) -> None:
        """A net's Metal4 line taken down to the bottom edge: the macro pin."""
        region = self.bottom[net]
        x = self.keys[(net, region)]["x"]
        self.keys[(net, region)]["pts"].append(0.0)
        self.label("M4", net, x - MW / 2, 0.0, x + MW / 2, 0.4)

    def jogs(self) -> None:
        order = sorted(self.regions, key=lambda r: self.regions[r][0])
        for net in sorted({n for n, _ in self.keys}):
            regs = [r for r in order if (net, r) in self.keys]
            for lo, up in zip(regs, regs[1:]):
                xa, xb = self.keys[(net, lo)]["x"], self.keys[(net, up)]["x"]
                r0, r1 = self.regions[lo]
                for row in range(r1, r0 - 1, -1):        # top row of the lower region first
                    try:
                        y5 = self.alloc(self.m5, row, self.row_y(row, M5_TRACKS), xa, xb, 0,
                                        "Metal5", net)
                        break
                    except RuntimeError:
                        if row == r0:
                            raise
                self.via(4, xa, y5)
                self.via(4, xb, y5)
                self.hseg("M5", y5, xa, xb)
                self.keys[(net, lo)]["pts"].append(y5)
                self.keys[(net, up)]["pts"].append(y5)

    def draw_m4(self) -> None:
        for (net, region), k in self.keys.items():
            ys = k["pts"]
            if not ys:
                raise RuntimeError(f"{self.ms.name}: Metal4 line of {net} ({region}) has no taps")
            x, lo, hi = k["x"], min(ys), max(ys)
            if lo == 0.0:          # a bottom pin: the line starts at the edge
                self.box(LAYER["M4"], x - MW / 2, 0.0, x + MW / 2, hi + HV + 0.05)
            else:
                self.vseg("M4", x, lo, hi)
            if net in INTERNAL_LABELS:   # named inside the macro (benches probe them)
                li = self.ly.layer(*TEXT["M4"])
                self.top.shapes(li).insert(db.Text(net, db.Trans(nm(x), nm((lo + hi) / 2))))

    def power(self) -> None:
        """Metal5 straps over every rail; Metal4 edge straps join the rails of one net
        (VSS at the left edge, VDD at the right edge) through Via1..Via3 stacks in the
        end taps, and Via4 ties each Metal5 strap to its edge strap."""
        xl, xr = 0.48, self.width - 0.48
        top = self.rows * H
        for x, net in ((xl, "VSS"), (xr, "VDD")):
            self.box(LAYER["M4"], x - 0.2, -0.22, x + 0.2, top + 0.22)
        for k in range(self.rows + 1):
            y = k * H
            net = "VSS" if k % 2 == 0 else "VDD"
            x = xl if net == "VSS" else xr
            # inner straps 0.64 um wide: a block's TopVia1 needs 0.62 um of Metal5 to land;
            # the two edge straps stay 0.44 um (as the rails) so they overhang the block less
            hw = M5_STRAP / 2 if 0 < k < self.rows else 0.22
            self.box(LAYER["M5"], 0, y - hw, self.width, y + hw)
            self.label("M5", net, 0, y - hw, 0.6, y + hw)
            for n in (1, 2, 3, 4):
                self.via(n, x, y)
            for m in ("M2", "M3"):
                self.box(LAYER[m], x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def boundary(self) -> None:
        self.box(S.PRBOUNDARY, 0, 0, self.width, self.rows * H)


def qnet(ms: MacroSpec, bit: str) -> str:
    """Net of a register bit's Q; the last bit of the scan chain is the macro's SO."""
    return "SO" if bit == ms.flops()[-1] else f"q_{bit}"


def build(ms: MacroSpec, layout: db.Layout | None = None) -> Builder:
    b = Builder(ms, layout)
    v = ms.variant
    gate = ms.row_gate()
    gate_w = S.width(get(gate).sites)
    drv, tie = "uts_wldrv_x2", "uts_tielo"
    drv_w, tie_w = S.width(get(drv).sites), S.width(get(tie).sites)
    tap_w = S.width(get("uts_tap").sites)
    groups = ms.groups()
    gate_ins = list(get(gate).inputs)
    n_tied = len(gate_ins) - len(groups)
    n_lines = sum(2 if hi == "EN" else 4 for hi, _ in groups) + 1       # + CLKR
    chan_w = S.width(max(4, n_lines + 1))
    half = tap_w + drv_w + (tie_w if n_tied else 0) + gate_w
    pre = f"uts_predec2to4_{v}_x1"
    pre_w = S.width(get(pre).sites)
    b.width = S.width(round(max(2 * half + chan_w, pre_w + 2 * tap_w + (tie_w if not groups[-1][1] else 0)) / SITE))
    src = (lambda bit: qnet(ms, bit)) if ms.register else (lambda bit: bit)
    # -- register and clock rows ---------------------------------------------------------
    items = []
    if ms.register:
        ff = f"uts_sdffr_{v}_x1"
        prev = "SI"
        for bit in ms.flops():
            items.append((ff, f"reg_{bit}", {"CLK": "CLKR", "D": bit, "SI": prev, "SE": "SE",
                                              "RN": "RN", "Q": qnet(ms, bit)}))
            prev = qnet(ms, bit)
    # CLKR drives every row gate's clock (uts_or4: about 10 fF each) and the register:
    # uts_clkbuf_x4 is sized for 50-80 fF, so the trunk takes several in parallel
    n_buf = max(1, math.ceil(ms.words * 0.010 / 0.080))
    items += [("uts_clkbuf_x4", f"clkbuf{k}", {"A": "CLK", "Y": "CLKR"}) for k in range(n_buf)]
    # CLKB (= !CLKR) clocks the predecoder tiles: N_CLKINV uts_wldrv_x4 in parallel.
    # With one inverter for all three tiles CLKB's edges came 190-250 ps after CLKR's at
    # ss, so the predecoders began evaluating late and were still evaluating for 250 ps
    # after the row gates had begun: a late predecoder line let an unselected word line
    # rise to 0.2 V (conv) and 0.75 V (dio). docs/macro.md, "Clocking the predecoders".
    items += [("uts_wldrv_x4", f"clkinv{k}" if k else "clkinv", {"A": "CLKR", "Y": "CLKB"})
              for k in range(N_CLKINV)]
    row, x = 0, tap_w
    low = []
    for cell, name, conn in items:
        w = S.width(get(cell).sites)
        if x + w > b.width - tap_w:
            b.fill(row, x, b.width - tap_w)
            row, x = row + 1, tap_w
        low.append((b.place(cell, row, x, name, conn=conn), conn))
        x += w
    b.fill(row, x, b.width - tap_w)
    row += 1
    n_reg = row
    # -- predecoder rows -------------------------------------------------------------------
    pre_insts = []
    for gi, (hi, lo) in enumerate(groups):
        conn = {"CLK": "CLKB", "A1": src(hi), "A0": src(lo) if lo else f"tie_p{gi}",
                **{f"YN{k}": f"p{gi}_yn{k}" for k in range(4)}}
        x = round((b.width - pre_w) / 2 / SITE) * SITE
        t = None
        if lo is None:                   # A0 tied low by a tie cell left of the tile
            x = round((b.width - pre_w + tie_w) / 2 / SITE) * SITE
            b.fill(row, tap_w, x - tie_w)
            t = b.place(tie, row, x - tie_w, f"tiep{gi}", conn={"LO": f"tie_p{gi}"})
        else:
            b.fill(row, tap_w, x)
        pre_insts.append((b.place(pre, row, x, f"pre{gi}", conn=conn), t))
        b.fill(row, x + pre_w, b.width - tap_w)
        row += 1
    # -- word rows --------------------------------------------------------------------------
    word_insts = []
    xc0 = half                          # channel from xc0 to xc0 + chan_w
    for w in range(0, ms.words, 2):
        for side, word in (("left", w), ("right", w + 1)):
            ins = {p: f"p{gi}_yn{yn[2:]}" for (gi, yn), p in zip(ms.lines(word), gate_ins)}
            tied = [p for p in gate_ins if p not in ins]
            tie_net = f"tie_{word}"
            conn_g = {"CLK": "CLKR", **ins, **{p: tie_net for p in tied}, "X": f"x{word}"}
            conn_d = {"A": f"x{word}", "Y": f"WL[{word}]"}
            if side == "left":
                x = tap_w
                d = b.place(drv, row, x, f"drv{word}", hflip=True, conn=conn_d)
                x += drv_w
                t = None
                if tied:
                    t = b.place(tie, row, x, f"tie{word}", hflip=True, conn={"LO": tie_net})
                    x += tie_w
                g = b.place(gate, row, x, f"row{word}", hflip=True, conn=conn_g)
            else:
                x = b.width - tap_w - drv_w
                d = b.place(drv, row, x, f"drv{word}", conn=conn_d)
                t = None
                if tied:
                    x -= tie_w
                    t = b.place(tie, row, x, f"tie{word}", conn={"LO": tie_net})
                x -= gate_w
                g = b.place(gate, row, x, f"row{word}", conn=conn_g)
            word_insts.append((word, side, g, t, d, ins, tied))
        b.fill(row, xc0, b.width - half)
        row += 1
    b.rows = row
    b.regions = {"reg": (0, n_reg - 1), "pre": (n_reg, n_reg + len(groups) - 1),
                 "word": (n_reg + len(groups), b.rows - 1)}
    for r in range(b.rows):             # strong ties at both ends of every row
        b.place("uts_tap", r, 0.0, f"tapl_{r}")
        b.place("uts_tap", r, b.width - tap_w, f"tapr_{r}")
        # the power stacks' Metal3 pads sit on the rails at both ends
        for y in b.row_y(r, (0.18, H - 0.18)):
            b.m3.setdefault(r, []).extend([(y, -1.0, 1.2, None), (y, b.width - 1.2, b.width + 1.0, None)])
    # -- routing -------------------------------------------------------------------------------
    pins_in = (["CLK", "SI", "SE", "RN"] + ms.flops()) if ms.register else \
        ["CLK"] + [bit for hi, lo in groups for bit in (hi, lo) if bit]
    for net in pins_in + (["SO"] if ms.register else []):
        b.bottom[net] = "reg" if (ms.register or net == "CLK") else "pre"
    mid = xc0 + chan_w / 2
    # register rows: each net's Metal4 line at the median of its pins, so the Metal3
    # segments to it stay short
    xs: dict[str, list[float]] = {}
    for inst, conn in low:
        for p, net in conn.items():
            bar = inst.pins[p]
            xs.setdefault(net, []).append((bar[0] + bar[2]) / 2)
    for net in sorted(xs, key=lambda n: -len(xs[n])):
        b.m4_track(net, "reg", sorted(xs[net])[len(xs[net]) // 2])
    for inst, conn in low:
        for p, net in conn.items():
            b.connect(inst, p, net, "reg")
    for gi, (inst, t) in enumerate(pre_insts):
        hi, lo = groups[gi]
        for k in range(4):
            if not (hi == "EN" and k < 2):
                b.connect(inst, f"YN{k}", f"p{gi}_yn{k}", "pre")
        b.connect_bus(inst, "CLK", "CLKB", "pre")
        b.connect_bus(inst, "A1", src(hi), "pre")
        if lo:
            b.connect_bus(inst, "A0", src(lo), "pre")
        else:
            b.tie_bus(t, "LO", inst, "A0")
    for word, side, g, t, d, ins, tied in word_insts:
        for p, net in ins.items():
            b.connect(g, p, net, "word", near=mid)
        b.connect(g, "CLK", "CLKR", "word", near=mid)
        for p in tied:
            b.local(g, p, t, "LO")
        b.local(g, "X", d, "A")
        b.edge_pin(d, "Y", f"WL[{word}]", side)
    for net in b.bottom:
        if (net, b.bottom[net]) not in b.keys:     # a pin whose only load is in another region
            raise RuntimeError(f"{ms.name}: pin {net} reaches no cell in its region")
        b.bottom_pin(net)
    b.jogs()
    b.draw_m4()
    b.power()
    b.boundary()
    return b


# --- views of the macro ---------------------------------------------------------

def ports(ms: MacroSpec) -> list[str]:
    """The macro's ports in subckt order."""
    ins = (["CLK", "SI", "SE", "RN"] + ms.flops()) if ms.register else \
        ["CLK"] + sorted({bit for hi, lo in ms.groups() for bit in (hi, lo) if bit})
    outs = (["SO"] if ms.register else []) + [f"WL[{k}]" for k in range(ms.words)]
    return ins + outs + ["VDD", "VSS"]


def schematic_text(ms: MacroSpec, b: Builder) -> str:
    """The macro's schematic: the leaf cells' schematics (netlists/, written apart from
    the layout) and one subckt instancing them as the tiler placed them (composed, never
    extracted)."""
    from . import NETLISTS
    used = sorted({i.cell for i in b.insts if get(i.cell).kind not in ("fill", "tap")})
    parts = [f"* {ms.name} -- schematic composed from the leaf cells' schematics (written apart from the layout)",
             "* (netlists/<cell>.sp) by uvtspcslice.macro; instance names as placed."]
    for c in used:
        parts.append((NETLISTS / f"{c}.sp").read_text().strip())
    parts.append(f".SUBCKT {ms.name} {' '.join(ports(ms))}")
    parts += b.schematic
    parts.append(f".ENDS {ms.name}")
    return "\n".join(parts) + "\n"


def macro_dir(ms: MacroSpec) -> Path:
    return BUILD / "macro" / ms.name


def write(ms: MacroSpec) -> tuple[Path, Path]:
    """build/macro/<name>/<name>.gds (with its leaf cells) and <name>.sp."""
    b = build(ms)
    d = macro_dir(ms)
    gds = atomic_write_gds(b.ly, d / f"{ms.name}.gds", b.top)
    from .util import atomic_write
    sp = atomic_write(d / f"{ms.name}.sp", schematic_text(ms, b))
    return gds, sp
