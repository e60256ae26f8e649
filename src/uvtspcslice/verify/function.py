"""Extracted netlist in ngspice against the Verilog model in Icarus, same vectors.

Clocked cells: the clock runs at `period` (500 MHz by default), inputs change in the
middle of the low (precharge) phase, outputs are sampled just before the falling
edge (end of evaluation) and just before the next rising edge (end of the hold
phase). Each cycle's expected value comes from Icarus running lib/uvtspcslice.v.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, LIB
from ..library import CellSpec
from ..netlist import subckt_ports
from ..sim import CORNERS, Corner, header, logic_bit, pwl, read_wrdata, run_deck
from ..spec import ns, pf, spec
from ..util import euler_pairs

# edges and sample points (spec/uvtspcslice.toml)
SLEW = ns("clocks.input_transition_ns")           # data edges
CLK_SLEW = ns("clocks.clock_transition_ns")       # clock edges
PERIOD = ns("clocks.bench_period_ns")
SAMPLE = float(spec("tolerances.sample_point_frac"))


@dataclass
class Schedule:
    period: float
    vectors: list[dict[str, int]]
    clock: str | None

    def t_change(self, k):          # inputs of cycle k change here
        return k * self.period + self.period / 4

    def t_rise(self, k):
        return k * self.period + self.period / 2

    def samples(self) -> list[tuple[int, str, float]]:
        """(cycle, phase, time): 'E' end of evaluation, 'H' end of hold."""
        out = []
        d = SAMPLE * self.period
        for k in range(len(self.vectors)):
            out.append((k, "E", (k + 1) * self.period - d))
            if self.clock:        # a clocked cell also holds through the next low phase
                out.append((k, "H", (k + 1) * self.period + self.period / 2 - d))
        return out

    def clock_pwl(self, v: float) -> str:
        ts, vs = [0.0], [0.0]
        for k in range(len(self.vectors) + 1):
            tr = self.t_rise(k)
            ts += [tr, tr + CLK_SLEW, tr + self.period / 2, tr + self.period / 2 + CLK_SLEW]
            vs += [0, v, v, 0]
        return pwl(ts, vs)

    def input_pwl(self, p: str, v: float) -> str:
        ts, vs = [0.0], [self.vectors[0][p] * v]
        for k, vec in enumerate(self.vectors):
            t = self.t_change(k)
            prev = self.vectors[k - 1][p] if k else vec[p]
            ts += [t, t + SLEW]
            vs += [prev * v, vec[p] * v]
        return pwl(ts, vs)

    @property
    def t_end(self):
        return (len(self.vectors) + 1) * self.period + self.period / 2


def all_pairs_vectors(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input combination, each following every other (and itself)."""
    n = len(inputs)
    combos = [{p: (i >> (n - 1 - j)) & 1 for j, p in enumerate(inputs)} for i in range(2 ** n)]
    return [combos[i] for i in euler_pairs(len(combos))]


@dataclass
class Samples:
    values: dict[tuple[int, str, str], float] = field(default_factory=dict)   # analog
    bits: dict[tuple[int, str, str], str] = field(default_factory=dict)


