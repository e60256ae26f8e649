"""Characterization of the extracted cells with ngspice, for the Liberty views.

Clocked (TSPC) cells are modelled like flip-flops whose next state is the cell's
logic function, clocked on the rising edge of CLK:
  * CLK -> X (rising_edge): delay and 20-80 % transition, over CLK slew x output load.
  * each data input: setup_rising (rise and fall), hold_rising (fall: the input must
    stay high long enough after the rising edge for the dynamic node to discharge) and
    hold_falling (rise: the input may not rise before the falling edge, or the dynamic
    node discharges while the latch is still open), over data slew x CLK slew.
  * internal power of X per output transition (energy beyond the cycle with the same
    inputs and X steady, minus C_L*V^2 for a rise), CLK pin power per CLK edge for
    each input state, leakage per state (CLK, inputs), pin capacitances.

Every table is measured in batches: one ngspice process runs all points of a kind
(its .control section unrolled), so a (cell, corner) costs a few processes. Setup
and hold are found by bisection; each bisection round is one process for all points.
Results are rounded for the Liberty writer; the numbers are deterministic.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .library import CellSpec
from .logic import evaluate, sensitization, sensitize
from .netlist import latch_input, precharge_node, subckt_ports
from .sim import CORNERS, Corner, header, run_deck
from .spec import spec

# every number from spec/uvtspcslice.toml [characterization] (ns, pF; 20-80 % slews)
SLEWS = [float(x) for x in spec("characterization.slews_ns")]
LOADS = [float(x) for x in spec("characterization.loads_pf")]
CSLEWS = [float(x) for x in spec("characterization.cslews_ns")]   # data slew x CLK slew
CLOAD = float(spec("loads.constraint_pf"))      # load while measuring constraints (pF)
DSLEW = float(spec("characterization.dslew_ns"))  # data slew in the delay benches (ns)
PUSHOUT = float(spec("characterization.pushout"))  # setup/hold: CLK->X delay within 10 %
GLITCH = float(spec("characterization.glitch_frac"))  # hold: a wrong output stays below 10 % VDD
HELD = float(spec("characterization.held_frac"))  # a held output keeps 80 % of its level (clock
                                                  # feedthrough pulls a held X about 0.15 V at ff)
ROUNDS = int(spec("characterization.bisection_rounds"))  # bisection rounds (window 2 ns -> 4 ps)
# measurement thresholds (spec [thresholds], the Liberty headers state the same)
DELAY_FRAC = float(spec("thresholds.delay_pct")) / 100       # delays between 50 % points
SLEW_LO = float(spec("thresholds.slew_lower_pct")) / 100     # transitions from 20 % ...
SLEW_HI = float(spec("thresholds.slew_upper_pct")) / 100     # ... to 80 % of VDD
RAMP_SPAN = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
PUSHOUT_FLOOR = float(spec("characterization.pushout_floor_ns"))  # ns
CLK_EDGE = float(spec("clocks.clock_transition_ns"))  # clock edge of the input-arc benches (20-80 %, ns)
TSTEP = float(spec("characterization.tstep_ns"))  # ngspice tran step (ns): the largest internal step
DSTEP = float(spec("characterization.dstep_ns"))  # ... in the delay/transition benches


def ramp(slew_ns: float) -> float:
    """0-100 % ramp time (ns) of a linear source whose slew_lower-slew_upper time
    (20-80 %) is slew_ns."""
    return slew_ns / RAMP_SPAN


def period(clk_slew: float) -> float:
    return 3.0 + 4 * ramp(clk_slew)


@dataclass
class Char:
    cell: str
    corner: str
    vdd: float
    temp: float
    slews: list[float]
    loads: list[float]
    cslews: list[float]
    delay: dict[str, list[list[float]]] = field(default_factory=dict)      # cell_rise ...
    power: dict[str, list[list[float]]] = field(default_factory=dict)      # rise/fall (pJ)
    clk_power: dict[str, list[float]] = field(default_factory=dict)        # state_edge -> [slew]
    constraints: dict[str, list[list[float]]] = field(default_factory=dict)  # pin:kind:edge
    leakage: dict[str, float] = field(default_factory=dict)                # when -> pW
    caps: dict[str, dict[str, float]] = field(default_factory=dict)        # pin -> rise/fall pF

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True))
        return path

    @staticmethod
    def load(path: Path) -> "Char":
        return Char(**json.loads(path.read_text()))


class Bench:
    """An unrolled ngspice deck: a DUT, sources that each case re-programs, and a
    list of cases (alter ... / tran / meas / echo)."""

    def __init__(self, spec: CellSpec, netlist: Path, corner: Corner):
        self.spec, self.corner = spec, corner
        self.ports = subckt_ports(netlist.read_text(), spec.name)
        self.netlist = netlist
        self.cases: list[str] = []

    def deck(self) -> str:
        v = self.corner.vdd
        lines = [f"* characterization {self.spec.name} {self.corner.label}", header(self.corner),
                 f".include {self.netlist.resolve()}",
                 f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
        for p in self.spec.inputs + ((self.spec.clock,) if self.spec.clock else ()):
            lines.append(f"V{p} {p} 0 PWL(0 0 1 0)")
        lines.append(f"Xdut {' '.join(self.ports)} {self.spec.name}")
        for o in self.spec.outputs:
            lines.append(f"Cl{o} {o} 0 1f")
        lines += [".control", "set noaskquit"] + self.cases + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def add(self, tag: str, sources: dict[str, list[tuple[float, float]]], loads: dict[str, float],
            tstop: float, meas: list[str], names: list[str], step: float | None = None) -> None:
        c = []
        for p, pts in sources.items():
            flat = " ".join(f"{t:.6g}n {vv:.6g}" for t, vv in pts)
            c.append(f"alter @V{p}[pwl] = [ {flat} ]")
        for o, cl in loads.items():
            c.append(f"alter Cl{o} {cl:.6g}p")
        c.append(f"tran {step or TSTEP:.4g}n {tstop:.6g}n")
        for n in names:
            c.append(f"let {n} = -1e30")
        c += meas
        c.append(f"echo R {tag} " + " ".join(f"$&{n}" for n in names))
        c.append("destroy all")
        self.cases += c

    def run(self, run_dir: Path, name: str) -> dict[str, list[float]]:
        run_deck(self.deck(), run_dir, name, meas_may_fail=True)
        out = {}
        for line in (run_dir / f"{name}.log").read_text().splitlines():
            if line.startswith("R "):
                t = line.split()
                out[t[1]] = [float(x) for x in t[2:]]
        return out


def clock_wave(edges: list[float], slew: float, v: float, T: float) -> list[tuple[float, float]]:
    """CLK low at 0, a 50 % duty pulse around each rising edge time (50 % point)."""
    r = ramp(slew)
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t - r / 2, 0.0), (t + r / 2, v), (t + T / 2 - r / 2, v), (t + T / 2 + r / 2, 0.0)]
    return pts


def data_wave(changes: list[tuple[float, int]], slew: float, v: float, init: int) -> list[tuple[float, float]]:
    """A data waveform: init, then each (time of 50 % point, new value)."""
    r = ramp(slew)
    pts = [(0.0, init * v)]
    cur = init
    for t, val in changes:
        if val == cur:
            continue
        pts += [(t - r / 2, cur * v), (t + r / 2, val * v)]
        cur = val
    return pts


# ---------------------------------------------------------------------------
# clocked OR-type cells: X = f(inputs) sampled at CLK rise. Active input: the one
# under test; the others held at 0 (controlling value for OR: X follows it).
# ---------------------------------------------------------------------------

def okey(spec: CellSpec, out: str, key: str) -> str:
    """Table key of an output: plain for a cell's first output, '<out>:<key>' else."""
    return key if out == spec.outputs[0] else f"{out}:{key}"


