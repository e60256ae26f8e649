"""Chains of the clocked cells: the clock slew a shift register of them survives (issue 29).

A TSPC stage races under a slow clock edge: while CLK ramps, both of its latches are
partly open, so a bit that arrives from the stage before it soon after the edge can pass
through. A single cell's tables do not show that; this bench does.

A chain is N stages of clocked cells (spec [chain]), each stage's data pin driven by the
output of the stage before it, the first by a seeded bit pattern, every other pin tied to
a level under which the data pin alone decides the next state (the cell's function), the
last stage loaded by one more stage of its cell (not sampled). Each stage is the cell's
Magic-extracted netlist (build/pex/), the kit flop's extracted from the kit GDS (the
reference row).

The clock: one ideal linear edge pair per period (chain.period_ns, 50 % duty at the 50 %
points), 20-80 % slew S; stage k's clock is k x skew later than stage 0's, so that every
capture clock is later than its launch clock by the skew (as a clock tree that grows
along the chain gives). A TSPC gate's input may rise only while its CLK is low, so a gate
runs on the inverted clock of the stage that drives it (CLKB = !CLK, ideal: the same
ramps, inverted), as the block clocks them; flops run on CLK.

Samples: every stage's output just before the ramp of its clock's next rising edge
starts, from the edge at which the pattern's first bit reaches it. The expected values
are those of the same chain of the cells' Verilog models in Icarus on one unskewed clock
(the shift register the chain is meant to be). A sample that is not a logic level
(sim.logic_bit) counts as wrong.

Search per (chain, corner, skew): the slews of chain.slew_grid_ns in ascending order up to
the first that fails, then chain.bisection_rounds rounds of bisection between it and the
last that passed (limits by count, no time-out). Result: the lowest failing slew found
and the highest passing one, or no failure up to the grid's end.

`python -m uvtspcslice chain` (`make chain`) runs every chain at every corner and skew,
cross-checks each failing point with OpenSTA on the committed Liberty (its hold check must
fail there too), and writes reports/chain.md and reports/chain.json (the lowest failing
slews the Liberty's CLK max_transition is derived from: views/clocklimit.py).
"""
from __future__ import annotations

import json
import random
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD, LIB, REPORTS, ROOT, pdk
from ..library import get, select
from ..logic import evaluate
from ..netlist import subckt_ports
from ..sim import CORNERS, header, logic_bit, pwl, read_wrdata, run_deck
from ..spec import spec

PERIOD = float(spec("chain.period_ns"))
STAGES = int(spec("chain.stages"))
CYCLES = int(spec("chain.cycles"))
SEED = str(spec("chain.seed"))
GRID = [float(x) for x in spec("chain.slew_grid_ns")]
ROUNDS = int(spec("chain.bisection_rounds"))
SKEWS = [float(x) for x in spec("chain.skews_ns")]
DATA_SLEW = float(spec("chain.data_slew_ns"))
TSTEP = float(spec("chain.tstep_ns"))
SAMPLE_BEFORE = float(spec("chain.sample_before_ns"))
RAMP_SPAN = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
KIT_FLOP = "sg13g2_dfrbp_1"
REPORT = REPORTS / "chain.md"
RESULTS = REPORTS / "chain.json"


@dataclass(frozen=True)
class Stage:
    cell: str
    data: str                      # the pin the previous stage drives
    out: str                       # the pin that drives the next stage
    ties: tuple                    # (pin, 0|1) of every other input
    gate: bool = False             # a TSPC gate: clocked on the opposite phase of its driver


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple                  # Stage per position, stage 0 first (cycled to STAGES)

    def at(self, k: int) -> Stage:
        return self.stages[k % len(self.stages)]

    def phase(self, k: int) -> int:
        """0: stage k on CLK; 1: on CLKB. Stage 0 and every flop on CLK; a later gate on
        the phase opposite to the stage that drives it."""
        ph = 0
        for m in range(1, k + 1):
            ph = (1 - ph) if self.at(m).gate else 0
        return ph

    @property
    def cells(self) -> list[str]:
        return sorted({s.cell for s in self.stages})


