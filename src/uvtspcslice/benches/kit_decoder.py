"""The decoder macro's function rebuilt from the kit's standard cells, for comparison.

flow/kit_decoder/ holds the RTL (module kit_dec5to32: the same 6-bit scan register,
WL[i] = EN_reg & (A_reg == i) registered once more, so the latency is the macro's),
the SDC (500 MHz on CLK) and the ORFS config (platform ihp-sg13g2). This module

  run_flow()       runs ORFS out of tree into build/kit_decoder (skipped when the
                   results exist and the three input files are unchanged);
  spice_netlist()  turns the routed netlist (6_final.v) into an ngspice subckt
                   kit_dec5to32 with the macro's port order, every kit cell instanced
                   as its Magic-extracted subckt (benches.kit_compare.kit_netlist), and
                   every routed net's total capacitance from the flow's SPEF (OpenRCX)
                   as one capacitor to ground; wire resistance is ignored;
  figures()        area, CLK->WL delay, energy per cycle and idle leakage, measured by
                   macro_bench's own bench (same vectors, loads, corner and clock), with
                   the simulated word lines checked against Icarus running the RTL
                   (stored, and reused while figures_hash -- flow inputs, netlist, bench
                   code, ngspice and Icarus, corner, spec values -- is unchanged).

`python -m uvtspcslice.benches.kit_decoder` runs all three and prints the figures.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, ROOT, pdk
from ..util import cpus
from ..macro import MacroSpec, ports
from ..netlist import subckt_ports
from . import macro_bench
from .kit_compare import kit_netlist

NAME = "kit_dec5to32"
FLOW_SRC = ROOT / "flow" / "kit_decoder"
INPUTS = ("dec5to32.v", "constraint.sdc", "config.mk")
WORK = BUILD / "kit_decoder"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
CORNER = "tt"


@dataclass(frozen=True)
class KitSpec:
    """What macro_bench needs of a MacroSpec, for the kit decoder."""
    bits: int = 5
    register: bool = True
    name: str = NAME

    @property
    def words(self) -> int:
        return 2 ** self.bits

    def flops(self) -> list[str]:
        return [f"A{k}" for k in range(self.bits)] + ["EN"]


def _dirs() -> dict[str, Path]:
    sub = Path(PLATFORM) / NAME / "base"
    return {k: WORK / k / sub for k in ("results", "reports", "logs", "objects")}


def _cores() -> int:
    """NUM_CORES of the kit decoder's flow: the usable CPUs, at most 4."""
    return min(4, cpus())


def _inputs_hash() -> str:
    """Its flow files, the toolchain (block.toolchain_digest), the core count and the
    code of run_flow (the make command and environment it runs ORFS with)."""
    import inspect
    from .block import toolchain_digest
    h = hashlib.sha256()
    h.update(f"NUM_CORES={_cores()}\n".encode())
    h.update(inspect.getsource(run_flow).encode())
    h.update(toolchain_digest().encode())
    for f in INPUTS:
        h.update(f.encode() + b"\0" + (FLOW_SRC / f).read_bytes())
    return h.hexdigest()


def _paths() -> dict[str, Path]:
    d = _dirs()
    return {"netlist": d["results"] / "6_final.v", "spef": d["results"] / "6_final.spef",
            "finish_report": d["reports"] / "6_finish.rpt",
            "metrics": d["logs"] / "6_report.json",
            "synth_stat": d["reports"] / "synth_stat.txt"}


def _flow_done() -> bool:
    stamp = WORK / "inputs.json"
    if not stamp.exists() or not all(p.exists() for p in _paths().values()):
        return False
    return json.loads(stamp.read_text()).get("hash") == _inputs_hash()