def delay_arc(spec: CellSpec, out: str) -> tuple[str, dict[str, int], bool]:
    """The input that the delay bench of `out` toggles, the values of the other inputs
    and the polarity: the first input (in pin order) that steers `out`, positive
    polarity preferred (for an OR: the first input, the others low)."""
    f = spec.funcs[out]
    for neg in (False, True):
        for p in spec.inputs:
            for a, n in sensitize(f, spec.inputs, p):
                if n == neg:
                    return p, a, neg
    raise ValueError(f"{spec.name}: no input steers {out}")


def _delay_bench(spec, netlist, corner) -> Bench:
    b = Bench(spec, netlist, corner)
    v = corner.vdd
    for k_out, out in enumerate(spec.outputs):
        arc_pin, assign, neg = delay_arc(spec, out)
        tagp = "" if k_out == 0 else f"o{k_out}_"
        for i, s in enumerate(SLEWS):
            T = period(s)
            edges = [T / 2 + k * T for k in range(6)]
            seq = [0, 1, 0, 0, 1, 1]          # out: 0 1 0 0 1 1 (rise in c1, fall in c2)
            ch = [(e - T / 4, val ^ neg) for e, val in zip(edges, seq)]
            for j, cl in enumerate(LOADS):
                src = {spec.clock: clock_wave(edges, s, v, T)}
                for p in spec.inputs:
                    src[p] = (data_wave(ch, DSLEW, v, int(neg)) if p == arc_pin
                              else [(0, assign[p] * v), (1, assign[p] * v)])
                t1, t2, t3, t5 = edges[1], edges[2], edges[3], edges[5]
                w = lambda k: (edges[k] - 3 * T / 8, edges[k] + 5 * T / 8)
                m = [f"meas tran xr when v({out})={DELAY_FRAC * v} rise=1 td={t1 - T/4:.6g}n",
                     f"meas tran xf when v({out})={DELAY_FRAC * v} fall=1 td={t2 - T/4:.6g}n",
                     f"meas tran r2 when v({out})={SLEW_LO * v} rise=1 td={t1 - T/4:.6g}n",
                     f"meas tran r8 when v({out})={SLEW_HI * v} rise=1 td={t1 - T/4:.6g}n",
                     f"meas tran f8 when v({out})={SLEW_HI * v} fall=1 td={t2 - T/4:.6g}n",
                     f"meas tran f2 when v({out})={SLEW_LO * v} fall=1 td={t2 - T/4:.6g}n"]
                names = ["xr", "xf", "r2", "r8", "f2", "f8"]
                for k, tag in ((1, "er"), (2, "ef"), (3, "e0"), (5, "e1")):
                    a, z = w(k)
                    m.append(f"meas tran {tag} integ i(Vvdd) from={a:.6g}n to={z:.6g}n")
                    names.append(tag)
                for st, k in (("0", 3), ("1", 5)):   # CLK edge energies, outputs steady
                    e = edges[k]
                    m.append(f"meas tran c{st}r integ i(Vvdd) from={e - T/8:.6g}n to={e + 3*T/8:.6g}n")
                    m.append(f"meas tran c{st}f integ i(Vvdd) from={e + 3*T/8:.6g}n to={e + 7*T/8:.6g}n")
                    names += [f"c{st}r", f"c{st}f"]
                b.add(f"{tagp}d{i}_{j}", src, {out: cl}, edges[5] + T, m, names, step=DSTEP)
    return b


