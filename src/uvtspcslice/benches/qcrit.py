"""Use case 2: the critical charge of every storage node, after extraction.

A double-exponential current I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) (spec
[qcrit]: tr, tf, and a slower tf as a sensitivity column) is injected at a storage
node's extracted net (storage.py names the nodes by the schematic's nets;
verify/netmatch.py finds them on the Magic netlist): charge removed from a node at 1,
added to a node at 0. Upset: an output of the cell (Q, X, YN<k>, a word line) differs
from the Verilog model's value (Icarus, same events) at the next sampling point.

Each case is a clock phase and an input setting (a configuration): for a flop, the
state loaded at the phase's opening edge and the data the pins take inside the phase
(every data-pin vector: a node that only floats when the data moves, N1 with CLK high,
is struck both ways); for a TSPC gate, the input vector it evaluates. A reference run
without a strike reads every storage node's level at the strike time and checks every
output against the model; each node of a configuration whose phase it stores in, at a
logic level, is one case. The critical charge of a (node, value, phase) is the least
over its configurations, bisected in lock-step for every case of a cell at once: one
ngspice deck a round, one instance of the extracted cell per case.
"""
from __future__ import annotations

import itertools
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from .. import LIB, NETLISTS, pdk
from ..library import CellSpec, get
from ..netlist import subckt_ports
from ..sim import CORNERS, Corner, SimError, header, logic_bit, pwl, read_wrdata, run_deck
from ..spec import ns, pf, spec
from ..storage import nodes as storage_nodes
from ..verify.netmatch import net_map

TR = float(spec("qcrit.tr_ps")) * 1e-12
TF = float(spec("qcrit.tf_ps")) * 1e-12
TF_SENSITIVITY = float(spec("qcrit.tf_sensitivity_ps")) * 1e-12
Q_LOW = float(spec("qcrit.q_low_fc"))
Q_HIGH = float(spec("qcrit.q_high_fc"))
ROUNDS = int(spec("qcrit.rounds"))
INPUTS_AT = float(spec("qcrit.inputs_at_frac"))
STRIKE_AT = float(spec("qcrit.strike_at_frac"))
TSTEP = float(spec("qcrit.tstep_ps")) * 1e-12
CHARGE_FRAC = float(spec("qcrit.strike_charge_frac"))
PERIOD = ns("clocks.bench_period_ns")
SLEW = ns("clocks.input_transition_ns")
CLK_SLEW = ns("clocks.clock_transition_ns")
SAMPLE = float(spec("tolerances.sample_point_frac"))
LOAD = pf("loads.clocked_bench_pf")


# -- the strike -------------------------------------------------------------------
def pulse_points(q_fc: float, t0: float, tr: float = TR, tf: float = TF) -> tuple[list[float], list[float]]:
    """The double exponential I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) as a
    PWL from t0: every tr/4 over the rise (to 5 tr), then at steps growing by 15 % to
    8 tf, then 0, scaled so that its integral is Q (the samples alone carry 0.4 % more
    at the spec's tr and tf). Each point is a breakpoint of ngspice's step control, so
    the pulse is followed however coarse the largest step is."""
    s = [k * tr / 4 for k in range(21)]
    while s[-1] < 8 * tf:
        s.append(min(8 * tf, s[-1] * 1.15))
    cur = [np.exp(-x / tf) - np.exp(-x / tr) for x in s]
    area = sum((b - a) * (c + d) / 2 for a, b, c, d in zip(s, s[1:], cur, cur[1:])) + tr * cur[-1] / 2
    k = q_fc * 1e-15 / area
    ts = [0.0] + [t0 + x for x in s] + [t0 + s[-1] + tr]
    return ts, [0.0] + [k * c for c in cur] + [0.0]


def strike_line(name: str, node: str, q_fc: float, t0: float, tr: float = TR, tf: float = TF,
                remove: bool = True) -> str:
    """An ngspice current source injecting the double-exponential pulse of charge q_fc
    (fC) at `node` from t0 (s) (pulse_points, a PWL), through a 0 V source V<name> whose
    current i(V<name>) is the pulse (positive). remove: the current flows out of the
    node to ground (a node at 1 losing charge); else into it."""
    if not tf > tr > 0:
        raise ValueError(f"strike time constants need tf > tr > 0 (tr {tr}, tf {tf})")
    m = f"m_{name}"
    src = "PWL(" + " ".join(f"{a:.10g} {b:.8g}" for a, b in zip(*pulse_points(q_fc, t0, tr, tf))) + ")"
    if remove:
        return f"I{name} {node} {m} {src}\nV{name} {m} 0 DC 0"
    return f"I{name} {m} {node} {src}\nV{name} 0 {m} DC 0"


def delivered(q_fc: float, span: float, tr: float = TR, tf: float = TF) -> float:
    """fC the pulse has delivered `span` seconds after its start (the integral in
    closed form), for the bench's check of the source's own integral."""
    return q_fc / (tf - tr) * (tf * (1 - np.exp(-span / tf)) - tr * (1 - np.exp(-span / tr)))