def run_flow(force: bool = False) -> dict[str, Path]:
    """Run ORFS on flow/kit_decoder (unless its results are current); return the paths
    of the final netlist, the SPEF and the reports."""
    if force or not _flow_done():
        make = pdk.tool("make")
        pdk.tool("yosys"), pdk.tool("openroad")
        for d in _dirs().values():                      # a stale run must not be reused
            if d.exists():
                subprocess.run(["rm", "-rf", str(d)], check=True)
        WORK.mkdir(parents=True, exist_ok=True)
        env = pdk.tool_env()
        env.update({"FLOW_HOME": str(FLOW_HOME), "TMPDIR": "/tmp", "PDK": PLATFORM})
        cmd = [make, "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={(FLOW_SRC / 'config.mk').resolve()}",
               f"WORK_HOME={WORK.resolve()}", f"NUM_CORES={_cores()}"]
        t0 = time.time()
        with open(WORK / "flow.log", "w") as log:
            p = subprocess.run(cmd, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)
        dt = time.time() - t0
        if p.returncode or not all(x.exists() for x in _paths().values()):
            raise RuntimeError(f"ORFS failed (exit {p.returncode}); see {WORK / 'flow.log'}")
        (WORK / "inputs.json").write_text(json.dumps(
            {"hash": _inputs_hash(), "flow_seconds": round(dt, 1), "command": " ".join(cmd)}, indent=1))
    return _paths()


# -- routed netlist -> ngspice ----------------------------------------------------------

_INST = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
_PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)")


def _net(tok: str) -> str:
    """Verilog / SPEF net name -> one spelling (escapes dropped)."""
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok.replace("\\", "")


def _node(net: str, port_names: set[str]) -> str:
    """A netlist net as an ngspice node: ports keep their names (WL[i] as in the
    macro's subckt), internal nets lose every character ngspice could misread."""
    if net in port_names:
        return net
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def parse_netlist(path: Path) -> list[tuple[str, str, dict[str, str]]]:
    text = path.read_text()
    if re.search(r"^\s*assign\s", text, re.M):
        raise ValueError(f"{path}: assign statements are not handled")
    out = []
    for cell, inst, body in _INST.findall(text):
        out.append((cell, _net(inst), {p: _net(n) for p, n in _PIN.findall(body + " ")}))
    return out


def parse_spef(path: Path) -> dict[str, float]:
    """Net name -> total capacitance (F) of each D_NET (ground and coupling caps; the
    flow writes no pin caps, the extracted cells carry their own)."""
    names, caps, unit = {}, {}, 1e-12
    for line in path.read_text().splitlines():
        if line.startswith("*C_UNIT"):
            v, u = line.split()[1:3]
            unit = float(v) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[u.upper()]
        elif re.match(r"^\*\d+\s", line):
            k, n = line.split(None, 1)
            names[k] = _net(n)
        elif line.startswith("*D_NET"):
            _, n, c = line.split()[:3]
            caps[names.get(n, _net(n))] = float(c) * unit
    return caps


def spice_netlist(out: Path | None = None) -> Path:
    """build/kit_decoder/kit_dec5to32.spice: the extracted kit cells' subckts and the
    subckt kit_dec5to32 (ports as uvtspcslice.macro.ports(MacroSpec(5, 'conv')))."""
    paths = _paths()
    if not paths["netlist"].exists():
        raise FileNotFoundError(f"no flow result {paths['netlist']}; run run_flow() first")
    insts = parse_netlist(paths["netlist"])
    caps = parse_spef(paths["spef"])
    prt = ports(MacroSpec(5, "conv"))
    pset = set(prt)
    cells = sorted({c for c, _, _ in insts})
    text_of, dropped = {}, []
    for c in cells:
        t = kit_netlist(c).read_text()
        if not re.search(r"^X", t, re.M):           # fill / tap / antenna: no devices
            dropped.append(c)
            continue
        text_of[c] = t
    body, nets, open_pins = [], set(), []
    for cell, inst, conn in insts:
        if cell not in text_of:
            continue
        cp = subckt_ports(text_of[cell], cell)
        nodes = []
        for p in cp:
            if p in ("VDD", "VSS"):
                nodes.append(p)
            elif p in conn:
                nodes.append(_node(conn[p], pset))
                nets.add(conn[p])
            else:                                   # e.g. the output of a CTS load inverter
                node = f"nc_{re.sub(r'[^A-Za-z0-9_]', '_', inst)}_{p}"
                nodes.append(node)
                open_pins.append(f"{inst}.{p}")
        body.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(nodes)} {cell}")
    missing = [n for n in prt if n not in ("VDD", "VSS") and n not in nets]
    if missing:
        raise ValueError(f"ports not connected in the routed netlist: {missing}")
    nocap = sorted(n for n in nets if n not in caps)
    cl = [f"Cw{k} {_node(n, pset)} VSS {caps[n]:.6g}" for k, n in enumerate(sorted(nets)) if n in caps]
    total = sum(caps[n] for n in nets if n in caps)
    lines = [f"* {NAME}: ORFS result {paths['netlist']} on Magic-extracted sg13g2_stdcell cells",
             f"* net capacitance: total C of every D_NET in {paths['spef']} ({len(cl)} nets, "
             f"{total * 1e15:.1f} fF) to ground; wire resistance ignored",
             f"* cells without devices dropped: {', '.join(dropped) or 'none'}; "
             f"nets without SPEF entry: {', '.join(nocap) or 'none'}",
             f"* pins left open in the routed netlist (own node each): {', '.join(open_pins) or 'none'}"]
    lines += [text_of[c] for c in sorted(text_of)]
    lines.append(f".subckt {NAME} {' '.join(prt)}")
    lines += body + cl
    lines.append(f".ends {NAME}")
    out = out or WORK / f"{NAME}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# -- figures --------------------------------------------------------------------------

