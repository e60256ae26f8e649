"""Dynamic-node hold: how long a TSPC gate keeps its precharged dynamic node (DN) with
every input low while CLK stays high (evaluation), after extraction.

The bench precharges DN, raises CLK at t0 and keeps it high with all inputs low. The
gate holds as long as X stays low: leakage through the input branches discharges DN,
and once DN falls far enough the latch flips X high. Reported: DN and X one clock
period (2 ns at 500 MHz) after t0, and the time at which X first crosses 10 % VDD.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD
from ..library import CellSpec
from ..netlist import latch_input, subckt_ports
from ..sim import CORNERS, header, pwl, read_wrdata, run_deck
from ..spec import spec as _spec

# spec/uvtspcslice.toml [hold]
HOLD_CORNER = _spec("hold.corner")
HOLD_TEMP = float(_spec("hold.temp_c"))
HOLD_PERIOD = float(_spec("hold.period_ns"))
HOLD_T_SIM = float(_spec("hold.t_sim_ns"))
FLOP_T_SIM = float(_spec("hold.flop_t_sim_ns"))
FLOP_TMAX = float(_spec("hold.flop_tmax_ns"))
MEASURE_T_SIM = float(_spec("hold.measure_t_sim_ns"))
HOLD_LOAD = float(_spec("loads.hold_bench_pf"))
LEVEL = float(_spec("hold.level_frac"))
CLK_EDGE = float(_spec("clocks.clock_transition_ns")) * 1e-9


def input_terms(spec: CellSpec, ours: Path) -> dict[str, str]:
    """What sets a cell's hold figures (results/compare/<cell>/hold.json): its extracted
    netlist, this module and the netlist reader (and, for a flop, the characterizer's load
    vectors: characterize_ff.py and the characterize.py it builds on), the spec values
    they read, the hold corner, the toolchain and the cell's description."""
    import sys
    from .. import netlist as netlist_mod
    from ..results import bench_terms
    from .kit_compare import cell_term
    mods = [sys.modules[__name__], netlist_mod]
    if spec.kind == "ff":
        from .. import characterize, characterize_ff
        mods += [characterize_ff, characterize]
    return bench_terms({"": ours}, mods, HOLD_CORNER, {"cell": cell_term(spec)})


@dataclass
class HoldResult:
    cell: str
    corner: str
    temp: float
    period: float              # ns
    dn_after_period: float     # V
    x_max_in_period: float     # V
    t_fail: float | None       # ns after t0 at which X crosses 10 % VDD (None: held to the end)
    t_sim: float               # ns simulated after t0
    vdd: float

    @property
    def ok(self) -> bool:
        lim = LEVEL * self.vdd
        return self.x_max_in_period < lim and (self.t_fail is None or self.t_fail > self.period)