def stage(cell: str, data: str | None = None) -> Stage:
    """The stage of a library cell whose data pin is `data` (default: D of a flop, the
    first input of a TSPC gate), the other inputs at levels under which the data pin alone
    decides the next state, whatever the state."""
    if cell == KIT_FLOP:
        return Stage(cell, "D", "Q", (("RESET_B", 1),))
    sp = get(cell)
    if sp.kind == "ff":
        data = data or "D"
        clear = [f.strip("!() ") for f in (sp.clear, sp.preset) if f]
        asyncs = {f.strip("!() "): int(f.strip().startswith("!")) for f in (sp.clear, sp.preset) if f}
        others = [p for p in sp.inputs if p != data and p not in clear]
        fn = lambda vals, iq: evaluate(sp.next_state, {**vals, "IQ": iq})
        out = "Q"
    else:
        data = data or sp.inputs[0]
        out = sp.outputs[0]
        asyncs = {}
        others = [p for p in sp.inputs if p != data]
        fn = lambda vals, iq: evaluate(sp.funcs[out], vals)
    for k in range(2 ** len(others)):
        vals = {p: (k >> n) & 1 for n, p in enumerate(others)}
        if all(fn({**vals, data: x}, iq) == x for x in (0, 1) for iq in (0, 1)):
            return Stage(cell, data, out, tuple(sorted({**vals, **asyncs}.items())), sp.kind != "ff")
    raise ValueError(f"{cell}: no levels of {others} under which {data} alone sets {out}; "
                     f"give the chain another data pin")


def chains() -> list[Chain]:
    """Every flop and every TSPC gate alone; the scan flops along their scan path; per
    variant a chain of every kind (flops, then the TSPC gates each flop feeds); the kit
    flop (reference)."""
    cells = [s for s in select(None) if s.kind == "ff" or (s.kind == "logic" and s.clock)]
    out = [Chain(s.name, (stage(s.name),)) for s in cells]
    out += [Chain(f"{s.name}_scan", (stage(s.name, "SI"),)) for s in cells if "SI" in s.inputs]
    for var in ("conv", "dio"):
        mixed = [s.name for s in cells if s.kind == "ff" and f"_{var}_" in s.name] + \
                [s.name for s in cells if s.kind == "logic" and f"_{var}_" in s.name]
        out.append(Chain(f"mixed_{var}", tuple(stage(c) for c in mixed)))
    out.append(Chain(KIT_FLOP, (stage(KIT_FLOP),)))
    return out


def by_name(name: str) -> Chain:
    for c in chains():
        if c.name == name:
            return c
    raise KeyError(f"no chain '{name}' (chains: {', '.join(c.name for c in chains())})")


def netlist_of(cell: str) -> Path:
    if cell == KIT_FLOP:
        from .kit_compare import kit_netlist
        return kit_netlist(cell)
    from ..build import build_cell, gds_path
    from ..verify.extract import extract
    build_cell(get(cell))
    return extract(gds_path(cell), cell)


def pattern() -> list[int]:
    rnd = random.Random(SEED)
    return [rnd.randint(0, 1) for _ in range(CYCLES)]


def ramp(slew: float) -> float:
    return slew / RAMP_SPAN


def edge(n: int, k: int, skew: float, phase: int = 0) -> float:
    """50 % point (ns) of rising edge n of stage k's clock (phase 1: of its CLKB, the
    falling edge of CLK after CLK's edge n)."""
    return n * PERIOD + PERIOD / 2 + k * skew + phase * PERIOD / 2


