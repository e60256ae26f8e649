"""Kit LVS (KLayout sg13g2.lvs through run_lvs.py, deep mode).

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read from
its log: a PASS needs both the comparator's "Netlists match" line and the summary's
"Comparison mode: PASS"; anything else is a failure.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, NETLISTS, pdk
from ..netlist import to_cdl


@dataclass
class LvsResult:
    match: bool
    verdict: str
    log: Path
    detail: str = ""           # a batch item's reason (run_lvs_batch)

    def __bool__(self):
        return self.match


def parse_verdict(text: str) -> tuple[bool, str]:
    if "Netlists don't match" in text or "FAIL (netlists do not match)" in text:
        return False, "mismatch"
    if re.search(r"Comparison mode: PASS", text) and "Netlists match" in text:
        return True, "match"
    m = re.search(r"(ERROR.*)", text)
    return False, ("error: " + m.group(1)[:200]) if m else "no verdict in log"


def run_lvs(gds: Path, top: str, schematic: Path, run_dir: Path) -> LvsResult:
    """Compare the layout's top cell with its schematic (netlists/, M-device CDL, written
    apart from the layout)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cdl = run_dir / f"{top}.cdl"
    cdl.write_text(to_cdl(schematic.read_text()))
    cmd = [pdk.kit_python(), str(pdk.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, env=pdk.tool_env(), capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    for log in run_dir.glob("*.log"):
        text += log.read_text(errors="replace")
    log = run_dir / "run_lvs.log"
    log.write_text(text)
    ok, verdict = parse_verdict(text)
    return LvsResult(ok, verdict, log)


def check_cell(name: str, gds: Path | None = None, run_dir: Path | None = None) -> LvsResult:
    gds = gds or BUILD / "gds" / f"{name}.gds"
    sch = NETLISTS / f"{name}.sp"
    if not sch.exists():
        raise FileNotFoundError(f"no schematic {sch}; write netlists/{name}.sp")
    return run_lvs(gds, name, sch, run_dir or BUILD / "lvs" / name)


# -- many layouts in one kit run ------------------------------------------------------------
# The kit LVS starts KLayout and its deck each run (about 17 s of a cell's 18, measured
# 2026-12-21); one run over many cells pays that once. Each item's layout hierarchy and
# schematic are renamed with a suffix of their own (so two copies of a cell, an intact one
# and a damaged one, sit side by side), placed apart under one top cell, and every label
# of the item's top cell is repeated in the batch's top, so that each of its pins is a pin
# of its circuit there. The comparator reports per circuit: an item matches when its top
# circuit and every circuit under it match, and each of its top circuit's schematic pins
# pairs with the layout pin of the same name (the check the kit's strict port mode makes on
# a top cell run alone: a label on the wrong net fails it). Every VSS is one net (the
# substrate joins them) in both netlists.

BATCH_TOP = "lvs_batch"
_SUFFIX = "__b{k}"


def batch_name(top: str, k: int) -> str:
    """The name item k's top cell (and circuit) has in a batch run."""
    return top + _SUFFIX.format(k=k)


def batch_lvsdb(run_dir: Path) -> Path:
    """The lvsdb a batch run in run_dir writes (its netlists and cross-reference)."""
    return run_dir / "run" / f"{BATCH_TOP}.lvsdb"


def _rename_schematic(text: str, suffix: str) -> tuple[str, dict[str, str]]:
    """Every subckt the text defines renamed name+suffix, in its .SUBCKT line and in
    each X line that instantiates it (the last token that is no parameter)."""
    defined = {m.group(1).lower(): m.group(1)
               for m in re.finditer(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)}
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT":
            tok[1] = tok[1] + suffix
            line = " ".join(tok)
        elif tok and tok[0][:1] in "Xx":
            k = max(i for i, t in enumerate(tok) if "=" not in t)
            if k > 0 and tok[k].lower() in defined:
                tok[k] = tok[k] + suffix
                line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n", {v.lower(): v + suffix for v in defined.values()}


def batch_layout(items: list[tuple[str, Path, str]], out: Path) -> dict[str, tuple[str, list[tuple[str, str]]]]:
    """The batch's GDS: item k's top cell and every cell under it renamed <name>__b<k>,
    placed in a column 10 um apart, each label of its top cell repeated in the batch top
    (named b<k>_<label>; VSS stays VSS). Returns {item: (its renamed top, [(label, batch
    net)])}."""
    import klayout.db as db
    from ..build import atomic_write_gds
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(BATCH_TOP)
    y = 0.0
    placed = {}
    for k, (name, gds, cell) in enumerate(items):
        src = db.Layout()
        src.read(str(gds))
        c = src.cell(cell)
        if c is None:
            raise ValueError(f"{gds}: no cell {cell} (the item {name!r} of the LVS batch)")
        suffix = _SUFFIX.format(k=k)
        for ci in [c.cell_index()] + list(c.called_cells()):
            src.cell(ci).name = src.cell(ci).name + suffix
        dst = ly.create_cell(c.name)
        dst.copy_tree(c)
        box = dst.dbbox()
        t = db.DTrans(-box.left, y - box.bottom)
        top.insert(db.DCellInstArray(dst.cell_index(), t))
        nets = []
        for li in ly.layer_indexes():
            for s in dst.shapes(li).each():
                if s.is_text():
                    label = s.dtext.string
                    net = "VSS" if label.upper() == "VSS" else f"b{k}_{label}"
                    top.shapes(li).insert(db.DText(net, t * s.dtext.trans))
                    nets.append((label, net))
        placed[name] = (dst.name, nets)
        y += box.height() + 10.0
    atomic_write_gds(ly, out, top)
    return placed


def _lvsdb_circuits(text: str) -> dict:
    """From a KLayout lvsdb: each side's circuits with their pin names in order
    ({'layout'|'reference': {circuit: [pin name]}}) and the cross-reference
    {(layout circuit, reference circuit): (status, [(layout pin, reference pin, status)])}."""
    import re as _re
    sections = {"layout": None, "reference": None, "xref": None}
    lines = text.splitlines()
    where = None
    circuits = {"layout": {}, "reference": {}}
    xref = {}
    cur = None
    for line in lines:
        if line.startswith("J("):
            where = "layout"
            continue
        if line.startswith("H("):
            where = "reference"
            continue
        if line.startswith("Z("):
            where = "xref"
            continue
        m = _re.match(r"^ X\((\S+?)(?:\s+(\S+)\s+(\S+))?\s*$", line)
        if m and where in ("layout", "reference"):
            cur = circuits[where].setdefault(m.group(1), [])
            continue
        if m and where == "xref":
            a, b, st = m.group(1), m.group(2), m.group(3)
            cur = xref.setdefault((a, b), [st, []])
            continue
        if where in ("layout", "reference") and cur is not None:
            p = _re.match(r"^  P\((\d+) I\((.*)\)\)\s*$", line)
            if p:
                cur.append(p.group(2))
        elif where == "xref" and cur is not None:
            p = _re.match(r"^   P\((\S+) (\S+) (\S+)\)\s*$", line)
            if p:
                cur[1].append((p.group(1), p.group(2), p.group(3)))
    del sections
    return {"layout": circuits["layout"], "reference": circuits["reference"],
            "xref": {k: (v[0], v[1]) for k, v in xref.items()}}


def _item_verdict(db_: dict, top: str, suffix: str) -> tuple[bool, str]:
    """An item's verdict from the parsed lvsdb: (match, why not)."""
    mine = {k: v for k, v in db_["xref"].items() if k[0] and k[0].endswith(suffix)}
    pair = next(((k, v) for k, v in mine.items() if k[0] == top), None)
    if pair is None:
        return False, f"no comparison of {top} in the lvsdb"
    bad = [f"{a}: {st}" for (a, _), (st, _) in mine.items() if st != "1"]
    if bad:
        return False, "circuits that do not match: " + ", ".join(sorted(bad))
    (a, b), (_, pins) = pair
    lay, ref = db_["layout"].get(a, []), db_["reference"].get(b, [])
    wrong = []
    for pa, pb, st in pins:
        ln = lay[int(pa)] if pa.isdigit() and int(pa) < len(lay) else None
        rn = ref[int(pb)] if pb.isdigit() and int(pb) < len(ref) else None
        if st != "1" or ln is None or rn is None or ln.upper() != rn.upper():
            wrong.append(f"layout pin {ln} with schematic pin {rn}")
    if wrong or len(pins) != len(ref):
        return False, "pins: " + ("; ".join(wrong) or f"{len(pins)} of {len(ref)} schematic pins paired")
    return True, ""


def run_lvs_batch(items: list[tuple[str, Path, str, Path]], run_dir: Path) -> dict[str, LvsResult]:
    """The kit LVS of several layouts in one run: items (name, gds, top cell, schematic)
    -> {name: LvsResult}, each item's verdict its own (see above). A run that gives no
    cross-reference fails every item."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    names = [n for n, *_ in items]
    if len(set(names)) != len(names):
        raise ValueError(f"LVS batch items need distinct names: {names}")
    placed = batch_layout([(n, g, t) for n, g, t, _ in items], run_dir / f"{BATCH_TOP}.gds")
    parts, inst, ports = [], [], ["VSS"]
    for k, (name, _, top, sch) in enumerate(items):
        text, renamed = _rename_schematic(to_cdl(Path(sch).read_text()), _SUFFIX.format(k=k))
        parts.append(text)
        from ..netlist import subckt_ports
        pins = subckt_ports(text, renamed[top.lower()])
        nets = [("VSS" if p.upper() == "VSS" else f"b{k}_{p}") for p in pins]
        ports += [n for n in nets if n != "VSS"]
        inst.append(f"Xb{k} {' '.join(nets)} {renamed[top.lower()]}")
    sch = run_dir / f"{BATCH_TOP}.sp"
    sch.write_text("".join(parts) + f".SUBCKT {BATCH_TOP} {' '.join(ports)}\n" + "\n".join(inst) + "\n.ENDS\n")
    whole = run_lvs(run_dir / f"{BATCH_TOP}.gds", BATCH_TOP, sch, run_dir / "run")
    db_path = batch_lvsdb(run_dir)
    out = {}
    if not db_path.exists():
        for name in names:
            out[name] = LvsResult(False, f"error: the batch run wrote no lvsdb ({whole.verdict})", whole.log)
        return out
    parsed = _lvsdb_circuits(db_path.read_text(errors="replace"))
    if not parsed["xref"]:
        for name in names:
            out[name] = LvsResult(False, f"error: no cross-reference in {db_path} ({whole.verdict})", whole.log)
        return out
    for k, name in enumerate(names):
        ok, why = _item_verdict(parsed, placed[name][0], _SUFFIX.format(k=k))
        out[name] = LvsResult(ok, "match" if ok else "mismatch", whole.log, why)
    return out