def dn_hold(spec: CellSpec, netlist: Path, corner_name: str = HOLD_CORNER, temp: float = HOLD_TEMP,
            period: float = HOLD_PERIOD, t_sim: float = HOLD_T_SIM, load: float = HOLD_LOAD,
            run_dir: Path | None = None) -> HoldResult:
    c = CORNERS[corner_name].at(temp)
    v = c.vdd
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    dn = latch_input(text, spec.name, spec.outputs[0])   # the first output's dynamic node
    t0 = 1.0
    run_dir = run_dir or BUILD / "hold" / spec.name / f"{corner_name}_{int(temp)}"
    lines = [f"* DN hold {spec.name} {corner_name} {temp} C", header(c),
             f".include {netlist.resolve()}", f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Vclk {spec.clock} 0 {pwl([0, t0 * 1e-9 - CLK_EDGE / 2, t0 * 1e-9 + CLK_EDGE / 2], [0, 0, v])}"]
    lines += [f"V{p} {p} 0 DC 0" for p in spec.inputs]
    lines += [f"Xdut {' '.join(ports)} {spec.name}", f"Cl {spec.outputs[0]} 0 {load}p",
              f".tran {max(0.01, t_sim / 20000):.4g}n {(t0 + t_sim) * 1e-9:.6g}", ".control", "run",
              f"wrdata hold.txt v(Xdut.{dn}) v({spec.outputs[0]})", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "hold")
    d = read_wrdata(run_dir / "hold.txt", ["dn", "x"])
    t = d["time"] * 1e9 - t0
    in_period = (t > 0.2) & (t <= period)
    dn_p = float(np.interp(period, t, d["dn"]))
    xmax = float(d["x"][in_period].max())
    late = np.where((t > 0.2) & (d["x"] > LEVEL * v))[0]
    t_fail = float(t[late[0]]) if len(late) else None
    return HoldResult(spec.name, corner_name, temp, period, dn_p, xmax, t_fail, t_sim, v)


@dataclass
class FlopHold:
    cell: str
    corner: str
    temp: float
    t_hold: dict[str, float | None]   # "clk0_q1" ... -> ns until Q moves 10 % VDD (None: held)
    t_sim: float

    @property
    def worst(self) -> float | None:
        vals = [t for t in self.t_hold.values() if t is not None]
        return min(vals) if vals else None

    def min_frequency(self) -> float:
        """Hz: a 50 % duty clock whose phases stay shorter than the worst hold time."""
        w = self.worst
        return 1.0 / (2 * w * 1e-9) if w else 1.0 / (2 * self.t_sim * 1e-9)


def flop_hold(spec: CellSpec, netlist: Path, corner_name: str = HOLD_CORNER, temp: float = HOLD_TEMP,
              t_sim: float = MEASURE_T_SIM, run_dir: Path | None = None) -> FlopHold:
    """How long a TSPC flop keeps Q with the clock stopped: Q loaded to 0 and 1 at a
    rising edge, then CLK held low (QB dynamic) or high (N1/N2 dynamic), data at the value
    that keeps the state. One transient per case; t is when Q first moves 10 % of VDD.
    ngspice steps by at most the larger of the print step (t_sim / 20000, at least 10 ps)
    and hold.flop_tmax_ns (so the 100 us measurement keeps its 5 ns, which ngspice took
    as its default largest step, and a 200 ns check steps by up to 50 ps)."""
    from ..characterize_ff import inactive, load_vector
    c = CORNERS[corner_name].at(temp)
    v = c.vdd
    ports = subckt_ports(netlist.read_text(), spec.name)
    out = {}
    run_dir = run_dir or BUILD / "hold" / spec.name / f"{corner_name}_{int(temp)}"
    step = max(0.01, t_sim / 20000)
    for level in (0, 1):
        for q in (0, 1):
            load = {**inactive(spec), **load_vector(spec, q)}
            t0 = 2.0                          # edge at 1 ns; stop from t0
            e = CLK_EDGE / 2                  # the rise centred on t0 / 2 (the fall on t0)
            tr, tf = t0 / 2 * 1e-9, t0 * 1e-9
            clk = [0, tr - e, tr + e, tf - e, tf + e] if level == 0 else [0, tr - e, tr + e]
            cv = [0, 0, v, v, 0] if level == 0 else [0, 0, v]
            lines = [f"* flop hold {spec.name} clk={level} q={q}", header(c), f".include {netlist.resolve()}",
                     f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0", f"Vclk {spec.clock} 0 {pwl(clk, cv)}"]
            lines += [f"V{p} {p} 0 DC {load[p] * v}" for p in spec.inputs]
            lines += [f"Xdut {' '.join(ports)} {spec.name}", f"Cl Q 0 {HOLD_LOAD}p",
                      f".tran {step:.4g}n {(t0 + t_sim) * 1e-9:.6g} 0 {max(step, FLOP_TMAX):.4g}n", ".control",
                      "run", "wrdata q.txt v(Q)", ".endc", ".end"]
            d = run_dir / f"clk{level}_q{q}"
            run_deck("\n".join(lines) + "\n", d, "hold")
            w = read_wrdata(d / "q.txt", ["q"])
            t = w["time"] * 1e9 - t0
            bad = np.where((t > 0) & (np.abs(w["q"] - q * v) > LEVEL * v))[0]
            out[f"clk{level}_q{q}"] = float(t[bad[0]]) if len(bad) else None
    return FlopHold(spec.name, corner_name, temp, out, t_sim)