def _co_switching(spec: CellSpec, out: str) -> tuple[list[str], list[str]]:
    """Other outputs that switch in the delay bench of `out`: (rise with out, fall with
    out). Their energy is in the same window; the window's internal energy is shared
    equally among the outputs that switch in it."""
    arc_pin, assign, neg = delay_arc(spec, out)
    lo = {**assign, arc_pin: int(neg)}          # out = 0
    hi = {**assign, arc_pin: int(not neg)}      # out = 1
    up, down = [], []
    for o, f in spec.funcs.items():
        if o == out:
            continue
        a, z = evaluate(f, lo), evaluate(f, hi)
        if a != z:
            (up if z > a else down).append(o)
    return up, down


def measure_delays(spec: CellSpec, netlist: Path, corner: Corner, run_dir: Path, ch: Char) -> None:
    res = _delay_bench(spec, netlist, corner).run(run_dir, "delay")
    v = corner.vdd
    E = lambda q: -q * v * 1e12        # integ i(Vvdd) is negative for current drawn; pJ
    c_other = 1e-3                     # pF on the outputs not under test (Bench default)
    clk = {k: [0.0] * len(SLEWS) for k in ("0_rise", "0_fall", "1_rise", "1_fall")}
    for k_out, out in enumerate(spec.outputs):
        tagp = "" if k_out == 0 else f"o{k_out}_"
        up, down = _co_switching(spec, out)
        share = 1.0 / (1 + len(up) + len(down))
        tabs = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        pw = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in ("rise", "fall")}
        for i, s in enumerate(SLEWS):
            T = period(s)
            edges = [T / 2 + k * T for k in range(6)]
            for j, cl in enumerate(LOADS):
                r = res.get(f"{tagp}d{i}_{j}")
                if r is None or min(r[:6]) < -1e29:
                    raise RuntimeError(f"{spec.name} {corner.name}: delay point {out} slew {s} load "
                                       f"{cl} did not switch (see {run_dir}/delay.log)")
                xr, xf, r2, r8, f2, f8, er, ef, e0, e1, c0r, c0f, c1r, c1f = r
                tabs["cell_rise"][i][j] = (xr * 1e9 - edges[1])
                tabs["cell_fall"][i][j] = (xf * 1e9 - edges[2])
                tabs["rise_transition"][i][j] = (r8 - r2) * 1e9
                tabs["fall_transition"][i][j] = (f2 - f8) * 1e9
                # internal energy: the window less the steady cycle and the load charge of
                # every output that rises in it
                pw["rise"][i][j] = share * (E(er) - E(e1) - cl * v * v - len(up) * c_other * v * v)
                pw["fall"][i][j] = share * (E(ef) - E(e0) - len(down) * c_other * v * v)
                if j == 0 and k_out == 0:
                    clk["0_rise"][i], clk["0_fall"][i] = E(c0r), E(c0f)
                    clk["1_rise"][i], clk["1_fall"][i] = E(c1r), E(c1f)
        ch.delay.update({okey(spec, out, k): t for k, t in tabs.items()})
        ch.power.update({okey(spec, out, k): t for k, t in pw.items()})
    ch.clk_power.update(clk)


def literals(spec: CellSpec) -> list[tuple[str, bool, str, dict[str, int]]]:
    """(pin, neg, output, assignment) for each input and each polarity with which it
    steers some output: a constraint is measured on the first such output. An OR's
    inputs are positive only; a predecoder's address inputs steer some outputs through
    an inverter and get both."""
    out = []
    for p in spec.inputs:
        for neg in (False, True):
            s = sensitization(spec.funcs, spec.inputs, p, neg)
            if s:
                out.append((p, neg, s[0], s[1]))
    return out


def ckey(pin: str, neg: bool, kind: str) -> str:
    """Constraint key: kinds name the steered output's (the literal's) edge;
    '~' marks a literal that is the pin's inverse."""
    return f"{pin}:{'~' if neg else ''}{kind}"