def delivered_charges(log: Path) -> dict[int, float]:
    """{strike k: fC} from the `echo Q <k> <C>` lines a deck's control section prints."""
    out = {}
    for line in log.read_text().splitlines():
        if line.startswith("Q "):
            _, k, val = line.split()
            out[int(k)] = float(val) * 1e15
    return out


def charge_ok(got: float | None, want: float, frac: float = CHARGE_FRAC) -> bool:
    """The charge a strike source delivered (fC, ngspice's integral) against the closed
    form: within frac of it."""
    return got is not None and abs(got - want) <= frac * want


def bisect(run_round: Callable[[dict], dict], keys: list, lo: float = Q_LOW, hi: float = Q_HIGH,
           rounds: int = ROUNDS) -> dict:
    """The critical charge of every key, bisected in lock-step. run_round({key: fC})
    -> {key: upset}; first every key at `hi` (a key it does not upset gets None: above
    the bound), then `rounds` halvings of [lo, hi]. Returns {key: the least charge seen
    to upset (fC) or None}: within (hi - lo) / 2^rounds of the critical charge."""
    keys = list(keys)
    if not keys:
        return {}
    top = run_round({k: hi for k in keys})
    live = [k for k in keys if top[k]]
    out = {k: None for k in keys if not top[k]}
    low = {k: lo for k in live}
    high = {k: hi for k in live}
    for _ in range(rounds):
        if not live:
            break
        mid = {k: (low[k] + high[k]) / 2 for k in live}
        up = run_round(mid)
        for k in live:
            if up[k]:
                high[k] = mid[k]
            else:
                low[k] = mid[k]
    out.update(high)
    return out


# -- configurations and timing ----------------------------------------------------
@dataclass(frozen=True)
class Config:
    phase: int                              # CLK level of the struck phase
    init: tuple[tuple[str, int], ...]       # input values from t = 0
    during: tuple[tuple[str, int], ...]     # ... and from the phase's start + INPUTS_AT

    @property
    def label(self) -> str:
        d, i = dict(self.during), dict(self.init)
        moved = [p for p in d if d[p] != i[p]]
        text = " ".join(f"{p}={v}" for p, v in self.init)
        return text + (" then " + " ".join(f"{p}={d[p]}" for p in moved) if moved else "")


@dataclass(frozen=True)
class Timing:
    """Rising edges at (k + 1/2) P for k = 0, 1, 2; the struck phase is the second
    cycle's high phase (from 1.5 P) or the low phase after it (from 2 P)."""
    period: float
    phase: int

    @property
    def start(self) -> float:
        return 1.5 * self.period if self.phase else 2.0 * self.period

    @property
    def t_inputs(self) -> float:
        return self.start + INPUTS_AT * self.period

    @property
    def t_strike(self) -> float:
        return self.start + STRIKE_AT * self.period

    @property
    def t_sample(self) -> float:
        """The next sampling point: the end of the struck phase."""
        return self.start + self.period / 2 - SAMPLE * self.period

    @property
    def t_end(self) -> float:
        return self.t_sample + SAMPLE * self.period / 2

    def clock(self) -> list[tuple[float, int]]:
        out = []
        for k in range(3):
            r = (k + 0.5) * self.period
            out += [(r, 1), (r + self.period / 2, 0)]
        return out


def flop_configs(spec: CellSpec) -> list[Config]:
    """Both phases x the state loaded at the opening edge x every data-pin vector
    inside the phase (async pins inactive)."""
    from ..characterize_ff import data_pins, inactive, load_vector
    dp = data_pins(spec)
    off = tuple(sorted(inactive(spec).items()))
    out = []
    for phase in (1, 0):
        for q in (0, 1):
            init = tuple(sorted(load_vector(spec, q).items())) + off
            for bits in itertools.product((0, 1), repeat=len(dp)):
                out.append(Config(phase, tuple(sorted(init)), tuple(sorted(tuple(zip(dp, bits)) + off))))
    return out


def gate_configs(spec: CellSpec) -> list[Config]:
    """TSPC gates: both phases x every input vector, held from t = 0 (a TSPC input
    must not move while CLK is high)."""
    out = []
    for phase in (1, 0):
        for bits in itertools.product((0, 1), repeat=len(spec.inputs)):
            v = tuple(zip(spec.inputs, bits))
            out.append(Config(phase, v, v))
    return out


