"""Kit DRC (KLayout run_drc.py, --no_density) in one batch.

Test benches built here (one GDS, one kit start-up):
- each cell placed between two uts_tap cells, in its own row slot;
- an abutment array: a sequence in which every ordered pair of cells sits side by
  side, folded into rows that alternate N and FS orientation, rows abutting on
  their shared rails as a placer builds them.
Violations are counted from the <item> entries of the lyrdb (never from the log's
summary line), mapped into the top cell's frame (one location per placement of the cell
the kit found them in) and attributed to the placement region whose box holds them.
"""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import BUILD, pdk
from .. import slice as S
from ..build import atomic_write_gds, draw
from ..library import CellSpec, get
from ..util import euler_pairs


@dataclass
class DrcItem:
    """One violation at one location, in um in the TOP cell's frame.

    cell: the lyrdb cell (qualified name) the kit reported it in, "" for the top cell;
    local: its location in that cell's frame (None for top-cell items);
    trans: that cell's placement in the top (KLayout DCplxTrans string, "" for the top);
    complete: False when the cell may have further placements that are not listed
    (parsed without the checked layout, or a cell variant: the lyrdb records one).
    """
    rule: str
    x: float
    y: float
    cell: str = ""
    local: tuple[float, float] | None = None
    trans: str = ""
    complete: bool = True


