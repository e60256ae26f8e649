"""Use case 4 (issue 18): unity noise gain and supply/ground bounce of the extracted gates,
both variants, the bench code run the same way on any cell netlist (tests/test_noise.py
runs it on an inverter sized for the test against that inverter's own DC transfer curve).

Unity noise gain (the leakage-reduced TSPC paper, section 4.5.1): every input of the gate,
held at its idle level, is replaced by a noise pulse of amplitude a (a fraction of VDD):
a trapezoid with clocks.input_transition_ns edges and a flat top of noise.pulse_width_ns,
starting noise.pulse_start_frac of the period after a rising CLK edge, in the evaluation
phase, where a dynamic gate's node floats and is weakest. The inputs idle low (each gate's
output low, the state a rising noise pulse can corrupt: the TSPC OR's X and the domino
AND's X would rise). X carries loads.clocked_bench_pf. The output noise amplitude is the
largest |x(t) - x0(t)| from the pulse's start to just before the next rising edge
(noise.window_end_frac of the period before it), x0 the same gate in the same run
without the pulse. The UNG is the input amplitude at which the output noise amplitude
equals it: bracketed on a sweep of noise.sweep_points amplitudes from 0 to VDD (the
plot's curve), then noise.ung_rounds rounds of bisection inside the first bracket. A
cell without a clock (the inverter) gets its pulse noise.pulse_start_frac of a period
after the start of the window. The amplitude scale is VDD; a gate whose output noise
stays below the input amplitude up to VDD has its UNG reported as "> VDD".

Supply and ground bounce (section 4.5.2): the paper names 7 nH, 0.6 ohm and 4 pF and not
how they connect. Read here as a package lead on each rail: a series R-L from the ideal
supply to the cell's VDD and from the cell's VSS to ground, and the capacitance from each
of the cell's rails to ground (the rail's capacitance, to which the charge the clock and
the inputs, both referred to ground, put on the gates returns). The reading the issue
offers first, the capacitance between the cell's VDD and VSS only, leaves the rails'
common mode held by nothing but the leads: there each clock edge moved both rails of the
conventional OR2 by +100 / -90 mV with its inputs at 00, where no node but the clocked
ones switches (a run of this module at tt, 2026-12-18), the network's figure rather than
the gate's. The clock at the bench
period (clocks.bench_period_ns, 500 MHz), the inputs held at each combination; the
extremes of the cell's VDD and VSS over the last half of noise.bounce_cycles cycles, and
their peak-to-peak. An unclocked cell's input toggles at the bench period instead.

`python -m uvtspcslice noise` (`make noise`, part of `make bench`) writes reports/noise.md,
reports/noise.json and docs/img/noise_ung.png.
"""
from __future__ import annotations

import itertools
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, REPORTS, ROOT
from ..sim import CORNERS, Corner, header, pwl, read_wrdata, run_deck
from ..spec import ns, pf, spec

REPORT = REPORTS / "noise.md"
DATA = REPORTS / "noise.json"
PLOT = ROOT / "docs" / "img" / "noise_ung.png"
RUN_DIR = BUILD / "noise"
PERIOD = ns("clocks.bench_period_ns")
EDGE = ns("clocks.input_transition_ns")
CLK_EDGE = ns("clocks.clock_transition_ns")
LOAD = pf("loads.clocked_bench_pf")
WIDTH = ns("noise.pulse_width_ns")
START = float(spec("noise.pulse_start_frac"))
WINDOW_END = float(spec("noise.window_end_frac"))
POINTS = int(spec("noise.sweep_points"))
ROUNDS = int(spec("noise.ung_rounds"))
TSTEP = ns("noise.tstep_ns")
L_LEAD = float(spec("noise.lead_l_nh")) * 1e-9
R_LEAD = float(spec("noise.lead_r_ohm"))
C_DECAP = pf("noise.decap_pf")
CYCLES = int(spec("noise.bounce_cycles"))
UNG_CELLS = [str(c) for c in spec("noise.ung_cells")]
BOUNCE_CELLS = [str(c) for c in spec("noise.bounce_cells")]
UNG_CORNERS = [str(c) for c in spec("noise.ung_corners")]
BOUNCE_CORNER = str(spec("noise.bounce_corner"))