def flow_stats() -> dict:
    """Areas, cell counts and run time of the flow result."""
    p = _paths()
    m = json.loads(p["metrics"].read_text())
    counts: dict[str, int] = {}
    for cell, _, _ in parse_netlist(p["netlist"]):
        counts[cell] = counts.get(cell, 0) + 1
    stamp = json.loads((WORK / "inputs.json").read_text()) if (WORK / "inputs.json").exists() else {}
    return {"stdcell_area": m.get("finish__design__instance__area__stdcell"),
            "core_area": m.get("finish__design__core__area"),
            "die_area": m.get("finish__design__die__area"),
            "cells": dict(sorted(counts.items())), "cell_count": sum(counts.values()),
            "flow_seconds": stamp.get("flow_seconds")}


def _how(d: dict) -> str:
    roles = d.get("roles", {})
    role = ", ".join(f"{n} {k}" for k, n in roles.items())
    match = (f"matched Icarus running the same RTL at all {d['compared']} sample points"
             if d["model_match"] else
             f"did NOT match Icarus running the same RTL ({len(d['mismatches'])}+ of "
             f"{d['compared']} sample points differ)")
    return (
        "The macro's function written as RTL (flow/kit_decoder/dec5to32.v: 6-bit scan "
        "register with async active-low reset, word lines registered once more so WL for "
        "the address taken at edge k appears after edge k+1, as in the macro) and run "
        "through ORFS (platform ihp-sg13g2; SDC: 500 MHz, inputs arriving 1.5 ns after "
        "the rising edge as the bench drives them, 25 fF / 5 fF output loads); the "
        f"result has {d['cell_count']} sg13g2_stdcell cells ({role}); core "
        f"{d['core_area']:.0f} um2, die {d['die_area']:.0f} um2 (the platform's power "
        "ring needs a core of at least 100 um); the area quoted is the placed "
        "standard-cell area from the flow's final report, fillers excluded. The routed "
        "netlist (6_final.v) was simulated in ngspice with every cell as its "
        "Magic-extracted kit subckt and each net's total OpenRCX SPEF capacitance lumped "
        "to ground (wire resistance ignored), on the macro acceptance bench unchanged "
        "(benches/macro_bench.py: full vector set, tt 1.20 V 25 C, 500 MHz clock with "
        "50 ps edges, 25 fF per WL, 5 fF on SO): delay is the mean CLK 50 % -> selected WL "
        "rising 50 %, energy the supply energy per cycle over the 32-address sweep, "
        "leakage the mean supply power over the last 20 ns of 60 ns with the clock "
        f"stopped low. The simulated word lines and SO {match}.")


