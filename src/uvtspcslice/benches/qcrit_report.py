"""`make qcrit` (use case 2): the critical charge of every storage node of the ten
flip-flops, the OR4s, the decoder macros' row OR4 and predecoder line, and the kit's
sg13g2_dfrbp_1, in parallel, into reports/qcrit.md; and that report read back as
the committed table the checks hold new runs to.

Columns (spec [qcrit]): each corner of `corners` at its own temperature, the dynamic
nodes at `dynamic_corner` and `dynamic_temp_c`, and `sensitivity_corner` with the
slower tail `tf_sensitivity_ps`. Beside them each node's extracted capacitance and
its spacing to the nearest other storage node of its cell, read from the layout.
"""
from __future__ import annotations

import json
import re
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import BUILD, NETLISTS, ROOT, pdk
from ..spec import spec
from ..storage import nodes as storage_nodes
from ..util import atomic_write, cpus
from . import qcrit as Q

REPORT = ROOT / "reports" / "qcrit.md"
FLOPS = [f"uts_{f}_{v}_x1" for f in ("dff", "dffr", "dffs", "dffe", "sdffr") for v in ("conv", "dio")]
GATES = ["uts_or4_conv_x1", "uts_or4_dio_x1"]
KIT = "sg13g2_dfrbp_1"
MACRO_VARIANTS = ("conv", "dio")
PHASE = {1: "CLK high", 0: "CLK low"}


@dataclass(frozen=True)
class Column:
    name: str
    corner: str
    temp: float | None
    tf: float
    dynamic_only: bool


def columns() -> list[Column]:
    cs = [Column(c, c, None, Q.TF, False) for c in spec("qcrit.corners")]
    dc, dt = spec("qcrit.dynamic_corner"), float(spec("qcrit.dynamic_temp_c"))
    cs.append(Column(f"{dc} {dt:g} C", dc, dt, Q.TF, True))
    sc = spec("qcrit.sensitivity_corner")
    cs.append(Column(f"{sc} tf {Q.TF_SENSITIVITY * 1e12:g} ps", sc, None, Q.TF_SENSITIVITY, False))
    return cs


