"""reports/cells.md: one row per cell, from the checks run now."""
from __future__ import annotations

from collections import defaultdict

from . import REPORTS
from . import slice as S
from .checks import CheckRow
from .library import CellSpec
from .sim import CORNERS
from .spec import leak_temps
from .views.datasheet import LOAD_FF, MHZ
from .util import atomic_write

COMMAND = "make report  (python -m uvtspcslice report)"


def comparison_lines(specs: list[CellSpec]) -> list[str]:
    """Side-by-side figures against the kit cell, from the datasheet bench (tt)."""
    from .views.datasheet import load_compare
    rows = []
    for s in specs:
        if s.kind not in ("logic", "comb", "domino"):
            continue
        c = load_compare(s.name, "tt")
        r = c.ratios()
        rows.append(f"| {s.name} | {c.peer} | {r['area']:.2f} | {r['delay_rise']:.2f} | "
                    f"{r['delay_fall']:.2f} | {r['energy']:.2f} | "
                    + " | ".join(f"{r['leak_' + t]:.2f}" for t in leak_temps()) + " |")
    if not rows:
        return []
    return ["## Against the kit cell (after extraction, one bench, tt, ratios ours / kit)", "",
            "From `make views` (benches.kit_compare); details in docs/cells/<cell>.md. Delay: ours "
            "CLK->X, kit A/B->X, mean over all output edges of the every-input-pair vectors at "
            f"{MHZ}, {LOAD_FF}; energy per cycle; mean leakage over input states (ours with CLK low).", "",
            "| cell | kit cell | area | delay rise | delay fall | energy/cycle | "
            + " | ".join(f"leakage {t} C" for t in leak_temps()) + " |",
            "|---|---|---|---|---|---|" + "---|" * len(leak_temps())] + rows


def ff_comparison_lines(specs: list[CellSpec]) -> list[str]:
    """The flip-flops against sg13g2_dfrbp_1 (tt, after extraction)."""
    from .views.datasheet import load_ff_compare
    rows = []
    for s in specs:
        if s.kind != "ff":
            continue
        c = load_ff_compare(s.name, "tt")
        r = c.ratios()
        rows.append(f"| {s.name} | {r['area']:.2f} | {c.ours.clk_to_q * 1000:.0f} / {c.kit.clk_to_q * 1000:.0f} | "
                    f"{c.ours.setup * 1000:.0f} / {c.kit.setup * 1000:.0f} | {c.ours.hold * 1000:.0f} / "
                    f"{c.kit.hold * 1000:.0f} | {r['clk_cap']:.2f} | {r['energy']:.2f} | {r['leakage']:.2f} |")
    if not rows:
        return []
    return ["## Flip-flops against sg13g2_dfrbp_1 (after extraction, tt)", "",
            f"Ratios ours / kit, and ours / kit in ps for the times; energy per cycle at {MHZ} with "
            "10 % data activity; details in docs/cells/<cell>.md.", "",
            "| cell | area | clock-to-Q (ps) | setup D (ps) | hold D (ps) | CLK cap | energy/cycle | leakage |",
            "|---|---|---|---|---|---|---|---|"] + rows


def _cell_text(rows: list[CheckRow], check: str, cell: str) -> str:
    for r in rows:
        if r.check == check and r.cell == cell:
            mark = "ok" if r.ok else "FAIL"
            return f"{mark}: {r.detail}".replace("|", "\\|")     # a pipe would end the table cell
    return "-"