def _roles(netlist: Path) -> dict[str, int]:
    """Cells by what they do, from the instance names ORFS gives."""
    names = {"flop": "flip-flops", "logic": "logic gates", "input": "input buffers",
             "output": "output buffers", "clkbuf": "clock-tree buffers",
             "clkload": "clock-tree load cells", "place": "placement/repair buffers"}
    out: dict[str, int] = {}
    for cell, inst, _ in parse_netlist(netlist):
        if "$_DFF" in inst or "_DFF_" in inst:
            k = "flop"
        elif inst.startswith("_"):
            k = "logic"
        else:
            k = re.sub(r"_?\d.*$", "", inst)
        k = names.get(k, k)
        out[k] = out.get(k, 0) + 1
    return out


# the spec values the bench reads (tests/test_hashes.py holds this list to the reads of
# macro_bench.py and of the sim helpers it calls; runs.* are in sim.toolchain_digest)
FIGURE_SPEC_KEYS = ("clocks.macro_period_ns", "clocks.clock_transition_ns", "clocks.input_transition_ns",
                    "loads.word_line_pf", "loads.so_pf", "macro_bench", "tolerances.sample_point_frac",
                    "tolerances.logic_high_frac", "tolerances.logic_low_frac", "thresholds", f"corners.{CORNER}")


def figures_hash(net: Path) -> str:
    """The key of the stored figures: the flow's inputs (_inputs_hash), the ngspice
    netlist the bench runs (spice_netlist: the routed cells as extracted now and the
    SPEF capacitances), the bench's code (this module, macro_bench.py, the netlist
    reader), the ngspice toolchain (sim.toolchain_digest), Icarus's version (it runs the
    RTL the word lines are compared with), the corner and the spec values the bench
    reads (FIGURE_SPEC_KEYS)."""
    from .. import netlist as netlist_mod
    from ..sim import CORNERS, toolchain_digest
    from ..spec import spec
    from ..verify.extract import digest_text
    h = hashlib.sha256(_inputs_hash().encode())
    h.update(digest_text(net))
    for f in (__file__, macro_bench.__file__, netlist_mod.__file__):
        h.update(Path(f).read_bytes())
    h.update(toolchain_digest().encode())
    p = subprocess.run([pdk.tool("iverilog"), "-V"], capture_output=True, text=True)
    h.update(((p.stdout + p.stderr).strip().splitlines() or [""])[0].encode())
    h.update(repr(CORNERS[CORNER]).encode())
    h.update(repr([(k, spec(k)) for k in FIGURE_SPEC_KEYS]).encode())
    return h.hexdigest()


def measure(net: Path | None = None) -> dict:
    """Run the bench on the flow result, write build/kit_decoder/figures.json."""
    ks = KitSpec()
    net = net or spice_netlist()
    r = macro_bench.run(ks, CORNER, model=FLOW_SRC / "dec5to32.v", netlist=net,
                        reduced=False, run_dir=WORK / f"bench_{CORNER}")
    st = flow_stats()
    details = {**st, "roles": _roles(_paths()["netlist"]),
               "delay_rise_max": r.delay_rise_max, "delay_fall": r.delay_fall,
               "glitch": r.glitch, "model_match": r.ok, "compared": r.compared,
               "mismatches": r.mismatches[:20]}
    figs = {"name": f"{NAME} (sg13g2_stdcell, ORFS)", "area": st["stdcell_area"],
            "delay": r.delay_rise, "energy": r.energy_per_cycle, "leakage": r.leakage}
    (WORK / "figures.json").write_text(json.dumps(
        {"inputs": figures_hash(net), "figures": figs, "details": details}, indent=1))
    return {**figs, "how": _how(details)}


def figures() -> dict | None:
    """The kit decoder's figures (cached in build/kit_decoder/figures.json while
    figures_hash is unchanged), or None when the flow results are missing."""
    if not _flow_done():
        return None
    net = spice_netlist()
    f = WORK / "figures.json"
    if f.exists():
        d = json.loads(f.read_text())
        if d.get("inputs") == figures_hash(net):
            det = d["details"]
            det.setdefault("roles", _roles(_paths()["netlist"]))
            return {**d["figures"], "how": _how(det)}
    return measure(net)


def details() -> dict | None:
    f = WORK / "figures.json"
    return json.loads(f.read_text())["details"] if f.exists() else None


def main() -> int:
    run_flow()
    figs = figures()
    print(json.dumps(figs, indent=1))
    print(json.dumps(details(), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
