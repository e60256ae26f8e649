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
from .netlist import precharge_node, subckt_ports
from .sim import CORNERS, Corner, header, run_deck

# index values (ns, pF); 20-80 % slews
SLEWS = [0.01, 0.04, 0.15, 0.4, 1.0]
LOADS = [0.001, 0.004, 0.012, 0.035, 0.1]
CSLEWS = [0.01, 0.1, 1.0]          # constraint tables: data slew x CLK slew
CLOAD = 0.005                      # load while measuring constraints (pF)
DSLEW = 0.05                       # data slew in the delay benches (ns)
PUSHOUT = 1.10                     # setup/hold criterion: CLK->X delay within 10 %
GLITCH = 0.10                      # hold criterion: a wrong output stays below 10 % VDD
HELD = 0.80                        # a held output must keep 80 % of its level (clock feedthrough
                                   # pulls a held X about 0.15 V at ff)
ROUNDS = 9                         # bisection rounds (window 2 ns -> 4 ps)
TSTEP = 0.02                       # ngspice tran step (ns): the largest internal step
DSTEP = 0.004                      # ... in the delay/transition benches


def ramp(slew_ns: float) -> float:
    """0-100 % ramp time (ns) of a linear source whose 20-80 % time is slew_ns."""
    return slew_ns / 0.6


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
        run_deck(self.deck(), run_dir, name, meas_may_fail=True, timeout=3600)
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

def _delay_bench(spec, netlist, corner, arc_pin: str) -> Bench:
    b = Bench(spec, netlist, corner)
    v = corner.vdd
    out = spec.outputs[0]
    for i, s in enumerate(SLEWS):
        T = period(s)
        edges = [T / 2 + k * T for k in range(6)]
        seq = [0, 1, 0, 0, 1, 1]          # X: 0 1 0 0 1 1 (rise in c1, fall in c2)
        ch = [(e - T / 4, val) for e, val in zip(edges, seq)]
        for j, cl in enumerate(LOADS):
            src = {spec.clock: clock_wave(edges, s, v, T)}
            for p in spec.inputs:
                src[p] = data_wave(ch, DSLEW, v, 0) if p == arc_pin else [(0, 0), (1, 0)]
            t1, t2, t3, t5 = edges[1], edges[2], edges[3], edges[5]
            w = lambda k: (edges[k] - 3 * T / 8, edges[k] + 5 * T / 8)
            m = [f"meas tran xr when v({out})={v/2} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran xf when v({out})={v/2} fall=1 td={t2 - T/4:.6g}n",
                 f"meas tran r2 when v({out})={0.2*v} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran r8 when v({out})={0.8*v} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran f8 when v({out})={0.8*v} fall=1 td={t2 - T/4:.6g}n",
                 f"meas tran f2 when v({out})={0.2*v} fall=1 td={t2 - T/4:.6g}n"]
            names = ["xr", "xf", "r2", "r8", "f2", "f8"]
            for k, tag in ((1, "er"), (2, "ef"), (3, "e0"), (5, "e1")):
                a, z = w(k)
                m.append(f"meas tran {tag} integ i(Vvdd) from={a:.6g}n to={z:.6g}n")
                names.append(tag)
            for st, k in (("0", 3), ("1", 5)):   # CLK edge energies, X steady
                e = edges[k]
                m.append(f"meas tran c{st}r integ i(Vvdd) from={e - T/8:.6g}n to={e + 3*T/8:.6g}n")
                m.append(f"meas tran c{st}f integ i(Vvdd) from={e + 3*T/8:.6g}n to={e + 7*T/8:.6g}n")
                names += [f"c{st}r", f"c{st}f"]
            b.add(f"d{i}_{j}", src, {out: cl}, edges[5] + T, m, names, step=DSTEP)
    return b