def _constraint_case(spec, corner, lit, kind, ds, cs, off, b: Bench, tag: str):
    """One probe: the literal (pin, or its inverse) changes at offset `off` (ns) from
    the reference edge; kind names the literal's edge, seen on the steered output."""
    pin, neg, out, assign = lit
    v = corner.vdd
    T = period(max(cs, ds))
    edges = [T / 2 + k * T for k in range(3)]
    t0, t1, t2 = edges
    if kind == "setup_rise":        # X 0 -> 1 at t1; data rises at t1 - off
        ch, init = [(t1 - off, 1)], 0
    elif kind == "setup_fall":      # X 1 -> 0 at t1; data falls at t1 - off
        ch, init = [(t1 - off, 0)], 1
    elif kind == "hold_rise":       # eval at t0 gives 0; data rises at fall(t0) + off
        ch, init = [(t0 + T / 2 + off, 1)], 0
    elif kind == "hold_fall":       # eval at t1 gives 1; data falls at t1 + off
        ch, init = [(t1 - T / 4, 1), (t1 + off, 0)], 0
    else:
        raise ValueError(kind)
    if neg:
        ch, init = [(t, 1 - val) for t, val in ch], 1 - init
    src = {spec.clock: clock_wave(edges, cs, v, T)}
    for p in spec.inputs:
        src[p] = data_wave(ch, ds, v, init) if p == pin else \
            [(0, assign[p] * v), (1, assign[p] * v)]
    m, names = [], []
    if kind in ("setup_rise", "hold_fall"):
        m.append(f"meas tran tx when v({out})={DELAY_FRAC * v} rise=1 td={t1 - T/4:.6g}n")
        m.append(f"meas tran xe find v({out}) at={t2 - T/8:.6g}n")
        names = ["tx", "xe"]
    elif kind == "setup_fall":
        m.append(f"meas tran tx when v({out})={DELAY_FRAC * v} fall=1 td={t1 - T/4:.6g}n")
        m.append(f"meas tran xe find v({out}) at={t2 - T/8:.6g}n")
        names = ["tx", "xe"]
    else:                            # hold_rise: X must stay low until the next edge
        m.append(f"meas tran xm max v({out}) from={t0 + T/4:.6g}n to={t1 - T/16:.6g}n")
        names = ["xm"]
    b.add(tag, src, {out: CLOAD}, t2 + T / 8 + 0.05, m, names)
    return edges


def pushout_limit(ref: float) -> float:
    """Largest CLK->X delay (ns) still counted as 'not pushed out': PUSHOUT (10 %)
    over the reference, at least PUSHOUT_FLOOR (5 ps: with a slow clock edge the
    reference can be ~0 or <0)."""
    return ref + max((PUSHOUT - 1) * abs(ref), PUSHOUT_FLOOR)


def _passes(kind, r, edges, ref, v) -> bool:
    t1 = edges[1]
    if kind in ("setup_rise", "hold_fall"):
        tx, xe = r
        return tx > -1e29 and (tx * 1e9 - t1) <= pushout_limit(ref) and xe > HELD * v
    if kind == "setup_fall":
        tx, xe = r
        return tx > -1e29 and (tx * 1e9 - t1) <= pushout_limit(ref) and xe < (1 - HELD) * v
    (xm,) = r
    return xm < GLITCH * v


KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
WINDOW = {"setup_rise": (-0.6, 1.2), "setup_fall": (-0.6, 1.2),
          "hold_rise": (-1.2, 0.8), "hold_fall": (-0.2, 1.4)}


def measure_constraints(spec: CellSpec, netlist: Path, corner: Corner, run_dir: Path, ch: Char,
                        progress=None) -> None:
    v = corner.vdd
    lits = literals(spec)
    points = [(n, k, i, j) for n, _ in enumerate(lits) for k in KINDS
              for i, _ in enumerate(CSLEWS) for j, _ in enumerate(CSLEWS)]
    # reference delays (data early) per CLK slew, at CLOAD
    b = Bench(spec, netlist, corner)
    for n, lit in enumerate(lits):
        for j, cs in enumerate(CSLEWS):
            for kind, early in (("setup_rise", 1.5), ("setup_fall", 1.5)):
                _constraint_case(spec, corner, lit, kind, DSLEW, cs, early, b, f"ref_{n}_{kind}_{j}")
    res = b.run(run_dir, "cref")
    ref = {}
    for n, lit in enumerate(lits):
        for j, cs in enumerate(CSLEWS):
            T = period(max(cs, DSLEW))
            t1 = T / 2 + T
            for kind in ("setup_rise", "setup_fall"):
                tx = res[f"ref_{n}_{kind}_{j}"][0]
                if tx < -1e29:
                    raise RuntimeError(f"{spec.name} {corner.name}: reference edge missing "
                                       f"({ckey(lit[0], lit[1], kind)} on {lit[2]})")
                ref[(n, kind, j)] = tx * 1e9 - t1
    lo = {pt: WINDOW[pt[1]][0] for pt in points}
    hi = {pt: WINDOW[pt[1]][1] for pt in points}

    def probe(offsets: dict, name: str) -> dict:
        b = Bench(spec, netlist, corner)
        edges = {}
        for m, (pt, off) in enumerate(offsets.items()):
            n, kind, i, j = pt
            edges[pt] = _constraint_case(spec, corner, lits[n], kind, CSLEWS[i], CSLEWS[j], off, b, f"c{m}")
        res = b.run(run_dir, name)
        out = {}
        for m, pt in enumerate(offsets):
            n, kind, i, j = pt
            rk = "setup_fall" if kind == "setup_fall" else "setup_rise"
            out[pt] = _passes(kind, res[f"c{m}"], edges[pt], ref[(n, rk, j)], v)
        return out

    # bisection between the window ends: lo is assumed to fail and hi to pass; a point
    # whose hi end never passed is an error, one whose lo end passes ends at lo (the
    # constraint is at most lo: the table keeps lo, on the safe side)
    passed = {pt: False for pt in points}
    active = list(points)
    for rnd in range(ROUNDS):
        if progress:
            progress(rnd + 1, ROUNDS)
        mids = {pt: (lo[pt] + hi[pt]) / 2 for pt in active}
        ok = probe(mids, f"cprobe_{rnd}")
        for pt in active:
            if ok[pt]:
                hi[pt] = mids[pt]
                passed[pt] = True
            else:
                lo[pt] = mids[pt]
    never = [pt for pt in points if not passed[pt]]
    if never:
        ok = probe({pt: WINDOW[pt[1]][1] for pt in never}, "cprobe_hi")
        bad = [pt for pt in never if not ok[pt]]
        if bad:
            n, kind = bad[0][:2]
            raise RuntimeError(f"{spec.name} {corner.name}: {ckey(lits[n][0], lits[n][1], kind)} "
                               f"fails even at offset {WINDOW[kind][1]} ns")
    for n, (p, neg, _, _) in enumerate(lits):
        for kind in KINDS:
            tab = [[0.0] * len(CSLEWS) for _ in CSLEWS]
            for i in range(len(CSLEWS)):
                for j in range(len(CSLEWS)):
                    tab[i][j] = hi[(n, kind, i, j)]
            ch.constraints[ckey(p, neg, kind)] = tab