@dataclass(frozen=True)
class Dut:
    """A cell netlist as the benches drive it."""
    netlist: Path
    name: str                        # its subckt
    ports: tuple[str, ...]           # the subckt's port order
    inputs: tuple[str, ...]          # pins that get the noise pulse / the combination
    output: str
    clock: str | None = None         # None: an unclocked cell

    def line(self, inst: str, node: dict[str, str]) -> str:
        return f"X{inst} {' '.join(node[p] for p in self.ports)} {self.name}"


def dut_of(cell: str, netlist: Path | None = None) -> Dut:
    """A library cell, extracted (Magic) unless a netlist is given."""
    from ..build import gds_path
    from ..library import get
    from ..netlist import subckt_ports
    from ..verify.extract import extract
    s = get(cell)
    net = netlist or extract(gds_path(cell), cell)
    return Dut(net, cell, tuple(subckt_ports(net.read_text(), cell)), tuple(s.inputs), s.outputs[0], s.clock)


# -- unity noise gain -------------------------------------------------------------------

@dataclass
class Ung:
    cell: str
    corner: str
    ung_v: float | None                      # None: the output noise stays below the input up to VDD
    sweep: list = field(default_factory=list)   # [(input amplitude V, output noise amplitude V)]
    probes: list = field(default_factory=list)  # the bisection's [(a, out)]
    width_ns: float = 0.0


def _clock(v: float, n: int, period: float = PERIOD) -> list[tuple[float, float]]:
    """Rising edges at k P + P/2 (k = 0..n-1), falling at (k + 1) P."""
    pts = [(0.0, 0.0)]
    for k in range(n):
        r = k * period + period / 2
        pts += [(r, 0.0), (r + CLK_EDGE, v), (r + period / 2, v), (r + period / 2 + CLK_EDGE, 0.0)]
    return pts


def _timing(dut: Dut, width: float) -> tuple[float, float, float]:
    """(pulse start, window end, stop) of a UNG run (s)."""
    if dut.clock:
        t_edge = PERIOD + PERIOD / 2                       # the second rising edge: state settled
        t0 = t_edge + START * PERIOD
        return t0, t_edge + PERIOD - WINDOW_END * PERIOD, t_edge + PERIOD
    t0 = START * PERIOD + PERIOD
    end = t0 + width + 2 * EDGE + PERIOD
    return t0, end, end


