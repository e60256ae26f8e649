"""Kit DRC (KLayout run_drc.py, --no_density) in one batch.

Test benches built here (one GDS, one kit start-up):
- each cell placed between two uts_tap cells, in its own row slot;
- an abutment array: a sequence in which every ordered pair of cells sits side by
  side, folded into rows that alternate N and FS orientation, rows abutting on
  their shared rails as a placer builds them.
Violations are counted from the <item> entries of the lyrdb (never from the log's
summary line) and attributed to the placement whose box holds them.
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
    rule: str
    x: float
    y: float


@dataclass
class DrcResult:
    items: list[DrcItem]
    log: Path
    regions: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.items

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


def parse_lyrdb(path: Path) -> list[DrcItem]:
    """Every <item> of a KLayout report database, with its rule and a location."""
    tree = ET.parse(path)
    items = []
    for item in tree.getroot().iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        x = y = float("nan")
        for v in item.iter("value"):
            nums = re.findall(_NUM, v.text or "")
            if len(nums) >= 2:
                xs = [float(n) for n in nums[0::2]]
                ys = [float(n) for n in nums[1::2]]
                x, y = sum(xs) / len(xs), sum(ys) / len(ys)
                break
        items.append(DrcItem(cat, x, y))
    return items


def run_drc(gds: Path, top: str, run_dir: Path, mp: int = 2) -> DrcResult:
    """Run the kit's run_drc.py with --no_density; parse its full lyrdb."""
    script = pdk.drc_script()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [pdk.kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--mp={mp}"]
    proc = subprocess.run(cmd, env=pdk.tool_env(), capture_output=True, text=True)
    log = run_dir / "run_drc.log"
    log.write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC produced no report for {top} (exit {proc.returncode}); "
                           f"see {log}")
    return DrcResult(parse_lyrdb(dbs[0]), log)


# --- benches ---------------------------------------------------------------

def _abut_sequence(names: list[str]) -> list[str]:
    """A sequence holding every ordered pair of cells side by side."""
    return [names[i] for i in euler_pairs(len(names))]


def bench_layout(specs: list[CellSpec], row_sites: int = 120,
                 extra_gds: list[tuple[Path, list[str]]] | None = None,
                 damage=None) -> tuple[db.Layout, db.Cell, dict]:
    """Build the DRC bench. Returns (layout, top, regions{key: [boxes in um]}).

    extra_gds: foreign cells (e.g. sg13g2_stdcell) to mix into the abutment array.
    damage: optional callable(layout, cells{name: db.Cell}) applied before placing,
    used by negative tests.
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
    if damage is not None:
        damage(ly, cells)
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


def check(specs: list[CellSpec], run_dir: Path | None = None, damage=None,
          mix_kit: bool = True) -> DrcResult:
    run_dir = run_dir or BUILD / "drc"
    extra = []
    if mix_kit:
        kit = pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
        extra.append((kit, KIT_NEIGHBOURS))
    ly, top, regions = bench_layout(specs, extra_gds=extra, damage=damage)
    gds = atomic_write_gds(ly, run_dir / "drc_bench.gds", top)
    res = run_drc(gds, "drc_bench", run_dir)
    res.regions = regions
    return res


# kit cells used only as neighbours in the abutment array (test objects)
KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_or2_1", "sg13g2_dfrbp_1", "sg13g2_fill_1"]