def measure_static(spec: CellSpec, netlist: Path, corner: Corner, run_dir: Path, ch: Char) -> None:
    """Leakage per (CLK, inputs) state, and pin capacitances.

    Leakage: DC operating point with the inputs and CLK static, and the two storage
    nodes (the dynamic node DN and the latch output X) held at their logical values
    by ideal sources whose currents are not counted. Both are dynamic in some states
    (X while CLK is low, DN while CLK is high and the inputs are low) and drift over
    microseconds; holding them gives the leakage of the logical state rather than of
    a drifted one.
    Capacitance: charge delivered by the pin's source over a 50 ps edge / VDD.
    """
    v = corner.vdd
    ins = list(spec.inputs)
    out = spec.outputs[0]
    funcs = spec.funcs
    states = []
    for clk in (0, 1):
        for n in range(2 ** len(ins)):
            vals = {p: (n >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)}
            states.append((clk, vals))
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    dns = {o: latch_input(text, spec.name, o) for o in spec.outputs}
    # one DUT per state, each with its own supply, all in one operating point
    lines = [f"* leakage {spec.name} {corner.label}", header(corner),
             f".include {netlist.resolve()}", "Vvss VSS 0 DC 0"]
    for n, (clk, vals) in enumerate(states):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines.append(f"Vvdd{n} {node['VDD']} 0 DC {v}")
        lines.append(f"V{spec.clock}{n} {node[spec.clock]} 0 DC {clk * v}")
        for p in ins:
            lines.append(f"V{p}{n} {node[p]} 0 DC {vals[p] * v}")
        lines.append(f"Xdut{n} {' '.join(node[p] for p in ports)} {spec.name}")
        # hold only the nodes that no device drives in this state
        for k, o in enumerate(spec.outputs):
            xval = evaluate(funcs[o], vals)
            sfx = "" if k == 0 else f"_{k}"
            if not clk:
                lines.append(f"Vfx{n}{sfx} {node[o]} 0 DC {xval * v}")
            if clk and not xval:
                lines.append(f"Vfdn{n}{sfx} Xdut{n}.{dns[o]} 0 DC {v}")
    lines += [".control", "set noaskquit", "op"]
    lines += [f"echo R l{n} $&vvdd{n}#branch" for n in range(len(states))]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "leakage")
    res = {}
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R "):
            t = line.split()
            res[t[1]] = float(t[2])
    for n, (clk, vals) in enumerate(states):
        terms = [("CLK" if clk else "!CLK")] + [(p if vals[p] else f"!{p}") for p in ins]
        for o in spec.outputs:
            terms.append(o if evaluate(funcs[o], vals) else f"!{o}")
        ch.leakage["&".join(terms)] = -res[f"l{n}"] * v * 1e12
    b = Bench(spec, netlist, corner)
    for p in (spec.clock,) + spec.inputs:
        for edge in ("rise", "fall"):
            src = {q: [(0, 0), (1, 0)] for q in (spec.clock,) + spec.inputs}
            a, z = (0, 1) if edge == "rise" else (1, 0)
            src[p] = [(0, a * v), (2.0, a * v), (2.0 + ramp(DSLEW), z * v)]
            m = [f"meas tran q integ i(V{p}) from=1.9n to=3.0n"]
            b.add(f"c_{p}_{edge}", src, {out: CLOAD}, 3.0, m, ["q"], step=DSTEP)
    res = b.run(run_dir, "caps")
    for p in (spec.clock,) + spec.inputs:
        ch.caps[p] = {e: abs(res[f"c_{p}_{e}"][0]) / v * 1e12 for e in ("rise", "fall")}


