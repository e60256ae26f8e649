"""Re-simulate one timing arc of a cell with a bench independent of the
characterizer (own waveforms, crossings found in Python) and compare it with the
committed Liberty table entry."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD
from ..library import CellSpec
from ..netlist import subckt_ports
from ..sim import CORNERS, header, pwl, read_wrdata, run_deck
from ..spec import spec
from ..views.liberty import lib_path, read_table

TOL = float(spec("tolerances.arc_vs_table_frac"))
# the Liberty's measurement thresholds (spec [thresholds]), read here on their own
HALF = float(spec("thresholds.delay_pct")) / 100
SPAN = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
DATA_SLEW = float(spec("clocks.input_transition_ns"))     # the data edge (20-80 %, ns)
# each deck's largest step is its print step, 5 ps: the crossings are interpolated between
# the points ngspice takes, which bunch at the edges anyway; against a 1 ps step every arc
# of tests/test_views.py (63, each cell at each corner) read within 0.12 % in a quarter of
# the CPU time (114 s against 445 s, 2026-12-21)


def edge(slew: float) -> float:
    """0-100 % time (ns) of a linear edge whose slew_lower-slew_upper time is slew."""
    return slew / SPAN


@dataclass
class ArcResult:
    cell: str
    arc: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def error(self) -> float:
        return abs(self.simulated - self.table) / abs(self.table)

    @property
    def ok(self) -> bool:
        return self.error <= TOL


def _cross(t, y, level, rising, after):
    for i in range(len(t) - 1):
        if t[i] < after:
            continue
        if (y[i] - level) * (y[i + 1] - level) <= 0 and ((y[i + 1] > y[i]) == rising) and y[i + 1] != y[i]:
            return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return None


def clk_to_out_deck(spec: CellSpec, netlist: Path, corner: str, slew: float,
                    load: float) -> tuple[str, list[float], float]:
    """The CLK->X bench: the deck, the CLK rising edges (ns) and the period (ns)."""
    c = CORNERS[corner]
    v = c.vdd
    r = edge(slew)
    T = 4.0 + 4 * r
    edges = [T / 2 + k * T for k in range(3)]
    clk_t, clk_v = [0.0], [0.0]
    for e in edges:
        clk_t += [e - r / 2, e + r / 2, e + T / 2 - r / 2, e + T / 2 + r / 2]
        clk_v += [0, v, v, 0]
    a, others = spec.inputs[0], {p: 0 for p in spec.inputs[1:]}
    if spec.kind == "ff":           # the data pin that decides Q, the others enabling it
        from ..characterize_ff import delay_pin, inactive
        a, _, assign = delay_pin(spec)
        others = {**inactive(spec), **assign}
    de = edge(DATA_SLEW)
    dt = [0.0, edges[1] - T / 4, edges[1] - T / 4 + de, edges[2] - T / 4, edges[2] - T / 4 + de]
    dv = [0, 0, v, v, 0]
    ports = subckt_ports(netlist.read_text(), spec.name)
    lines = [f"* arc check {spec.name} {c.label}", header(c), f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Vclk {spec.clock} 0 {pwl([x * 1e-9 for x in clk_t], clk_v)}",
             f"V{a} {a} 0 {pwl([x * 1e-9 for x in dt], dv)}"]
    for p, val in others.items():
        lines.append(f"V{p} {p} 0 DC {val * v}")
    out = spec.outputs[0]
    lines += [f"Xdut {' '.join(ports)} {spec.name}", f"Cl {out} 0 {load}p",
              f".tran 5p {(edges[2] + T / 2) * 1e-9:.6g}", ".control", "run",
              f"wrdata arc.txt v({spec.clock}) v({out})", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges, T


def simulate_clk_to_out(spec: CellSpec, netlist: Path, corner: str, slew: float, load: float,
                        run_dir: Path) -> dict[str, float]:
    """CLK->X rise and fall delays (ns) at one CLK slew (ns) and load (pF)."""
    deck, edges, T = clk_to_out_deck(spec, netlist, corner, slew, load)
    run_deck(deck, run_dir, "arc")
    d = read_wrdata(run_dir / "arc.txt", ["clk", "x"])
    t = d["time"] * 1e9
    half = HALF * CORNERS[corner].vdd
    res = {}
    for key, k, rising in (("cell_rise", 1, True), ("cell_fall", 2, False)):
        tc = _cross(t, d["clk"], half, True, edges[k] - T / 4)
        tx = _cross(t, d["x"], half, rising, edges[k] - T / 4)
        res[key] = (tx - tc) if (tc is not None and tx is not None) else float("nan")
    return res


def simulate_in_to_out(spec: CellSpec, netlist: Path, corner: str, slew: float, load: float,
                       run_dir: Path) -> dict[str, float]:
    """A static cell: input A ramps up then down; delays (ns) of the output edges."""
    c = CORNERS[corner]
    v = c.vdd
    r = edge(slew)
    T = 4.0 + 4 * r + 20 * load
    a = spec.inputs[0]
    ports = subckt_ports(netlist.read_text(), spec.name)
    out = spec.outputs[0]
    pts = [0, T / 2 - r / 2, T / 2 + r / 2, 1.5 * T - r / 2, 1.5 * T + r / 2]
    lines = [f"* arc check {spec.name} {c.label}", header(c), f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
             f"V{a} {a} 0 {pwl([x * 1e-9 for x in pts], [0, 0, v, v, 0])}",
             f"Xdut {' '.join(ports)} {spec.name}", f"Cl {out} 0 {load}p",
             f".tran 5p {2 * T * 1e-9:.6g}", ".control", "run",
             f"wrdata arc.txt v({a}) v({out})", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "arc")
    d = read_wrdata(run_dir / "arc.txt", ["a", "y"])
    t = d["time"] * 1e9
    half = HALF * v
    ta_r = _cross(t, d["a"], half, True, 0)
    ta_f = _cross(t, d["a"], half, False, T)
    inv = spec.logic.replace("(", "").startswith("!")
    y1 = _cross(t, d["y"], half, not inv, T / 4)
    y2 = _cross(t, d["y"], half, inv, T)
    if inv:
        return {"cell_fall": y1 - ta_r, "cell_rise": y2 - ta_f}
    return {"cell_rise": y1 - ta_r, "cell_fall": y2 - ta_f}


def simulate_domino(spec: CellSpec, netlist: Path, corner: str, slew: float, load: float,
                    run_dir: Path) -> dict[str, float]:
    """Domino: inputs high, one CLK pulse; X follows CLK up and down."""
    c = CORNERS[corner]
    v = c.vdd
    r = edge(slew)
    T = 4.0 + 4 * r + 20 * load
    ports = subckt_ports(netlist.read_text(), spec.name)
    out = spec.outputs[0]
    pts = [0, T / 2 - r / 2, T / 2 + r / 2, T - r / 2, T + r / 2]
    lines = [f"* arc check {spec.name} {c.label}", header(c), f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Vclk {spec.clock} 0 {pwl([x * 1e-9 for x in pts], [0, 0, v, v, 0])}"]
    lines += [f"V{p} {p} 0 DC {v}" for p in spec.inputs]
    lines += [f"Xdut {' '.join(ports)} {spec.name}", f"Cl {out} 0 {load}p",
              f".tran 5p {1.6 * T * 1e-9:.6g}", ".control", "run",
              f"wrdata arc.txt v({spec.clock}) v({out})", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "arc")
    d = read_wrdata(run_dir / "arc.txt", ["c", "y"])
    t = d["time"] * 1e9
    half = HALF * v
    tc_r, tc_f = _cross(t, d["c"], half, True, 0), _cross(t, d["c"], half, False, T / 2)
    return {"cell_rise": _cross(t, d["y"], half, True, T / 4) - tc_r,
            "cell_fall": _cross(t, d["y"], half, False, 3 * T / 4) - tc_f}


def check_arc(spec: CellSpec, netlist: Path, corner: str, key: str, i: int, j: int,
              lib: Path | None = None, run_dir: Path | None = None) -> ArcResult:
    lib = lib or lib_path(corner)
    comb = spec.kind == "comb"
    i1, i2, vals = read_table(lib.read_text(), spec.name, spec.outputs[0], key,
                              "rising_edge" if spec.kind in ("logic", "ff") else "combinational")
    slew, load = i1[i], i2[j]
    fn = {"comb": simulate_in_to_out, "domino": simulate_domino}.get(spec.kind, simulate_clk_to_out)
    sim = fn(spec, netlist, corner, slew, load, run_dir or BUILD / "arc" / spec.name / corner)
    src = spec.inputs[0] if comb else spec.clock
    return ArcResult(spec.name, f"{src}->{spec.outputs[0]} {key}", slew, load, vals[i][j], sim[key])