# -- the model's values (Icarus) --------------------------------------------------
def model_outputs(spec: CellSpec, cfg: Config, run_dir: Path, model: list[Path] | None = None,
                  period: float = PERIOD) -> dict[str, str]:
    """{output: '0'/'1'/'x'} of the Verilog model (files; default lib/uvtspcslice.v) at
    the configuration's sample time."""
    model = model or [LIB / "uvtspcslice.v"]
    tm = Timing(period, cfg.phase)
    ps = lambda t: int(round(t * 1e12))
    ev = [(ps(t + CLK_SLEW / 2), f"{spec.clock} = {v};") for t, v in tm.clock()]
    d = dict(cfg.during)
    ev += [(ps(tm.t_inputs + SLEW / 2), f"{p} = {d[p]};") for p, v in cfg.init if d[p] != v]
    ev.append((ps(tm.t_sample), "$display(\"S %b\", {" + ", ".join(spec.outputs) + "});"))
    ev.sort(key=lambda e: e[0])
    tb = ["`timescale 1ps/1ps", "module tb;", f"  reg {spec.clock} = 0;"]
    tb += [f"  reg {p} = {v};" for p, v in cfg.init]
    tb += [f"  wire {o};" for o in spec.outputs]
    tb += [f"  {spec.name} dut ({', '.join(f'.{p}({p})' for p in spec.signals)});", "  initial begin"]
    now = 0
    for t, stmt in ev:
        if t > now:
            tb.append(f"    #{t - now};")
            now = t
        tb.append(f"    {stmt}")
    tb += ["    $finish;", "  end", "endmodule"]
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = run_dir / "tb.vvp"
    p = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(exe), str(run_dir / "tb.v")]
                       + [str(m) for m in model], capture_output=True, text=True)
    if p.returncode:
        raise SimError(f"iverilog failed on {run_dir / 'tb.v'}: {p.stderr.strip()[:400]}")
    p = subprocess.run([pdk.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    line = next((l for l in p.stdout.splitlines() if l.startswith("S ")), None)
    if line is None:
        raise SimError(f"Icarus printed no sample for {spec.name}; see {run_dir / 'tb.v'}")
    bits = line.split()[1].lower()
    return dict(zip(spec.outputs, bits))


# -- the extracted cell in ngspice --------------------------------------------------
def safe_names(text: str) -> str:
    """Magic's net names in a form ngspice's expressions take ('#' and '/' are not)."""
    return text.replace("#", "_h").replace("/", "_s_")


@dataclass
class Bench:
    """One cell's extracted netlist at one corner (and temperature) and tf."""
    spec: CellSpec
    netlist: Path                 # Magic netlist of the cell (or of a copy of its layout)
    corner: Corner
    tf: float
    run_dir: Path
    schematic: str | None = None  # the schematic text to name the nets by (default netlists/<cell>.sp)
    period: float = PERIOD
    configs: list[Config] = field(default_factory=list)
    nets: dict[str, str] = field(default_factory=dict)
    rounds_run: int = 0

    def __post_init__(self):
        sch = self.schematic or (NETLISTS / f"{self.spec.name}.sp").read_text()
        names = net_map(sch, self.spec.name, self.netlist.read_text())
        self.nets = {n.name: safe_names(names[n.name]) for n in storage_nodes(self.spec.name)}
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.local = self.run_dir / "cell.pex.spice"
        self.local.write_text(safe_names(self.netlist.read_text()))
        self.ports = subckt_ports(self.local.read_text(), self.spec.name)

    def conn(self, k: int, ci: int) -> dict[str, str]:
        """The nodes DUT k (of configuration ci) ties its ports to."""
        s = self.spec
        conn = {p: f"{p}_{ci}" for p in s.inputs}
        conn.update({o: f"{o}_{k}" for o in s.outputs})
        conn.update({s.clock: "CLK", "VDD": "VDD", "VSS": "VSS"})
        return conn

    def path(self, k: int, ci: int, node: str) -> str:
        """The ngspice name of a storage node of DUT k: an internal net inside it, or
        the deck node a port (an output that stores, X or Q) is tied to."""
        return self.conn(k, ci)[node] if node in self.ports else f"x{k}.{self.nets[node]}"

    def deck(self, duts: list[tuple[int, str | None, float, bool]], probe_nodes: bool) -> tuple[str, list[str]]:
        """duts: (config index, struck node or None, fC, remove). Returns the deck and
        the names of the vectors it writes."""
        c, s = self.corner, self.spec
        v = c.vdd
        cfgs = sorted({d[0] for d in duts})
        lines = [f"* qcrit {s.name} {c.label} tf {self.tf * 1e12:g} ps", header(c),
                 f".include {self.local.resolve()}", f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
        tm0 = Timing(self.period, 1)
        ck_t, ck_v = [0.0], [0.0]
        for t, val in tm0.clock():
            ck_t += [t, t + CLK_SLEW]
            ck_v += [1 - val, val]
        lines.append(f"Vclk CLK 0 {pwl(ck_t, [x * v for x in ck_v])}")
        t_end = 0.0
        for ci in cfgs:
            cfg = self.configs[ci]
            tm = Timing(self.period, cfg.phase)
            t_end = max(t_end, tm.t_end)
            d = dict(cfg.during)
            for p, a in cfg.init:
                b = d[p]
                lines.append(f"V{p}_{ci} {p}_{ci} 0 " + (pwl([0, tm.t_inputs, tm.t_inputs + SLEW], [a * v, a * v, b * v])
                                                          if a != b else f"DC {a * v}"))
        vecs, meas = [], []
        for k, (ci, node, q, remove) in enumerate(duts):
            cfg = self.configs[ci]
            tm = Timing(self.period, cfg.phase)
            lines.append(f"X{k} {' '.join(self.conn(k, ci)[p] for p in self.ports)} {s.name}")
            lines += [f"Cl{o}_{k} {o}_{k} 0 {LOAD:.6g}" for o in s.outputs]
            if node is not None and q > 0:
                lines.append(strike_line(f"s{k}", self.path(k, ci, node), q, tm.t_strike, TR, self.tf, remove))
                meas.append(f"meas tran qs{k} integ i(Vs{k}) from={tm.t_strike:.8g} to={tm.t_sample:.8g}")
            vecs += [f"{o}_{k}" for o in s.outputs]
            if probe_nodes:
                vecs += [self.path(k, ci, n) for n in self.nets]
        lines += [".control", f"tran {TSTEP:.6g} {t_end:.8g}"] + meas
        lines += [f"echo Q {k} $&qs{k}" for k, d in enumerate(duts) if d[1] is not None and d[2] > 0]
        lines += ["wrdata out.txt " + " ".join(f"v({x})" for x in vecs), ".endc", ".end"]
        return "\n".join(lines) + "\n", vecs

    def simulate(self, duts, probe_nodes=False, tag="round") -> list[dict]:
        """Per DUT: {'out': {output: V at the sample}, 'nodes': {node: V at the strike}}."""
        deck, vecs = self.deck(duts, probe_nodes)
        rd = self.run_dir / tag
        run_deck(deck, rd, "qcrit")
        w = read_wrdata(rd / "out.txt", vecs)
        charge = delivered_charges(rd / "qcrit.log")
        res = []
        for k, (ci, node, q, remove) in enumerate(duts):
            tm = Timing(self.period, self.configs[ci].phase)
            r = {"out": {o: float(np.interp(tm.t_sample, w["time"], w[f"{o}_{k}"])) for o in self.spec.outputs}}
            if probe_nodes:
                r["nodes"] = {n: float(np.interp(tm.t_strike, w["time"], w[self.path(k, ci, n)]))
                              for n in self.nets}
            if node is not None and q > 0:
                want = delivered(q, tm.t_sample - tm.t_strike, TR, self.tf)
                if not charge_ok(charge.get(k), want):
                    raise SimError(f"{self.spec.name}: the strike source delivered {charge.get(k)} fC, not "
                                   f"{want:.4g} fC (see {rd / 'qcrit.log'})")
            res.append(r)
        return res


@dataclass
class Row:
    node: str
    value: int
    phase: int
    qcrit: float | None          # fC; None: above q_high_fc
    config: str                  # the configuration that gave the least
    kind: str


class CellStrikes:
    """One cell (flop or TSPC gate) at one corner (its own temperature, or `temp`):
    the reference run (every configuration without a strike, checked against the
    model), its cases (configuration, node, stored value), and rounds of strikes."""

    def __init__(self, spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path,
                 temp: float | None = None, tf: float = TF, schematic: str | None = None,
                 configs: list[Config] | None = None, only: tuple[str, ...] | None = None,
                 model: list[Path] | None = None, progress: Callable[[str], None] | None = None):
        """A configuration whose reference run differs from the model is an error
        (SimError naming it): the bench's stimulus breaks a timing limit or the cell
        fails without a strike. configs: the configurations to run (default every one of
        the cell, flop_configs / gate_configs)."""
        corner = CORNERS[corner_name] if temp is None else CORNERS[corner_name].at(temp)
        self.spec, self.corner, self.progress = spec, corner, progress
        b = self.bench = Bench(spec, netlist, corner, tf, run_dir, schematic)
        self.listed = {n.name: n for n in storage_nodes(spec.name) if only is None or n.name in only}
        b.configs = [c for c in configs or (flop_configs(spec) if spec.kind == "ff" else gate_configs(spec))
                     if any(c.phase in n.phases for n in self.listed.values())]
        v = corner.vdd
        ref = b.simulate([(ci, None, 0.0, True) for ci in range(len(b.configs))], probe_nodes=True, tag="ref")
        self.cases: list[tuple[int, str, int]] = []
        self.model: dict[int, dict[str, str]] = {}
        for ci, (cfg, r) in enumerate(zip(b.configs, ref)):
            want = self.model[ci] = model_outputs(spec, cfg, run_dir / "model" / str(ci), model)
            got = {o: logic_bit(val, v) for o, val in r["out"].items()}
            if got != want:
                raise SimError(f"{spec.name} {corner.label}: without a strike, configuration {cfg.label} "
                               f"(phase CLK={cfg.phase}) gives {got}, the model {want}; the bench's "
                               f"stimulus breaks a timing limit or the cell fails (see {run_dir / 'ref'})")
            for n, node in self.listed.items():
                level = logic_bit(r["nodes"][n], v)
                if cfg.phase in node.phases and level in "01":
                    self.cases.append((ci, n, int(level)))

    def key(self, case: tuple[int, str, int]) -> tuple[str, int, int]:
        """(node, stored value, phase) of a case: the report's row."""
        ci, n, val = case
        return (n, val, self.bench.configs[ci].phase)

    def round(self, charges: dict) -> dict:
        """{case: fC} -> {case: upset}, one ngspice run."""
        b, v = self.bench, self.corner.vdd
        keys = list(charges)
        duts = [(ci, n, charges[(ci, n, val)], val == 1) for ci, n, val in keys]
        b.rounds_run += 1
        res = b.simulate(duts, tag=f"round{b.rounds_run}")
        if self.progress:
            self.progress(f"{self.spec.name} {self.corner.name} round {b.rounds_run}")
        return {k: {o: logic_bit(x, v) for o, x in r["out"].items()} != self.model[k[0]]
                for k, r in zip(keys, res)}

    def rows(self) -> list[Row]:
        """Bisect every case; a row per (node, value, phase): the least over its
        configurations."""
        q = bisect(self.round, self.cases)
        rows: dict[tuple, Row] = {}
        for case, qc in q.items():
            key = self.key(case)
            old = rows.get(key)
            if old is None or (qc is not None and (old.qcrit is None or qc < old.qcrit)):
                rows[key] = Row(*key, qc, self.bench.configs[case[0]].label, self.listed[key[0]].kind)
        order = list(self.listed)
        return sorted(rows.values(), key=lambda r: (order.index(r.node), -r.phase, r.value))

    def bracket(self, committed: dict[tuple[str, int, int], float | None]) -> list[str]:
        """The committed table's rows checked in two runs (bracket_charges): below
        its tolerance no configuration may upset, above it one must; a row the table
        gives as above the bound must not upset at it. Problems, [] when all hold;
        a case with no committed row or a committed row with no case is one too."""
        keys = {self.key(c) for c in self.cases}
        probs = [f"{k}: measured here, not in the table" for k in sorted(keys - set(committed))]
        probs += [f"{k}: in the table, not a case here" for k in sorted(set(committed) - keys)]
        lows, highs = {}, {}
        for c in self.cases:
            k = self.key(c)
            if k in committed:
                lo, hi = bracket_charges(committed[k])
                if lo is not None:
                    lows[c] = lo
                highs[c] = hi
        up_lo = self.round(lows) if lows else {}
        up_hi = self.round(highs)
        for k in sorted(keys & set(committed)):
            mine = [c for c in self.cases if self.key(c) == k]
            p = bracket_problem(k, committed[k], any(up_lo.get(c, False) for c in mine),
                                any(up_hi[c] for c in mine))
            if p:
                probs.append(p)
        return probs


def resolution_ok(lo: float = Q_LOW, hi: float = Q_HIGH, rounds: int = ROUNDS,
                  resolution: float = float(spec("qcrit.resolution_fc"))) -> bool:
    """The bisection's bounds and rounds reach the report's resolution."""
    return (hi - lo) / 2 ** rounds <= resolution * (1 + 1e-9)


def run_cell(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path, temp: float | None = None,
             tf: float = TF, schematic: str | None = None, configs: list[Config] | None = None,
             only: tuple[str, ...] | None = None, model: list[Path] | None = None,
             progress: Callable[[str], None] | None = None) -> list[Row]:
    """The critical-charge rows of one cell at one corner (CellStrikes.rows)."""
    return CellStrikes(spec, netlist, corner_name, run_dir, temp, tf, schematic, configs, only, model,
                       progress).rows()


# -- the checks -------------------------------------------------------------------
TOL_FRAC = float(spec("qcrit.tolerance_frac"))
TOL_FC = float(spec("qcrit.tolerance_fc"))
FLOOR = float(spec("qcrit.floor_fc"))


def tolerance(q: float, frac: float = TOL_FRAC, fc: float = TOL_FC) -> float:
    """fC a measured Qcrit may differ from the committed one: the larger of frac of it
    and fc."""
    return max(frac * q, fc)


def bracket_charges(q: float | None, high: float = Q_HIGH) -> tuple[float | None, float]:
    """(charge that must not upset or None, charge that must / must not upset) for a
    committed Qcrit q; None (above the bound): (None, high), and `high` must not upset."""
    if q is None:
        return None, high
    d = tolerance(q)
    return max(0.0, q - d), q + d


def bracket_problem(key, q: float | None, upset_low: bool, upset_high: bool) -> str | None:
    """The verdict of a bracket check of a committed row (see CellStrikes.bracket)."""
    lo, hi = bracket_charges(q)
    if q is None:
        return f"{key}: upset at {hi:.2f} fC, the table says above it" if upset_high else None
    if upset_low:
        return f"{key}: upset at {lo:.2f} fC, below the table's {q:.2f} fC less its tolerance"
    if not upset_high:
        return f"{key}: no upset at {hi:.2f} fC, above the table's {q:.2f} fC plus its tolerance"
    return None


def table_problems(measured: dict, committed: dict) -> list[str]:
    """A measured table ({key: fC or None}) against the committed one: the same keys,
    None (above the bound) where it has None, every value within `tolerance`."""
    probs = [f"{k}: measured, not in the committed table" for k in sorted(set(measured) - set(committed), key=str)]
    probs += [f"{k}: in the committed table, not measured" for k in sorted(set(committed) - set(measured), key=str)]
    for k in sorted(set(measured) & set(committed), key=str):
        a, b = measured[k], committed[k]
        if (a is None) != (b is None):
            probs.append(f"{k}: measured {_fc(a)}, committed {_fc(b)}")
        elif a is not None and abs(a - b) > tolerance(b):
            probs.append(f"{k}: measured {a:.2f} fC, committed {b:.2f} fC (tolerance {tolerance(b):.2f} fC)")
    return probs


def floor_problems(table: dict, floor: float = FLOOR) -> list[str]:
    """Rows of a table ({key: fC or None}) below the spec's floor (None is above every
    bound)."""
    return [f"{k}: Qcrit {q:.2f} fC below the floor {floor:g} fC" for k, q in sorted(table.items(), key=str)
            if q is not None and q < floor]


def _fc(q: float | None) -> str:
    return f"> {Q_HIGH:g} fC" if q is None else f"{q:.2f} fC"


_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


def node_cap(netlist_text: str, net: str) -> float:
    """fF of the extracted capacitors on `net` (Magic's C lines: wire and coupling; the
    devices' own gate and junction charge is in their models, not here)."""
    total = 0.0
    for line in netlist_text.splitlines():
        m = _CAP.match(line)
        if m and net in (m.group(1), m.group(2)):
            val = m.group(3)
            total += float(val[:-1]) if val.endswith("f") else float(val) * 1e15
    return total


# -- the decoder macro ----------------------------------------------------------------
MACRO_PERIOD = ns("clocks.macro_period_ns")
MACRO_WORD = int(spec("qcrit.macro_word"))


def storage_outputs(cell: str) -> set[str]:
    """The storage nodes of a cell that are its output ports (X, YN<k>, Q)."""
    return {n.name for n in storage_nodes(cell)} & set(get(cell).outputs)


def _instances(text: str, top: str) -> dict[str, tuple[str, list[str]]]:
    """{instance: (cell, nets)} of the X lines of subckt `top`."""
    out = {}
    inside = False
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == top
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Xx" and "mos" not in tok[-1] and "=" not in line:
            out[tok[0]] = (tok[-1], tok[1:-1])
    return out


@dataclass(frozen=True)
class MacroCase:
    cell: str          # the leaf cell struck (row OR4 or predecoder)
    inst: str          # its instance in the extracted macro
    node: str          # storage node (leaf schematic name)
    net: str           # the macro-level extracted net (safe_names form)
    phase: int
    address: int
    lag: int = 0       # phases from the strike until the word lines show it


@dataclass(frozen=True)
class LaggedTiming(Timing):
    """A macro case's timing: the outputs are read `lag` phases after the struck one
    (a predecoder node struck while CLK is low reaches the word lines only when the rows
    evaluate, in the high phase after it)."""
    lag: int = 0

    @property
    def t_sample(self) -> float:
        return self.start + (1 + self.lag) * self.period / 2 - SAMPLE * self.period

    @property
    def sample_key(self) -> tuple[int, str]:
        """The (cycle, phase) key of macro_bench.samples at t_sample."""
        ends_high = (self.phase == 1) == (self.lag % 2 == 0)
        return (1 + (self.phase == 0 and self.lag > 0), "E" if ends_high else "H")


class MacroBench:
    """The strikes inside an extracted decoder macro: the row OR4 of word
    qcrit.macro_word (its dynamic node DN and latched output X) and the predecoder
    line into that OR4's input A (the predecoder's DN<j> and YN<j>), with the
    macro's real loads and clock tree. Two addresses: the word itself (the row
    selected) and the word with one bit of that predecoder's tile flipped (the row and
    the line unselected), inputs constant, the register loading them at every edge."""

    def __init__(self, ms, netlist: Path, word: int = MACRO_WORD):
        self.ms, self.word = ms, word
        text = netlist.read_text()
        self.netlist = netlist
        insts = _instances(text, ms.name)
        leaf_ports = {c: subckt_ports(text, c) for c in {c for c, _ in insts.values()}}
        pin = lambda i, p: insts[i][1][leaf_ports[insts[i][0]].index(p)]
        by_cell = lambda pre: [i for i, (c, _) in insts.items() if c.startswith(pre)]
        drv = next(i for i in by_cell("uts_wldrv_x2") if pin(i, "Y") == f"WL[{word}]")
        row = next(i for i in by_cell("uts_or") if pin(i, "X") == pin(drv, "A"))
        line = pin(row, "A")
        pred, j = next((i, k) for i in by_cell("uts_predec") for k in range(4) if pin(i, f"YN{k}") == line)
        reg = {pin(i, "Q"): pin(i, "D") for i in by_cell("uts_sdffr")}
        bits = [reg[pin(pred, a)] for a in ("A0", "A1")]
        bit = next(int(b[1:]) for b in bits if b.startswith("A"))
        self.addresses = (word, word ^ (1 << bit))
        self.cases: list[MacroCase] = []
        for inst, mine in ((row, ("DN", "X")), (pred, (f"DN{j}", f"YN{j}"))):
            cell = insts[inst][0]
            names = net_map((NETLISTS / f"{cell}.sp").read_text(), cell, text)
            listed = {n.name: n for n in storage_nodes(cell)}
            # the rows run on CLKR (= CLK), the predecoders on CLKB (= !CLK): a leaf's
            # phase is the macro's CLK phase, or its opposite
            ck = pin(inst, "CLK")
            if ck not in ("CLKR", "CLKB"):
                raise ValueError(f"{ms.name}: {inst} is clocked by {ck}, not CLKR or CLKB")
            for n in mine:
                net = safe_names(pin(inst, names[n]))
                for leaf_ph in listed[n].phases:
                    ph = leaf_ph if ck == "CLKR" else 1 - leaf_ph
                    lag = int(ck == "CLKB" and n not in storage_outputs(cell))
                    for a in self.addresses:
                        self.cases.append(MacroCase(cell, inst, n, net, ph, a, lag))
        self.ports = subckt_ports(text, ms.name)
        self.row, self.pred = row, pred

    def vector(self, address: int) -> dict[str, int]:
        v = {f"A{k}": (address >> k) & 1 for k in range(self.ms.bits)}
        return {**v, "EN": 1, "SE": 0, "SI": 0, "RN": 1}

    def timing(self, case: MacroCase) -> LaggedTiming:
        """As the cells': the register loads the address at the first rising edge, the
        predecoder evaluates in the low phase after it, the rows in the high phase after
        that (the struck high phase) and hold X in the low phase that follows (the
        struck low phase); the next predecoder evaluation is the struck low phase of a
        predecoder node, read at the end of the high phase after it."""
        return LaggedTiming(MACRO_PERIOD, case.phase, case.lag)

    def deck(self, case: MacroCase, q: float, remove: bool, tf: float, corner: Corner, local: Path,
             probe: bool) -> tuple[str, list[str], Timing]:
        from .macro_bench import SO_LOAD, WL_LOAD
        v = corner.vdd
        tm = self.timing(case)
        vec = self.vector(case.address)
        node = {p: p.replace("[", "_").replace("]", "") for p in self.ports}
        ck_t, ck_v = [0.0], [0.0]
        for t, val in tm.clock():
            ck_t += [t, t + CLK_SLEW]
            ck_v += [(1 - val) * v, val * v]
        lines = [f"* qcrit {self.ms.name} {case.inst}.{case.node} {corner.label} tf {tf * 1e12:g} ps",
                 header(corner), f".include {local.resolve()}", f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
                 f"Vclk CLK 0 {pwl(ck_t, ck_v)}"]
        lines += [f"V{p} {p} 0 DC {vec[p] * v}" for p in ["SI", "SE", "RN"] + self.ms.flops()]
        lines.append(f"Xdut {' '.join(node[p] for p in self.ports)} {self.ms.name}")
        lines += [f"Cw{k} WL_{k} 0 {WL_LOAD}" for k in range(self.ms.words)] + [f"Cso SO 0 {SO_LOAD}"]
        outs = ["SO"] + [f"WL_{k}" for k in range(self.ms.words)]
        meas = []
        if q > 0:
            lines.append(strike_line("s0", f"xdut.{case.net}", q, tm.t_strike, TR, tf, remove))
            meas = [f"meas tran qs0 integ i(Vs0) from={tm.t_strike:.8g} to={tm.t_sample:.8g}", "echo Q 0 $&qs0"]
        vecs = outs + ([f"xdut.{case.net}"] if probe else [])
        lines += [".control", f"tran {TSTEP:.6g} {tm.t_end:.8g}"] + meas
        lines += ["wrdata out.txt " + " ".join(f"v({x})" for x in vecs), ".endc", ".end"]
        return "\n".join(lines) + "\n", vecs, tm

    def simulate(self, case: MacroCase, q: float, remove: bool, tf: float, corner: Corner,
                 run_dir: Path, probe: bool = False) -> dict:
        local = run_dir.parent / "macro.pex.spice"
        if not local.exists():
            local.parent.mkdir(parents=True, exist_ok=True)
            tmp = local.with_suffix(".tmp")
            tmp.write_text(safe_names(self.netlist.read_text()))
            tmp.replace(local)
        deck, vecs, tm = self.deck(case, q, remove, tf, corner, local, probe)
        run_deck(deck, run_dir, "qcrit")
        w = read_wrdata(run_dir / "out.txt", vecs)
        out = {o: float(np.interp(tm.t_sample, w["time"], w[o])) for o in vecs if not o.startswith("xdut")}
        res = {"out": out}
        if probe:
            res["node"] = float(np.interp(tm.t_strike, w["time"], w[f"xdut.{case.net}"]))
        if q > 0:
            got = delivered_charges(run_dir / "qcrit.log").get(0)
            want = delivered(q, tm.t_sample - tm.t_strike, TR, tf)
            if not charge_ok(got, want):
                raise SimError(f"{self.ms.name}: the strike source delivered {got} fC, not {want:.4g} fC "
                               f"(see {run_dir / 'qcrit.log'})")
        return res

    def reference(self, case: MacroCase, tf: float, corner: Corner, run_dir: Path
                  ) -> tuple[dict[str, str], dict[str, str], float]:
        """(the model's outputs, the run's outputs without a strike, the struck node's
        voltage at the strike time) of a case."""
        want = self.model(case, run_dir / "model")
        ref = self.simulate(case, 0.0, True, tf, corner, run_dir / "ref", probe=True)
        return want, {o: logic_bit(x, corner.vdd) for o, x in ref["out"].items()}, ref["node"]

    def upsets(self, case: MacroCase, q: float, remove: bool, tf: float, corner: Corner, run_dir: Path,
               want: dict[str, str]) -> bool:
        """A strike of q fC: does an output then differ from the model's `want`?"""
        r = self.simulate(case, q, remove, tf, corner, run_dir)
        return {o: logic_bit(x, corner.vdd) for o, x in r["out"].items()} != want

    def model(self, case: MacroCase, run_dir: Path, model: Path | None = None) -> dict[str, str]:
        """{output port (WL_k, SO): bit} of the macro's Verilog model at the case's sample."""
        from .macro_bench import model_run
        model = model or LIB / "uvtspcslice_macros.v"
        tm = self.timing(case)
        vecs = [self.vector(case.address)] * 3
        md = model_run(self.ms, vecs, run_dir, model, MACRO_PERIOD)
        k, ph = tm.sample_key
        return {o.replace("[", "_").replace("]", ""): md[(k, ph, o)]
                for o in ["SO"] + [f"WL[{i}]" for i in range(self.ms.words)]}


def run_macro_case(ms, netlist: Path, case: MacroCase, corner_name: str, run_dir: Path,
                   temp: float | None = None, tf: float = TF, mb: MacroBench | None = None) -> Row:
    """The critical charge of one (node, phase, address) case inside the macro."""
    corner = CORNERS[corner_name] if temp is None else CORNERS[corner_name].at(temp)
    mb = mb or MacroBench(ms, netlist)
    v = corner.vdd
    want, got, node_v = mb.reference(case, tf, corner, run_dir)
    if got != want:
        bad = sorted(o for o in want if got[o] != want[o])
        raise SimError(f"{ms.name} {corner.label}: without a strike, address {case.address} (CLK={case.phase}) "
                       f"gives {', '.join(f'{o}={got[o]}' for o in bad)}, the model "
                       f"{', '.join(f'{o}={want[o]}' for o in bad)} (see {run_dir / 'ref'})")
    level = logic_bit(node_v, v)
    if level not in "01":
        return Row(case.node, -1, case.phase, None, f"address {case.address}: node at {node_v:.2f} V", "dynamic")
    value = int(level)
    n = [0]

    def run_round(charges: dict) -> dict:
        n[0] += 1
        return {"c": mb.upsets(case, charges["c"], value == 1, tf, corner, run_dir / f"round{n[0]}", want)}

    q = bisect(run_round, ["c"])["c"]
    return Row(case.node, value, case.phase, q, f"address {case.address}", "dynamic")


def macro_bracket(ms, netlist: Path, case: MacroCase, corner_name: str, q: float | None, run_dir: Path,
                  mb: MacroBench | None = None) -> str | None:
    """A committed macro row checked in two runs (as CellStrikes.bracket): the
    problem, or None when it holds."""
    corner = CORNERS[corner_name]
    mb = mb or MacroBench(ms, netlist)
    want, got, node_v = mb.reference(case, TF, corner, run_dir)
    level = logic_bit(node_v, corner.vdd)
    key = (case.inst, case.node, case.phase, case.address)
    if got != want or level not in "01":
        return f"{key}: without a strike the outputs differ from the model or the node is at {node_v:.2f} V"
    lo, hi = bracket_charges(q)
    upset = lambda c, tag: mb.upsets(case, c, level == "1", TF, corner, run_dir / tag, want)
    return bracket_problem(key, q, upset(lo, "low") if lo is not None else False, upset(hi, "high"))
