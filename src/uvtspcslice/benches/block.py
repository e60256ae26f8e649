"""Our row cells and the decoder macro in a block placed and routed by OpenROAD.

flow/block/ holds the block (uts_block.v: every row cell of the library, kit logic
around them, one uts_dec5to32_conv), its SDC (500 MHz, spec clocks.block_period_ns), the ORFS config (platform
ihp-sg13g2) and the Tcl hooks it needs (macro placement, the macro's power straps,
dont_touch on our clock buffer). This module

  prepare()      writes what the flow reads from build/: the library GDS, the macro GDS,
                 and build/block/cells.cdl (the kit's CDL, our cells' schematics,
                 the macro's composed schematic) for the flow's CDL_FILE;
  run_flow()     runs ORFS out of tree into build/block, through 6_final.gds and
                 6_final.cdl (skipped when every input -- flow files, our LEF, Liberty,
                 GDS and schematics -- is unchanged); NUM_CORES from util.cpus();
  drc()          the kit's run_drc.py --no_density on 6_final.gds (items of its lyrdb);
  lvs()          the kit's run_lvs.py --run_mode=deep on 6_final.gds against 6_final.cdl
                 plus cells.cdl (verdict from its log: it exits 0 on a mismatch);
  sta(corner)    OpenSTA on 6_final.v + 6_final.spef with the kit's and our Liberty
                 at tt / ss / ff: worst setup and hold slack, TNS, and the slack at the
                 output of each of our instances (a cell outside every timed path shows
                 as unconstrained);
  route_drc()    the detailed router's violation count;
  stats()        cell counts (ours / kit), areas;
  verdict(res)   the block's problems against the spec's [tolerances] (kit DRC items,
                 router violations, setup/hold WNS at every spec corner, OpenSTA
                 warnings, max slew/capacitance violators), its LVS, and the SDC the
                 STA timed with (the flow's 6_final.sdc against [sdc.block]) and the RC
                 rules the SPEF was extracted with (against corners.<c>.rc_rules);
  write_report() reports/block.md.

`python -m uvtspcslice block` runs all of it and writes the report;
`python -m uvtspcslice.benches.block --flow-only --force` reruns the flow alone (used
under `taskset -c 0,1` for the two-core wall time the report quotes).
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import time
from pathlib import Path

from .. import BUILD, LIB, NETLISTS, REPORTS, ROOT, pdk
from ..build import build_library
from ..library import select
from ..macro import MacroSpec, build as build_macro, macro_dir, schematic_text, write as write_macro
from ..netlist import to_cdl
from ..sim import CORNERS, corners_from
from ..spec import load as load_spec, spec
from ..util import atomic_write, cpus
from ..verify import drc as vdrc
from ..verify import lvs as vlvs
from ..verify import sdc as vsdc

NAME = "uts_block"
FLOW_SRC = ROOT / "flow" / "block"
FLOW_FILES = ("uts_block.v", "constraint.sdc", "config.mk", "macro_place.tcl", "make_tracks.tcl",
              "pdn.tcl", "post_pdn.tcl", "pre_floorplan.tcl", "pre_cts.tcl")
WORK = BUILD / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
MACRO = MacroSpec(5, "conv")
ROW_KINDS = ("logic", "comb", "domino", "ff", "tie")
CLOCK_PERIOD_NS = float(spec("clocks.block_period_ns"))


def row_cells() -> list[str]:
    """Every cell of the library the block's Verilog instantiates by name (taps/fills
    excepted; synthesis does not map logic to them, DONT_USE_CELLS)."""
    return [s.name for s in select(None) if s.kind in ROW_KINDS]


def _dirs() -> dict[str, Path]:
    sub = Path(PLATFORM) / NAME / "base"
    return {k: WORK / k / sub for k in ("results", "reports", "logs", "objects")}


def paths() -> dict[str, Path]:
    d = _dirs()
    r = d["results"]
    return {"gds": r / "6_final.gds", "cdl": r / "6_final.cdl", "netlist": r / "6_final.v",
            "spef": r / "6_final.spef", "sdc": r / "6_final.sdc", "odb": r / "6_final.odb",
            "metrics": d["logs"] / "6_report.json", "route": d["logs"] / "5_2_route.json",
            "route_drc": d["reports"] / "5_route_drc.rpt"}


def view_files() -> list[Path]:
    """Our views the flow reads (README "Views")."""
    v = [LIB / "uvtspcslice.lef", LIB / "uvtspcslice_macros.lef"]
    for c in CORNERS.values():
        v += [LIB / f"uvtspcslice__{c.liberty}.lib", LIB / f"uvtspcslice_macros__{c.liberty}.lib"]
    return v


def gds_files() -> list[Path]:
    return [BUILD / "gds" / "uvtspcslice.gds", macro_dir(MACRO) / f"{MACRO.name}.gds"]


def cells_cdl_path() -> Path:
    return WORK / "cells.cdl"


# -- inputs ---------------------------------------------------------------------------

def gds_digest(path: Path) -> str:
    """SHA-256 of a GDS file with its BGNLIB/BGNSTR time stamps left out (klayout
    writes the current time there), so an unchanged layout hashes the same."""
    data = path.read_bytes()
    h = hashlib.sha256()
    i = 0
    while i + 4 <= len(data):
        n, rec = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            break
        h.update(data[i:i + 4])
        if rec not in (0x01, 0x05):          # BGNLIB, BGNSTR: dates only
            h.update(data[i + 4:i + n])
        i += n
    return h.hexdigest()


def cells_cdl_text() -> str:
    """Every subckt 6_final.cdl instances: the kit's cells (its CDL where it lies), our
    cells' schematics (netlists/, written apart from the layout), and the macro's
    composed schematic (its leaf subckts are ours, already present, so only its top
    subckt is taken)."""
    kit = pdk.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"
    parts = [f"* {NAME}: cell schematics for write_cdl and LVS (generated by benches/block.py)",
             f"* kit: {kit}", kit.read_text()]
    for sp in sorted(NETLISTS.glob("uts_*.sp")):
        parts.append(to_cdl(sp.read_text()))
    txt = schematic_text(MACRO, build_macro(MACRO))
    m = re.search(rf"^\.SUBCKT {MACRO.name} .*?^\.ENDS {MACRO.name}", txt, re.S | re.M)
    if m is None:
        raise ValueError(f"no subckt {MACRO.name} in the macro's composed schematic")
    parts.append(m.group(0))
    return "\n".join(parts) + "\n"


def prepare() -> None:
    """The GDS the flow merges (from the current layout code) and cells.cdl."""
    build_library(select(None))
    write_macro(MACRO)
    missing = [p for p in view_files() if not p.exists()]
    if missing:
        raise FileNotFoundError(f"views missing: {', '.join(map(str, missing))} "
                                f"(make views / make macro)")
    WORK.mkdir(parents=True, exist_ok=True)
    text = cells_cdl_text()
    if not cells_cdl_path().exists() or cells_cdl_path().read_text() != text:
        atomic_write(cells_cdl_path(), text)


_TOOLS: str | None = None
# (tool, version flag): the flow's tools, and KLayout, which merges 6_final.gds
TOOLS = (("openroad", "-version"), ("yosys", "-V"), ("sta", "-version"), ("klayout", "-v"))


def toolchain_files() -> list[Path]:
    """The files of ORFS, its platform and the kit a flow result depends on: ORFS's
    Makefile, every file under scripts/ (Tcl, make, shell and Python steps, the ABC
    scripts, variables.yaml) and util/ (def2stream.py merges the GDS, utils.mk), every
    top-level file of the ihp-sg13g2 platform (config, Tcl, RC rules, the latch and
    clock-gate maps, the KLayout tech and layer map, fill.json), its kit cells' Liberty,
    LEF and GDS, and the kit's sg13g2_stdcell Liberty the STA checks time with."""
    plat = FLOW_HOME / "platforms" / PLATFORM

    def tree(d: Path) -> list[Path]:
        return sorted(f for f in d.rglob("*") if f.is_file() and "__pycache__" not in f.parts)
    return [FLOW_HOME / "Makefile"] + tree(FLOW_HOME / "scripts") + tree(FLOW_HOME / "util") \
        + sorted(f for f in plat.iterdir() if f.is_file()) \
        + sorted(plat.glob("lib/sg13g2_stdcell_*.lib")) + sorted(plat.glob("lef/sg13g2_*.lef")) \
        + sorted(plat.glob("gds/sg13g2_stdcell.gds")) \
        + sorted((pdk.stdcell_dir() / "lib").glob("sg13g2_stdcell_*.lib"))