def measure_delays(spec: CellSpec, netlist: Path, corner: Corner, run_dir: Path, ch: Char) -> None:
    pin = spec.inputs[0]
    res = _delay_bench(spec, netlist, corner, pin).run(run_dir, "delay")
    v = corner.vdd
    tabs = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pw = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in ("rise", "fall")}
    clk = {k: [0.0] * len(SLEWS) for k in ("0_rise", "0_fall", "1_rise", "1_fall")}
    for i, s in enumerate(SLEWS):
        T = period(s)
        edges = [T / 2 + k * T for k in range(6)]
        for j, cl in enumerate(LOADS):
            r = res.get(f"d{i}_{j}")
            if r is None or min(r[:6]) < -1e29:
                raise RuntimeError(f"{spec.name} {corner.name}: delay point slew {s} load {cl} "
                                   f"did not switch (see {run_dir}/delay.log)")
            xr, xf, r2, r8, f2, f8, er, ef, e0, e1, c0r, c0f, c1r, c1f = r
            tabs["cell_rise"][i][j] = (xr * 1e9 - edges[1])
            tabs["cell_fall"][i][j] = (xf * 1e9 - edges[2])
            tabs["rise_transition"][i][j] = (r8 - r2) * 1e9
            tabs["fall_transition"][i][j] = (f2 - f8) * 1e9
            # energies: integ i(Vvdd) is negative for current drawn; pJ
            E = lambda q: -q * v * 1e12
            pw["rise"][i][j] = E(er) - E(e1) - cl * v * v
            pw["fall"][i][j] = E(ef) - E(e0)
            if j == 0:
                clk["0_rise"][i], clk["0_fall"][i] = E(c0r), E(c0f)
                clk["1_rise"][i], clk["1_fall"][i] = E(c1r), E(c1f)
    ch.delay.update(tabs)
    ch.power.update(pw)
    ch.clk_power.update(clk)


def _constraint_case(spec, corner, pin, kind, ds, cs, off, b: Bench, tag: str):
    """One probe: data pin `pin` changes at offset `off` (ns) from the reference edge."""
    v = corner.vdd
    out = spec.outputs[0]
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
    src = {spec.clock: clock_wave(edges, cs, v, T)}
    for p in spec.inputs:
        src[p] = data_wave(ch, ds, v, init) if p == pin else [(0, 0), (1, 0)]
    m, names = [], []
    if kind in ("setup_rise", "hold_fall"):
        m.append(f"meas tran tx when v({out})={v/2} rise=1 td={t1 - T/4:.6g}n")
        m.append(f"meas tran xe find v({out}) at={t2 - T/8:.6g}n")
        names = ["tx", "xe"]
    elif kind == "setup_fall":
        m.append(f"meas tran tx when v({out})={v/2} fall=1 td={t1 - T/4:.6g}n")
        m.append(f"meas tran xe find v({out}) at={t2 - T/8:.6g}n")
        names = ["tx", "xe"]
    else:                            # hold_rise: X must stay low until the next edge
        m.append(f"meas tran xm max v({out}) from={t0 + T/4:.6g}n to={t1 - T/16:.6g}n")
        names = ["xm"]
    b.add(tag, src, {out: CLOAD}, t2 + T / 8 + 0.05, m, names)
    return edges


