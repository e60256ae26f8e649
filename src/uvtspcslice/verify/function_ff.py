"""Flip-flops: extracted netlist in ngspice against the Verilog model in Icarus, on the
same event list, at 500 MHz.

The vectors (flop_events):
  * every combination of the data pins following every other (an Euler sequence of all
    pairs), one per cycle, changed in the low phase;
  * each async pin asserted in a high phase and held across the next rising edge, then
    released in a low phase; and asserted in a low phase, across the edge, released in the
    high phase after it (clear and preset act in both clock phases, and win over the edge);
  * for an enable flop, six cycles with the enable low while D toggles;
  * for a scan flop, six cycles of shift (SE = 1) with SI toggling.
Q is sampled before every falling edge and before every rising edge.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD, LIB
from ..characterize_ff import data_pins, inactive
from ..library import CellSpec
from ..netlist import subckt_ports
from ..sim import CORNERS, header, logic_bit, pwl, read_wrdata, run_deck
from ..util import euler_pairs
from ..spec import pf
from .function import CLK_SLEW, PERIOD, SAMPLE, SLEW, FunctionResult
from ..spec import spec as _spec

TMAX = float(_spec("function_bench.flop_tmax_ns"))     # ngspice's largest step (ns)


@dataclass
class Events:
    period: float
    cycles: int
    init: dict[str, int]
    changes: dict[str, list[tuple[float, int]]]     # pin -> (time s, value)

    def rise(self, k: int) -> float:
        return k * self.period + self.period / 2

    def samples(self) -> list[tuple[int, str, float]]:
        d = SAMPLE * self.period
        out = []
        for k in range(self.cycles):
            out.append((k, "E", (k + 1) * self.period - d))
            out.append((k, "H", (k + 1) * self.period + self.period / 2 - d))
        return out

    @property
    def t_end(self) -> float:
        return (self.cycles + 1) * self.period + self.period / 2


def flop_events(spec: CellSpec, period: float = PERIOD) -> Events:
    dp = data_pins(spec)
    off = inactive(spec)
    combos = [dict(zip(dp, [(i >> (len(dp) - 1 - j)) & 1 for j in range(len(dp))])) for i in range(2 ** len(dp))]
    vecs = [combos[i] for i in euler_pairs(len(combos))]
    if "E" in dp:                               # enable held low, D toggling
        vecs += [{**vecs[-1], "E": 0, "D": k % 2} for k in range(6)]
    if "SE" in dp:                              # scan shift
        vecs += [{**vecs[-1], "SE": 1, "SI": (k // 2) % 2, "D": 1 - (k // 2) % 2} for k in range(6)]
    asyncs = [p for p in spec.inputs if p not in dp]
    # room for the async episodes: two cycles each, before the data vectors
    lead = 4 * len(asyncs) + 2
    cycles = lead + len(vecs) + 1
    P = period
    from ..characterize_ff import load_vector
    init = {**load_vector(spec, 0), **off}      # the first edge loads a known Q
    ch: dict[str, list] = {p: [] for p in spec.inputs}
    # lead: load 1 (so that a clear shows), then the async episodes
    first = vecs[0]
    k = 1
    for p in asyncs:
        act = 1 - off[p]
        for phase in ("high", "low"):
            # load the opposite of what the pin forces, so the episode is visible
            forced = 0 if (spec.clear and p in spec.clear) else 1
            lv = load_vector(spec, 1 - forced)
            for q in dp:
                ch[q].append((k * P + P / 4, lv[q]))
            if phase == "high":      # assert in the high phase of cycle k, across edge k+1
                ch[p].append((k * P + 0.75 * P, act))
                ch[p].append(((k + 2) * P + 0.1 * P, off[p]))
            else:                    # assert in the low phase of cycle k+1, release after its edge
                ch[p].append(((k + 1) * P + 0.1 * P, act))
                ch[p].append(((k + 1) * P + 0.8 * P, off[p]))
            k += 2
    k = lead
    for vec in vecs:
        for q in dp:
            ch[q].append((k * P + P / 4, vec[q]))
        k += 1
    return Events(P, cycles, init, ch)


def _pwl(ev: Events, p: str, v: float) -> str:
    ts, vs = [0.0], [ev.init[p] * v]
    cur = ev.init[p]
    for t, val in sorted(ev.changes[p]):
        if val == cur:
            continue
        ts += [t, t + SLEW]
        vs += [cur * v, val * v]
        cur = val
    return pwl(ts, vs)


def _clock(ev: Events, v: float) -> str:
    ts, vs = [0.0], [0.0]
    for k in range(ev.cycles + 1):
        tr = ev.rise(k)
        ts += [tr, tr + CLK_SLEW, tr + ev.period / 2, tr + ev.period / 2 + CLK_SLEW]
        vs += [0, v, v, 0]
    return pwl(ts, vs)


def spice_q(spec: CellSpec, netlist: Path, corner_name: str, ev: Events, run_dir: Path,
            load: float | None = None) -> dict:
    corner = CORNERS[corner_name]
    v = corner.vdd
    load = pf("loads.clocked_bench_pf") if load is None else load
    ports = subckt_ports(netlist.read_text(), spec.name)
    lines = [f"* {spec.name} flop function bench, {corner.label}", header(corner),
             f".include {netlist.resolve()}", f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Vclk {spec.clock} 0 {_clock(ev, v)}"]
    lines += [f"V{p} {p} 0 {_pwl(ev, p, v)}" for p in spec.inputs]
    lines += [f"Xdut {' '.join(ports)} {spec.name}", f"Cl Q 0 {load}",
              f".tran 5p {ev.t_end:.6g} 0 {TMAX:.6g}n", ".control", "run", "wrdata out.txt v(Q)", ".endc",
              ".end"]
    run_deck("\n".join(lines) + "\n", run_dir)
    d = read_wrdata(run_dir / "out.txt", ["Q"])
    out = {}
    for k, ph, t in ev.samples():
        val = float(np.interp(t, d["time"], d["Q"]))
        out[(k, ph)] = (logic_bit(val, v), val)
    return out


def model_q(spec: CellSpec, ev: Events, run_dir: Path, model: Path | None = None) -> dict:
    from .icarus import run_timed
    model = model or LIB / "uvtspcslice.v"
    ps = 1e12
    tb = ["module tb;", f"  reg {spec.clock} = 0;"]
    tb += [f"  reg {p} = {ev.init[p]};" for p in spec.inputs]
    tb += ["  wire Q;", f"  {spec.name} dut ({', '.join(f'.{p}({p})' for p in spec.signals)});"]
    events = []
    for k in range(ev.cycles + 1):
        tr = ev.rise(k)
        events.append(((tr + CLK_SLEW / 2) * ps, f"{spec.clock} = 1;"))
        events.append(((tr + ev.period / 2 + CLK_SLEW / 2) * ps, f"{spec.clock} = 0;"))
    for p, chg in ev.changes.items():
        for t, val in chg:
            events.append(((t + SLEW / 2) * ps, f"{p} = {val};"))
    for k, ph, t in ev.samples():
        events.append((t * ps, f'$display("S {k} {ph} %b", Q);'))
    stdout = run_timed(tb, events, [model], run_dir)
    out = {}
    for line in stdout.splitlines():
        if line.startswith("S "):
            _, k, ph, b = line.split()
            out[(int(k), ph)] = b.lower()
    if not out:
        raise RuntimeError(f"Icarus printed no samples; see {run_dir / 'icarus.log'}")
    return out


def check_ff(spec: CellSpec, netlist: Path, corner_name: str, model: Path | None = None,
             run_dir: Path | None = None, period: float = PERIOD) -> FunctionResult:
    ev = flop_events(spec, period)
    run_dir = run_dir or BUILD / "func" / spec.name / corner_name
    sp = spice_q(spec, netlist, corner_name, ev, run_dir)
    md = model_q(spec, ev, run_dir, model)
    bad = []
    n = 0
    for key, want in sorted(md.items()):
        if key[0] < 1:
            continue
        n += 1
        got, val = sp.get(key, ("?", float("nan")))
        if want not in "01" or got != want:
            bad.append(f"cycle {key[0]} {key[1]} Q: model {want} spice {got} ({val:.3f} V)")
    return FunctionResult(spec.name, corner_name, ev.cycles, n, bad)