def ung_deck(dut: Dut, corner: Corner, amps: list[float], width: float, polarity: int = 1) -> tuple[str, list[str]]:
    """One copy of the cell per amplitude (amps[0] must be 0: the reference copy). The inputs
    idle low (polarity 1, a rising pulse) or high (polarity -1, a falling pulse)."""
    v = corner.vdd
    t0, _, stop = _timing(dut, width)
    idle = 0.0 if polarity > 0 else v
    L = [f"* unity noise gain of {dut.name}, {corner.label}", header(corner), f".include {dut.netlist.resolve()}",
         f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
    if dut.clock:
        L.append(f"Vclk CLK 0 {pwl(*zip(*_clock(v, 3)))}")
    outs = []
    for k, a in enumerate(amps):
        node = {p: f"{p}_{k}" for p in dut.ports}
        node.update(VDD="VDD", VSS="VSS")
        if dut.clock:
            node[dut.clock] = "CLK"
        top = idle + polarity * a
        wave = pwl([0.0, t0, t0 + EDGE, t0 + EDGE + width, t0 + 2 * EDGE + width],
                   [idle, idle, top, top, idle])
        for p in dut.inputs:
            L.append(f"V{p}_{k} {node[p]} 0 {wave}")
        L.append(f"C{dut.output}_{k} {node[dut.output]} 0 {LOAD}")
        L.append(dut.line(f"d{k}", node))
        outs.append(f"{dut.output}_{k}")
    L += [".control", f"tran {TSTEP:.6g} {stop:.6g}",
          "wrdata out.txt " + " ".join(f"v({o})" for o in outs), ".endc", ".end"]
    return "\n".join(L) + "\n", outs


def output_noise(run_dir: Path, outs: list[str], dut: Dut, width: float) -> list[float]:
    """Each copy's largest |x - x0| over the window (V), x0 the first copy's."""
    d = read_wrdata(run_dir / "out.txt", outs)
    t0, end, _ = _timing(dut, width)
    w = (d["time"] >= t0) & (d["time"] <= end)
    if w.sum() < 2:
        raise RuntimeError(f"{run_dir}: the run holds {int(w.sum())} points in the window {t0:.3g}..{end:.3g} s")
    ref = d[outs[0]][w]
    return [float(np.max(np.abs(d[o][w] - ref))) for o in outs]


# -- verdicts ------------------------------------------------------------------------------------
# The bench's own: where the output noise has reached the input amplitude (the UNG's side of
# a bracket). Those it is held to on the inverter (tests/test_noise.py): its long-pulse UNG at
# its DC curve's unity-noise-gain point, its bounce as the square root of the lead inductance
# (none without it), within a factor of the first-order estimate. Limits from spec [noise].

def gain_reached(noise: float, amplitude: float) -> bool:
    """Whether an output noise amplitude has reached the input's (noise gain >= 1)."""
    return noise >= amplitude


def first_bracket(amps: list[float], out: list[float]) -> int | None:
    """The first sweep point k >= 1 whose output noise has reached its amplitude (the UNG lies
    between amps[k-1] and amps[k]); None where none has (UNG above the sweep's top)."""
    if len(amps) != len(out) or len(amps) < 2:
        raise ValueError(f"a sweep of {len(amps)} amplitudes and {len(out)} outputs: need two or more of each, "
                         "as many outputs as amplitudes (spec noise.sweep_points)")
    return next((k for k in range(1, len(amps)) if gain_reached(out[k], amps[k])), None)


def ung_dc_problem(ung_v: float, dc_v: float, margin: float | None = None) -> str | None:
    """A long pulse's UNG against the DC transfer curve's unity-noise-gain point: None within
    noise.inverter_dc_margin_v."""
    margin = float(spec("noise.inverter_dc_margin_v")) if margin is None else margin
    return None if abs(ung_v - dc_v) <= margin else \
        f"UNG {ung_v * 1e3:.1f} mV is {abs(ung_v - dc_v) * 1e3:.1f} mV off the DC point {dc_v * 1e3:.1f} mV"


def sqrt_l_problem(pp: dict[float, float], i_peak: float, r: float = R_LEAD, tol: float | None = None) -> str | None:
    """pp: lead inductance (H) -> peak-to-peak (V). None when 0 H gives no more than the
    leads' IR drop both ways (2 I r) and each next pair's ratio is the square root of their
    inductances' within noise.inverter_sqrt_l_tolerance_frac."""
    tol = float(spec("noise.inverter_sqrt_l_tolerance_frac")) if tol is None else tol
    if 0.0 in pp and pp[0.0] > 2 * i_peak * r:
        return f"{pp[0.0] * 1e3:.3f} mV without inductance, over the IR drop {2 * i_peak * r * 1e3:.3f} mV"
    ls = sorted(l for l in pp if l > 0)
    for a, b in zip(ls, ls[1:]):
        want, got = math.sqrt(b / a), pp[b] / pp[a]
        if abs(got / want - 1) > tol:
            return f"{a * 1e9:g} -> {b * 1e9:g} nH: ratio {got:.3f}, the square root {want:.3f}"
    return None


def estimate_problem(amplitude: float, i_peak: float, l_h: float, c_f: float = C_DECAP,
                     factor: float | None = None) -> str | None:
    """A bounce amplitude (V) against the first-order I sqrt(L / C): None within
    noise.bounce_estimate_factor either way."""
    factor = float(spec("noise.bounce_estimate_factor")) if factor is None else factor
    est = i_peak * math.sqrt(l_h / c_f)
    if not est / factor <= amplitude <= est * factor:
        return f"{amplitude * 1e3:.3f} mV against the estimate {est * 1e3:.3f} mV (factor {factor:g})"
    return None


def ung(dut: Dut, corner: Corner, run_dir: Path, width: float = WIDTH, polarity: int = 1,
        points: int = POINTS, rounds: int = ROUNDS) -> Ung:
    """The sweep, then bisection in its first bracket (output noise below the input amplitude at
    the low end, at or above it at the high end)."""
    v = corner.vdd
    amps = [v * k / (points - 1) for k in range(points)]
    deck, outs = ung_deck(dut, corner, amps, width, polarity)
    run_deck(deck, run_dir / "sweep", "sweep")
    out = output_noise(run_dir / "sweep", outs, dut, width)
    r = Ung(dut.name, corner.name, None, sweep=list(zip(amps, out)), width_ns=width * 1e9)
    hi = first_bracket(amps, out)
    if hi is None:
        return r
    lo_a, hi_a = amps[hi - 1], amps[hi]
    for n in range(rounds):
        mid = (lo_a + hi_a) / 2
        deck, outs = ung_deck(dut, corner, [0.0, mid], width, polarity)
        run_deck(deck, run_dir / f"bisect_{n}", "bisect")
        o = output_noise(run_dir / f"bisect_{n}", outs, dut, width)[1]
        r.probes.append((mid, o))
        if gain_reached(o, mid):
            hi_a = mid
        else:
            lo_a = mid
    r.ung_v = (lo_a + hi_a) / 2
    return r


# -- supply and ground bounce ---------------------------------------------------------------

@dataclass
class Bounce:
    cell: str
    corner: str
    combination: str                 # input levels in the inputs' order, e.g. "01"
    vdd_max: float                   # V, the cell's VDD
    vdd_min: float
    vss_max: float                   # V, the cell's VSS
    vss_min: float
    i_peak: float                    # A, the largest current into the cell's VDD pin
    l_h: float = L_LEAD

    @property
    def vdd_pp(self) -> float:
        return self.vdd_max - self.vdd_min

    @property
    def vss_pp(self) -> float:
        return self.vss_max - self.vss_min


def bounce_deck(dut: Dut, corner: Corner, combos: list[str], l_h: float, r_ohm: float,
                c_f: float, period: float = PERIOD, load: float = LOAD,
                cycles: int = CYCLES) -> tuple[str, float]:
    """One copy of the cell per combination, each with its own leads and rail capacitances;
    returns the deck and the instant from which it is read."""
    v = corner.vdd
    stop = cycles * period
    L = [f"* supply and ground bounce of {dut.name}, {corner.label}, L {l_h * 1e9:g} nH", header(corner),
         f".include {dut.netlist.resolve()}", f"Vsup SUP 0 DC {v}"]
    clk = pwl(*zip(*_clock(v, cycles, period)))
    if dut.clock:
        L.append(f"Vclk CLK 0 {clk}")
    for k, combo in enumerate(combos):
        node = {p: f"{p}_{k}" for p in dut.ports}
        node.update(VDD=f"vddp_{k}", VSS=f"vss_{k}")
        if dut.clock:
            node[dut.clock] = "CLK"
        L += [f"Rv{k} SUP av{k} {r_ohm}", f"Rg{k} vss_{k} ag{k} {r_ohm}"]
        if l_h > 0:
            L += [f"Lv{k} av{k} vdd_{k} {l_h}", f"Lg{k} ag{k} 0 {l_h}"]
        else:
            L += [f"Vlv{k} av{k} vdd_{k} 0", f"Vlg{k} ag{k} 0 0"]
        L += [f"Cdv{k} vdd_{k} 0 {c_f}", f"Cds{k} vss_{k} 0 {c_f}", f"Vm{k} vdd_{k} vddp_{k} 0"]
        for p, b in zip(dut.inputs, combo):
            L.append(f"V{p}_{k} {node[p]} 0 {clk if b == 'c' else f'DC {int(b) * v}'}")
        L.append(f"C{dut.output}_{k} {node[dut.output]} 0 {load}")
        L.append(dut.line(f"d{k}", node))
    vecs = [f"v(vdd_{k}) v(vss_{k}) i(Vm{k})" for k in range(len(combos))]
    L += [".control", f"tran {TSTEP:.6g} {stop:.6g}", "wrdata bounce.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n", stop / 2


def bounce(dut: Dut, corner: Corner, run_dir: Path, combos: list[str] | None = None, l_h: float = L_LEAD,
           r_ohm: float = R_LEAD, c_f: float = C_DECAP, period: float = PERIOD, load: float = LOAD,
           cycles: int = CYCLES) -> list[Bounce]:
    """combos: input levels per input ('0', '1'; 'c': the input toggles with the clock);
    default every combination of 0 and 1. period, load, cycles: the bench's clock period,
    the output's load and the cycles run (the library run: the spec's)."""
    combos = combos or ["".join(c) for c in itertools.product("01", repeat=len(dut.inputs))]
    deck, t_read = bounce_deck(dut, corner, combos, l_h, r_ohm, c_f, period, load, cycles)
    run_deck(deck, run_dir, "bounce")
    names = [n for k in range(len(combos)) for n in (f"vdd{k}", f"vss{k}", f"i{k}")]
    d = read_wrdata(run_dir / "bounce.txt", names)
    w = d["time"] >= t_read
    if w.sum() < 2:
        raise RuntimeError(f"{run_dir}: no points after {t_read:.3g} s")
    out = []
    for k, combo in enumerate(combos):
        vd, vs, i = d[f"vdd{k}"][w], d[f"vss{k}"][w], d[f"i{k}"][w]
        out.append(Bounce(dut.name, corner.name, combo, float(vd.max()), float(vd.min()), float(vs.max()),
                          float(vs.min()), float(np.abs(i).max()), l_h))
    return out


# -- the library run, the report ------------------------------------------------------------

def _ung_job(cell: str, corner: str) -> Ung:
    return ung(dut_of(cell), CORNERS[corner], RUN_DIR / f"ung_{cell}_{corner}")


def _bounce_job(cell: str) -> list[Bounce]:
    return bounce(dut_of(cell), CORNERS[BOUNCE_CORNER], RUN_DIR / f"bounce_{cell}")


def run_all() -> tuple[list[Ung], list[Bounce]]:
    from ..util import pool_progress
    for c in set(UNG_CELLS) | set(BOUNCE_CELLS):
        dut_of(c)                                  # extract each once, before the workers read them
    jobs = [("u", c, k) for c in UNG_CELLS for k in UNG_CORNERS] + [("b", c, None) for c in BOUNCE_CELLS]
    res = pool_progress(_job, jobs, lambda r: r[1])
    ungs = [x for kind, _, x in res if kind == "u"]
    bounces = [b for kind, _, x in res if kind == "b" for b in x]
    order = {c: k for k, c in enumerate(UNG_CELLS + BOUNCE_CELLS)}
    ungs.sort(key=lambda u: (order[u.cell], UNG_CORNERS.index(u.corner)))
    bounces.sort(key=lambda b: (order[b.cell], b.combination))
    return ungs, bounces


def _job(kind: str, cell: str, corner: str | None):
    if kind == "u":
        return kind, f"UNG {cell} {corner}", _ung_job(cell, corner)
    return kind, f"bounce {cell}", _bounce_job(cell)


def save(ungs: list[Ung], bounces: list[Bounce], path: Path = DATA) -> None:
    from ..util import atomic_write
    atomic_write(path, json.dumps({"ung": [asdict(u) for u in ungs], "bounce": [asdict(b) for b in bounces]},
                                  indent=1, sort_keys=True) + "\n")


def load(path: Path = DATA) -> tuple[list[Ung], list[Bounce]]:
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make noise`")
    d = json.loads(path.read_text())
    return [Ung(**u) for u in d["ung"]], [Bounce(**b) for b in d["bounce"]]


def _fmt_ung(u: Ung) -> str:
    if u.ung_v is None:
        return "> VDD"
    return f"{u.ung_v * 1e3:.1f} mV ({u.ung_v / CORNERS[u.corner].vdd:.3f} VDD)"


def report(ungs: list[Ung], bounces: list[Bounce], run: dict) -> str:
    from ..runstamp import line
    ref = lambda k: spec(f"noise.reference.{k}")
    L = ["# Unity noise gain and supply / ground bounce (use case 4)", "",
         line(run, "(src/uvtspcslice/benches/noise.py)") + " Every cell extracted with "
         "Magic; the method in the module's docstring and docs/noise.md.", "",
         "## Unity noise gain", "",
         f"Every input idle low, replaced by a pulse of amplitude a (edges {EDGE * 1e12:g} ps, flat top "
         f"{WIDTH * 1e12:g} ps) starting {START:g} of the {PERIOD * 1e9:g} ns period after a rising CLK edge "
         f"(the evaluation phase); X loaded with {LOAD * 1e15:g} fF; the output noise is the largest deviation of X "
         "from the same gate without the pulse, up to just before the next rising edge; the UNG is the a at which "
         f"it equals a ({ROUNDS} bisection rounds in the first bracket of a {POINTS}-point sweep).", "",
         "| cell | " + " | ".join(f"UNG at {c}" for c in UNG_CORNERS) + " |", "|---|" + "---|" * len(UNG_CORNERS)]
    by = {(u.cell, u.corner): u for u in ungs}
    for cell in UNG_CELLS:
        L.append(f"| {cell} | " + " | ".join(_fmt_ung(by[(cell, c)]) for c in UNG_CORNERS) + " |")
    L += ["", "Beside the reference (the leakage-reduced TSPC paper, section 4.5.1, Table 7: 90 nm at 1.0 V, "
          "compared with, not checked against), each as a ratio to its own TSPC gate:", "",
          "| | paper | ours, OR2 | ours, OR4 |", "|---|---|---|---|"]
    pr = float(ref("table7_proposed_mv")) / float(ref("table7_tspc_mv"))
    pd = float(ref("table7_domino_mv")) / float(ref("table7_tspc_mv"))

    def ratio(a: str, b: str, c: str) -> str:
        x, y = by.get((a, c)), by.get((b, c))
        if x is None or y is None or x.ung_v is None or y.ung_v is None:
            return "-"
        return f"{x.ung_v / y.ung_v:.3f}"
    c0 = UNG_CORNERS[0]
    L.append(f"| diode-stacked / TSPC | {pr:.3f} | {ratio('uts_or2_dio_x1', 'uts_or2_conv_x1', c0)} | "
             f"{ratio('uts_or4_dio_x1', 'uts_or4_conv_x1', c0)} |")
    L.append(f"| domino / TSPC | {pd:.3f} | {ratio('uts_and2_conv_x1', 'uts_or2_conv_x1', c0)} (domino AND2) | - |")
    L += ["", f"Ours at {c0}; the paper's TSPC gate and ours are each gate's conventional TSPC OR.", "",
          "![output noise against input noise amplitude](../docs/img/noise_ung.png)", "",
          "## Supply and ground bounce", "",
          f"A series {R_LEAD:g} ohm and {L_LEAD * 1e9:g} nH lead from the ideal supply to the cell's VDD and from "
          f"its VSS to ground, {C_DECAP * 1e12:g} pF from each of the cell's rails to ground; the clock at "
          f"{1e-6 / PERIOD:.0f} MHz, the inputs held at each combination; the extremes of the cell's VDD and VSS "
          f"over the last {CYCLES // 2} of {CYCLES} cycles ({CORNERS[BOUNCE_CORNER].label}; mV from the rail).", "",
          "| cell | inputs | VDD max | VDD min | VDD peak-to-peak | VSS max | VSS min | VSS peak-to-peak | "
          "peak current (uA) |", "|---|---|---|---|---|---|---|---|---|"]
    v = CORNERS[BOUNCE_CORNER].vdd
    for b in bounces:
        L.append(f"| {b.cell} | {b.combination} | {(b.vdd_max - v) * 1e3:+.2f} | {(b.vdd_min - v) * 1e3:+.2f} | "
                 f"{b.vdd_pp * 1e3:.2f} | {b.vss_max * 1e3:+.2f} | {b.vss_min * 1e3:+.2f} | {b.vss_pp * 1e3:.2f} | "
                 f"{b.i_peak * 1e6:.1f} |")
    L += ["", "Beside the reference (section 4.5.2, Table 8): the largest peak-to-peak over the input "
          "combinations, diode-stacked over TSPC:", "",
          "| | paper | ours, OR2 | ours, OR4 |", "|---|---|---|---|"]
    worst = lambda cell, what: max((getattr(b, what) for b in bounces if b.cell == cell), default=float("nan"))
    for what, pk in (("vdd_pp", "supply"), ("vss_pp", "ground")):
        p = float(ref(f"table8_{pk}_proposed_pp")) / float(ref(f"table8_{pk}_tspc_pp"))
        L.append(f"| {pk} bounce | {p:.3f} | {worst('uts_or2_dio_x1', what) / worst('uts_or2_conv_x1', what):.3f} | "
                 f"{worst('uts_or4_dio_x1', what) / worst('uts_or4_conv_x1', what):.3f} |")
    L.append("")
    return "\n".join(L)


def plot(ungs: list[Ung], path: Path = PLOT) -> Path:
    """Output noise against input noise amplitude, OR2 both variants, at each UNG corner,
    with the unity line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    k = 0
    for u in ungs:
        if u.cell not in ("uts_or2_conv_x1", "uts_or2_dio_x1"):
            continue
        a = [x * 1e3 for x, _ in u.sweep]
        ax.plot(a, [y * 1e3 for _, y in u.sweep], "o-" if "conv" in u.cell else "s--", color=f"C{k}", ms=3,
                label=f"{u.cell}, {u.corner}")
        k += 1
    top = max((x for u in ungs for x, _ in u.sweep), default=1.0) * 1e3
    ax.plot([0, top], [0, top], ":", color="gray", label="unity")
    ax.set_xlabel("input noise amplitude (mV)")
    ax.set_ylabel("output noise amplitude (mV)")
    ax.set_title("unity noise gain: OR2, conventional and diode-stacked", fontsize=10)
    ax.legend(fontsize=7)
    fig.tight_layout()
    from ..util import save_png
    return save_png(fig, path)


def main(argv: list[str]) -> int:
    from ..util import atomic_write
    from ..runstamp import stamp
    run = stamp("python -m uvtspcslice noise")
    ungs, bounces = run_all()
    save(ungs, bounces)
    plot(ungs)
    atomic_write(REPORT, report(ungs, bounces, run))
    print(f"wrote {REPORT}, {DATA} and {PLOT}")
    return 0
