"""Kit LVS of the tap and fill cells, in rows.

A cell without devices cannot be matched by the kit LVS on its own, so each tap and fill
cell is checked in row test structures (build/lvs_row/<row>/row_tapfill.gds, flattened,
top cell `row_tapfill`) against one schematic written apart from the layout,
netlists/row_tapfill.sp: a uts_tiehi and a uts_tielo whose PMOS bulks must be VDD and
NMOS bulks VSS, with VDD and VSS two nets. The taps and fills carry the rails, the NWell
and the ties between and around the tie cells, so a short between the rails, or a well
or substrate no longer tied to its rail, shows in the ties' terminals.

Two kinds of row:

* `all`: uts_tap | uts_fill1 | uts_tiehi | uts_fill2 | uts_tielo | uts_fill4 | uts_fill8 |
  uts_tap, the real cells. It catches a short between the rails in any of them (a rail
  opened inside one cell is not seen here: the contacted ties under the rails, which the
  kit deck connects, carry VDD and VSS across the gap).
* `sole_<cell>`: tiehi' | <cell> | tielo', where tiehi'/tielo' are the tie cells drawn
  without their own tie contacts (CellSpec.tie_contacts=False; their devices unchanged).
  Every cell carries contacted ties under both rails, so in the `all` row the tie cells'
  and the other cells' contacts hold the well and the substrate on their rails whatever
  one tap does (measured: the `all` row with the taps' contacts stripped still matches).
  In `sole_<cell>` the cell's contacts are the only ones: without them the PMOS bulks
  float on the NWell and the NMOS bulks on the substrate, and LVS fails.

Rail opens and bridges. The kit LVS does not see a rail cut: the tie diffusion under
each rail runs through every cell, contacted once a site, and the deck connects it (and
the NWell, and the substrate) to the rail, so the two pieces of a cut Metal1 rail stay
one net whenever contacts lie on both sides of the cut (measured: a 0.10 um cut in the
middle of uts_fill2's VDD rail matches in both rows; a cut at its left edge, with no
contact between it and the bare tiehi, splits VDD in two nets named VDD in the sole row,
a mismatch, and matches in the `all` row). So the check reads the row's Metal1 too
(`rail_findings`): each rail is one Metal1 piece from one end of the row to the other,
and no Metal1 shape joins the two rails; an open or a bridge is named by its rail, the
cell that holds it and its x in the row. And from the extracted netlist: VDD and VSS one
net, a rail split into several nets, a MOS bulk off its rail, differing device counts.

A row passes when the netlists match and nothing is found; a tap or fill cell's verdict
is that of both its rows. Several rows are checked in one kit LVS run (check_jobs: each
row an item of verify/lvs.run_lvs_batch, its circuit judged on its own, its findings read
from its own circuit of the run's netlists); a row alone in a run of its own: check_row.
"""
from __future__ import annotations

import dataclasses
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import BUILD, NETLISTS
from .. import slice as S
from ..build import atomic_write_gds, draw_row
from ..library import CellSpec, get, select
from .lvs import LvsResult, batch_lvsdb, batch_name, run_lvs, run_lvs_batch

TOP = "row_tapfill"
SCHEMATIC = NETLISTS / f"{TOP}.sp"
TIES = ("uts_tiehi", "uts_tielo")
ALL_ROW = ("uts_tap", "uts_fill1", "uts_tiehi", "uts_fill2", "uts_tielo", "uts_fill4",
           "uts_fill8", "uts_tap")
BULK = {"sg13_lv_pmos": "VDD", "sg13_lv_nmos": "VSS"}
RAILS = {"VDD": S.VDD_RAIL, "VSS": S.VSS_RAIL}
METAL1 = (8, 0)

def tapfill_cells() -> list[str]:
    return [s.name for s in select(None) if s.kind in ("tap", "fill")]


def bare(name: str) -> CellSpec:
    """A tie cell drawn without the contacts of its own tie diffusion."""
    return dataclasses.replace(get(name), name=f"{name}_bare", tie_contacts=False)


def rows() -> dict[str, list[CellSpec]]:
    out = {"all": [get(n) for n in ALL_ROW]}
    for n in tapfill_cells():
        out[f"sole_{n}"] = [bare(TIES[0]), get(n), bare(TIES[1])]
    return out