def characterize(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path,
                 progress=None) -> Char:
    corner = CORNERS[corner_name]
    ch = Char(spec.name, corner_name, corner.vdd, corner.temp, SLEWS, LOADS, CSLEWS)
    measure_delays(spec, netlist, corner, run_dir, ch)
    measure_static(spec, netlist, corner, run_dir, ch)
    measure_constraints(spec, netlist, corner, run_dir, ch, progress)
    return ch


def static_leakage(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path) -> float:
    """DC supply leakage (pW) of a cell without a clock (tie cells)."""
    corner = CORNERS[corner_name]
    ports = subckt_ports(netlist.read_text(), spec.name)
    deck = "\n".join([f"* leakage {spec.name} {corner.label}", header(corner),
                      f".include {netlist.resolve()}", f"Vvdd VDD 0 DC {corner.vdd}",
                      "Vvss VSS 0 DC 0", f"Xdut {' '.join(ports)} {spec.name}",
                      ".control", "op", "echo R $&vvdd#branch", ".endc", ".end"]) + "\n"
    run_deck(deck, run_dir, "leakage")
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R "):
            return -float(line.split()[1]) * corner.vdd * 1e12
    raise RuntimeError(f"no leakage result for {spec.name} (see {run_dir})")


# ---------------------------------------------------------------------------
# static single-input cells (drivers, clock buffer): A -> Y
# ---------------------------------------------------------------------------

def drive(spec: CellSpec) -> int:
    """The drive strength in the cell's name (uts_..._x<n>), 1 when it has none."""
    return int(spec.name.rsplit("_x", 1)[1]) if "_x" in spec.name else 1


def drive_loads(spec: CellSpec) -> list[float]:
    """Load index scaled to the drive: x2 up to 0.2 pF, x4 up to 0.4 pF."""
    return [round(l * drive(spec), 6) for l in LOADS]


def logic_inverts(spec: CellSpec) -> bool:
    return spec.logic.replace("(", "").replace(")", "").startswith("!")


def characterize_comb(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path) -> Char:
    corner = CORNERS[corner_name]
    v = corner.vdd
    loads = drive_loads(spec)
    ch = Char(spec.name, corner_name, corner.vdd, corner.temp, SLEWS, loads, [])
    pin, out = spec.inputs[0], spec.outputs[0]
    inv = logic_inverts(spec)
    b = Bench(spec, netlist, corner)
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        for j, cl in enumerate(loads):
            T = 2.0 + 4 * r + 20 * cl          # room for the output edge at large loads
            t_r, t_f = T / 2, 3 * T / 2          # input rises, falls (50 % points)
            src = {pin: [(0, 0), (t_r - r / 2, 0), (t_r + r / 2, v), (t_f - r / 2, v), (t_f + r / 2, 0)]}
            oe_r, oe_f = ("fall", "rise") if inv else ("rise", "fall")
            m = [f"meas tran tr when v({pin})={DELAY_FRAC * v} rise=1",
                 f"meas tran tf when v({pin})={DELAY_FRAC * v} fall=1",
                 f"meas tran o1 when v({out})={DELAY_FRAC * v} {oe_r}=1 td={t_r - r:.6g}n",
                 f"meas tran o2 when v({out})={DELAY_FRAC * v} {oe_f}=1 td={t_f - r:.6g}n",
                 f"meas tran a1 when v({out})={SLEW_LO * v} {oe_r}=1 td={t_r - r:.6g}n",
                 f"meas tran b1 when v({out})={SLEW_HI * v} {oe_r}=1 td={t_r - r:.6g}n",
                 f"meas tran a2 when v({out})={SLEW_LO * v} {oe_f}=1 td={t_f - r:.6g}n",
                 f"meas tran b2 when v({out})={SLEW_HI * v} {oe_f}=1 td={t_f - r:.6g}n",
                 f"meas tran e1 integ i(Vvdd) from={t_r - T/4:.6g}n to={t_r + T/2 - T/8:.6g}n",
                 f"meas tran e2 integ i(Vvdd) from={t_f - T/4:.6g}n to={t_f + T/2 - T/8:.6g}n"]
            names = ["tr", "tf", "o1", "o2", "a1", "b1", "a2", "b2", "e1", "e2"]
            b.add(f"d{i}_{j}", src, {out: cl}, 2 * T, m, names, step=DSTEP)
    res = b.run(run_dir, "delay")
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tabs = {k: [[0.0] * len(loads) for _ in SLEWS] for k in keys}
    pw = {k: [[0.0] * len(loads) for _ in SLEWS] for k in ("rise", "fall")}
    for i, s in enumerate(SLEWS):
        for j, cl in enumerate(loads):
            r = res.get(f"d{i}_{j}")
            if r is None or min(r[:8]) < -1e29:
                raise RuntimeError(f"{spec.name} {corner_name}: point slew {s} load {cl} did not "
                                   f"switch (see {run_dir}/delay.log)")
            tr, tf, o1, o2, a1, b1, a2, b2, e1, e2 = r
            # output edge caused by input rise = o1; by input fall = o2
            d_in_r, d_in_f = (o1 - tr) * 1e9, (o2 - tf) * 1e9
            t1, t2 = abs(b1 - a1) * 1e9, abs(b2 - a2) * 1e9
            E = lambda q: -q * v * 1e12
            if inv:      # input rise -> output fall
                tabs["cell_fall"][i][j], tabs["cell_rise"][i][j] = d_in_r, d_in_f
                tabs["fall_transition"][i][j], tabs["rise_transition"][i][j] = t1, t2
                pw["fall"][i][j], pw["rise"][i][j] = E(e1), E(e2) - cl * v * v
            else:
                tabs["cell_rise"][i][j], tabs["cell_fall"][i][j] = d_in_r, d_in_f
                tabs["rise_transition"][i][j], tabs["fall_transition"][i][j] = t1, t2
                pw["rise"][i][j], pw["fall"][i][j] = E(e1) - cl * v * v, E(e2)
    ch.delay.update(tabs)
    ch.power.update(pw)
    # leakage per input state and input capacitance
    ports = subckt_ports(netlist.read_text(), spec.name)
    lines = [f"* leakage {spec.name} {corner.label}", header(corner), f".include {netlist.resolve()}",
             "Vvss VSS 0 DC 0"]
    for n, a in enumerate((0, 1)):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines += [f"Vvdd{n} {node['VDD']} 0 DC {v}", f"Va{n} {node[pin]} 0 DC {a * v}",
                  f"Xdut{n} {' '.join(node[p] for p in ports)} {spec.name}"]
    lines += [".control", "op", "echo R l0 $&vvdd0#branch", "echo R l1 $&vvdd1#branch", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "leakage")
    vals = {}
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R "):
            t = line.split()
            vals[t[1]] = -float(t[2]) * v * 1e12
    ch.leakage[f"!{pin}"] = vals["l0"]
    ch.leakage[pin] = vals["l1"]
    b = Bench(spec, netlist, corner)
    for edge in ("rise", "fall"):
        a, z = (0, 1) if edge == "rise" else (1, 0)
        src = {pin: [(0, a * v), (2.0, a * v), (2.0 + ramp(DSLEW), z * v)]}
        b.add(f"c_{edge}", src, {out: loads[1]}, 3.0, [f"meas tran q integ i(V{pin}) from=1.9n to=3.0n"],
              ["q"], step=DSTEP)
    res = b.run(run_dir, "caps")
    ch.caps[pin] = {e: abs(res[f"c_{e}"][0]) / v * 1e12 for e in ("rise", "fall")}
    return ch