def pushout_limit(ref: float) -> float:
    """Largest CLK->X delay (ns) still counted as 'not pushed out': 10 % over the
    reference, at least 5 ps (with a slow clock edge the reference can be ~0 or <0)."""
    return ref + max((PUSHOUT - 1) * abs(ref), 0.005)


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
    points = [(p, k, i, j) for p in spec.inputs for k in KINDS
              for i, _ in enumerate(CSLEWS) for j, _ in enumerate(CSLEWS)]
    # reference delays (data early) per CLK slew, at CLOAD
    b = Bench(spec, netlist, corner)
    for p in spec.inputs:
        for j, cs in enumerate(CSLEWS):
            for kind, early in (("setup_rise", 1.5), ("setup_fall", 1.5)):
                _constraint_case(spec, corner, p, kind, DSLEW, cs, early, b, f"ref_{p}_{kind}_{j}")
    res = b.run(run_dir, "cref")
    ref = {}
    for p in spec.inputs:
        for j, cs in enumerate(CSLEWS):
            T = period(max(cs, DSLEW))
            t1 = T / 2 + T
            for kind in ("setup_rise", "setup_fall"):
                tx = res[f"ref_{p}_{kind}_{j}"][0]
                if tx < -1e29:
                    raise RuntimeError(f"{spec.name} {corner.name}: reference edge missing ({p} {kind})")
                ref[(p, kind, j)] = tx * 1e9 - t1
    lo = {pt: WINDOW[pt[1]][0] for pt in points}
    hi = {pt: WINDOW[pt[1]][1] for pt in points}

    def probe(offsets: dict, name: str) -> dict:
        b = Bench(spec, netlist, corner)
        edges = {}
        for n, (pt, off) in enumerate(offsets.items()):
            p, kind, i, j = pt
            edges[pt] = _constraint_case(spec, corner, p, kind, CSLEWS[i], CSLEWS[j], off, b, f"c{n}")
        res = b.run(run_dir, name)
        out = {}
        for n, pt in enumerate(offsets):
            p, kind, i, j = pt
            rk = "setup_fall" if kind == "setup_fall" else "setup_rise"
            out[pt] = _passes(kind, res[f"c{n}"], edges[pt], ref[(p, rk, j)], v)
        return out

    ok_hi = probe(hi, "cprobe_hi")
    ok_lo = probe(lo, "cprobe_lo")
    for pt in points:
        if not ok_hi[pt]:
            raise RuntimeError(f"{spec.name} {corner.name}: {pt} fails even at offset {hi[pt]} ns")
    active = [pt for pt in points if not ok_lo[pt]]   # those passing at lo: constraint <= lo
    for rnd in range(ROUNDS):
        if progress:
            progress(rnd + 1, ROUNDS)
        mids = {pt: (lo[pt] + hi[pt]) / 2 for pt in active}
        ok = probe(mids, f"cprobe_{rnd}")
        for pt in active:
            if ok[pt]:
                hi[pt] = mids[pt]
            else:
                lo[pt] = mids[pt]
    for p in spec.inputs:
        for kind in KINDS:
            tab = [[0.0] * len(CSLEWS) for _ in CSLEWS]
            for i in range(len(CSLEWS)):
                for j in range(len(CSLEWS)):
                    tab[i][j] = hi[(p, kind, i, j)]
            ch.constraints[f"{p}:{kind}"] = tab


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
    states = []
    for clk in (0, 1):
        for n in range(2 ** len(ins)):
            vals = {p: (n >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)}
            states.append((clk, vals))
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    dn = precharge_node(text, spec.name, spec.clock)
    # one DUT per state, each with its own supply, all in one operating point
    lines = [f"* leakage {spec.name} {corner.label}", header(corner),
             f".include {netlist.resolve()}", "Vvss VSS 0 DC 0"]
    for n, (clk, vals) in enumerate(states):
        xval = int(any(vals.values()))             # OR-type: X = OR of the inputs
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines.append(f"Vvdd{n} {node['VDD']} 0 DC {v}")
        lines.append(f"V{spec.clock}{n} {node[spec.clock]} 0 DC {clk * v}")
        for p in ins:
            lines.append(f"V{p}{n} {node[p]} 0 DC {vals[p] * v}")
        lines.append(f"Xdut{n} {' '.join(node[p] for p in ports)} {spec.name}")
        # hold only the nodes that no device drives in this state
        if not clk:
            lines.append(f"Vfx{n} {node[out]} 0 DC {xval * v}")
        if clk and not xval:
            lines.append(f"Vfdn{n} Xdut{n}.{dn} 0 DC {v}")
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
        xval = int(any(vals.values()))
        terms = [("CLK" if clk else "!CLK")] + [(p if vals[p] else f"!{p}") for p in ins] + \
                [out if xval else f"!{out}"]
        ch.leakage["&".join(terms)] = -res[f"l{n}"] * v * 1e12
    b = Bench(spec, netlist, corner)
    for p in (spec.clock,) + spec.inputs:
        for edge in ("rise", "fall"):
            src = {q: [(0, 0), (1, 0)] for q in (spec.clock,) + spec.inputs}
            a, z = (0, 1) if edge == "rise" else (1, 0)
            src[p] = [(0, a * v), (2.0, a * v), (2.0 + ramp(0.05), z * v)]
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