def variant_leakage_lines(specs: list[CellSpec]) -> list[str]:
    """Idle leakage of each conventional / diode-stacked pair (CLK low, inputs all low
    and all high, 25 and 110 C; tt process and voltage), from the kit-comparison bench."""
    from .views.datasheet import load_compare
    names = {s.name for s in specs}
    rows = []
    for s in specs:
        if s.variant != "conv" or s.kind == "ff":
            continue
        other = s.name.replace("_conv_", "_dio_")
        if other not in names:
            continue
        a, b = load_compare(s.name, "tt").ours, load_compare(other, "tt").ours
        lo = "&".join(f"!{p}" for p in s.inputs)
        hi = "&".join(s.inputs)
        cells = []
        for t in leak_temps():
            for st in (lo, hi):
                cells.append(f"{a.leakage[t][st]:.1f} / {b.leakage[t][st]:.1f}")
        rows.append(f"| {s.name.replace('_conv_', '_*_')} | " + " | ".join(cells) + " |")
    if not rows:
        return []
    return ["## Idle leakage of the variants (pW, conventional / diode-stacked)", "",
            "CLK low (clock-gated idle), tt process at 1.20 V; DC operating points after "
            "extraction (held dynamic nodes at their logical value).", "",
            "| cells | " + " | ".join(f"{t} C, inputs {w}" for t in leak_temps() for w in ("low", "high"))
            + " |", "|---|" + "---|" * (2 * len(leak_temps()))] + rows


def write(specs: list[CellSpec], rows: list[CheckRow], run: dict | None = None) -> str:
    """reports/cells.md from the check rows; run: the run that made them (runstamp.stamp;
    default: this one)."""
    from .runstamp import line, stamp
    from .views.datasheet import all_compare_lines
    run = run or stamp("python -m uvtspcslice report")
    by = defaultdict(list)
    for r in rows:
        by[r.cell].append(r)
    lines = [
        "# uvtspcslice cells: checks",
        "",
        f"Generated by `{COMMAND}`; do not edit. Kit: ihp-sg13g2, DRC `run_drc.py --no_density`, "
        "LVS `run_lvs.py --run_mode=deep`, extraction Magic `ext2spice cthresh 0`, "
        f"simulation ngspice vs Icarus on lib/uvtspcslice.v at {MHZ}.",
        "",
        line(run, "(the checks)"),
        "",
        *[x for st in all_compare_lines(specs) for x in (st, "")],
        "| cell | size (um) | DRC between taps | LVS | "
        + " | ".join(f"{c} ({k.vdd:.2f} V, {k.temp:g} C)" for c, k in CORNERS.items())
        + " | XOR vs sg13g2_stdcell |",
        "|---|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for s in specs:
        w = S.width(s.sites)
        size = f"{w:.2f} x {S.HEIGHT:.2f} ({s.sites} sites, {w * S.HEIGHT:.2f} um2)"
        drc = _cell_text(rows, "drc", s.name)
        lvs = _cell_text(rows, "lvs", s.name)
        if s.kind in ("logic", "comb", "domino", "ff"):
            per = [_cell_text(rows, f"sim {c}", s.name) for c in CORNERS]
        elif s.kind == "tie":
            per = [_cell_text(rows, f"dc {c}", s.name) for c in CORNERS]
        else:
            per = [_cell_text(rows, "dc", s.name)] + ["(no logic; DC test in the first column)"] * (len(CORNERS) - 1)
        x = _cell_text(rows, "xor", s.name)
        lines.append(f"| {s.name} | {size} | {drc} | {lvs} | " + " | ".join(per) + f" | {x} |")
    extra = [r for r in rows if r.cell not in {s.name for s in specs}]
    if extra:
        lines += ["", "| check | scope | result |", "|---|---|---|"]
        for r in extra:
            lines.append(f"| {r.check} | {r.cell} | {'ok' if r.ok else 'FAIL'}: " + r.detail.replace("|", "\\|") + " |")
    for section in (comparison_lines(specs), ff_comparison_lines(specs), variant_leakage_lines(specs)):
        if section:                      # empty only when no cell of its kind was selected
            lines += [""] + section
    bad = [r for r in rows if not r.ok]
    lines += ["", f"**{len(rows) - len(bad)} of {len(rows)} checks pass.**", ""]
    text = "\n".join(lines)
    atomic_write(REPORTS / "cells.md", text)
    return text
