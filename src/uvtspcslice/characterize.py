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

Every table is measured in batches: one ngspice deck runs all points of a kind (its
.control section unrolled); while cores are idle (the last jobs of a library run) a
deck is cut into parts run side by side (Bench.parts). Setup and hold are found on
the grid of a 9-round bisection of the search window (Search), one deck a round for
every point still open. A delay bench point whose output has not settled before an
edge it measures runs again with a longer clock period (stretched). Each transient
simulates up to 50 ps past the last instant its measurements read. Results are
rounded for the Liberty writer; the numbers are deterministic (one ngspice thread,
the same decks whichever parts they run in).
"""
from __future__ import annotations

import json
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
GRID = 2 ** int(spec("characterization.bisection_rounds"))  # setup/hold: the window in GRID steps
PROBES_MAX = int(spec("characterization.search_probes_max"))  # ... the crossing found within this many probes a point
# measurement thresholds (spec [thresholds], the Liberty headers state the same)
DELAY_FRAC = float(spec("thresholds.delay_pct")) / 100       # delays between 50 % points
SLEW_LO = float(spec("thresholds.slew_lower_pct")) / 100     # transitions from 20 % ...
SLEW_HI = float(spec("thresholds.slew_upper_pct")) / 100     # ... to 80 % of VDD
RAMP_SPAN = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
PUSHOUT_FLOOR = float(spec("characterization.pushout_floor_ns"))  # ns
CLK_EDGE = float(spec("clocks.clock_transition_ns"))  # clock edge of the input-arc benches (20-80 %, ns)
TSTEP = float(spec("characterization.tstep_ns"))  # ngspice tran step (ns): the largest internal step
DSTEP = float(spec("characterization.dstep_ns"))  # ... in the TSPC gates' and flops' timing benches
# the TSPC gates' and flip-flops' delay, transition, energy and capacitance benches step by
# ngspice's truncation-error control, told to follow charges down to CHGTOL (its 1e-14 C
# default is above a small cell's node charges) with TRTOL, rather than by a small
# largest step everywhere (Bench(timing=True))
CHGTOL = float(spec("characterization.timing_chgtol_c"))
TRTOL = float(spec("characterization.timing_trtol"))
# the static drivers' and the domino gates' benches drive the output straight from an input
# edge (17 ps at the smallest slew): they keep the plain 4 ps largest step
ESTEP = float(spec("characterization.edge_step_ns"))
SETTLED = float(spec("characterization.settled_frac"))  # an output within this of its rail before it switches
STRETCH_MAX = int(spec("characterization.stretch_max"))  # ... else its period doubles, at most this often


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
    stretch: dict[str, int] = field(default_factory=dict)                  # delay point -> k: period x 2^k

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True))
        return path

    @staticmethod
    def load(path: Path) -> "Char":
        return Char(**json.loads(path.read_text()))


class Bench:
    """An unrolled ngspice deck: a DUT, sources that each case re-programs, and a
    list of cases (alter ... / tran / meas / echo).

    A case re-programs only the sources and loads it names; the others keep the value
    the cases before it left. run() may split the cases into parts run side by side
    (share_cores): each part first sets every source and load to the value it has at
    the part's first case, so a case sees what it saw in one process (a test holds the
    results of a split run to the unsplit one, digit for digit)."""

    def __init__(self, spec: CellSpec, netlist: Path, corner: Corner, timing: bool = False):
        self.spec, self.corner, self.timing = spec, corner, timing
        self.ports = subckt_ports(netlist.read_text(), spec.name)
        self.netlist = netlist
        self.cases: list[tuple[str, dict[str, str], list[str]]] = []   # (tag, state before, lines)
        self._state: dict[str, str] = {}          # source or load -> its last alter line

    def deck(self, cases: list | None = None) -> str:
        v = self.corner.vdd
        lines = [f"* characterization {self.spec.name} {self.corner.label}", header(self.corner)]
        if self.timing:             # the TSPC gates' and flops' timing benches
            lines.append(f".option chgtol={CHGTOL:g} trtol={TRTOL:g}")
        lines += [f".include {self.netlist.resolve()}", f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
        for p in self.spec.inputs + ((self.spec.clock,) if self.spec.clock else ()):
            lines.append(f"V{p} {p} 0 PWL(0 0 1 0)")
        lines.append(f"Xdut {' '.join(self.ports)} {self.spec.name}")
        for o in self.spec.outputs:
            lines.append(f"Cl{o} {o} 0 1f")
        lines += [".control", "set noaskquit"] + self.control(cases) + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def control(self, cases: list | None = None) -> list[str]:
        """The control lines of these cases (default: all): before each case, the
        sources and loads it inherits set to what the cases before it in the bench left
        them, where this deck left them otherwise."""
        body, now = [], {}
        for _, before, c in (self.cases if cases is None else cases):
            body += [line for key, line in before.items() if now.get(key) != line]
            now.update(before)
            body += c
            now.update((line.split()[1].split("[")[0].lstrip("@"), line) for line in c
                       if line.startswith("alter "))
        return body

    def add(self, tag: str, sources: dict[str, list[tuple[float, float]]], loads: dict[str, float],
            tstop: float, meas: list[str], names: list[str], step: float | None = None) -> None:
        before = dict(self._state)
        c = []
        for p, pts in sources.items():
            flat = " ".join(f"{t:.6g}n {vv:.6g}" for t, vv in pts)
            c.append(f"alter @V{p}[pwl] = [ {flat} ]")
            self._state[f"V{p}"] = c[-1]
        for o, cl in loads.items():
            c.append(f"alter Cl{o} {cl:.6g}p")
            self._state[f"Cl{o}"] = c[-1]
        c.append(f"tran {step or TSTEP:.4g}n {tstop:.6g}n")
        for n in names:
            c.append(f"let {n} = -1e30")
        c += meas
        c.append(f"echo R {tag} " + " ".join(f"$&{n}" for n in names))
        c.append("destroy all")
        self.cases.append((tag, before, c))

    def parts(self) -> list[list]:
        """The cases cut into parts run side by side when the shared ngspice slots
        (share_cores) outnumber the jobs running: the slots per running job, each part of
        at least the minimum of cases; one part when the slots are not shared."""
        if _SLOTS is None or len(self.cases) < 2 * _SLOTS[2]:
            return [self.cases]
        sem, slots, part_min, running = _SLOTS
        k = max(1, min(slots // max(1, running.value), len(self.cases) // part_min))
        size = -(-len(self.cases) // k)
        return [self.cases[i:i + size] for i in range(0, len(self.cases), size)]

    def run(self, run_dir: Path, name: str) -> dict[str, list[float]]:
        parts = self.parts()
        if len(parts) == 1:
            with _slot():
                run_deck(self.deck(), run_dir, name, meas_may_fail=True)
            logs = [run_dir / f"{name}.log"]
        else:
            from concurrent.futures import ThreadPoolExecutor
            dirs = [run_dir / f"{name}.part{k}" for k in range(len(parts))]

            def one(k: int) -> None:
                with _slot():
                    run_deck(self.deck(parts[k]), dirs[k], name, meas_may_fail=True)
            with ThreadPoolExecutor(max_workers=len(parts)) as ex:
                list(ex.map(one, range(len(parts))))      # re-raises the first failure
            logs = [d / f"{name}.log" for d in dirs]
        out = {}
        for log in logs:
            for line in log.read_text().splitlines():
                if line.startswith("R "):
                    t = line.split()
                    out[t[1]] = [float(x) for x in t[2:]]
        return out


# ngspice runs at once across the workers of one charlib.run: (semaphore, slots, fewest
# cases of a part, jobs running), set in each worker by share_cores; None runs every bench
# in one process
_SLOTS = None


def share_cores(sem, slots: int, part_min: int, running) -> None:
    """Pool initializer (charlib.run): the workers share `slots` ngspice runs at once
    through `sem`; `running` (a shared integer) counts the jobs running. While fewer jobs
    than slots run, a bench of at least 2 x part_min cases is split into parts (the
    slots per running job) that wait for a free slot each, so the last long jobs fill
    the cores the finished ones leave (each ngspice start costs about 0.15 s of CPU,
    so a bench is not split while every core has a job)."""
    global _SLOTS
    _SLOTS = (sem, slots, part_min, running)


def run_slot(deck: str, run_dir: Path, name: str) -> Path:
    """run_deck holding a shared ngspice slot (the decks that are not Benches)."""
    with _slot():
        return run_deck(deck, run_dir, name)


class _slot:
    """Holds one of the shared ngspice slots (none to hold when they are not shared)."""

    def __enter__(self):
        if _SLOTS is not None:
            _SLOTS[0].acquire()

    def __exit__(self, *exc):
        if _SLOTS is not None:
            _SLOTS[0].release()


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
# constraint search: the smallest passing offset of a grid over the window
# ---------------------------------------------------------------------------

def grid_offset(lo: float, hi: float, k: int) -> float:
    """The offset of grid point k (0..GRID) of the window lo..hi, computed as the
    bisection of the window computes its midpoints (so that the search probes the very
    numbers a plain bisection would)."""
    if k <= 0:
        return lo
    if k >= GRID:
        return hi
    a, b, ka, kb = lo, hi, 0, GRID
    while True:
        mid, km = (a + b) / 2, (ka + kb) // 2
        if km == k:
            return mid
        if k < km:
            b, kb = mid, km
        else:
            a, ka = mid, km


class Search:
    """The grid point at which each point of a constraint table starts to pass: the
    smallest passing one of the window's GRID steps (a 9-round bisection's grid), found
    as a passing grid point whose lower neighbour fails (or is the window's low end,
    assumed to fail). Where the verdict grows monotonically with the offset that is the
    point a 9-round bisection of the window finds; the search gets there in fewer probes.

    A point is (item..., i, j): its table (the item) and its place in it (data slew i,
    CLK slew j). A probe's outcome is its verdict and, for each term of the verdict, a
    margin: a quantity that is >= 0 where that term passes and grows with the offset, or
    None where the probe gives none.

    Where a point starts: a table may follow a leading table (alike(point) gives the
    leader's point at the same place): it starts at the leader's result there, shifted by
    how far this table's done neighbours (i-1, j), (i, j-1) lie from the leader's. A table
    without a leader starts from its own neighbours (one: its result; two:
    c(i-1, j) + c(i, j-1) - c(i-1, j-1)), and its first point at offset 0. A point starts
    when the points its start reads are done.

    While its probes have all given one verdict, it steps toward the other side: first
    to where the neighbour's slopes (margin per ns) put the crossing, plus a third of a
    step (without slopes: the median distance of like starts from their results so far,
    8 steps before any), then each step twice the one before (and at least that
    median). Once bracketed, it
    interpolates the margins of the two bracket ends (each term that changes sign
    between them; the Illinois rule halves the stale end's margins after two probes on
    one side): while the bracket is wider than 8 steps it probes the estimate kept a
    quarter of the bracket off each end; narrower, the grid point next to an end the
    estimate is within a step of (closing the bracket if the estimate is right), else
    the grid point on the far side of the estimate; it bisects when the ends give no
    estimate or the last two narrow probes did not halve the bracket.

    Each round probes every started point once, in one batch. A point not closed within
    PROBES_MAX probes is an error. The window's high end is assumed to pass until a probe
    passes; a point whose bracket closes on it unprobed gets a probe there, and the
    search fails if that probe fails."""

    def __init__(self, points: list[tuple], window, name: str, alike=None):
        self.points, self.name = list(points), name
        self.alike = alike or (lambda pt: None)
        self.win = {pt: window(pt) for pt in self.points}
        self.lo = {pt: 0 for pt in self.points}               # failing grid index (assumed at first)
        self.hi = {pt: GRID for pt in self.points}            # passing grid index (assumed at first)
        self.passed: set = set()
        self.probes: dict = {pt: [] for pt in self.points}    # [(grid index, ok, margins)]
        self.width: dict = {pt: [GRID] for pt in self.points}
        self.done: dict = {}                                  # point -> offset (ns)
        self.slope: dict = {}
        self.errs: dict = {}                                  # (start kind, i, j) -> [|start - result|] (ns)

    def x(self, pt: tuple, k: int) -> float:
        return grid_offset(*self.win[pt], k)

    def step(self, pt: tuple) -> float:
        lo, hi = self.win[pt]
        return (hi - lo) / GRID

    def k_of(self, pt: tuple, x: float) -> float:
        """The (fractional) grid index of offset x."""
        return (x - self.win[pt][0]) / self.step(pt)

    @staticmethod
    def _near(pt: tuple) -> list[tuple]:
        *it, i, j = pt
        return ([(*it, i - 1, j)] if i else []) + ([(*it, i, j - 1)] if j else [])

    def _needs(self, pt: tuple) -> list[tuple]:
        lead = self.alike(pt)
        return self._near(pt) + ([lead] if lead is not None else [])

    def ready(self) -> list[tuple]:
        return [pt for pt in self.points if pt not in self.done
                and all(q in self.done for q in self._needs(pt))]

    def start(self, pt: tuple) -> tuple[float | None, str]:
        """Where the point starts (ns), and from what (alike | near2 | near1 | none)."""
        near = self._near(pt)
        lead = self.alike(pt)
        if lead is not None:
            shift = [self.done[q] - self.done[self.alike(q)] for q in near]
            return self.done[lead] + (sum(shift) / len(shift) if shift else 0.0), "alike"
        *it, i, j = pt
        if len(near) == 2:
            return self.done[near[0]] + self.done[near[1]] - self.done[(*it, i - 1, j - 1)], "near2"
        return (self.done[near[0]], "near1") if near else (None, "none")

    def _parent_slope(self, pt: tuple) -> dict:
        for q in self._needs(pt):
            if self.slope.get(q):
                return self.slope[q]
        return {}

    def _scale(self, pt: tuple) -> float:
        """How far starts of this kind have been from their results at this place of the
        tables (the median over the points done so far, else over every place; 8 steps
        before any), in grid steps."""
        how = self.start(pt)[1]
        errs = self.errs.get((how,) + pt[-2:]) or [e for k, v in self.errs.items() if k[0] == how for e in v]
        return (sorted(errs)[len(errs) // 2] if errs else 8 * self.step(pt)) / self.step(pt)

    def _end(self, pt: tuple, k: int):
        """The margins of the probe at grid index k (None: never probed there)."""
        for kp, _, m in self.probes[pt]:
            if kp == k:
                return m
        return None

    def _estimate(self, pt: tuple) -> float | None:
        """The crossing (fractional grid index) interpolated between the bracket ends: for
        each term below 0 at the low end and at or above it at the high end, where the
        straight line between them crosses 0; the largest of those. When the last n >= 2
        probes all moved the same end, the other end's margins count 1/2^(n-1) (the
        Illinois rule: a curved margin otherwise moves one end in small steps)."""
        lo, hi = self.lo[pt], self.hi[pt]
        ma, mb = self._end(pt, lo), self._end(pt, hi)
        if ma is None or mb is None:
            return None
        oks = [ok for _, ok, _ in self.probes[pt]]
        n = next((k for k in range(1, len(oks) + 1) if oks[-k] != oks[-1]), len(oks) + 1) - 1
        if n >= 2:
            f = 0.5 ** (n - 1)
            if oks[-1]:
                ma = [None if y is None else y * f for y in ma]
            else:
                mb = [None if y is None else y * f for y in mb]
        roots = [lo + (hi - lo) * ya / (ya - yb) for ya, yb in zip(ma, mb)
                 if ya is not None and yb is not None and ya < 0 <= yb]
        return max(roots) if roots else None

    def _slopes(self, pt: tuple) -> dict:
        """Each term's slope between the bracket ends (margin per ns)."""
        lo, hi = self.lo[pt], self.hi[pt]
        ma, mb = self._end(pt, lo), self._end(pt, hi)
        if ma is None or mb is None or hi <= lo:
            return {}
        dx = self.x(pt, hi) - self.x(pt, lo)
        return {k: (yb - ya) / dx for k, (ya, yb) in enumerate(zip(ma, mb))
                if ya is not None and yb is not None and yb > ya}

    def offset(self, pt: tuple) -> int:
        """The grid index of the point's next probe."""
        lo, hi = self.lo[pt], self.hi[pt]
        inside = lambda k: min(max(int(k), lo + 1), hi - 1)
        pr = self.probes[pt]
        if not pr:
            p = self.start(pt)[0]
            return inside(round(self.k_of(pt, 0.0 if p is None else p)))
        if len({ok for _, ok, _ in pr}) == 1:
            # one side known: step toward the other, each step twice the last
            k1, ok1, m1 = pr[-1]
            if len(pr) == 1:
                # where the neighbour's slopes put the crossing: down to the first term that
                # fails (from a pass), up to where the last failing term passes (from a fail)
                par = self._parent_slope(pt)
                d = [y / par[t] for t, y in enumerate(m1) if y is not None and par.get(t) and (ok1 or y < 0)]
                newton = (min(d) if ok1 else -min(d)) / self.step(pt) if d else None
                step = newton + 1 / 3 if newton is not None else self._scale(pt)
            else:
                step = max(2 * abs(k1 - pr[-2][0]), self._scale(pt))
            return inside(k1 - max(1, round(step)) if ok1 else k1 + max(1, round(step)))
        est = self._estimate(pt)
        if est is None or not lo < est < hi:
            return (lo + hi) // 2
        w = hi - lo
        if w > 8:                                         # wide: a quarter off each end at least
            return min(max(round(est), lo + w // 4), hi - w // 4)
        ws = self.width[pt]
        if len(ws) >= 3 and ws[-1] > ws[-3] / 2:          # the last two probes did not halve it
            return (lo + hi) // 2
        if hi - est < 1:                                  # closes the bracket if it fails
            return hi - 1
        if est - lo < 1:                                  # ... or if it passes
            return lo + 1
        # the grid point on the side of the estimate whose bracket end is farther
        return inside(int(est) if est - lo > hi - est else int(est) + 1)

    def record(self, pt: tuple, k: int, ok: bool, margins: list) -> None:
        self.probes[pt].append((k, ok, margins))
        if ok:
            self.passed.add(pt)
            self.hi[pt] = min(self.hi[pt], k)
        else:
            self.lo[pt] = max(self.lo[pt], k)
        self.width[pt].append(self.hi[pt] - self.lo[pt])

    def run(self, probe, progress=None) -> dict:
        """probe(offsets: {point: offset ns}, deck name) -> {point: (ok, margins)};
        returns {point: offset ns}."""
        rnd = 0
        while len(self.done) < len(self.points):
            todo = {pt: (self.hi[pt] if self.hi[pt] - self.lo[pt] <= 1 else self.offset(pt))
                    for pt in self.ready()}
            if progress:
                progress(rnd + 1, len(self.done), len(self.points))
            res = probe({pt: self.x(pt, k) for pt, k in todo.items()}, f"cprobe_{rnd}")
            for pt, k in todo.items():
                ok, margins = res[pt]
                if self.hi[pt] - self.lo[pt] <= 1:          # the check of the unprobed high end
                    if not ok:
                        raise RuntimeError(f"{self.name}: {pt} fails even at the window's end "
                                           f"{self.x(pt, k):g} ns")
                    self.passed.add(pt)
                else:
                    self.record(pt, k, ok, margins)
                if len(self.probes[pt]) > PROBES_MAX:
                    raise RuntimeError(f"{self.name}: {pt} not found to one grid step in {PROBES_MAX} probes "
                                       f"(bracket {self.x(pt, self.lo[pt]):g} .. {self.x(pt, self.hi[pt]):g} ns)")
                if self.hi[pt] - self.lo[pt] <= 1 and pt in self.passed:
                    self.done[pt] = self.x(pt, self.hi[pt])
                    self.slope[pt] = self._slopes(pt)
                    p, how = self.start(pt)
                    if p is not None:
                        self.errs.setdefault((how,) + pt[-2:], []).append(abs(p - self.done[pt]))
            rnd += 1
        return self.done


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


def settle_meas(out: str, edges: list[float], r: float, v: float) -> tuple[list[str], list[str]]:
    """The output's level just before the CLK edges of a delay bench whose output runs
    0 1 0 0 1 1 (edges 1 to 5): it must sit within SETTLED of its rail before the edges
    that switch it (1, 2, 4) and before the steady edges whose energy is read (3, 5)."""
    m = [f"meas tran s{k} find v({out}) at={edges[k] - r / 2:.6g}n" for k in (1, 2, 3, 4, 5)]
    return m, [f"s{k}" for k in (1, 2, 3, 4, 5)]


def settled(vals: list[float], v: float) -> bool:
    """The levels of settle_meas: low before edges 1, 3, 4 and high before 2, 5."""
    s1, s2, s3, s4, s5 = vals
    return max(s1, s3, s4) < SETTLED * v and min(s2, s5) > (1 - SETTLED) * v


def stretched(bench_of, names: list[str], run_dir: Path, deck: str, what: tuple) -> tuple[dict, dict]:
    """Run a delay bench; a point whose output did not settle (its last five values are
    settle_meas's) runs again with its clock period doubled, at most STRETCH_MAX times.
    bench_of(stretch: {tag: k}) builds the bench with the periods of those points 2^k
    times as long; names of the tags; what: (the job's name, VDD). Returns the results
    and the stretch of each stretched point. A point still unsettled is an error."""
    stretch: dict[str, int] = {}
    res = bench_of(stretch).run(run_dir, deck)
    for k in range(1, STRETCH_MAX + 2):
        bad = [t for t in names if t in res and min(res[t][-5:]) > -1e29
               and not settled(res[t][-5:], what[1])]
        missing = [t for t in names if t not in res or min(res[t][-5:]) < -1e29]
        if missing:
            raise RuntimeError(f"{what[0]}: delay point {missing[0]} gave no output level (see {run_dir}/{deck}.log)")
        if not bad:
            return res, stretch
        if k > STRETCH_MAX:
            raise RuntimeError(f"{what[0]}: delay point {bad[0]} does not settle within {2 ** STRETCH_MAX} "
                               f"times its period (see {run_dir})")
        for t in bad:
            stretch[t] = k
        b = bench_of(stretch)
        b.cases = [c for c in b.cases if c[0] in bad]
        res.update(b.run(run_dir, f"{deck}_x{2 ** k}"))
    raise AssertionError("unreachable")


def _delay_bench(spec, netlist, corner, stretch: dict | None = None) -> Bench:
    """CLK -> out over slew x load. stretch: {point tag: k}, those points with their clock
    period 2^k times as long (stretched())."""
    b = Bench(spec, netlist, corner, timing=True)
    stretch = stretch or {}
    v = corner.vdd
    for k_out, out in enumerate(spec.outputs):
        arc_pin, assign, neg = delay_arc(spec, out)
        tagp = "" if k_out == 0 else f"o{k_out}_"
        for i, s in enumerate(SLEWS):
            for j, cl in enumerate(LOADS):
                tag = f"{tagp}d{i}_{j}"
                T = period(s) * 2 ** stretch.get(tag, 0)
                edges = [T / 2 + k * T for k in range(6)]
                seq = [0, 1, 0, 0, 1, 1]          # out: 0 1 0 0 1 1 (rise in c1, fall in c2)
                ch = [(e - T / 4, val ^ neg) for e, val in zip(edges, seq)]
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
                for k, tg in ((1, "er"), (2, "ef"), (3, "e0"), (5, "e1")):
                    a, z = w(k)
                    m.append(f"meas tran {tg} integ i(Vvdd) from={a:.6g}n to={z:.6g}n")
                    names.append(tg)
                for st, k in (("0", 3), ("1", 5)):   # CLK edge energies, outputs steady
                    e = edges[k]
                    m.append(f"meas tran c{st}r integ i(Vvdd) from={e - T/8:.6g}n to={e + 3*T/8:.6g}n")
                    m.append(f"meas tran c{st}f integ i(Vvdd) from={e + 3*T/8:.6g}n to={e + 7*T/8:.6g}n")
                    names += [f"c{st}r", f"c{st}f"]
                sm, sn = settle_meas(out, edges, ramp(s), v)
                b.add(tag, src, {out: cl}, edges[5] + T, m + sm, names + sn, step=DSTEP)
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
    tags = [c[0] for c in _delay_bench(spec, netlist, corner).cases]
    res, stretch = stretched(lambda st: _delay_bench(spec, netlist, corner, st), tags, run_dir, "delay",
                             (f"{spec.name} {corner.name}", corner.vdd))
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
            for j, cl in enumerate(LOADS):
                r = res.get(f"{tagp}d{i}_{j}")
                if r is None or min(r[:6]) < -1e29:
                    raise RuntimeError(f"{spec.name} {corner.name}: delay point {out} slew {s} load "
                                       f"{cl} did not switch (see {run_dir}/delay.log)")
                xr, xf, r2, r8, f2, f8, er, ef, e0, e1, c0r, c0f, c1r, c1f = r[:14]
                T = period(s) * 2 ** stretch.get(f"{tagp}d{i}_{j}", 0)
                edges = [T / 2 + k * T for k in range(6)]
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
    ch.stretch.update(stretch)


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
        names, last = ["tx", "xe"], t2 - T / 8
    elif kind == "setup_fall":
        m.append(f"meas tran tx when v({out})={DELAY_FRAC * v} fall=1 td={t1 - T/4:.6g}n")
        m.append(f"meas tran xe find v({out}) at={t2 - T/8:.6g}n")
        names, last = ["tx", "xe"], t2 - T / 8
    else:                            # hold_rise: X must stay low until the next edge
        m.append(f"meas tran xm max v({out}) from={t0 + T/4:.6g}n to={t1 - T/16:.6g}n")
        names, last = ["xm"], t1 - T / 16
    # the transient ends 50 ps after the last instant a measurement reads
    b.add(tag, src, {out: CLOAD}, last + 0.05, m, names)
    return edges


def pushout_limit(ref: float) -> float:
    """Largest CLK->X delay (ns) still counted as 'not pushed out': PUSHOUT (10 %)
    over the reference, at least PUSHOUT_FLOOR (5 ps: with a slow clock edge the
    reference can be ~0 or <0)."""
    return ref + max((PUSHOUT - 1) * abs(ref), PUSHOUT_FLOOR)


def captured(r, t1: float, ref: float, T: float, v: float, up: bool) -> tuple[bool, list]:
    """Verdict of a probe in which the output must take the new value at the edge t1
    (r = crossing time tx, level xe before the next edge): it crosses mid-rail no later
    than pushout_limit(ref) after t1 and holds HELD of its level. Margins: the push-out
    (ns; none when the output does not cross in this clock phase) and the held level
    (fraction of VDD)."""
    tx, xe = r
    held = (xe - HELD * v) / v if up else ((1 - HELD) * v - xe) / v
    d = tx * 1e9 - t1 if tx > -1e29 else None
    push = pushout_limit(ref) - d if d is not None and d < T / 2 else None
    ok = d is not None and d <= pushout_limit(ref) and (xe > HELD * v if up else xe < (1 - HELD) * v)
    return ok, [push, held]


def _verdict(kind, r, edges, ref, v) -> tuple[bool, list]:
    t1, T = edges[1], edges[1] - edges[0]
    if kind in ("setup_rise", "hold_fall"):
        return captured(r, t1, ref, T, v, True)
    if kind == "setup_fall":
        return captured(r, t1, ref, T, v, False)
    (xm,) = r                        # hold_rise: the glitch stays below GLITCH
    return xm < GLITCH * v, [(GLITCH * v - xm) / v]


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
    t1 = {}
    for n, lit in enumerate(lits):
        for j, cs in enumerate(CSLEWS):
            for kind, early in (("setup_rise", 1.5), ("setup_fall", 1.5)):
                t1[(n, kind, j)] = _constraint_case(spec, corner, lit, kind, DSLEW, cs, early, b,
                                                    f"ref_{n}_{kind}_{j}")[1]
    res = b.run(run_dir, "cref")
    ref = {}
    for (n, kind, j), t in t1.items():
        tx = res[f"ref_{n}_{kind}_{j}"][0]
        if tx < -1e29:
            raise RuntimeError(f"{spec.name} {corner.name}: reference edge missing "
                               f"({ckey(lits[n][0], lits[n][1], kind)} on {lits[n][2]})")
        ref[(n, kind, j)] = tx * 1e9 - t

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
            out[pt] = _verdict(kind, res[f"c{m}"], edges[pt], ref[(n, rk, j)], v)
        return out

    # every literal's tables follow those of the first literal (kind by kind)
    lead = {n: 0 for n in range(len(lits))}
    alike = lambda pt: None if lead[pt[0]] == pt[0] else (lead[pt[0]],) + pt[1:]
    found = Search(points, lambda pt: WINDOW[pt[1]], f"{spec.name} {corner.name}", alike).run(probe, progress)
    for n, (p, neg, _, _) in enumerate(lits):
        for kind in KINDS:
            ch.constraints[ckey(p, neg, kind)] = [[found[(n, kind, i, j)] for j in range(len(CSLEWS))]
                                                  for i in range(len(CSLEWS))]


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
    run_slot("\n".join(lines) + "\n", run_dir, "leakage")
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
    b = Bench(spec, netlist, corner, timing=True)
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
    run_slot(deck, run_dir, "leakage")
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
            b.add(f"d{i}_{j}", src, {out: cl}, 2 * T, m, names, step=ESTEP)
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
    run_slot("\n".join(lines) + "\n", run_dir, "leakage")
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
              ["q"], step=ESTEP)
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
                  ["x1", "x2", "a1", "b1", "a2", "b2", "e1", "e2"], step=ESTEP)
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
                      step=ESTEP)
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
    run_slot("\n".join(lines) + "\n", run_dir, "leakage")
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
                  ["q"], step=ESTEP)
    res = b.run(run_dir, "caps")
    for p in (spec.clock,) + spec.inputs:
        ch.caps[p] = {e: abs(res[f"c_{p}_{e}"][0]) / v * 1e12 for e in ("rise", "fall")}
    return ch
