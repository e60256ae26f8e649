"""Acceptance bench of the decoder macro (use case 1): the extracted macro in ngspice
against the macro's Icarus model (macro_model), on the same vectors, at 500 MHz.

Vectors (per cycle, changed a quarter period after the falling edge):
  reset    RN low for two cycles
  sweep    every address with EN = 1, in an order that changes several bits a step
           (address k*13+5 mod 2^n)
  enable   EN toggling every cycle over eight addresses
  scan     SE = 1 for (bits + 3) cycles with SI toggling (the register shifts; SO
           shows the chain's last bit), then SE = 0 again
Every word line and SO are sampled before each falling and each rising edge and must
equal the model's. Reported: CLK-to-word-line delay (selected line rising, deselected
falling, 50 % points), energy per cycle over the sweep, the depth of the glitch that an
unselected word line shows at the rising edge, and idle leakage (clock stopped low
after the vectors, mean supply current over the last third of 60 ns).

`reduced=True` keeps the reset, eight sweep addresses, four enable cycles and the scan
shift, idles 10 ns (its leakage figure is then only indicative) and lets ngspice step by
up to 20 ps instead of 5 ps (spec [macro_bench]; the sampled logic values are the same,
its delay and glitch figures are not the reported ones): the vector set CI runs, because
the full set takes several minutes a run on one core (`make bench` runs it).
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, pdk
from ..macro import MacroSpec, macro_dir, ports
from ..netlist import subckt_ports
from ..sim import CORNERS, corners_from, header, logic_bit, pwl, read_wrdata, run_deck
from ..spec import load as load_spec, lookup, ns, pf, spec

SLEW = ns("clocks.input_transition_ns")        # data edges
CLK_SLEW = ns("clocks.clock_transition_ns")    # clock edges
PERIOD = ns("clocks.macro_period_ns")          # 500 MHz
WL_LOAD = pf("loads.word_line_pf")     # the word line uts_wldrv_x2 is sized for (docs/drivers.md)
SO_LOAD = pf("loads.so_pf")
TSTEP_FULL, TSTEP_REDUCED = ns("macro_bench.tstep_full_ns"), ns("macro_bench.tstep_reduced_ns")
IDLE_FULL, IDLE_REDUCED = ns("macro_bench.idle_full_ns"), ns("macro_bench.idle_reduced_ns")


def vectors(ms: MacroSpec, reduced: bool = False) -> list[dict[str, int]]:
    bits = [f"A{k}" for k in range(ms.bits)]
    zero = {**{b: 0 for b in bits}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}

    def addr(a: int, en: int = 1) -> dict[str, int]:
        return {**zero, **{f"A{k}": (a >> k) & 1 for k in range(ms.bits)}, "EN": en, "RN": 1}

    out = [dict(zero), dict(zero)]
    n = 8 if reduced else ms.words
    out += [addr((k * 13 + 5) % ms.words) for k in range(n)]
    m = 4 if reduced else 8
    out += [addr((k * 7 + 3) % ms.words, en=k % 2) for k in range(m)]
    last = out[-1]
    out += [{**last, "SE": 1, "SI": (k // 2) % 2} for k in range(len(ms.flops()) + 3)]
    out += [addr(k * 11 % ms.words) for k in range(3)]
    return out


@dataclass
class MacroResult:
    macro: str
    corner: str
    cycles: int
    compared: int
    mismatches: list[str]
    delay_rise: float = float("nan")      # ns, CLK 50 % -> selected WL 50 % (mean)
    delay_rise_max: float = float("nan")
    delay_fall: float = float("nan")      # ns, CLK -> deselected WL falling (mean)
    energy_per_cycle: float = float("nan")  # pJ, over the address sweep
    glitch: float = float("nan")          # V, largest rise of a word line that stays low
    leakage: float = float("nan")         # nW, clock stopped low

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.mismatches


def _schedule(ms, vecs, P):
    """Pin -> PWL points, clock, sample times."""
    t_change = lambda k: k * P + P / 4
    rise = lambda k: k * P + P / 2
    return t_change, rise


def spice_run(ms: MacroSpec, netlist: Path, corner_name: str, vecs, run_dir: Path,
              period: float = PERIOD, idle: float = IDLE_FULL, tstep: float = TSTEP_FULL):
    c = CORNERS[corner_name]
    v = c.vdd
    P = period
    pins_in = ["SI", "SE", "RN"] + ms.flops()
    ts = {p: ([0.0], [vecs[0][p] * v]) for p in pins_in}
    for k, vec in enumerate(vecs):
        t = k * P + P / 4
        prev = vecs[k - 1] if k else vec
        for p in pins_in:
            ts[p][0].extend([t, t + SLEW])
            ts[p][1].extend([prev[p] * v, vec[p] * v])
    n = len(vecs)
    t_stop_clk = (n + 1) * P
    ck_t, ck_v = [0.0], [0.0]
    for k in range(n + 1):
        r = k * P + P / 2
        ck_t += [r, r + CLK_SLEW, r + P / 2, r + P / 2 + CLK_SLEW]
        ck_v += [0, v, v, 0]
    t_end = t_stop_clk + idle
    prt = subckt_ports(netlist.read_text(), ms.name)
    lines = [f"* {ms.name} acceptance bench, {c.label}", header(c), f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0", f"Vclk CLK 0 {pwl(ck_t, ck_v)}"]
    lines += [f"V{p} {p} 0 {pwl(*ts[p])}" for p in pins_in]
    node = {p: p.replace("[", "_").replace("]", "") for p in prt}
    lines.append(f"Xdut {' '.join(node[p] for p in prt)} {ms.name}")
    lines += [f"Cw{k} {node[f'WL[{k}]']} 0 {WL_LOAD}" for k in range(ms.words)]
    lines.append(f"Cso SO 0 {SO_LOAD}")
    sweep0, sweep1 = 2 * P, (2 + min(ms.words, len(vecs) - 2)) * P
    outs = ["CLK", "SO"] + [node[f"WL[{k}]"] for k in range(ms.words)]
    lines += [f".tran {tstep:.6g} {t_end:.6g}", ".control", "run",
              f"meas tran esw integ i(Vvdd) from={sweep0 + P:.6g} to={sweep1 + P:.6g}",
              f"meas tran ileak avg i(Vvdd) from={t_end - idle / 3:.6g} to={t_end:.6g}",
              "echo R $&esw $&ileak",
              "wrdata wave.txt " + " ".join(f"v({o})" for o in outs), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "bench")
    esw = ileak = float("nan")
    for line in (run_dir / "bench.log").read_text().splitlines():
        if line.startswith("R "):
            esw, ileak = (float(x) for x in line.split()[1:3])
    d = read_wrdata(run_dir / "wave.txt", outs)
    cycles = (sweep1 - sweep0) / P
    return d, {"energy": -esw * v / cycles * 1e12, "leak": -ileak * v * 1e9}


def model_run(ms: MacroSpec, vecs, run_dir: Path, model: Path, period: float = PERIOD) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    P = period
    ps = 1e12
    pins_in = ["SI", "SE", "RN"] + ms.flops()
    tb = ["`timescale 1ps/1ps", "module tb;", "  reg CLK = 0;"]
    tb += [f"  reg {p} = {vecs[0][p]};" for p in pins_in]
    tb += ["  wire SO;", f"  wire [{ms.words - 1}:0] WL;",
           f"  {ms.name} dut (.CLK(CLK), " + ", ".join(f".{p}({p})" for p in pins_in) + ", .SO(SO), .WL(WL));"]
    ev = []
    n = len(vecs)
    for k in range(n + 1):
        r = k * P + P / 2
        ev.append((r + CLK_SLEW / 2, "CLK = 1;"))
        ev.append((r + P / 2 + CLK_SLEW / 2, "CLK = 0;"))
    for k, vec in enumerate(vecs):
        ev.append((k * P + P / 4 + SLEW / 2, " ".join(f"{p} = {vec[p]};" for p in pins_in)))
    for k, ph, t in samples(n, P):
        ev.append((t, f'$display("S {k} {ph} %b %b", SO, WL);'))
    ev.sort(key=lambda e: e[0])
    tb.append("  initial begin")
    now = 0
    for t, st in ev:
        tt = int(round(t * ps))
        if tt > now:
            tb.append(f"    #{tt - now};")
            now = tt
        tb.append(f"    {st}")
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = run_dir / "tb.vvp"
    p = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(exe), str(run_dir / "tb.v"), str(model)],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed: {p.stderr.strip()[:400]}")
    p = subprocess.run([pdk.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "icarus.log").write_text(p.stdout + p.stderr)
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("S "):
            _, k, ph, so, wl = line.split()
            out[(int(k), ph, "SO")] = so.lower()
            for i in range(ms.words):
                out[(int(k), ph, f"WL[{i}]")] = wl[ms.words - 1 - i].lower()
    if not out:
        raise RuntimeError(f"Icarus printed no samples; see {run_dir / 'icarus.log'}")
    return out


def samples(n: int, P: float) -> list[tuple[int, str, float]]:
    d = float(spec("tolerances.sample_point_frac")) * P
    out = []
    for k in range(n):
        out.append((k, "E", (k + 1) * P - d))
        out.append((k, "H", (k + 1) * P + P / 2 - d))
    return out


def run(ms: MacroSpec, corner_name: str, model: Path, netlist: Path | None = None,
        reduced: bool = False, run_dir: Path | None = None, skip: int = 3,
        cycles: int | None = None) -> MacroResult:
    """cycles: keep only the first so many vectors (a planted-fault run needs a few)."""
    P = PERIOD
    vecs = vectors(ms, reduced)[:cycles]
    run_dir = run_dir or macro_dir(ms) / f"bench_{corner_name}{'_reduced' if reduced else ''}"
    netlist = netlist or macro_dir(ms) / "pex" / f"{ms.name}.pex.spice"
    d, figs = spice_run(ms, netlist, corner_name, vecs, run_dir, P,
                        idle=IDLE_REDUCED if reduced else IDLE_FULL,
                        tstep=TSTEP_REDUCED if reduced else TSTEP_FULL)
    md = model_run(ms, vecs, run_dir, model, P)
    v = CORNERS[corner_name].vdd
    t = d["time"]
    bad = []
    n = 0
    when = {(kk, pp): tt for kk, pp, tt in samples(len(vecs), P)}
    for key, want in sorted(md.items()):
        k, ph, o = key
        if k < skip:
            continue
        col = o if o == "SO" else o.replace("[", "_").replace("]", "")
        val = float(np.interp(when[(k, ph)], t, d[col]))
        got = logic_bit(val, v)
        n += 1
        if want not in "01" or got != want:
            bad.append(f"cycle {k} {ph} {o}: model {want} spice {got} ({val:.3f} V)")
    r = MacroResult(ms.name, corner_name, len(vecs), n, bad, energy_per_cycle=figs["energy"],
                    leakage=figs["leak"])
    # delays: selected line rising / deselected falling after each CLK rise, and glitches
    clk = d["CLK"]
    half = float(spec("thresholds.delay_pct")) / 100 * v     # delays between 50 % points
    rises, falls, glitch = [], [], 0.0
    for k in range(skip, len(vecs)):
        tr = k * P + P / 2 + CLK_SLEW / 2
        w = (t >= tr - P / 40) & (t <= tr + P - P / 20)    # the cycle, less its edges
        for i in range(ms.words):
            y = d[f"WL_{i}"][w]
            tt = t[w]
            if y[0] < half and y[-1] > half:
                rises.append(tt[np.argmax(y > half)] - tr)
            elif y[0] > half and y[-1] < half:
                falls.append(tt[np.argmax(y < half)] - tr)
            elif y[0] < half and y[-1] < half:
                glitch = max(glitch, float(y.max()))
    if rises:
        r.delay_rise, r.delay_rise_max = float(np.mean(rises)) * 1e9, float(np.max(rises)) * 1e9
    if falls:
        r.delay_fall = float(np.mean(falls)) * 1e9
    r.glitch = glitch
    (run_dir / "result.json").write_text(json.dumps(asdict(r), indent=1))
    return r


# -- the glitch verdict --------------------------------------------------------------------

def glitch_limit(corner: str, data: dict | None = None) -> float:
    """V: the highest an unselected word line may reach at a corner
    (tolerances.wl_glitch_frac of the corner's VDD)."""
    data = data or load_spec()
    return float(lookup(data, "tolerances.wl_glitch_frac")) * corners_from(data)[corner].vdd


def glitch_problem(macro: str, corner: str, glitch: float, data: dict | None = None) -> str | None:
    """The verdict on one measured glitch (V): None at or under the limit."""
    lim = glitch_limit(corner, data)
    if glitch <= lim:
        return None
    return (f"{macro} {corner}: unselected word-line glitch {glitch * 1e3:.1f} mV, over the limit "
            f"{lim * 1e3:.1f} mV (spec tolerances.wl_glitch_frac x VDD)")


def listed_glitches(text: str) -> set[tuple[str, str]]:
    """(macro, corner) of each glitch row of reports/unmet.md (its text): the rows
    `unselected word-line glitch, <macro>, <corner>` (unmet.glitch_rows)."""
    from ..unmet import glitch_rows
    return glitch_rows(text)


def glitch_verdict_problems(glitches: dict[tuple[str, str], float], listed: set[tuple[str, str]],
                            data: dict | None = None, judge_listed: bool = True) -> list[str]:
    """The measured glitches {(macro, corner): V} against the limit and reports/unmet.md:
    a glitch over the limit must be listed there, and (judge_listed) a listed (macro,
    corner) that was measured must still be over it, else its row is stale. The rows give
    the full vector set's figures (`make bench`): the reduced set CI runs (fewer
    addresses, a coarser step) is judged with judge_listed=False, as a glitch it finds
    over the limit is one all the same, but one it finds within says nothing of the full
    set's."""
    bad = []
    for (m, c), g in sorted(glitches.items()):
        p = glitch_problem(m, c, g, data)
        if p and (m, c) not in listed:
            bad.append(f"{p}; reports/unmet.md lists no row 'unselected word-line glitch, {m}, {c}' "
                       "(fix the macro, or add the row)")
        elif not p and (m, c) in listed and judge_listed:
            bad.append(f"{m} {c}: unselected word-line glitch {g * 1e3:.1f} mV, within the limit "
                       f"{glitch_limit(c, data) * 1e3:.1f} mV, but reports/unmet.md lists it as not met "
                       "(remove the row)")
    return bad