# toolchain_digest's digests by what sets them: the tools' outputs and each file's name and
# status (the file it resolves to, its device, inode, size, mtime and ctime); a process
# whose _TOOLS is reset (tests/test_hashes.py takes it again some 280 times, ORFS and the
# kit 22 MB each time) reads the files again only where one of them changed
_DIGESTS: dict[tuple, str] = {}
# a file changed less than this long ago (s) is read again and its digest not kept: a second
# change within the file system's timestamp step would leave its status as it was
RACY_S = float(spec("runs.status_racy_s"))


def _status_key(tool_lines: list[str], files: list[tuple[str, Path]]) -> tuple | None:
    """What sets the digest, without reading a file; None if a file changed within RACY_S."""
    import time
    now = time.time()
    key = [tuple(tool_lines)]
    for name, f in files:
        s = f.stat()
        if now - s.st_mtime < RACY_S or now - s.st_ctime < RACY_S:
            return None
        key.append((name, str(f.resolve()), s.st_dev, s.st_ino, s.st_size, s.st_mtime_ns, s.st_ctime_ns))
    return tuple(key)


def toolchain_digest() -> str:
    """What a flow result depends on besides its design files: the tool versions
    (TOOLS) and the files of ORFS, the platform and the kit (toolchain_files), each
    named by its path under FLOW_HOME (or the kit's stdcell folder); the SHA-256 of the
    tools' lines, then of each file's name, a NUL and its bytes."""
    global _TOOLS
    if _TOOLS is None:
        lines = []
        for t, arg in TOOLS:
            p = subprocess.run([pdk.tool(t), arg], capture_output=True, text=True, env=pdk.tool_env())
            lines.append(f"{t}: {(p.stdout + p.stderr).strip()}\n")
        kit = pdk.stdcell_dir()
        files = [(str(f.relative_to(FLOW_HOME if f.is_relative_to(FLOW_HOME) else kit)), f)
                 for f in toolchain_files()]
        key = _status_key(lines, files)
        if key is not None and key in _DIGESTS:
            _TOOLS = _DIGESTS[key]
            return _TOOLS
        h = hashlib.sha256()
        for line in lines:
            h.update(line.encode())
        for name, f in files:
            h.update(name.encode() + b"\0" + f.read_bytes())
        _TOOLS = h.hexdigest()
        if key is not None:
            _DIGESTS[key] = _TOOLS
    return _TOOLS