def rows_of(cell: str) -> list[str]:
    return ["all", f"sole_{cell}"]


def row_layout(row: str) -> tuple[db.Layout, db.Cell]:
    """The row drawn into a layout of its own, its cells as child cells (not yet flat)."""
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, draw_row(TOP, rows()[row], ly)


def write_row(ly: db.Layout, top: db.Cell, path: Path) -> Path:
    """Flatten the row and write it to `path`."""
    top.flatten(True)
    return atomic_write_gds(ly, path, top)


def build_row(row: str, path: Path) -> Path:
    """Draw the row, flatten, write `path`."""
    return write_row(*row_layout(row), path)


def schematic_text(row_text: str | None = None) -> str:
    """The tie cells' own schematics and the row's (netlists/row_tapfill.sp unless
    `row_text` replaces it)."""
    parts = [(NETLISTS / f"{t}.sp").read_text() for t in TIES]
    return "\n".join(parts + [row_text if row_text is not None else SCHEMATIC.read_text()])


@dataclass
class RowResult:
    row: str
    lvs: LvsResult
    findings: list[str]     # what the extracted netlist and the row's Metal1 show wrong

    @property
    def match(self) -> bool:
        return self.lvs.match

    @property
    def ok(self) -> bool:
        return self.lvs.match and not self.findings

    def text(self) -> str:
        cells = "|".join(s.name.removeprefix("uts_") for s in rows()[self.row])
        s = f"row {cells}: {self.lvs.verdict}"
        return s + (" (" + "; ".join(self.findings) + ")" if self.findings else "")


def findings(lvsdb: Path, circuit: str = TOP) -> list[str]:
    """Read the layout and schematic netlists of a run, of the row's circuit (`circuit`:
    the row's own name in a batch run): VDD/VSS shorted, a rail split in several nets, a
    MOS bulk off its rail, differing device counts."""
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    lay = l2n.netlist().circuit_by_name(circuit)
    ref = l2n.reference.circuit_by_name(circuit.upper()) or l2n.reference.circuit_by_name(circuit)
    out = []
    if lay is None:
        return [f"no layout circuit {circuit}"]
    nets = [set(net.expanded_name().split(",")) for net in lay.each_net()]
    for names in nets:
        if {"VDD", "VSS"} <= names:
            out.append(f"VDD and VSS one net ({','.join(sorted(names))})")
    for rail in RAILS:
        k = sum(rail in names for names in nets)
        if k > 1:
            out.append(f"{rail} split in {k} nets")
    for d in lay.each_device():
        cls = d.device_class()
        want = BULK.get(cls.name)
        if want is None:
            out.append(f"unexpected device {cls.name}")
            continue
        b = d.net_for_terminal(cls.terminal_id("B"))
        got = b.expanded_name() if b else "none"
        if want not in got.split(","):
            out.append(f"{cls.name} bulk on {got}, not {want}")
    n_lay = sum(1 for _ in lay.each_device())
    n_ref = sum(1 for _ in ref.each_device()) if ref else 0
    if n_lay != n_ref:
        out.append(f"layout {n_lay} devices, schematic {n_ref}")
    return [f"{k}" if n == 1 else f"{n}x {k}" for k, n in Counter(out).items()]


def _cells_at(row: str, x0: int, x1: int) -> str:
    """The cells of the row that the span x0..x1 (nm) lies in."""
    names, x = [], 0
    for s in rows()[row]:
        w = S.nm(S.width(s.sites))
        if x < x1 and x0 < x + w or x0 == x1 == x:
            names.append(s.name)
        x += w
    return "/".join(names) or "no cell"