def spice_samples(spec: CellSpec, netlist: Path, corner: Corner, sch: Schedule,
                  run_dir: Path, load: float | None = None) -> Samples:
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    v = corner.vdd
    load = pf("loads.clocked_bench_pf") if load is None else load
    lines = [f"* {spec.name} function bench, {corner.label}", header(corner),
             f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
    if sch.clock:
        lines.append(f"Vclk {sch.clock} 0 {sch.clock_pwl(v)}")
    for p in spec.inputs:
        lines.append(f"V{p} {p} 0 {sch.input_pwl(p, v)}")
    lines.append(f"Xdut {' '.join(ports)} {spec.name}")
    for o in spec.outputs:
        lines.append(f"Cl_{o} {o} 0 {load}")
    outs = list(spec.outputs)
    lines += [f".tran 5p {sch.t_end:.6g}", ".control", "run",
              "wrdata out.txt " + " ".join(f"v({o})" for o in outs), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir)
    data = read_wrdata(run_dir / "out.txt", outs)
    res = Samples()
    for k, ph, t in sch.samples():
        for o in outs:
            val = float(np.interp(t, data["time"], data[o]))
            res.values[(k, ph, o)] = val
            res.bits[(k, ph, o)] = logic_bit(val, v)
    return res


def model_samples(spec: CellSpec, sch: Schedule, run_dir: Path,
                  model: Path | None = None) -> Samples:
    """Run the Verilog model in Icarus on the same schedule."""
    from .icarus import run_timed
    model = model or LIB / "uvtspcslice.v"
    ps = 1e12
    tb = ["module tb;"]
    for p in spec.inputs + ((sch.clock,) if sch.clock else ()):
        tb.append(f"  reg {p} = 0;")
    for o in spec.outputs:
        tb.append(f"  wire {o};")
    conn = ", ".join(f".{p}({p})" for p in spec.signals)
    tb.append(f"  {spec.name} dut ({conn});")
    events: list[tuple[float, str]] = []
    if sch.clock:
        for k in range(len(sch.vectors) + 1):
            tr = sch.t_rise(k)
            events.append(((tr + CLK_SLEW / 2) * ps, f"{sch.clock} = 1;"))
            events.append(((tr + sch.period / 2 + CLK_SLEW / 2) * ps, f"{sch.clock} = 0;"))
    for p in spec.inputs:
        events.append((0.0, f"{p} = {sch.vectors[0][p]};"))
    for k, vec in enumerate(sch.vectors):
        t = sch.t_change(k) + SLEW / 2
        events.append((t * ps, " ".join(f"{p} = {vec[p]};" for p in spec.inputs)))
    for k, ph, t in sch.samples():
        fmt = " ".join(f"{o}=%b" for o in spec.outputs)
        events.append((t * ps, f'$display("S {k} {ph} {fmt}", {", ".join(spec.outputs)});'))
    stdout = run_timed(tb, events, [model], run_dir)
    res = Samples()
    for line in stdout.splitlines():
        if not line.startswith("S "):
            continue
        _, k, ph, *kv = line.split()
        for item in kv:
            o, b = item.split("=")
            res.bits[(int(k), ph, o)] = b.lower()
    if not res.bits:
        raise RuntimeError(f"Icarus printed no samples; see {run_dir / 'icarus.log'}")
    return res


@dataclass
class FunctionResult:
    cell: str
    corner: str
    cycles: int
    compared: int
    mismatches: list[str]

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.mismatches


def compare(spec: CellSpec, spice: Samples, model: Samples, corner: str,
            skip_first: int = 1) -> FunctionResult:
    bad = []
    n = 0
    cycles = 1 + max(k for k, _, _ in model.bits)
    for key, want in sorted(model.bits.items()):
        k, ph, o = key
        if k < skip_first:
            continue
        got = spice.bits.get(key, "?")
        n += 1
        if want not in "01" or got != want:
            bad.append(f"cycle {k} {ph} {o}: model {want} spice {got} "
                       f"({spice.values.get(key, float('nan')):.3f} V)")
    return FunctionResult(spec.name, corner, cycles, n, bad)


def check_comb(spec: CellSpec, netlist: Path, corner_name: str, period: float = PERIOD,
               model: Path | None = None, run_dir: Path | None = None) -> FunctionResult:
    """A static cell: every input pair, one vector per period, sampled at its end."""
    corner = CORNERS[corner_name]
    sch = Schedule(period, all_pairs_vectors(spec.inputs), None)
    run_dir = run_dir or BUILD / "func" / spec.name / corner_name
    sp = spice_samples(spec, netlist, corner, sch, run_dir, load=pf("loads.comb_bench_pf"))
    md = model_samples(spec, sch, run_dir, model)
    return compare(spec, sp, md, corner_name, skip_first=0)


def check_clocked(spec: CellSpec, netlist: Path, corner_name: str,
                  period: float = PERIOD, model: Path | None = None,
                  run_dir: Path | None = None, vectors=None) -> FunctionResult:
    corner = CORNERS[corner_name]
    sch = Schedule(period, vectors or all_pairs_vectors(spec.inputs), spec.clock)
    run_dir = run_dir or BUILD / "func" / spec.name / corner_name
    sp = spice_samples(spec, netlist, corner, sch, run_dir)
    md = model_samples(spec, sch, run_dir, model)
    return compare(spec, sp, md, corner_name)