def inputs_hash(cores: int | None = None) -> str:
    """The flow's inputs: its files, our views and GDS, the cell schematics, the
    toolchain (toolchain_digest), the core count it runs with (NUM_CORES: the
    placer's and router's threads; the result is not shown to be independent of it)
    and the code of run_flow and _run_flow (the make command and environment it runs ORFS
    with)."""
    import inspect
    h = hashlib.sha256()
    h.update(f"NUM_CORES={cores or cpus()}\n".encode())
    h.update((inspect.getsource(run_flow) + inspect.getsource(_run_flow)).encode())
    h.update(toolchain_digest().encode())
    for f in FLOW_FILES:
        h.update(f.encode() + b"\0" + (FLOW_SRC / f).read_bytes())
    for p in view_files():
        h.update(p.name.encode() + b"\0" + p.read_bytes())
    for p in gds_files():
        h.update(p.name.encode() + b"\0" + gds_digest(p).encode())
    h.update(cells_cdl_path().read_bytes())
    return h.hexdigest()


def _stamp() -> dict:
    f = WORK / "inputs.json"
    return json.loads(f.read_text()) if f.exists() else {}


def flow_done(cores: int | None = None) -> bool:
    return (all(p.exists() for k, p in paths().items() if k != "route_drc")
            and _stamp().get("hash") == inputs_hash(cores))


def run_flow(force: bool = False, cores: int | None = None) -> dict[str, Path]:
    """Run ORFS on flow/block unless its results are current; return the result paths.
    Two processes that ask at once (tests start the block's checks in a pool) take turns
    on a lock in build/block: the second finds the first one's results current."""
    import fcntl
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK / ".flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_flow(force, cores)