# ---------------------------------------------------------------------------
# domino gates: X = CLK & inputs, modelled as combinational
#   CLK -> X  rise (inputs high at the rising edge) and fall (at the falling edge)
#   Ai  -> X  rise only (CLK high, other inputs high, Ai rising during evaluation);
#             a falling input cannot pull X low before CLK falls
# ---------------------------------------------------------------------------

def characterize_domino(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path) -> Char:
    corner = CORNERS[corner_name]
    v = corner.vdd
    ch = Char(spec.name, corner_name, v, corner.temp, SLEWS, LOADS, [])
    out = spec.outputs[0]
    ins = list(spec.inputs)
    b = Bench(spec, netlist, corner)
    E = lambda q: -q * v * 1e12
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        for j, cl in enumerate(LOADS):
            T = 3.0 + 4 * r + 20 * cl
            # CLK arc: inputs high; CLK pulse: X rises on CLK rise, falls on CLK fall
            t_r, t_f = T / 2, T
            src = {spec.clock: [(0, 0), (t_r - r / 2, 0), (t_r + r / 2, v), (t_f - r / 2, v), (t_f + r / 2, 0)]}
            for p in ins:
                src[p] = [(0, v), (1, v)]
            m = [f"meas tran x1 when v({out})={DELAY_FRAC * v} rise=1 td={t_r - r:.6g}n",
                 f"meas tran x2 when v({out})={DELAY_FRAC * v} fall=1 td={t_f - r:.6g}n",
                 f"meas tran a1 when v({out})={SLEW_LO * v} rise=1 td={t_r - r:.6g}n",
                 f"meas tran b1 when v({out})={SLEW_HI * v} rise=1 td={t_r - r:.6g}n",
                 f"meas tran a2 when v({out})={SLEW_HI * v} fall=1 td={t_f - r:.6g}n",
                 f"meas tran b2 when v({out})={SLEW_LO * v} fall=1 td={t_f - r:.6g}n",
                 f"meas tran e1 integ i(Vvdd) from={t_r - T/8:.6g}n to={t_f - T/8:.6g}n",
                 f"meas tran e2 integ i(Vvdd) from={t_f - T/8:.6g}n to={t_f + T/2:.6g}n"]
            # (tstop off the PWL grid: ngspice stalled exactly at t_f + T/2 once)
            b.add(f"c{i}_{j}", src, {out: cl}, t_f + T / 2 + 0.011, m,
                  ["x1", "x2", "a1", "b1", "a2", "b2", "e1", "e2"], step=DSTEP)
            # input arcs: CLK high from early on, the input rises late in evaluation
            for k, p in enumerate(ins):
                t_c, t_in = 0.5, T / 2
                src = {spec.clock: [(0, 0), (t_c, 0), (t_c + ramp(CLK_EDGE), v)]}
                for q in ins:
                    src[q] = [(0, v), (1, v)] if q != p else \
                        [(0, 0), (t_in - r / 2, 0), (t_in + r / 2, v)]
                m = [f"meas tran x1 when v({out})={DELAY_FRAC * v} rise=1 td={t_in - r:.6g}n",
                     f"meas tran a1 when v({out})={SLEW_LO * v} rise=1 td={t_in - r:.6g}n",
                     f"meas tran b1 when v({out})={SLEW_HI * v} rise=1 td={t_in - r:.6g}n",
                     f"meas tran e1 integ i(Vvdd) from={t_in - T/8:.6g}n to={t_in + T/2:.6g}n"]
                b.add(f"i{k}_{i}_{j}", src, {out: cl}, t_in + T / 2 + 0.011, m, ["x1", "a1", "b1", "e1"],
                      step=DSTEP)
    res = b.run(run_dir, "delay")
    shape = lambda: [[0.0] * len(LOADS) for _ in SLEWS]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        ch.delay[key] = shape()
    for p in ins:
        ch.delay[f"{p}:cell_rise"] = shape()
        ch.delay[f"{p}:rise_transition"] = shape()
        ch.power[f"{p}:rise"] = shape()
    ch.power["rise"], ch.power["fall"] = shape(), shape()
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        for j, cl in enumerate(LOADS):
            T = 3.0 + 4 * r + 20 * cl
            x = res.get(f"c{i}_{j}")
            if x is None or min(x[:6]) < -1e29:
                raise RuntimeError(f"{spec.name} {corner_name}: CLK arc at slew {s} load {cl} did "
                                   f"not switch (see {run_dir}/delay.log)")
            x1, x2, a1, b1, a2, b2, e1, e2 = x
            ch.delay["cell_rise"][i][j] = x1 * 1e9 - T / 2
            ch.delay["cell_fall"][i][j] = x2 * 1e9 - T
            ch.delay["rise_transition"][i][j] = (b1 - a1) * 1e9
            ch.delay["fall_transition"][i][j] = (b2 - a2) * 1e9
            ch.power["rise"][i][j] = E(e1) - cl * v * v
            ch.power["fall"][i][j] = E(e2)
            for k, p in enumerate(ins):
                y = res.get(f"i{k}_{i}_{j}")
                if y is None or min(y[:3]) < -1e29:
                    raise RuntimeError(f"{spec.name} {corner_name}: {p} arc did not switch")
                ch.delay[f"{p}:cell_rise"][i][j] = y[0] * 1e9 - T / 2
                ch.delay[f"{p}:rise_transition"][i][j] = (y[2] - y[1]) * 1e9
                ch.power[f"{p}:rise"][i][j] = E(y[3]) - cl * v * v
    # leakage: DC, every (CLK, inputs) state; DN is driven in every state but one
    # (CLK high, inputs not all high: DN floats high) where it is held at VDD
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    dn = precharge_node(text, spec.name, spec.clock)
    lines = [f"* leakage {spec.name} {corner.label}", header(corner), f".include {netlist.resolve()}",
             "Vvss VSS 0 DC 0"]
    states = []
    for clk in (0, 1):
        for nbits in range(2 ** len(ins)):
            vals = {p: (nbits >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)}
            states.append((clk, vals))
    for n, (clk, vals) in enumerate(states):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines += [f"Vvdd{n} {node['VDD']} 0 DC {v}", f"Vc{n} {node[spec.clock]} 0 DC {clk * v}"]
        lines += [f"V{p}{n} {node[p]} 0 DC {vals[p] * v}" for p in ins]
        lines.append(f"Xdut{n} {' '.join(node[p] for p in ports)} {spec.name}")
        if clk and not all(vals.values()):
            lines.append(f"Vfdn{n} Xdut{n}.{dn} 0 DC {v}")
    lines += [".control", "op"] + [f"echo R l{n} $&vvdd{n}#branch" for n in range(len(states))]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "leakage")
    vals_ = {}
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R "):
            t = line.split()
            vals_[t[1]] = -float(t[2]) * v * 1e12
    for n, (clk, vals) in enumerate(states):
        xv = int(clk and all(vals.values()))
        terms = [("CLK" if clk else "!CLK")] + [(p if vals[p] else f"!{p}") for p in ins] + \
                [out if xv else f"!{out}"]
        ch.leakage["&".join(terms)] = vals_[f"l{n}"]
    b = Bench(spec, netlist, corner)
    for p in (spec.clock,) + spec.inputs:
        for edge in ("rise", "fall"):
            src = {q: [(0, 0), (1, 0)] for q in (spec.clock,) + spec.inputs}
            a, z = (0, 1) if edge == "rise" else (1, 0)
            src[p] = [(0, a * v), (2.0, a * v), (2.0 + ramp(DSLEW), z * v)]
            b.add(f"c_{p}_{edge}", src, {out: CLOAD}, 3.0, [f"meas tran q integ i(V{p}) from=1.9n to=3.0n"],
                  ["q"], step=DSTEP)
    res = b.run(run_dir, "caps")
    for p in (spec.clock,) + spec.inputs:
        ch.caps[p] = {e: abs(res[f"c_{p}_{e}"][0]) / v * 1e12 for e in ("rise", "fall")}
    return ch