def rail_findings(gds: Path, row: str) -> list[str]:
    """The row's Metal1 rails, read from its (flattened) layout: each rail one piece from
    the row's left end to its right end, and no Metal1 shape on both rails. Each open
    (a gap across a rail's whole width that no Metal1 piece spans) and each bridge is
    named: rail, cell, x in the row (um)."""
    ly = db.Layout()
    ly.read(str(gds))
    m1 = db.Region(ly.cell(TOP).begin_shapes_rec(ly.layer(*METAL1))).merged()
    width = sum(S.nm(S.width(s.sites)) for s in rows()[row])
    out = []
    bands = {r: db.Box(0, S.nm(y0), width, S.nm(y1)) for r, (y0, y1) in RAILS.items()}
    for rail, band in bands.items():
        pieces = [p.bbox() for p in m1.interacting(db.Region(band)).each()]
        for hole in (db.Region(band) - m1).merged().each():
            h = hole.bbox()
            if h.bottom > band.bottom or h.top < band.top or any(
                    p.left < h.left and h.right < p.right for p in pieces):
                continue            # a notch, or a gap joined by Metal1 off the rail
            where = ("does not reach the row's left end" if h.left <= 0 else
                     "does not reach the row's right end" if h.right >= width else "open")
            out.append(f"{rail} rail {where} in {_cells_at(row, h.left, h.right)} "
                       f"at x {h.left / 1000:.2f}..{h.right / 1000:.2f} um")
    between = db.Box(0, bands["VSS"].top, width, bands["VDD"].bottom)
    for shape in m1.interacting(db.Region(bands["VDD"])).interacting(db.Region(bands["VSS"])).each():
        for part in (db.Region(shape) & db.Region(between)).each():
            b = part.bbox()
            if b.bottom <= between.bottom and b.top >= between.top:
                out.append(f"VDD-VSS bridge on Metal1 in {_cells_at(row, b.left, b.right)} "
                           f"at x {b.left / 1000:.2f}..{b.right / 1000:.2f} um")
    return out


def check_row(row: str, work: Path | None = None, gds: Path | None = None,
              row_schematic: str | None = None) -> RowResult:
    """The kit LVS on the row's layout (`gds`, default the row built in `work`, itself by
    default build/lvs_row/<row>); findings from its extracted netlist and from its Metal1
    rails."""
    work = work or BUILD / "lvs_row" / row
    work.mkdir(parents=True, exist_ok=True)
    gds = gds or build_row(row, work / f"{TOP}.gds")
    sch = work / f"{TOP}.sp"
    sch.write_text(schematic_text(row_schematic))
    r = run_lvs(gds, TOP, sch, work / "lvs")
    dbs = sorted((work / "lvs").glob("*.lvsdb"))
    return RowResult(row, r, (findings(dbs[0]) if dbs else ["no lvsdb written"]) + rail_findings(gds, row))


def check_jobs(jobs: dict[str, tuple[str, Path | None]], base: Path) -> dict[str, RowResult]:
    """{key: (row, its layout or None: the row as drawn, in base/<key>)} in one kit LVS run
    (run_lvs_batch, in base/batch: each row an item against the row schematic, its verdict
    its circuit's own), each row's findings from its own circuit of the run's netlists and
    from its Metal1 rails. The kit starts once instead of once a row. Measured 2026-12-21
    on the 15 rows of tests/test_lvs_row.py (the six as drawn and the nine planted), 2
    cores: every verdict and every finding as in a run of its own, the batch 14.5 s wall
    against 122 s (137 s CPU) for a run a row, two side by side."""
    base.mkdir(parents=True, exist_ok=True)
    sch = base / f"{TOP}.sp"
    sch.write_text(schematic_text())
    gds = {}
    for k, (row, g) in jobs.items():
        (base / k).mkdir(parents=True, exist_ok=True)
        gds[k] = g or build_row(row, base / k / f"{TOP}.gds")
    res = run_lvs_batch([(k, gds[k], TOP, sch) for k in jobs], base / "batch")
    lvsdb = batch_lvsdb(base / "batch")
    return {k: RowResult(row, res[k], (findings(lvsdb, batch_name(TOP, i)) if lvsdb.exists() else ["no lvsdb written"])
                         + rail_findings(gds[k], row))
            for i, (k, (row, _)) in enumerate(jobs.items())}


def check_rows(names: list[str], base: Path | None = None) -> dict[str, RowResult]:
    """Check the rows `names` in one kit LVS run (check_jobs), in base/."""
    return check_jobs({r: (r, None) for r in names}, base or BUILD / "lvs_row")


def check_cells(names: list[str]) -> dict[str, tuple[bool, str]]:
    """{tap/fill cell: (ok, detail)} over every row each cell sits in."""
    res = check_rows(sorted({r for n in names for r in rows_of(n)}))
    return {n: (all(res[r].ok for r in rows_of(n)),
                "; ".join(res[r].text() for r in rows_of(n))) for n in names}