# -- the cells: extracted netlists, schematics, models --------------------------------
def cell_inputs(cell: str):
    """(CellSpec, extracted netlist, schematic text, Verilog model files) of a cell."""
    from ..build import gds_path
    from ..verify.extract import extract
    if cell == KIT:
        from .kit_compare import kit_netlist
        from .kit_compare_ff import PEER_SPEC
        v = pdk.stdcell_dir() / "verilog"
        return (PEER_SPEC, kit_netlist(KIT), (pdk.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text(),
                [v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"])
    from ..library import get
    return get(cell), extract(gds_path(cell), cell), (NETLISTS / f"{cell}.sp").read_text(), None


def cell_gds(cell: str) -> Path:
    from ..build import gds_path
    return pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds" if cell == KIT else gds_path(cell)


def _cell_job(cell: str, col: Column) -> tuple[str, str, list[dict]]:
    spec_, net, sch, model = cell_inputs(cell)
    only = tuple(n.name for n in storage_nodes(cell) if n.kind == "dynamic") if col.dynamic_only else None
    rows = Q.run_cell(spec_, net, col.corner, BUILD / "qcrit" / cell / _slug(col.name), temp=col.temp,
                      tf=col.tf, schematic=sch, only=only, model=model)
    return cell, col.name, [asdict(r) for r in rows]


def macro_spec(variant: str):
    from ..macro import MacroSpec
    return MacroSpec(5, variant)


def macro_netlist(ms) -> Path:
    from ..macro import macro_dir
    return macro_dir(ms) / "pex" / f"{ms.name}.pex.spice"


def _macro_job(variant: str, k: int, col: Column) -> tuple[str, str, dict]:
    ms = macro_spec(variant)
    mb = Q.MacroBench(ms, macro_netlist(ms))
    case = mb.cases[k]
    row = Q.run_macro_case(ms, macro_netlist(ms), case, col.corner,
                           BUILD / "qcrit" / ms.name / f"case{k}" / _slug(col.name), temp=col.temp, tf=col.tf, mb=mb)
    d = asdict(row)
    d["node"] = macro_node_label(mb, case)
    return ms.name, col.name, d


def macro_node_label(mb, case) -> str:
    """How the report names a struck node inside the macro: the leaf's role and node."""
    return f"{'row OR4' if case.inst == mb.row else 'predecoder'} {case.node}"


def _slug(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9]+", "_", text).strip("_")


# -- the run ------------------------------------------------------------------------------
def run_all(cells: list[str] | None = None, macros: tuple[str, ...] = MACRO_VARIANTS,
            workers: int | None = None) -> dict:
    """Every (cell or macro case, column) job in parallel; progress a line per finished
    job and at least one a minute. Returns the results (also build/qcrit/results.json)."""
    from ..macro import macro_dir, write
    from ..verify.extract import extract
    cells = FLOPS + GATES + [KIT] if cells is None else cells
    cols = columns()
    for c in cells:                       # extract once, before the workers share the netlists
        cell_inputs(c)
    jobs = []
    for c in cells:
        for col in cols:
            if col.dynamic_only and not any(n.kind == "dynamic" for n in storage_nodes(c)):
                continue
            jobs.append((_cell_job, (c, col)))
    for v in macros:
        ms = macro_spec(v)
        gds, _ = write(ms)
        extract(gds, ms.name, macro_dir(ms) / "pex")
        for k in range(len(Q.MacroBench(ms, macro_netlist(ms)).cases)):
            jobs += [(_macro_job, (v, k, col)) for col in cols]
    res: dict = {"cells": {}, "macros": {}}
    n = workers or cpus()
    print(f"  {len(jobs)} critical-charge jobs on {min(n, len(jobs))} workers", flush=True)
    with ProcessPoolExecutor(max_workers=min(n, len(jobs))) as ex:
        jobs_of = {ex.submit(f, *a): a for f, a in jobs}
        pending, done_n, failed = set(jobs_of), 0, []
        while pending:
            done, pending = wait(pending, timeout=60, return_when=FIRST_COMPLETED)
            for fut in done:
                done_n += 1
                try:
                    name, col, rows = fut.result()
                except Exception as e:       # the other jobs go on; named at the end
                    failed.append(f"{jobs_of[fut]}: {e}")
                    print(f"  [{done_n}/{len(jobs)}] FAILED {jobs_of[fut]}: {e}", flush=True)
                    continue
                if isinstance(rows, list):
                    res["cells"].setdefault(name, {})[col] = rows
                else:
                    res["macros"].setdefault(name, {}).setdefault(col, []).append(rows)
                print(f"  [{done_n}/{len(jobs)}] {name} {col}", flush=True)
            if not done:
                print(f"  ... {done_n}/{len(jobs)} done, {len(pending)} running", flush=True)
    res["physical"] = physical(cells, macros)
    atomic_write(BUILD / "qcrit" / "results.json", json.dumps(res, indent=1))
    if failed:
        raise RuntimeError(f"{len(failed)} critical-charge jobs failed (the others are in "
                           f"{BUILD / 'qcrit' / 'results.json'}): " + "; ".join(failed))
    return res


def physical(cells: list[str], macros: tuple[str, ...]) -> dict:
    """{cell or macro: {node label: {"cap": fF, "spacing": um, "nearest": node}}}."""
    from ..verify.netmatch import net_map
    from ..verify.spacing import node_spacing
    out: dict = {}
    for c in cells:
        _, net, sch, _ = cell_inputs(c)
        text = net.read_text()
        names = net_map(sch, c, text)
        listed = [n.name for n in storage_nodes(c)]
        sp = node_spacing(cell_gds(c), c, sch, listed)
        out[c] = {n: {"cap": Q.node_cap(subckt_text(text, c), names[n]), "spacing": sp[n][0],
                      "nearest": sp[n][1]} for n in listed}
    for v in macros:
        ms = macro_spec(v)
        text = macro_netlist(ms).read_text()
        mb = Q.MacroBench(ms, macro_netlist(ms))
        top = subckt_text(text, ms.name)
        d = out[ms.name] = {}
        for case in mb.cases:
            label = macro_node_label(mb, case)
            if label in d:
                continue
            names = net_map((NETLISTS / f"{case.cell}.sp").read_text(), case.cell, text)
            listed = [n.name for n in storage_nodes(case.cell)]
            sp = node_spacing(cell_gds(case.cell), case.cell, (NETLISTS / f"{case.cell}.sp").read_text(), listed)
            inst_net = top_net(text, ms.name, case.inst, case.cell, names[case.node])
            cap = Q.node_cap(subckt_text(text, case.cell), names[case.node]) + Q.node_cap(top, inst_net)
            d[label] = {"cap": cap, "spacing": sp[case.node][0], "nearest": sp[case.node][1]}
    return out


def subckt_text(text: str, name: str) -> str:
    """The lines of one subckt of a SPICE text."""
    out, inside = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == name
        if inside:
            out.append(line)
        if low.startswith(".ends"):
            inside = False
    return "\n".join(out) + "\n"


def top_net(text: str, top: str, inst: str, cell: str, leaf_net: str) -> str:
    """The net of subckt `top` that instance `inst` (of `cell`) ties to its port
    `leaf_net`."""
    from ..netlist import subckt_ports
    cell_, nets = Q._instances(text, top)[inst]
    return nets[subckt_ports(text, cell).index(leaf_net)]


# -- the report ------------------------------------------------------------------------------
def fmt(q: float | None) -> str:
    return f"> {Q.Q_HIGH:g}" if q is None else f"{q:.1f}"


def tables(res: dict) -> dict[str, dict[tuple, dict[str, float | None]]]:
    """{cell or macro: {(node, value, phase): {column: fC or None}}} of a result."""
    out: dict = {}
    for kind in ("cells", "macros"):
        for name, cols in res[kind].items():
            t = out.setdefault(name, {})
            for col, rows in cols.items():
                for r in rows:
                    if r["value"] not in (0, 1):
                        continue
                    key = (r["node"], r["value"], r["phase"])
                    cur = t.setdefault(key, {})
                    old = cur.get(col, "unset")
                    q = r["qcrit"]
                    if old == "unset" or (q is not None and (old is None or q < old)):
                        cur[col] = q
    return {name: dict(sorted(out[name].items(), key=lambda kv: _row_order(name, kv[0])))
            for name in sorted(out, key=_name_order)}


def _name_order(name: str) -> tuple[int, str]:
    known = FLOPS + GATES + [KIT] + [macro_spec(v).name for v in MACRO_VARIANTS]
    return (known.index(name) if name in known else len(known), name)


def _row_order(name: str, key: tuple) -> tuple:
    """Rows in the storage list's order (cells) or by name (macro nodes), CLK high
    first, 0 before 1."""
    node, value, phase = key
    try:
        order = [n.name for n in storage_nodes(name)]
    except KeyError:
        order = []
    return (order.index(node) if node in order else len(order), node, -phase, value)


def least_at(res: dict, name: str, key: tuple, col: str) -> str:
    kind = "cells" if name in res["cells"] else "macros"
    rows = [r for r in res[kind][name].get(col, []) if (r["node"], r["value"], r["phase"]) == key]
    best = min(rows, key=lambda r: (r["qcrit"] is None, r["qcrit"] or 0), default=None)
    return best["config"] if best else ""


def write_report(res: dict, path: Path = REPORT, run: dict | None = None) -> Path:
    """reports/qcrit.md from the measured results; run: the run that measured them
    (runstamp.stamp; default: this one)."""
    from ..runstamp import line, stamp
    run = run or stamp("python -m uvtspcslice qcrit")
    cols = [c.name for c in columns()]
    tab = tables(res)
    phys = res["physical"]
    L = ["# Critical charge of the storage nodes (use case 2)", "",
         f"Written by `make qcrit` (src/uvtspcslice/benches/qcrit.py, qcrit_report.py) from the Magic-extracted "
         f"netlists. A double-exponential current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), tr = "
         f"{Q.TR * 1e12:g} ps, tf = {Q.TF * 1e12:g} ps (spec [qcrit]: the project's choice, in the range "
         f"bulk-CMOS single-event studies use; the last Qcrit column has tf = {Q.TF_SENSITIVITY * 1e12:g} ps), "
         f"is injected at the node's extracted net {spec('qcrit.strike_at_frac'):g} of the period after the "
         f"edge that opens the phase (the inputs take their values in the phase "
         f"{spec('qcrit.inputs_at_frac'):g} of the period after it): charge removed from a node at 1, added to "
         f"a node at 0. Upset: an output (Q, X, the word lines, SO) differs from the Verilog model's value in "
         f"Icarus at the next sampling point (the end of the phase). Qcrit is the least charge seen to upset, "
         f"bisected in {Q.ROUNDS} rounds between {Q.Q_LOW:g} and {Q.Q_HIGH:g} fC "
         f"({(Q.Q_HIGH - Q.Q_LOW) / 2 ** Q.ROUNDS:g} fC); `> {Q.Q_HIGH:g}`: the bound does not upset. "
         f"Each row is the least over the input settings in which the node holds that value in that phase "
         f"(the setting is the last column, at the first corner). Floor: {Q.FLOOR:g} fC "
         f"(spec qcrit.floor_fc).", "",
         "C: the extracted capacitance on the node's net (wire and coupling; the devices' gate and junction "
         "charge is in their models). Spacing: the least distance between the node's source/drain diffusion "
         "and that of another storage node of the same cell, read from the layout with klayout.db "
         "(verify/spacing.py); a multi-node upset needs two close. Clock phases: CLK high (evaluation, "
         "stage-1 hold) and CLK low. Inside the macro, the phase is the macro's CLK (the rows run on CLK, the "
         "predecoders on its inverse).", "", line(run, "(src/uvtspcslice/benches/qcrit.py)"), ""]
    # summary
    L += ["## Summary", "", "Least Qcrit of each cell (fC) and the node that has it.", "",
          "| cell | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    for name in tab:
        cells = []
        for c in cols:
            vals = [(v[c], k) for k, v in tab[name].items() if c in v]
            if not vals:
                cells.append("-")
                continue
            q, k = min(vals, key=lambda x: (x[0] is None, x[0] or 0))
            cells.append(f"{fmt(q)} ({k[0]}={k[1]})")
        L.append(f"| {name} | " + " | ".join(cells) + " |")
    L += ["", "Conventional against diode-stacked (least Qcrit at the first corner, fC):", "",
          "| flop | conv | dio | dio / conv |", "|---|---|---|---|"]
    first = cols[0]
    least = lambda n: min((v[first] for v in tab.get(n, {}).values() if v.get(first) is not None), default=None)
    for f in ("dff", "dffr", "dffs", "dffe", "sdffr", "or4"):
        a, b = least(f"uts_{f}_conv_x1"), least(f"uts_{f}_dio_x1")
        if a is not None and b is not None:
            L.append(f"| {f} | {a:.1f} | {b:.1f} | {b / a:.2f} |")
    a, b = least(macro_spec("conv").name), least(macro_spec("dio").name)
    if a is not None and b is not None:
        L.append(f"| decoder macro | {a:.1f} | {b:.1f} | {b / a:.2f} |")
    k = least(KIT)
    if k is not None:
        L += ["", f"The kit's static sg13g2_dfrbp_1, measured the same way, holds at least {k:.1f} fC."]
    for name in tab:
        L += ["", f"## {name}", "",
              "| node | stored | phase | " + " | ".join(f"Qcrit {c} (fC)" for c in cols)
              + " | C (fF) | spacing (um) | nearest | least at |",
              "|---|---|---|" + "---|" * len(cols) + "---|---|---|---|"]
        for key, vals in tab[name].items():
            node, value, phase = key
            p = phys.get(name, {}).get(node, {})
            sp = p.get("spacing")
            L.append(f"| {node} | {value} | {PHASE[phase]} | "
                     + " | ".join(fmt(vals[c]) if c in vals else "-" for c in cols)
                     + f" | {p.get('cap', float('nan')):.2f} | "
                     + ("-" if sp is None or sp == float("inf") else f"{sp:.2f}")
                     + f" | {p.get('nearest') or '-'} | {least_at(res, name, key, first)} |")
    odd = [f"- {name}, {col}: {r['node']} ({PHASE[r['phase']]}), {r['config']}"
           for kind in ("cells", "macros") for name, cols in res[kind].items() for col, rows in cols.items()
           for r in rows if r["value"] not in (0, 1)]
    if odd:
        L += ["", "## Nodes not at a logic level when struck", "",
              "A `-` in a table: the column does not apply (a static node at the dynamic-node "
              "temperature), or in that column no setting had the node at that value at the strike "
              "time (between the logic levels, tolerances.logic_low_frac and logic_high_frac of VDD, "
              "or not yet there), so it held no such value to upset. Found between the levels:", ""] + odd
    probs = report_problems(tab)
    L += ["", "## Checks", ""]
    L += [f"- FAIL {p}" for p in probs] or [f"- every Qcrit is at least the floor, {Q.FLOOR:g} fC"]
    return atomic_write(path, "\n".join(L) + "\n")


def report_problems(tab: dict) -> list[str]:
    """The floor over every cell's table, each row named by its cell."""
    out = []
    for name, rows in tab.items():
        for key, vals in rows.items():
            out += [f"{name} {p}" for p in Q.floor_problems({(key, c): q for c, q in vals.items()})]
    return out


_ROW = re.compile(r"^\|\s*(\S.*?)\s*\|\s*([01])\s*\|\s*(CLK high|CLK low)\s*\|(.*)$")


def committed(text: str | None = None) -> dict[str, dict[tuple, dict[str, float | None]]]:
    """The committed report read back: {cell: {(node, value, phase): {column: fC or
    None (above the bound)}}}; a '-' cell (not run in that column) is left out."""
    text = REPORT.read_text() if text is None else text
    out: dict = {}
    name, head = None, []
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            head = []
            continue
        if line.startswith("| node |") and name:
            head = [h.strip() for h in line.strip().strip("|").split("|")]
            continue
        m = _ROW.match(line)
        if m and name and head:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            key = (cells[0], int(cells[1]), 1 if cells[2] == "CLK high" else 0)
            vals = {}
            for h, c in zip(head, cells):
                mm = re.fullmatch(r"Qcrit (.+) \(fC\)", h)
                if not mm or c == "-":
                    continue
                vals[mm.group(1)] = None if c.startswith(">") else float(c)
            out.setdefault(name, {})[key] = vals
    return out


def changes(new: dict, old: dict) -> list[str]:
    """Every cell's table (`tables`) against the committed one (`committed`), column by
    column (qcrit.table_problems: the same rows, each within its tolerance), each
    problem named by its cell and column; a cell or column on one side only too."""
    out = [f"{n}: not in the committed table" for n in new if n not in old]
    out += [f"{n}: in the committed table, not measured" for n in old if n not in new]
    for n in (n for n in new if n in old):
        cols = {c for v in new[n].values() for c in v} | {c for v in old[n].values() for c in v}
        for c in sorted(cols):
            out += [f"{n}, {c}: {p}" for p in Q.table_problems(column_table(new[n], c), column_table(old[n], c))]
    return out


def column_table(table: dict, col: str) -> dict[tuple, float | None]:
    """One column of a cell's table: {(node, value, phase): fC or None}."""
    return {k: v[col] for k, v in table.items() if col in v}