@dataclass
class DrcResult:
    items: list[DrcItem]
    log: Path
    regions: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        """At most tolerances.drc_items_max items (the spec's limit, as the block's verdict)."""
        from ..spec import spec
        return len(self.items) <= int(spec("tolerances.drc_items_max"))

    def by_rule(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for it in self.items:
            out[it.rule] = out.get(it.rule, 0) + 1
        return out

    def for_region(self, key: str) -> list[DrcItem]:
        out = []
        for it in self.items:
            for (x0, y0, x1, y1) in self.regions.get(key, []):
                if x0 - 1e-3 <= it.x <= x1 + 1e-3 and y0 - 1e-3 <= it.y <= y1 + 1e-3:
                    out.append(it)
                    break
        return out


_NUM = r"-?\d+(?:\.\d+)?"


def _location(item: ET.Element) -> tuple[float, float]:
    """Mean of the points of the item's first value holding coordinates (um)."""
    for v in item.iter("value"):
        nums = re.findall(_NUM, v.text or "")
        if len(nums) >= 2:
            xs = [float(n) for n in nums[0::2]]
            ys = [float(n) for n in nums[1::2]]
            return sum(xs) / len(xs), sum(ys) / len(ys)
    return float("nan"), float("nan")


def _rdb_cells(root: ET.Element) -> dict[str, tuple[str, str, list[tuple[str, db.DCplxTrans]]]]:
    """<cells> of a lyrdb: qname -> (layout cell name, variant, [(parent qname, trans)]).

    KLayout names a cell in <item>/<cell> and <ref>/<parent> by its qname, "name" or
    "name:variant"; a <ref>'s trans maps the cell's frame into the parent's. The kit's
    report merger (run_drc.py _rename_plain_variants) renames the plain cell of a name
    that also has variants to "name:org" with an empty <variant>.
    """
    out = {}
    for c in root.iterfind("cells/cell"):
        name = (c.findtext("name") or "").strip()
        var = (c.findtext("variant") or "").strip()
        refs = [((r.findtext("parent") or "").strip(), db.DCplxTrans.from_s((r.findtext("trans") or "").strip()))
                for r in c.iterfind("references/ref")]
        base = name[:-len(":org")] if not var and name.endswith(":org") else name
        out[f"{name}:{var}" if var else name] = (base, var or name[len(base) + 1:], refs)
    return out


def _rdb_paths(cells: dict, qname: str, seen: tuple = ()) -> list[db.DCplxTrans]:
    """Transformations from cell qname's frame to the root (a cell without references)."""
    if qname in seen:
        raise ValueError(f"lyrdb cell references loop through {qname}")
    refs = cells[qname][2]
    if not refs:
        return [db.DCplxTrans()]
    return [up * t for parent, t in refs for up in _rdb_paths(cells, parent, seen + (qname,))]


def _placements(layout: db.Layout, top: db.Cell, target: db.Cell) -> list[db.DCplxTrans]:
    """Every placement (um) of target under top, through any depth and instance arrays."""
    out: list[db.DCplxTrans] = []
    holds = {ci for ci in top.called_cells() if target.cell_index() in
             layout.cell(ci).called_cells()} | {top.cell_index()}

    def walk(cell: db.Cell, t: db.DCplxTrans) -> None:
        for inst in cell.each_inst():
            ci = inst.cell_index
            if ci != target.cell_index() and ci not in holds:
                continue
            for et in inst.dcell_inst.each_cplx_trans():
                if ci == target.cell_index():
                    out.append(t * et)
                else:
                    walk(layout.cell(ci), t * et)
    walk(top, db.DCplxTrans())
    return sorted(out, key=lambda t: (t.disp.y, t.disp.x, str(t)))


def parse_lyrdb(path: Path, gds: Path | None = None) -> list[DrcItem]:
    """Every <item> of a KLayout report database, with its rule and a location in um in
    the top cell's frame.

    The kit's deep-mode report gives an item in the frame of the cell it was found in
    (<item>/<cell>); items in the top cell are kept as they are. A cell's <references>
    hold ONE placement only (KLayout's rdbUtils records the first instance it meets,
    relative to the top), while deep mode puts an item into a cell only when it holds in
    every placement of that cell. So with gds (the layout that was checked) an item
    yields one DrcItem per placement of its cell, all of them; without it, one per
    recorded reference (complete=False). A cell variant ("name:variant") holds for its
    own placements only, which the GDS cannot tell apart: its recorded reference is used
    (complete=False).
    """
    root = ET.parse(path).getroot()
    cats = root.find("categories")
    top_name = (root.findtext("top-cell") or "").strip()
    if root.tag != "report-database" or cats is None or not len(cats) or not top_name:
        raise ValueError(f"{path}: not a whole KLayout report database (its rule categories or its top "
                         f"cell missing); run the DRC again")
    cells = _rdb_cells(root)
    layout = top = None
    if gds is not None:
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(top_name)
        if top is None:
            raise ValueError(f"top cell {top_name!r} of {path} not in {gds}")
    placed: dict[str, tuple[list[db.DCplxTrans], bool]] = {}
    items = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        x, y = _location(item)
        qname = (item.findtext("cell") or "").strip()
        if qname and qname != top_name and qname not in cells:
            raise ValueError(f"{path}: item cell {qname!r} not in <cells>")
        if not qname or qname == top_name or not cells[qname][2]:
            items.append(DrcItem(cat, x, y))        # in the top (a root): as it stands
            continue
        if qname not in placed:
            recorded = _rdb_paths(cells, qname)
            base, var, _ = cells[qname]
            if top is None or var:
                placed[qname] = (recorded, False)
            else:
                target = layout.cell(base)
                every = _placements(layout, top, target) if target is not None else []
                for r in recorded:
                    if not any((r.inverted() * t).is_unity() for t in every):
                        raise ValueError(f"{path}: {qname} placed at {r} in the report, "
                                         f"not in {gds} (another layout?)")
                placed[qname] = (every, True)
        trans, complete = placed[qname]
        for t in trans:
            p = t * db.DPoint(x, y)
            items.append(DrcItem(cat, round(p.x, 6), round(p.y, 6), qname, (x, y), str(t), complete))
    return items


def run_drc(gds: Path, top: str, run_dir: Path, mp: int = 1) -> DrcResult:
    """Run the kit's run_drc.py with --no_density; parse its full lyrdb, every item
    located in gds's top cell frame (one per placement of its cell).

    mp=1 (the default) runs the kit's whole rule deck in one KLayout process and its
    extra rules (sg13g2_maximal) in a second, one after the other; mp=N > 1 starts one
    KLayout process per rule table (38 of them), N at a time, each reading the layout and
    the deck again. The same 862 rules are checked either way (the lyrdb's categories,
    compared on uts_dec5to32_conv). Measured 2026-12-21 on d195c23's layouts, one run
    each: on that macro mp=1 took 65 CPU-s (one core) against 225 s on two cores for
    mp=2; on the routed block 258 s on one core against 269 s on two. With mp=1 the kit
    writes into the current folder, so it runs in run_dir."""
    script = pdk.drc_script()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [pdk.kit_python(), str(script), f"--path={Path(gds).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--mp={mp}"]
    proc = subprocess.run(cmd, env=pdk.tool_env(), capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "run_drc.log"
    log.write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC produced no report for {top} (exit {proc.returncode}); "
                           f"see {log}")
    return DrcResult(parse_lyrdb(dbs[0], gds), log)


# --- benches ---------------------------------------------------------------

def _abut_sequence(names: list[str]) -> list[str]:
    """A sequence holding every ordered pair of cells side by side."""
    return [names[i] for i in euler_pairs(len(names))]


def bench_layout(specs: list[CellSpec], row_sites: int = 120,
                 extra_gds: list[tuple[Path, list[str]]] | None = None) -> tuple[db.Layout, db.Cell, dict]:
    """Build the DRC bench. Returns (layout, top, regions{key: [boxes in um]}).

    extra_gds: foreign cells (e.g. sg13g2_stdcell) to mix into the abutment array.
    (The planted DRC faults are drawn by tests/test_drc.py on layouts of its own.)
    """
    ly = db.Layout()
    ly.dbu = 0.001
    cells: dict[str, db.Cell] = {}
    for spec in specs:
        cells[spec.name] = draw(spec, ly)
    tap = cells.get("uts_tap") or draw(get("uts_tap"), ly)
    cells["uts_tap"] = tap
    widths = {n: c.dbbox().width() for n, c in cells.items()}
    for n, c in cells.items():   # width from prBoundary (cells overhang it)
        pr = db.Region(c.begin_shapes_rec(ly.layer(*S.PRBOUNDARY))).bbox()
        widths[n] = pr.width() * ly.dbu
    foreign = []
    for path, names in extra_gds or []:
        tmp = db.Layout()
        tmp.read(str(path))
        for nm_ in names:
            src = tmp.cell(nm_)
            if src is None:
                raise KeyError(f"{nm_} not in {path}")
            dst = ly.create_cell(nm_)
            dst.copy_tree(src)
            cells[nm_] = dst
            pr = db.Region(dst.begin_shapes_rec(ly.layer(*S.PRBOUNDARY))).bbox()
            widths[nm_] = pr.width() * ly.dbu
            foreign.append(nm_)
    top = ly.create_cell("drc_bench")
    regions: dict[str, list] = {}
    H = S.HEIGHT
    row = 0

    def place(name, x, r):
        # N rows at even r; FS rows (mirrored about x axis) at odd r, origin at top
        if r % 2 == 0:
            t = db.DCplxTrans(1, 0, False, x, r * H)
        else:
            t = db.DCplxTrans(1, 0, True, x, (r + 1) * H)
        top.insert(db.DCellInstArray(cells[name].cell_index(), t))

    # 1. each cell between taps, one per row pair (rows 2 apart so slots are separate)
    for spec in specs:
        x = 0.0
        for nm_ in ("uts_tap", spec.name, "uts_tap"):
            place(nm_, x, row)
            x += widths[nm_]
        regions.setdefault(f"tapped:{spec.name}", []).append(
            (-0.5, row * H - 0.5, x + 0.5, (row + 1) * H + 0.5))
        row += 2
    # 2. abutment array
    seq = _abut_sequence([s.name for s in specs] + foreign)
    y0 = row * H
    x = 0.0
    r = row
    line = []
    for nm_ in seq:
        if x + widths[nm_] > row_sites * S.SITE and line:
            x = 0.0
            r += 1
            line = []
        place(nm_, x, r)
        line.append(nm_)
        x += widths[nm_]
    regions["abutment"] = [(-0.5, y0 - 0.5, row_sites * S.SITE + 20, (r + 1) * H + 0.5)]
    return ly, top, regions


def check(specs: list[CellSpec], run_dir: Path | None = None, mix_kit: bool = True) -> DrcResult:
    run_dir = run_dir or BUILD / "drc"
    extra = []
    if mix_kit:
        kit = pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
        extra.append((kit, KIT_NEIGHBOURS))
    ly, top, regions = bench_layout(specs, extra_gds=extra)
    gds = atomic_write_gds(ly, run_dir / "drc_bench.gds", top)
    res = run_drc(gds, "drc_bench", run_dir)
    res.regions = regions
    return res


# kit cells used only as neighbours in the abutment array (test objects)
KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_or2_1", "sg13g2_dfrbp_1", "sg13g2_fill_1"]