def deck(ch: Chain, corner: str, slew: float, skew: float, nets: dict[str, Path]) -> str:
    cor = CORNERS[corner]
    v, r = cor.vdd, ramp(slew)
    bits = pattern()
    lines = [f"* chain {ch.name}, {cor.label}, CLK slew {slew:g} ns, skew {skew:g} ns", header(cor)]
    lines += [f".include {nets[c].resolve()}" for c in sorted(nets)]
    lines += [f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
    for k in range(STAGES + 1):
        ts, vs = [0.0], [v * ch.phase(k)]
        for n in range(CYCLES + 1):
            t = edge(n, k, skew)             # CLK's edge n; CLKB: the same ramps, inverted
            ts += [t - r / 2, t + r / 2, t + PERIOD / 2 - r / 2, t + PERIOD / 2 + r / 2]
            vs += [0.0, v, v, 0.0] if not ch.phase(k) else [v, 0.0, 0.0, v]
        lines.append(f"Vclk{k} clk{k} 0 " + pwl([x * 1e-9 for x in ts], vs))
    # bit n of the pattern at the data input in the middle of the low phase before CLK's edge n
    ts, vs, cur = [0.0], [bits[0] * v], bits[0]
    for n in range(1, CYCLES):
        if bits[n] != cur:
            t = n * PERIOD + PERIOD / 4 - ramp(DATA_SLEW) / 2
            ts += [t, t + ramp(DATA_SLEW)]
            vs += [cur * v, bits[n] * v]
            cur = bits[n]
    lines.append("Vdin n0 0 " + pwl([x * 1e-9 for x in ts], vs))
    for k in range(STAGES + 1):
        st = ch.at(k)
        conn = {"VDD": "VDD", "VSS": "VSS", st.data: f"n{k}", st.out: f"n{k + 1}"}
        conn.update({p: ("VDD" if x else "VSS") for p, x in st.ties})
        ports = subckt_ports(nets[st.cell].read_text(), st.cell)
        if "CLK" not in ports:
            raise ValueError(f"{st.cell}: no CLK port among {ports}")
        conn["CLK"] = f"clk{k}"
        # any other port is another output (Q_N, YN1 ...): a node of its own
        nodes = [conn.get(p, f"x{k}_{p}") for p in ports]
        lines.append(f"X{k} {' '.join(nodes)} {st.cell}")
    t_end = edge(CYCLES, STAGES, skew, 1)
    lines += [f".tran {TSTEP}n {t_end:.6g}n", ".control", "run",
              "wrdata out.txt " + " ".join(f"v(n{k + 1})" for k in range(STAGES)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_times(phases: list[int], slew: float, skew: float) -> list[tuple[int, int, float]]:
    """(stage k, edge n, time ns): stage k's output after its edge n, read just before
    the ramp of its edge n + 1 starts; from the edge at which bit 0 reaches stage k."""
    out = []
    for k in range(STAGES):
        for n in range(k, CYCLES - 1):
            out.append((k, n, edge(n + 1, k, skew, phases[k]) - ramp(slew) / 2 - SAMPLE_BEFORE))
    return out


def model(ch: Chain, run_dir: Path) -> dict[tuple[int, int], str]:
    """The chain of the Verilog models in Icarus, one clock: {(k, n): '0' | '1' | 'x'}."""
    from ..verify.icarus import run_timed
    bits = pattern()
    phases = [ch.phase(k) for k in range(STAGES + 1)]
    tb = ["module tb;", "  reg CLK = 0;", "  wire CLKB = !CLK;", f"  reg n0 = {bits[0]};"]
    tb += [f"  wire n{k + 1};" for k in range(STAGES + 1)]
    for k in range(STAGES + 1):
        st = ch.at(k)
        conn = {"CLK": "CLKB" if phases[k] else "CLK", st.data: f"n{k}", st.out: f"n{k + 1}"}
        conn.update({p: f"1'b{x}" for p, x in st.ties})
        tb.append(f"  {st.cell} s{k} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    ev = []
    for n in range(CYCLES + 1):
        ev.append((edge(n, 0, 0.0) * 1000, "CLK = 1;"))
        ev.append((edge(n, 0, 0.0, 1) * 1000, "CLK = 0;"))
    for n in range(1, CYCLES):
        ev.append(((n * PERIOD + PERIOD / 4) * 1000, f"n0 = {bits[n]};"))
    for k, n, t in sample_times(phases, 0.0, 0.0):
        ev.append((t * 1000, f'$display("S {k} {n} %b", n{k + 1});'))
    models = [LIB / "uvtspcslice.v"]
    if any(c == KIT_FLOP for c in ch.cells):
        models += [pdk.stdcell_dir() / "verilog" / f for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    stdout = run_timed(tb, ev, models, run_dir)
    out = {}
    for line in stdout.splitlines():
        if line.startswith("S "):
            _, k, n, b = line.split()
            out[(int(k), int(n))] = b.lower()
    if len(out) != len(sample_times(phases, 0.0, 0.0)):
        raise RuntimeError(f"Icarus printed {len(out)} of {len(sample_times(phases, 0.0, 0.0))} samples; "
                           f"see {run_dir / 'icarus.log'}")
    return out


@dataclass
class Point:
    slew: float
    wrong: int
    samples: int
    first: str                     # the first wrong sample, '' if none

    @property
    def ok(self) -> bool:
        return self.wrong == 0


def verdict(got: dict, want: dict) -> Point:
    """Samples against the model: every sample the model gives as 0 or 1 must read the
    same logic level (an 'x' from the bench is wrong). A model without a defined sample,
    or a sample the bench lacks, is an error, not a pass."""
    wrong, first = 0, ""
    counted = 0
    for key in sorted(want):
        w = want[key]
        if w not in "01":
            raise RuntimeError(f"the model gives {w!r} for stage {key[0]} after edge {key[1]}: "
                               f"a chain's samples start where its bits are defined")
        if key not in got:
            raise RuntimeError(f"no bench sample for stage {key[0]} after edge {key[1]}")
        counted += 1
        b, val = got[key]
        if b != w:
            wrong += 1
            first = first or f"stage {key[0]} after edge {key[1]}: model {w}, bench {b} ({val:.3f} V)"
    return Point(float("nan"), wrong, counted, first)


def run_point(ch: Chain, corner: str, slew: float, skew: float, root: Path | None = None) -> Point:
    root = root or BUILD / "chain"
    nets = {c: netlist_of(c) for c in ch.cells}
    rd = root / ch.name / corner / f"s{slew:.4f}_k{skew:.3f}"
    run_deck(deck(ch, corner, slew, skew, nets), rd)
    d = read_wrdata(rd / "out.txt", [f"q{k}" for k in range(STAGES)])
    v = CORNERS[corner].vdd
    got = {}
    for k, n, t in sample_times([ch.phase(k) for k in range(STAGES)], slew, skew):
        val = float(np.interp(t * 1e-9, d["time"], d[f"q{k}"]))
        got[(k, n)] = (logic_bit(val, v), val)
    # the model's run folder is the job's own (chain, corner, skew): the jobs of one chain run
    # side by side, and a shared folder let one read another's half-written Icarus log
    pt = verdict(got, model(ch, root / ch.name / corner / f"model_k{skew:.3f}"))
    pt.slew = slew
    return pt


def search(points) -> tuple[float | None, float | None, list]:
    """The bracket of the lowest failing slew: points(slew) -> Point. Ascending over the
    grid up to the first failing slew, then ROUNDS bisections. Returns (highest passing,
    lowest failing or None, every point run)."""
    runs, lo, hi = [], None, None
    for s in GRID:
        p = points(s)
        runs.append(p)
        if not p.ok:
            hi = s
            break
        lo = s
    if hi is None:
        return lo, None, runs
    a = lo if lo is not None else 0.0
    for _ in range(ROUNDS):
        mid = round((a + hi) / 2, 6)
        p = points(mid)
        runs.append(p)
        if p.ok:
            a, lo = mid, mid
        else:
            hi = mid
    return lo, hi, runs


def _job(name: str, corner: str, skew: float) -> dict:
    ch = by_name(name)
    t0 = time.time()
    lo, hi, runs = search(lambda s: run_point(ch, corner, s, skew))
    return {"chain": name, "corner": corner, "skew": skew, "pass": lo, "fail": hi,
            "runs": [{"slew": p.slew, "wrong": p.wrong, "samples": p.samples, "first": p.first} for p in runs],
            "seconds": round(time.time() - t0)}


# --- OpenSTA on the chain -----------------------------------------------------------------

def sta_hold(ch: Chain, corner: str, slew: float, lib: Path | None = None,
             run_dir: Path | None = None, skew: float = 0.0) -> float:
    """The worst hold slack (ns) OpenSTA finds between the chain's stages with the Liberty
    (default: the committed one of the corner), the clock slew `slew` at every CLK pin,
    stage k's clock k x skew late (set_clock_latency on its CLK pin), ideal wires, CLKB the
    inverted clock; the input arrives as the bench's does
    (three quarters of a period after CLK rises), the last stage loaded by one more stage. Raises if OpenSTA reports no
    stage-to-stage hold check."""
    cor = CORNERS[corner]
    lib = lib or LIB / f"uvtspcslice__{cor.liberty}.lib"
    run_dir = run_dir or BUILD / "chain" / ch.name / corner / "sta"
    run_dir.mkdir(parents=True, exist_ok=True)
    v = ["module chain (CLK, CLKB, n0);", "  input CLK, CLKB, n0;"]
    v += [f"  wire n{k + 1};" for k in range(STAGES + 1)]
    for k in range(STAGES + 1):
        st = ch.at(k)
        conn = {"CLK": "CLKB" if ch.phase(k) else "CLK", st.data: f"n{k}", st.out: f"n{k + 1}"}
        conn.update({p: f"1'b{x}" for p, x in st.ties})
        v.append(f"  {st.cell} s{k} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    v.append("endmodule")
    (run_dir / "chain.v").write_text("\n".join(v) + "\n")
    tcl = [f"read_liberty {lib}", f"read_verilog {run_dir / 'chain.v'}", "link_design chain",
           f"create_clock -name clk -period {PERIOD:g} [get_ports CLK]",
           f"create_clock -name clkb -period {PERIOD:g} -waveform {{{PERIOD / 2:g} {PERIOD:g}}} [get_ports CLKB]",
           f"set_clock_transition {slew:g} [get_clocks {{clk clkb}}]",
           f"set_input_transition {DATA_SLEW:g} [get_ports n0]",
           f"set_input_delay {3 * PERIOD / 4:g} -clock clk [get_ports n0]"]
    tcl += [f"set_clock_latency {k * skew:g} [get_pins s{k}/CLK]" for k in range(1, STAGES + 1) if skew]
    tcl += [
           "report_checks -path_delay min -group_path_count 1000 -format end -digits 4",
           "puts \"STA-END\"", "exit"]
    (run_dir / "sta.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run([pdk.tool("sta"), "-no_init", "-exit", str(run_dir / "sta.tcl")],
                       capture_output=True, text=True, cwd=run_dir)
    (run_dir / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode or "STA-END" not in p.stdout:
        raise RuntimeError(f"OpenSTA failed on the chain {ch.name} ({run_dir / 'sta.log'})")
    return hold_slack(p.stdout, ch)


def hold_slack(text: str, ch: Chain) -> float:
    """The worst slack of the stage-to-stage hold checks in a `report_checks -format end`
    table: rows '<inst>/<data pin> (<cell>) <required> <arrival> <slack> (MET|VIOLATED)' of the
    stages s1 ... (stage 0's data pin is driven from the port)."""
    slacks = []
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 5 and t[0].startswith("s") and "/" in t[0] and t[-1] in ("(MET)", "(VIOLATED)"):
            inst, pin = t[0].split("/", 1)
            if inst[1:].isdigit() and int(inst[1:]) >= 1 and pin == ch.at(int(inst[1:])).data:
                slacks.append(float(t[-2]))
    if not slacks:
        raise RuntimeError(f"no stage-to-stage hold check of chain {ch.name} in the STA report")
    return min(slacks)


# --- the whole sweep ----------------------------------------------------------------------

def sweep(names: list[str] | None = None, corners: list[str] | None = None, jobs: int | None = None) -> dict:
    """Every chain (or the named ones) at every corner and skew, in parallel (one ngspice
    thread a job, each in its own folder); returns {chain: {corner: [result per skew]}}."""
    from ..util import cpus, pool_progress
    names = names or [c.name for c in chains()]
    corners = corners or list(CORNERS)
    for n in sorted({c for name in names for c in by_name(name).cells}):
        netlist_of(n)                        # extraction once, before the workers start
    work = [(n, c, k) for n in names for c in corners for k in SKEWS]
    res = pool_progress(_job, work, lambda r: f"chain {r['chain']} at {r['corner']}, skew {r['skew']:g} ns: "
                        + (f"fails at {r['fail']:g} ns" if r["fail"] is not None else "no failure")
                        + f" ({len(r['runs'])} runs, {r['seconds']} s)", jobs or cpus())
    out: dict = {}
    for r in res:
        out.setdefault(r["chain"], {}).setdefault(r["corner"], []).append(r)
    for ch in out.values():
        for rs in ch.values():
            rs.sort(key=lambda r: r["skew"])
    return out


def run_line(command: str = "python -m uvtspcslice chain") -> dict:
    """The run about to be made (runstamp.stamp: command, commit, source digest, start)."""
    from ..runstamp import stamp
    return stamp(command)


def write_results(found: dict, run: dict, path: Path | None = None) -> Path:
    from ..util import atomic_write
    data = {"run": run,
            "settings": {"period_ns": PERIOD, "stages": STAGES, "cycles": CYCLES, "seed": SEED,
                         "slew_grid_ns": GRID, "bisection_rounds": ROUNDS, "skews_ns": SKEWS},
            "chains": {}}
    for c in chains():
        if c.name not in found:
            continue
        data["chains"][c.name] = {
            "cells": c.cells,
            "stages": [f"{c.at(k).cell}.{c.at(k).data}{' (CLKB)' if c.phase(k) else ''}" for k in range(STAGES)],
            "results": {corner: [{k: r[k] for k in ("skew", "pass", "fail", "runs", "seconds") if k in r}
                                 for r in rs]
                        for corner, rs in sorted(found[c.name].items())}}
    return atomic_write(path or RESULTS, json.dumps(data, indent=1, sort_keys=True) + "\n")


# --- OpenSTA against the chain, and the report ------------------------------------------------

def cross_check(data: dict, libs: dict | None = None) -> dict:
    """OpenSTA's worst stage-to-stage hold slack on each chain (kit flop's aside) at each
    corner and skew, at the lowest failing slew if it lies within the tables' CLK slews
    (limits.max_transition_clock_ns), and at the highest passing one. Stored in each
    result as r['sta'] = {'fail': slack | None, 'pass': slack | None}."""
    top = float(spec("limits.max_transition_clock_ns"))
    for name, ch in data["chains"].items():
        if name == KIT_FLOP:
            continue
        c = by_name(name)
        for corner, rs in ch["results"].items():
            lib = (libs or {}).get(corner)
            for r in rs:
                out = {"fail": None, "pass": None}
                rd = BUILD / "chain" / name / corner / f"sta_k{r['skew']:.3f}"
                if r["fail"] is not None and r["fail"] <= top:
                    out["fail"] = sta_hold(c, corner, r["fail"], lib, rd, r["skew"])
                if r["pass"] is not None:
                    out["pass"] = sta_hold(c, corner, min(r["pass"], top), lib, rd, r["skew"])
                r["sta"] = out
    return data


def chain_limit(data: dict, name: str, corner: str) -> float:
    """The lowest CLK max_transition of the chain's cells at the corner (clocklimit):
    above it, OpenSTA's max_transition check flags every CLK pin of the chain."""
    from ..clocklimit import clock_limit
    return min(clock_limit(c, corner, data) for c in data["chains"][name]["cells"])


def sta_misses(data: dict, above_limit: bool = False) -> list[str]:
    """Chains that fail at a CLK slew within the Liberty's CLK max_transition of their
    cells while OpenSTA's hold check on the Liberty passes there (a cross-check that did
    not run is a miss too): STA, hold and slew checks together, would pass a failing
    chain. above_limit: instead, the failures above that limit (and within the tables'
    CLK slews) whose hold check passes: there only the max_transition check flags them."""
    top = float(spec("limits.max_transition_clock_ns"))
    out = []
    for name, ch in sorted(data["chains"].items()):
        if name == KIT_FLOP:
            continue
        for corner, rs in sorted(ch["results"].items()):
            lim = chain_limit(data, name, corner)
            for r in rs:
                if r["fail"] is None or r["fail"] > top or (r["fail"] > lim) != above_limit:
                    continue
                s = (r.get("sta") or {}).get("fail")
                where = f"{name} at {corner}, skew {r['skew'] * 1000:g} ps: fails at {r['fail']:g} ns"
                if s is None:
                    out.append(f"{where}, no OpenSTA hold check there")
                elif s >= 0:
                    out.append(f"{where}, OpenSTA hold slack {s * 1000:+.1f} ps")
    return out


def _ps(x) -> str:
    return "-" if x is None else f"{x * 1000:g}"


def report(data: dict) -> str:
    from ..clocklimit import bound, clock_limit
    from ..runstamp import line
    run = data["run"]
    st = data["settings"]
    corners = list(CORNERS)
    sta = run.get("sta") or run
    L = ["# Chains of the clocked cells under a slow clock edge", "",
         *([line(run, "(the chains and OpenSTA on them)")] if sta is run else
           [line(run, "(the chains)"), "", line(sta, "(OpenSTA on the chains)")]), "",
         "Both by src/uvtspcslice/benches/chain.py. The numbers are also in reports/chain.json, which the "
         "Liberty's CLK max_transition is derived from (src/uvtspcslice/clocklimit.py).", "",
         f"Each chain is {st['stages']} sampled stages of Magic-extracted cells (one more loads the last), "
         f"the first driven by a seeded pattern (seed \"{st['seed']}\", {st['cycles']} clock edges), every "
         f"other input tied so that the data pin alone sets the next state; one ideal linear clock at "
         f"{1e3 / st['period_ns']:.0f} MHz with the 20-80 % slew swept; the TSPC gates on the inverted "
         "clock of the stage that drives them (their inputs may rise only while their CLK is low); each "
         "capture clock later than its launch clock by the skew. Every stage's output is read before each "
         "of its clock's rising ramps and compared with the same chain of the Verilog models in Icarus. "
         f"Search: the CLK slews {', '.join(f'{s:g}' for s in st['slew_grid_ns'])} ns in turn up to the "
         f"first that fails, then {st['bisection_rounds']} bisections; 'fails at' is the lowest failing "
         "slew found, 'passes at' the highest passing one.", "",
         "## Lowest failing clock slew (ps)", "",
         "| chain | stages | " + " | ".join(f"{c}, skew {k * 1000:g} ps" for c in corners for k in st["skews_ns"])
         + " |", "|---|---|" + "---|" * (len(corners) * len(st["skews_ns"]))]
    for name, ch in data["chains"].items():
        cells = []
        for c in corners:
            for r in ch["results"][c]:
                if r["fail"] is None:
                    cells.append(f"none to {_ps(r['pass'])}")
                else:
                    bad = next(p for p in r["runs"] if p["slew"] == r["fail"])
                    cells.append(f"**{_ps(r['fail'])}** (passes {_ps(r['pass'])}; {bad['wrong']}/{bad['samples']} wrong)")
        stages = ", ".join(dict.fromkeys(ch["stages"])) if name.startswith("mixed") else ch["stages"][0]
        L.append(f"| {name} | {stages} | " + " | ".join(cells) + " |")
    L += ["", "First wrong sample at each failing slew:", ""]
    for name, ch in data["chains"].items():
        for c in corners:
            for r in ch["results"][c]:
                if r["fail"] is not None:
                    bad = next(p for p in r["runs"] if p["slew"] == r["fail"])
                    L.append(f"- {name}, {c}, skew {r['skew'] * 1000:g} ps, {_ps(r['fail'])} ps: {bad['first']}")
    L += ["", "## CLK max_transition in the Liberty (ps)", "",
          f"chain.margin_frac ({float(spec('chain.margin_frac')):g}) times the lowest failing slew, without "
          "clock skew, of the chains that speak for the cell at the corner (where none failed, the least of "
          "their highest passing slews), at most "
          f"limits.max_transition_clock_ns ({float(spec('limits.max_transition_clock_ns')) * 1000:g} ps), rounded "
          "down to 1 ps (src/uvtspcslice/clocklimit.py). A chain speaks for the cells of its stages up to the "
          "first whose output was wrong at its failing slew (that stage and the ones that launch into it), and "
          "for every cell of a chain that did not fail: a stage after the first wrong one received a wrong bit "
          "and is not what failed, and each cell has a chain of its own. A failure with skew between neighbours "
          "is a hold failure at any slew: it is judged by OpenSTA's hold check with that skew (below), not by "
          "the slew limit.", "", "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    cells = sorted({c for n, ch in data["chains"].items() if n != KIT_FLOP for c in ch["cells"]})
    for cell in cells:
        row = []
        for c in corners:
            b, how = bound(cell, c, data)
            row.append(f"{clock_limit(cell, c, data) * 1000:.0f} ({_ps(b)}: {how})")
        L.append(f"| {cell} | " + " | ".join(row) + " |")
    L += ["", "## OpenSTA on the chains", "",
          "The worst stage-to-stage hold slack (ps) OpenSTA finds on each chain's netlist with the "
          "committed Liberty of the corner, at the chain's lowest failing slew (where it lies within the "
          "tables' CLK slews) and at its highest passing one; ideal wires, the clock slew at every CLK pin, "
          "each stage's clock late by the skew (set_clock_latency). Where the chain fails, the hold check "
          "must fail too.", "",
          "| chain | " + " | ".join(f"{c}, skew {k * 1000:g} ps: at failing / passing slew"
                                   for c in corners for k in st["skews_ns"]) + " |",
          "|---|" + "---|" * (len(corners) * len(st["skews_ns"]))]
    sl = lambda x: "-" if x is None else f"{x * 1000:+.1f}"
    for name, ch in data["chains"].items():
        rows = [r for c in corners for r in ch["results"][c]]
        if not all("sta" in r for r in rows):
            continue
        L.append(f"| {name} | " + " | ".join(f"{sl(r['sta']['fail'])} / {sl(r['sta']['pass'])}" for r in rows) + " |")
    miss = sta_misses(data)
    L += ["", "Chains that fail at a CLK slew within their cells' CLK max_transition where OpenSTA's hold "
          "check passes (STA would pass a failing chain): " + ("none." if not miss else "")]
    L += [f"- {m}" for m in miss]
    above = sta_misses(data, above_limit=True)
    L += ["", "Chains that fail above their cells' CLK max_transition (where OpenSTA's max_transition check "
          "flags the clock) while the hold check alone passes: " + ("none." if not above else "")]
    L += [f"- {m} (CLK max_transition {chain_limit(data, m.split(' at ')[0], m.split(' at ')[1].split(',')[0]) * 1000:g} ps)"
          for m in above]
    return "\n".join(L) + "\n"


def main(argv: list[str]) -> int:
    """`python -m uvtspcslice chain [--sta-only]`: the sweep (or, with --sta-only, the
    committed reports/chain.json), the OpenSTA cross-check, reports/chain.md; exit 1
    where a chain fails within the tables' CLK slews and OpenSTA's hold check passes."""
    from ..util import atomic_write
    if "--sta-only" in argv:
        from ..clocklimit import results
        data = results()
        data["run"]["sta"] = run_line("python -m uvtspcslice chain --sta-only")
    else:
        write_results(sweep(), run_line())
        data = json.loads(RESULTS.read_text())
    cross_check(data)
    atomic_write(RESULTS, json.dumps(data, indent=1, sort_keys=True) + "\n")
    atomic_write(REPORT, report(data))
    miss = sta_misses(data)
    for m in miss:
        print(f"FAIL chain: {m}")
    print(f"wrote {REPORT} and {RESULTS}")
    return 1 if miss else 0