def _run_flow(force: bool, cores: int | None) -> dict[str, Path]:
    prepare()
    cores = cores or cpus()
    if not force and flow_done(cores):
        return paths()
    make = pdk.tool("make")
    pdk.tool("yosys"), pdk.tool("openroad")
    for d in _dirs().values():                      # a stale run must not be reused
        if d.exists():
            shutil.rmtree(d)
    (WORK / "inputs.json").unlink(missing_ok=True)
    env = pdk.tool_env()
    env.update({"FLOW_HOME": str(FLOW_HOME), "TMPDIR": "/tmp", "PDK": PLATFORM})
    base = [make, "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={(FLOW_SRC / 'config.mk').resolve()}",
            f"WORK_HOME={WORK.resolve()}", f"UTS={ROOT.resolve()}", f"NUM_CORES={cores}"]
    t0 = time.time()
    with open(WORK / "flow.log", "w") as log:
        p = subprocess.run(base + ["finish"], cwd=WORK, env=env, stdout=log,
                           stderr=subprocess.STDOUT)
        dt = time.time() - t0
        if p.returncode == 0:
            p = subprocess.run(base + [str(paths()["cdl"].resolve())], cwd=WORK, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    missing = [str(x) for k, x in paths().items() if k != "route_drc" and not x.exists()]
    if p.returncode or missing:
        raise RuntimeError(f"ORFS failed (exit {p.returncode}, missing {missing}); "
                           f"see {WORK / 'flow.log'}")
    affinity = cpus()
    rec = {"hash": inputs_hash(cores), "flow_seconds": round(dt, 1), "num_cores": cores,
           "cpus_usable": affinity, "command": " ".join(base + ["finish"])}
    (WORK / "inputs.json").write_text(json.dumps(rec, indent=1))
    times = _times()
    times[str(affinity)] = rec["flow_seconds"]
    (WORK / "flow_times.json").write_text(json.dumps(times, indent=1))
    return paths()


def _times() -> dict:
    f = WORK / "flow_times.json"
    return json.loads(f.read_text()) if f.exists() else {}


# -- checks on the result ----------------------------------------------------------------

def route_drc() -> int:
    """Violations left by the detailed router (its metric; the report file agrees)."""
    rpt = paths()["route_drc"]
    return parse_route_drc(paths()["route"].read_text(),
                           rpt.read_text() if rpt.exists() else None)


def parse_route_drc(route_json: str, drc_rpt: str | None = None) -> int:
    """The router's violation count from the text of 5_2_route.json (its metric
    detailedroute__route__drc_errors) and of 5_route_drc.rpt if there is one (its
    'violation type' entries): the larger of the two."""
    key = "detailedroute__route__drc_errors"
    data = json.loads(route_json)
    if key not in data:
        raise ValueError(f"the route metrics (5_2_route.json) hold no {key}: the flow's report is not "
                         "whole; run `make block` again")
    n = int(data[key])
    if drc_rpt is not None:
        listed = len(re.findall(r"^\s*violation type", drc_rpt, re.M))
        n = max(n, listed)
    return n


def drc(gds: Path | None = None, run_dir: Path | None = None) -> vdrc.DrcResult:
    gds = (gds or paths()["gds"]).resolve()
    return vdrc.run_drc(gds, NAME, (run_dir or WORK / "drc").resolve())


def case_clashes(cdl: str) -> list[list[str]]:
    """Net names of a CDL that differ only in case. The kit LVS reads CDL
    case-insensitively and merges them (the block's `rn` and `RN` once did: a false
    mismatch on a layout that was right)."""
    names: dict[str, set[str]] = {}
    for line in cdl.splitlines():
        if not line.strip() or line.lstrip()[0] in "*.":
            continue
        toks = line.split()
        for t in (toks[1:-1] if toks[0][0] in "Xx" else toks[1:] if toks[0] == "+" else []):
            names.setdefault(t.lower(), set()).add(t)
    return sorted(sorted(v) for v in names.values() if len(v) > 1)


def lvs_schematic(cells: Path | None = None, out: Path | None = None) -> Path:
    """6_final.cdl followed by the cell schematics (`cells`, default cells_cdl_path())."""
    out = out or WORK / "lvs_schematic" / f"{NAME}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    clash = case_clashes(paths()["cdl"].read_text())
    if clash:
        raise ValueError(f"6_final.cdl: net names differ only in case (LVS would merge them): {clash}")
    text = paths()["cdl"].read_text() + "\n" + (cells or cells_cdl_path()).read_text()
    out.write_text(text)
    return out


def lvs(schematic: Path | None = None, gds: Path | None = None,
        run_dir: Path | None = None) -> vlvs.LvsResult:
    return vlvs.run_lvs((gds or paths()["gds"]).resolve(), NAME,
                        (schematic or lvs_schematic()).resolve(),
                        (run_dir or WORK / "lvs").resolve())


def _instances(netlist: Path) -> list[tuple[str, str]]:
    """(master, instance) of every cell instance of the routed Verilog."""
    text = netlist.read_text()
    body = text[text.index(");", text.index(f"module {NAME}")):]
    out = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", body, re.M):
        if m.group(1) not in ("module", "input", "output", "wire", "inout", "assign"):
            out.append((m.group(1), m.group(2)))
    return out


def sta(corner: str, run_dir: Path | None = None) -> dict:
    """OpenSTA at one corner on the routed block. The result also names what does not
    agree with the spec in what it timed with ("spec_problems"): the SDC (6_final.sdc
    against [sdc.block]) and the RC rules of the SPEF (against corners.<c>.rc_rules)."""
    c = CORNERS[corner]
    run_dir = run_dir or WORK / f"sta_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    p = paths()
    kit = pdk.stdcell_dir() / "lib" / f"sg13g2_stdcell_{c.liberty}.lib"
    libs = [kit, LIB / f"uvtspcslice__{c.liberty}.lib", LIB / f"uvtspcslice_macros__{c.liberty}.lib"]
    ours = [(m, i) for m, i in _instances(p["netlist"]) if m.startswith("uts_")]
    probes = []
    from ..library import get
    for master, inst in ours:
        if master == MACRO.name:
            outs = ["SO"] + [f"WL[{k}]" for k in range(MACRO.words)]
        else:
            outs = list(get(master).outputs)
        probes += [(inst, master, o) for o in outs]
    tcl = [f"read_liberty {x.resolve()}" for x in libs]
    tcl += [f"read_verilog {p['netlist'].resolve()}", f"link_design {NAME}",
            f"read_sdc {p['sdc'].resolve()}", f"read_spef {p['spef'].resolve()}",
            "set_propagated_clock [all_clocks]",
            'puts "@ws_max [sta::format_time [sta::worst_slack_cmd max] 4]"',
            'puts "@ws_min [sta::format_time [sta::worst_slack_cmd min] 4]"',
            'puts "@tns_max [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
            'puts "@tns_min [sta::format_time [sta::total_negative_slack_cmd min] 4]"',
            'puts "@endpoints [llength [sta::endpoints]]"',
            "report_checks -path_delay max -digits 3",
            "report_checks -path_delay min -digits 3",
            'puts "@drv"',
            "report_check_types -max_slew -max_capacitance -violators",
            'puts "@end_drv"']
    for inst, master, o in probes:
        tcl.append(f'puts "@pin {inst} {master} {o} [get_property [get_pins {{{inst}/{o}}}] slack_max] '
                   f'[get_property [get_pins {{{inst}/{o}}}] slack_min]"')
    tcl.append("exit")
    (run_dir / "sta.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run([pdk.tool("sta"), "-no_init", "-no_splash", "-exit", str(run_dir / "sta.tcl")],
                          capture_output=True, text=True, cwd=run_dir, env=pdk.tool_env())
    out = proc.stdout + proc.stderr
    (run_dir / "sta.log").write_text(out)
    if proc.returncode:
        raise RuntimeError(f"sta failed at {corner} (exit {proc.returncode}); see {run_dir / 'sta.log'}")
    try:
        res = parse_sta_log(out)
    except ValueError as e:
        raise RuntimeError(f"sta at {corner}: {e} in {run_dir / 'sta.log'}") from None
    spec_problems = [f"{p['sdc'].name}: {m}" for m in vsdc.routed_sdc_problems("block", p["sdc"].read_text())]
    spec_problems += vsdc.rc_problems("block", corner)
    return {"corner": corner, "liberty": c.liberty, **res, "spec_problems": spec_problems,
            "log": str(run_dir / "sta.log")}


def parse_sta_log(out: str, data: dict | None = None) -> dict:
    """The numbers of one sta() log (the @ markers its Tcl prints): worst setup/hold
    slack and TNS (ns), endpoint count, each probed pin's max/min slack (inf when on no
    timed path), the lines starting with Warning/Error as problems when they are more
    than tolerances.sta_warnings_max (of the spec, or of `data`; verify.sta.over_limit),
    and the (VIOLATED) lines of the max slew/capacitance report between @drv and
    @end_drv. A missing marker raises ValueError."""
    def val(key):
        m = re.search(rf"^@{key} (\S+)", out, re.M)
        if m is None:
            raise ValueError(f"no {key}")
        return float(m.group(1))

    res = {"setup_ws": val("ws_max"), "hold_ws": val("ws_min"), "setup_tns": val("tns_max"),
           "hold_tns": val("tns_min"), "endpoints": int(val("endpoints"))}
    pins = {}
    for m in re.finditer(r"^@pin (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        inst, master, o, smax, smin = m.groups()
        f = lambda s: float("inf") if s in ("INF", "inf") else float(s)
        pins[f"{inst}/{o}"] = {"master": master, "max": f(smax), "min": f(smin)}
    from ..verify.sta import over_limit
    problems = over_limit([ln for ln in out.splitlines() if re.match(r"^(Warning|Error)", ln)], data)
    if "@drv" not in out:
        raise ValueError("no drv")
    drv = out.split("@drv", 1)[1].split("@end_drv", 1)[0]
    return {**res, "pins": pins, "problems": problems, "drv_violations": drv.count("(VIOLATED)")}


def stats() -> dict:
    p = paths()
    m = json.loads(p["metrics"].read_text())
    inst = _instances(p["netlist"])
    counts: dict[str, int] = {}
    for master, _ in inst:
        counts[master] = counts.get(master, 0) + 1
    lef = (LIB / "uvtspcslice.lef").read_text()
    size = {n: float(w) * float(h) for n, w, h in
            re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE (\S+) BY (\S+) ;", lef, re.M)}
    ours = {k: v for k, v in counts.items() if k.startswith("uts_") and k != MACRO.name}
    kit = {k: v for k, v in counts.items() if k.startswith("sg13g2_")}
    other = {k: v for k, v in counts.items() if k not in ours and k not in kit and k != MACRO.name}
    return {"ours": dict(sorted(ours.items())), "kit": dict(sorted(kit.items())), "other": other,
            "macro": counts.get(MACRO.name, 0),
            "ours_count": sum(ours.values()), "kit_count": sum(kit.values()),
            "ours_area": round(sum(size[k] * v for k, v in ours.items()), 2),
            "stdcell_area": m.get("finish__design__instance__area__stdcell"),
            "macro_area": m.get("finish__design__instance__area__macros"),
            "core_area": m.get("finish__design__core__area"),
            "die_area": m.get("finish__design__die__area"),
            "flow_setup_ws": m.get("finish__timing__setup__ws"),
            "flow_hold_ws": m.get("finish__timing__hold__ws"),
            "missing_row_cells": [c for c in row_cells() if c not in ours]}


# -- the verdict -------------------------------------------------------------------------

def timing_problems(s: dict, data: dict | None = None) -> list[str]:
    """One corner's sta() result against the spec: setup and hold WNS above
    tolerances.wns_min_ns, at most tolerances.sta_warnings_max warnings/errors, at most
    tolerances.drv_violations_max max slew/capacitance violators, and what it timed
    with agreeing with the spec (s["spec_problems"])."""
    tol = (data or load_spec())["tolerances"]
    c = s.get("corner", "?")
    bad = []
    for kind in ("setup", "hold"):
        ws = s.get(f"{kind}_ws")
        if not isinstance(ws, (int, float)) or isinstance(ws, bool) or not math.isfinite(ws):
            bad.append(f"{c}: no {kind} worst slack ({ws!r}): nothing timed, or the report not read "
                       f"({s.get('log', '')})")
        elif not ws > tol["wns_min_ns"]:
            bad.append(f"{c}: {kind} WNS {ws:+.4f} ns, spec tolerances.wns_min_ns: "
                       f"above {tol['wns_min_ns']:g} ns ({s.get('log', '')})")
    if len(s["problems"]) > tol["sta_warnings_max"]:
        bad.append(f"{c}: {len(s['problems'])} OpenSTA warnings/errors, spec tolerances.sta_warnings_max "
                   f"= {tol['sta_warnings_max']}: {s['problems'][:3]}")
    if s["drv_violations"] > tol["drv_violations_max"]:
        bad.append(f"{c}: {s['drv_violations']} max slew/capacitance violators, spec "
                   f"tolerances.drv_violations_max = {tol['drv_violations_max']}")
    eps = s.get("endpoints")
    if not isinstance(eps, int) or eps < tol["block_endpoints_min"]:
        bad.append(f"{c}: {eps!r} timed endpoints, spec tolerances.block_endpoints_min = "
                   f"{tol['block_endpoints_min']}")
    bad += [f"{c}: {m}" for m in s.get("spec_problems", [])]
    return bad


def verdict(res: dict, data: dict | None = None) -> list[str]:
    """The block's problems (empty when it passes): kit DRC items above
    tolerances.drc_items_max, router violations above tolerances.route_drc_max, an LVS
    that does not match, fewer kit cells than tolerances.block_kit_cells_min, a spec
    corner without its STA, and each corner's timing_problems (including fewer timed
    endpoints than tolerances.block_endpoints_min)."""
    data = data or load_spec()
    tol = data["tolerances"]
    bad = []
    if res["drc_items"] > tol["drc_items_max"]:
        bad.append(f"kit DRC: {res['drc_items']} items, spec tolerances.drc_items_max = {tol['drc_items_max']}"
                   f" ({res.get('drc_rules', {})})")
    if res["route_drc"] > tol["route_drc_max"]:
        bad.append(f"detailed routing: {res['route_drc']} violations, spec tolerances.route_drc_max = "
                   f"{tol['route_drc_max']}")
    if res["lvs"] != "match":
        bad.append(f"kit LVS: {res['lvs']} ({res.get('lvs_log', '')})")
    kc = res.get("stats", {}).get("kit_count")
    if not isinstance(kc, int) or kc < tol["block_kit_cells_min"]:
        bad.append(f"{kc!r} kit cells in the block, spec tolerances.block_kit_cells_min = "
                   f"{tol['block_kit_cells_min']}: no kit logic around our cells")
    for c in corners_from(data):
        if c not in res["sta"]:
            bad.append(f"no STA at the spec corner {c}")
        else:
            bad += timing_problems(res["sta"][c], data)
    return bad


# -- everything, and the report ---------------------------------------------------------

def run_all(force: bool = False) -> dict:
    run_flow(force=force)
    d = drc()
    lv = lvs()
    res = {"stats": stats(), "route_drc": route_drc(),
           "drc_items": len(d.items), "drc_rules": d.by_rule(), "drc_log": str(d.log),
           "lvs": lv.verdict, "lvs_log": str(lv.log),
           "sta": {c: sta(c) for c in CORNERS},
           "flow": _stamp(), "flow_times": _times()}
    (WORK / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _f(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


def report_text(res: dict, run: dict | None = None) -> str:
    """reports/block.md from the block's results; run: the run that made them
    (runstamp.stamp; default: this one)."""
    from ..runstamp import line, stamp
    run = run or stamp("python -m uvtspcslice block")
    st, sta_ = res["stats"], res["sta"]
    L = ["# uts_block: our row cells and the decoder macro in an OpenROAD block",
         "",
         "Generated by `python -m uvtspcslice block` (src/uvtspcslice/benches/block.py); "
         "`make test` checks the same numbers (tests/test_block.py).",
         "",
         line(run, "(the flow, or its stored result of the same inputs, and the checks)"),
         "",
         "The block (flow/block/uts_block.v) instantiates every row cell of the library "
         "(kinds logic, comb, domino, ff, tie) by name in its Verilog (synthesis does not map "
         "logic to them: DONT_USE_CELLS), one `uts_dec5to32_conv` macro, and "
         "sg13g2_stdcell logic synthesised around them: kit flops feed our flip-flops, TSPC "
         "gates and the macro; our outputs feed kit gates into kit flops. One clock, CLK, "
         f"at {1e3 / CLOCK_PERIOD_NS:.0f} MHz ({CLOCK_PERIOD_NS} ns): kit flops on CLK, our "
         "flip-flops on CLKR (uts_clkbuf_x4), TSPC gates and domino AND2s on CLKB = !CLKR "
         "(uts_wldrv_x4), i.e. evaluating while CLK is low on data launched at the rising "
         "edge (README \"Views\"). RN is released through a two-flop kit synchroniser.",
         "",
         "Flow: ORFS, platform ihp-sg13g2, our LEF/GDS/Liberty through ADDITIONAL_*; "
         "DONT_USE_CELLS += uts_*; macro placed on an R0 row by MACRO_PLACEMENT_TCL; its "
         "Metal5 VDD/VSS straps taken up by TopMetal1 straps and TopVia1s drawn in POST_PDN "
         "(see below); SDC inputs 40 % / outputs 20 % of the period.",
         "",
         "## Result",
         "",
         "| item | value |",
         "|---|---|",
         f"| our row cells | {st['ours_count']} instances of {len(st['ours'])} cells "
         f"({st['ours_area']:.1f} um2); every row cell present: "
         f"{'yes' if not st['missing_row_cells'] else 'NO, missing ' + ', '.join(st['missing_row_cells'])} |",
         f"| kit cells (sg13g2_stdcell, fillers excluded) | {st['kit_count']} |",
         f"| macro | {st['macro']} x {MACRO.name} ({_f(st['macro_area'], 1)} um2) |",
         f"| standard-cell area (ours + kit) | {_f(st['stdcell_area'], 1)} um2 |",
         f"| core / die area | {_f(st['core_area'], 0)} / {_f(st['die_area'], 0)} um2 |",
         f"| detailed-routing DRC | {res['route_drc']} |",
         f"| kit DRC (run_drc.py --no_density) | {res['drc_items']} items"
         + (f" ({', '.join(f'{k} {v}' for k, v in res['drc_rules'].items())})" if res['drc_rules'] else "") + " |",
         f"| kit LVS (run_lvs.py --run_mode=deep vs 6_final.cdl + cell schematics) | {res['lvs']} |",
         ]
    for c in CORNERS:
        s = sta_[c]
        L.append(f"| STA {c} ({s['liberty']}): setup WNS / hold WNS / TNS | "
                 f"{s['setup_ws']:+.3f} / {s['hold_ws']:+.3f} / {s['setup_tns'] + s['hold_tns']:.3f} ns "
                 f"({s['endpoints']} endpoints) |")
    times = res.get("flow_times", {})
    tl = ", ".join(f"{v:.0f} s with {k} CPUs" for k, v in sorted(times.items(), key=lambda kv: -int(kv[0])))
    L.append(f"| flow wall time (synthesis to 6_final.gds, NUM_CORES = usable CPUs) | {tl or '-'} |")
    L += ["", "## Our cells in the routed block", "",
          "Worst slack at each output of our instances (OpenSTA, routed SPEF); a pin on no "
          "timed path would show `inf` (the tie outputs do; the clock cells' outputs show "
          "the slack of the paths they clock).", "",
          "| instance/pin | cell | setup tt | hold tt | setup ss | hold ss |", "|---|---|---|---|---|---|"]
    tt, ss = sta_["tt"]["pins"], sta_["ss"]["pins"]
    for pin in sorted(tt):
        if pin.startswith("u_dec/WL[") and pin not in ("u_dec/WL[0]", "u_dec/WL[31]"):
            continue
        a, b = tt[pin], ss.get(pin, {})
        L.append(f"| {pin} | {a['master']} | {a['max']:.3f} | {a['min']:.3f} | "
                 f"{b.get('max', float('nan')):.3f} | {b.get('min', float('nan')):.3f} |")
    wl_tt = [v["max"] for k, v in tt.items() if k.startswith("u_dec/WL[")]
    L.append(f"| u_dec/WL[0..31] (all) | {MACRO.name} | min {min(wl_tt):.3f} | | | |")
    L += ["", "Cell counts: " + ", ".join(f"{k} {v}" for k, v in st["ours"].items()), "",
          "Kit cells: " + ", ".join(f"{k} {v}" for k, v in st["kit"].items()), "",
          "## Findings on our views", "",
          "* LEF pin access (fixed in views/lef.py): `[ERROR DRT-0073] No access point for "
          "u_sdffr_conv/RN (uts_sdffr_conv_x1)` (and u_sdffr_dio/RN). The RN Metal1 of the "
          "scan flops lies under the flop's own Metal2 strap, which the LEF listed as OBS. "
          "With the strap made part of the pin, the router then put Via1s half over the "
          "cells' own Via1s (kit DRC: 6 x V1.a, 3 x M2.c1 on dffr RN and a predecoder "
          "bus), so a pin now lists its net's Via1/Metal2/Via2/Metal3 and the other nets' "
          "cuts are OBS.",
          "* Macro power pins: the 0.44 um Metal5 straps cannot hold TopVia1 (0.42 um cut + "
          "2 x 0.10 um Metal5 enclosure = 0.62 um): pdngen gives `[WARNING PDN-0110] No via "
          "inserted between Metal5 and TopMetal1` for every strap and then drops the macro "
          "grid (`PDN-0232`, `PDN-0233`). flow/block/post_pdn.tcl draws the straps "
          "and TopVia1EWNS vias (0.62 um Metal5 pad, 0.09 um past the strap; the macro "
          "keeps its other Metal5 >= 0.34 um away). Straps >= 0.62 um wide would let pdngen "
          "do it. The straps on the macro's bottom and top edges are centred on its "
          "boundary, so its LEF pins reach 0.22 um outside SIZE.",
          "* ORFS's repair_clock_inverters clones the clock inverter (uts_wldrv_x4) next to "
          "its loads: the block holds several uts_wldrv_x4 where the Verilog has one.",
          "* Not a view problem, but one that looked like one: the kit LVS reads CDL "
          "case-insensitively, so nets `rn` and `RN` of the block were merged into one "
          "(a mismatch on a correct layout). block.py refuses a 6_final.cdl whose net "
          "names differ only in case.",
          "* Both our library GDS and the macro GDS hold our leaf cells (same names, same "
          "drawing code); the flow's merge takes them without a warning.",
          ""]
    return "\n".join(L)


def write_report(res: dict | None = None, run: dict | None = None) -> Path:
    """reports/block.md; run: the run that made res (runstamp.stamp, taken as it started;
    default: one taken now, before the flow and checks)."""
    from ..runstamp import stamp
    run = run or stamp("python -m uvtspcslice block")
    res = res or run_all()
    return atomic_write(REPORTS / "block.md", report_text(res, run))


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    force = "--force" in argv
    if "--flow-only" in argv:
        run_flow(force=force)
        print(json.dumps(_stamp(), indent=1))
        return 0
    from ..runstamp import stamp
    run = stamp("python -m uvtspcslice block")      # the run as it starts
    res = run_all(force=force)
    print(write_report(res, run))
    bad = verdict(res)
    for m in bad:
        print(f"FAIL {m}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
