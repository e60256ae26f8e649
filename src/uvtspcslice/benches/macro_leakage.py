"""Use case 3, the macro's half (issue 16): where each decoder macro's idle leakage flows.

Each macro's extracted netlist (build/macro/<macro>/pex/<macro>.pex.spice: Magic's
hierarchical extraction, the leaf cells as subckts, the top cell's 112 instances and its
wiring capacitance) is simulated with the top cell's body written at the deck's top level
and each instance's VDD pin fed from VDD through a 0 V source of its own, so that the
supply current splits by instance, and the top cell's wiring capacitance to VDD through
one more (its current is the drift of the nets it couples to: an idle not yet settled).
Their sum is the VDD source's current (a deck whose parts do not add up to the whole
within macro_leakage.sum_tolerance_frac is an error).

Vectors: the ordered acceptance set's two reset cycles and its last three addresses (0,
11 and 22, EN high: the state in which `make bench` measures reports/macro.md's idle
leakage), at macro_bench's 500 MHz clock; then the clock stops, low after its last
falling edge (the project's clock-gated idle, as `make bench`) or high after one more
rising edge (the reference's idle: the leakage-reduced TSPC paper, section 4.3, holds
the clock high). At tt (macro_leakage.corner), at each leakage.temps_c.

The idle is read at macro_bench.idle_full_ns after the clock stops, where reports/macro.md
reads its idle leakage, and at each of macro_leakage.later_spans_ns, every current and
every node level as its mean over the last third of the span: the first span from a run
whose largest step is macro_bench.tstep_reduced_ns), the later ones come from a second,
long run to macro_leakage.long_span_ns (Gear integration, largest step
macro_leakage.long_tmax_ns: the idle's nodes move over microseconds). The long run also
gives how long the clock may stay stopped: the last saved instant before a word line has
left its rail by tolerances.wl_glitch_frac of VDD (an unselected one risen, the selected
one fallen; the selected ones are those the last vector selects, which the fine run's
levels must confirm), none within the span reported as "> span".

The hold time at the other corners of macro_leakage.hold_corners (ss and ff: each
corner's process and supply) comes from the long run alone, without the current
breakdown (its deck the same, measuring no current: only the word lines are written
out), at each temperature of macro_hold.hold_points(): leakage.temps_c and the corner's
own temp_c. A datasheet user needs the shortest hold a corner can give, and the word lines
droop by leakage, which grows with temperature: a corner's shortest hold is expected at its
hottest temperature, ss at its own temp_c (hotter than leakage's) and ff at leakage's
hottest (its own temp_c is the coldest of all, kept for a block timed there). Every point
is measured and the least taken, so the datasheets state the shortest measured whichever
temperature gives it. At tt the full runs give it (its own temp_c is among
leakage.temps_c). macro_hold.py writes the
datasheets' section "How long the clock may stop" from reports/macro_leakage.json.

Read as well: every net of every row OR4 and predecoder instance (Magic exposes each as
a port of the leaf), named by the leaf schematic's nets (verify/netmatch), for the
dynamic nodes' levels; a row is "selected" when its word line is high at the end.

`python -m uvtspcslice macro-leakage` (`make macro-leakage`, part of `make bench`) writes
reports/macro_leakage.md and reports/macro_leakage.json ({"run", "long_span_ns",
"wl_glitch_frac", "runs": [Run...]}), then each macro datasheet's clock-stop section
(macro_hold.refresh).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import NETLISTS, REPORTS
from ..macro import MacroSpec, macro_dir
from ..macro_hold import DATA, hold_points, least
from ..netlist import subckt_ports
from ..sim import CORNERS, header, logic_bit, pwl, run_deck
from ..spec import leak_temps, ns, pf, spec
from ..verify.netmatch import net_map
from . import macro_bench as MB
from .qcrit import _instances, safe_names

REPORT = REPORTS / "macro_leakage.md"
CORNER = str(spec("macro_leakage.corner"))
SUM_TOL = float(spec("macro_leakage.sum_tolerance_frac"))
IDLE = ns("macro_bench.idle_full_ns")
TSTEP = ns("macro_bench.tstep_reduced_ns")
SPANS = [IDLE] + [float(x) * 1e-9 for x in spec("macro_leakage.later_spans_ns")]
LONG = ns("macro_leakage.long_span_ns")
LONG_TMAX = ns("macro_leakage.long_tmax_ns")
DRIFT = float(spec("tolerances.wl_glitch_frac"))
WL_LOAD = pf("loads.word_line_pf")
SO_LOAD = pf("loads.so_pf")
VARIANTS = ("conv", "dio")
CLOCK_LEVELS = (0, 1)
# the part of the supply current that is not an instance's: the top cell's wiring
# capacitance to VDD, charged or discharged as the nets it couples to drift
WIRING = "wiring capacitance"
# the leaves whose every net is read (their dynamic nodes)
READ_NETS = ("uts_or4_", "uts_predec2to4_")


def net(n: str) -> str:
    """A net of the extracted top cell in a form ngspice's expressions take."""
    return safe_names(n).replace("[", "_").replace("]", "")


@dataclass
class Run:
    macro: str
    corner: str
    temp: float
    clock: int                                        # CLK level in the idle span
    total_na: dict = field(default_factory=dict)      # span (ns, as text) -> the VDD source's current (nA)
    inst_na: dict = field(default_factory=dict)       # span -> {instance: its VDD pin's current (nA)}
    nets_v: dict = field(default_factory=dict)        # span -> {instance: {leaf port: level (V)}}
    selected: dict = field(default_factory=dict)      # span -> word lines high
    cell_of: dict = field(default_factory=dict)       # instance -> leaf cell
    names: dict = field(default_factory=dict)         # leaf cell -> {schematic net: leaf port}
    hold_ns: float | None = None                      # first word line off its rail (None: not within LONG)
    hold_line: str = ""                               # which, and how

    @property
    def key(self) -> str:
        return f"{self.macro}/{self.corner}/{self.temp:g}/{'high' if self.clock else 'low'}"


@dataclass
class Flat:
    """The extracted macro with its top cell's body at the top level."""
    leaves: str                                       # every subckt but the top cell
    body: list[str]                                   # the top cell's lines, nets renamed
    insts: dict                                       # instance -> (cell, [top nets])
    ports: dict                                       # leaf cell -> [ports]
    top_ports: list[str]


def flatten(text: str, top: str) -> Flat:
    insts = _instances(text, top)
    ports = {c: subckt_ports(text, c) for c in {c for c, _ in insts.values()}}
    leaves, body, inside = [], [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == top:
            inside = True
            continue
        if inside:
            if tok and tok[0].lower() == ".ends":
                inside = False
            elif tok and tok[0][0] in "Xx" and tok[0] in insts:
                cell, nets = insts[tok[0]]
                vdd = ports[cell].index("VDD")
                conn = [f"vdd_{net(tok[0])}" if k == vdd else net(n) for k, n in enumerate(nets)]
                body.append(" ".join([tok[0], *conn, cell]))
            elif tok and tok[0][0] in "Cc" and len(tok) == 4:
                a, b = ("vdd_wiring" if n == "VDD" else net(n) for n in tok[1:3])
                body.append(" ".join([tok[0], a, b, tok[3]]))
            elif tok and not tok[0].startswith("*"):
                raise ValueError(f"{top}: a line of the top cell this bench does not place: {line[:80]}")
            continue
        leaves.append(line)
    if not insts:
        raise ValueError(f"{top}: no instances in the extracted netlist")
    return Flat("\n".join(leaves) + "\n", body, insts, ports, subckt_ports(text, top))


def vectors(ms: MacroSpec) -> list[dict[str, int]]:
    """The ordered set's two reset cycles and its last three addresses."""
    v = MB.vectors(ms)
    return v[:2] + v[-3:]


def selected_at_stop(ms: MacroSpec) -> list[int]:
    """The word lines the last vector selects (high while the clock is stopped): its
    address when EN and RN are high and SE low, else none."""
    v = vectors(ms)[-1]
    if not (v["EN"] and v["RN"] and not v["SE"]):
        return []
    return [sum(v[f"A{k}"] << k for k in range(ms.bits))]


def state_problem(wl: dict, t_stop: float, v: float, high: set) -> str | None:
    """None when, half a clock period after the stop (the last evaluation settled), every
    word line of `high` reads 1 and every other 0 (tolerances' logic levels), else which
    do not: the hold is measured from the state the vectors set, not from another."""
    t = wl["time"]
    at = t >= t_stop + MB.PERIOD / 2
    if not at.any():
        raise RuntimeError("the word lines' record ends before half a period after the clock stopped")
    i = int(at.argmax())
    bad = [f"{n.replace('_', '[', 1)}] {wl[n][i]:.3f} V" for n in wl if n != "time"
           and logic_bit(float(wl[n][i]), v) != ("1" if int(n.split("_")[1]) in high else "0")]
    return None if not bad else (f"at {t[i] * 1e9:.3f} ns the word lines {', '.join(bad[:4])} are not as the "
                                 f"last vector sets them (high: {sorted(high) or 'none'})")


def span_key(span: float) -> str:
    """A span (s) as the record's key: ns, as text."""
    return f"{span * 1e9:g}"


def deck(ms: MacroSpec, flat: Flat, corner: str, temp: float, clock: int, leaf_file: Path,
         spans: list[float], long: bool) -> tuple[str, list[str], dict, list, float]:
    """The deck, its measurement names, {current measure: (span, instance)}, [(level measure,
    span, instance, leaf port)] and the instant the clock stopped (s). long: the long run
    (Gear, largest step LONG_TMAX, to LONG, the word lines written out)."""
    c = CORNERS[corner].at(temp)
    v, P = c.vdd, MB.PERIOD
    vecs = vectors(ms)
    pins_in, ts, (ck_t, ck_v) = MB.stimulus(ms, vecs, v, P)
    n = len(vecs)
    t_stop = (n + 1) * P + MB.CLK_SLEW
    if clock:
        r = (n + 1) * P + P / 2
        ck_t += [r, r + MB.CLK_SLEW]
        ck_v += [0, v]
        t_stop = r + MB.CLK_SLEW
    t_end = t_stop + (LONG if long else max(spans)) + TSTEP / 2
    head = header(c) if not long else header(c).rstrip("\n") + " method=gear\n"
    L = [f"* {ms.name} idle supply current by instance, {c.label}, CLK {'high' if clock else 'low'} "
         f"in idle{', the long run' if long else ''}", head, f".include {leaf_file.name}",
         f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0", f"Vclk CLK 0 {pwl(ck_t, ck_v)}"]
    L += [f"V{p} {p} 0 {pwl(*ts[p])}" for p in pins_in]
    L.append("Viw VDD vdd_wiring 0")
    src = {WIRING: "Viw"}
    for k, inst in enumerate(sorted(flat.insts)):
        L.append(f"Vi{k} VDD vdd_{net(inst)} 0")
        src[inst] = f"Vi{k}"
    L += flat.body
    L += [f"Cw{k} WL_{k} 0 {WL_LOAD}" for k in range(ms.words)] + [f"Cso SO 0 {SO_LOAD}"]
    L += [".control", f"tran {TSTEP:.6g} {t_end:.6g}" + (f" 0 {LONG_TMAX:.6g}" if long else "")]
    node = {inst: dict(zip(flat.ports[c_], nets)) for inst, (c_, nets) in flat.insts.items()}
    cur, lev, names = {}, [], []
    for si, sp in enumerate(spans):
        win = f"from={t_stop + sp * 2 / 3:.6g} to={t_stop + sp:.6g}"
        L.append(f"meas tran it{si} avg i(Vvdd) {win}")
        names.append(f"it{si}")
        for k, (inst, vs) in enumerate(src.items()):
            m = f"i{si}_{k}"
            L.append(f"meas tran {m} avg i({vs}) {win}")
            cur[m] = (sp, inst)
        for inst in sorted(flat.insts):
            cell = flat.insts[inst][0]
            if cell.startswith(READ_NETS):
                for p in flat.ports[cell]:
                    if p not in ("VDD", "VSS"):
                        m = f"v{si}_{len(lev)}"
                        L.append(f"meas tran {m} avg v({net(node[inst][p])}) {win}")
                        lev.append((m, sp, inst, p))
        for k in range(ms.words):
            L.append(f"meas tran w{si}_{k} avg v(WL_{k}) {win}")
            names.append(f"w{si}_{k}")
    names += [*cur, *(m for m, _, _, _ in lev)]
    for k in range(0, len(names), 8):
        L.append("echo R " + " ".join(f"{m} $&{m}" for m in names[k:k + 8]))
    if long:
        L.append("wrdata wl.txt " + " ".join(f"v(WL_{k})" for k in range(ms.words)))
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", names, cur, lev, t_stop


def _run(ms, flat, text_dir: Path, corner, temp, clock, spans, long, tag) -> tuple[dict, dict, list, float]:
    d, names, cur, lev, t_stop = deck(ms, flat, corner, temp, clock, text_dir / "leaves.spice", spans, long)
    run_deck(d, text_dir, tag)
    return read_values(text_dir / f"{tag}.log", names), cur, lev, t_stop


def read_values(log: Path, names: list[str]) -> dict[str, float]:
    """The deck's `echo R name value ...` lines; every name must be there with a number."""
    vals = {}
    for line in log.read_text().splitlines():
        if line.startswith("R "):
            tok = line.split()[1:]
            if len(tok) % 2:
                raise RuntimeError(f"{log}: an unpaired name or value in {line[:80]!r}")
            for k in range(0, len(tok), 2):
                try:
                    vals[tok[k]] = float(tok[k + 1])
                except ValueError:
                    raise RuntimeError(f"{log}: {tok[k]} is {tok[k + 1]!r}, not a number") from None
    missing = [m for m in names if m not in vals]
    if missing:
        raise RuntimeError(f"{log}: {len(missing)} measurements missing ({', '.join(missing[:5])})")
    return vals


def sum_problem(total: float, parts: dict, tol: float = SUM_TOL) -> str | None:
    """None when the parts' currents add up to the total within tol of it (Kirchhoff's
    current law at the VDD node), else what is wrong."""
    added = sum(parts.values())
    if abs(added - total) > tol * abs(total):
        return (f"the instances' and the wiring's currents add up to {added:.4f} nA, the VDD source's "
                f"is {total:.4f} nA (tolerance {tol:.1%})")
    return None


def hold_time(wl: dict, t_stop: float, v: float, high: set, drift: float = DRIFT) -> tuple[float | None, str]:
    """How long (ns after the clock stopped) every word line stays on its rail: the last
    saved instant before the first one, from half a clock period after the stop (the last
    evaluation settled), at which a word line has left its rail by more than drift x v (a
    line of `high`, the selected ones by index, fallen below (1 - drift) v, another risen
    above drift x v). The last instant known within the rail, not the first known off it:
    a datasheet limit must not exceed what was simulated (the run's points are up to
    macro_leakage.long_tmax_ns apart). wl: {'time': t, 'WL_k': levels}."""
    t = wl["time"]
    first, what = None, ""
    for name, y in wl.items():
        if name == "time":
            continue
        up = int(name.split("_")[1]) in high
        off = (y < v * (1 - drift)) if up else (y > v * drift)
        off &= t >= t_stop + MB.PERIOD / 2
        if off.any():
            tk = float(t[max(int(off.argmax()) - 1, 0)])
            if first is None or tk < first:
                first, what = tk, f"{name.replace('_', '[', 1)}] {'fell' if up else 'rose'}"
    return (None if first is None else (first - t_stop) * 1e9), what


def run_one(variant: str, temp: float, clock: int, corner: str = CORNER,
            netlist: Path | None = None, run_dir: Path | None = None,
            spans: list[float] | None = None, long: bool = True, hold_only: bool = False) -> Run:
    """spans: the spans read (s; default the spec's), the first from the fine run, the
    rest from the long run; long=False: the fine run alone (every span from it).
    hold_only: the long run alone, no current or level read (the hold time at the other
    corners)."""
    from ..sim import read_wrdata
    spans = [] if hold_only else (spans or SPANS)
    ms = MacroSpec(variant=variant)
    netlist = netlist or macro_dir(ms) / "pex" / f"{ms.name}.pex.spice"
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist}: the extracted macro is missing; run `make macro` first")
    text = netlist.read_text()
    flat = flatten(text, ms.name)
    run_dir = run_dir or macro_dir(ms) / f"leakage_{corner}_{temp:g}_{'high' if clock else 'low'}" \
                                         f"{'_hold' if hold_only else ''}"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "leaves.spice").write_text(flat.leaves)
    r = Run(ms.name, corner, temp, clock)
    if not hold_only:                                 # a hold-only run reads no instance
        r.cell_of = {inst: cell for inst, (cell, _) in flat.insts.items()}
        r.cell_of[WIRING] = WIRING
    v = CORNERS[corner].vdd
    high = set(selected_at_stop(ms))
    parts = [("fine", spans[:1] if long else spans, False)] + ([("long", spans[1:], True)] if long else [])
    if hold_only:
        parts = [("long", [], True)]
    for tag, sp_, is_long in parts:
        if not sp_ and not (is_long and hold_only):
            continue
        vals, cur, lev, t_stop = _run(ms, flat, run_dir, corner, temp, clock, sp_, is_long, tag)
        for si, sp in enumerate(sp_):
            key = span_key(sp)
            r.total_na[key] = -vals[f"it{si}"] * 1e9
            r.selected[key] = [k for k in range(ms.words) if logic_bit(vals[f"w{si}_{k}"], v) == "1"]
            r.inst_na[key] = {inst: vals[m] * 1e9 for m, (s_, inst) in cur.items() if s_ == sp}  # VDD (+) -> pin (-)
            for m, s_, inst, p in lev:
                if s_ == sp:
                    r.nets_v.setdefault(key, {}).setdefault(inst, {})[p] = vals[m]
            bad = sum_problem(r.total_na[key], r.inst_na[key])
            if bad:
                raise RuntimeError(f"{r.key} at {key} ns: {bad}; see {run_dir}")
            if si == 0 and not is_long and set(r.selected[key]) != high:
                raise RuntimeError(f"{r.key} at {key} ns: word lines {r.selected[key]} high, the last vector "
                                   f"selects {sorted(high)}; see {run_dir}")
        if is_long:
            wl = read_wrdata(run_dir / "wl.txt", [f"WL_{k}" for k in range(ms.words)])
            bad = state_problem(wl, t_stop, v, high)
            if bad:
                raise RuntimeError(f"{r.key}: {bad}; see {run_dir}")
            r.hold_ns, r.hold_line = hold_time(wl, t_stop, v, high)
    for cell in sorted({r.cell_of[i] for d in r.nets_v.values() for i in d}):
        r.names[cell] = net_map((NETLISTS / f"{cell}.sp").read_text(), cell, text)
    return r


def _job(variant: str, temp: float, clock: int, corner: str = CORNER, hold_only: bool = False) -> Run:
    return run_one(variant, temp, clock, corner, hold_only=hold_only)


def jobs(which: str = "all") -> list[tuple]:
    """(variant, temp, clock, corner, hold_only) of every run: the full runs at CORNER and
    each leakage.temps_c, then the long run alone at every other point of hold_points().
    which: "all", "full" (the full runs) or "hold" (the long runs alone)."""
    full = [(v, float(t), c, CORNER, False) for v in VARIANTS for t in leak_temps() for c in CLOCK_LEVELS]
    done = {(v, t, c, k) for v, t, c, k, _ in full}
    hold = [(v, float(t), c, k, True) for k, t in hold_points() for v in VARIANTS for c in CLOCK_LEVELS
            if (v, float(t), c, k) not in done]
    return {"all": full + hold, "full": full, "hold": hold}[which]


def order(r: Run) -> tuple:
    """The records' order in reports/macro_leakage.json: macro, corner (the spec's order),
    temperature, clock level."""
    return (r.macro, list(CORNERS).index(r.corner), r.temp, r.clock)


def run_all(which: str = "all") -> list[Run]:
    from ..util import pool_progress
    done = pool_progress(_job, jobs(which), lambda r: f"measured {r.key}: word lines hold {_fmt_hold(r)}")
    # in one order whatever order they finish in: reports/macro_leakage.json repeats byte for byte
    return sorted(done, key=order)


# -- the tables -----------------------------------------------------------------------

def by_role(r: Run, key: str) -> dict[str, tuple[int, float]]:
    """role -> (instances, their summed current nA) at a span."""
    out: dict[str, list] = {}
    for inst, i in r.inst_na[key].items():
        e = out.setdefault(role(r.cell_of[inst]), [0, 0.0])
        e[0] += 1
        e[1] += i
    return {c: (n, x) for c, (n, x) in out.items()}


def role(cell: str) -> str:
    """The cell's role in the macro, the same for both variants."""
    if cell == WIRING:
        return "wiring capacitance to VDD (top cell)"
    for pre, what in (("uts_or", "row OR4"), ("uts_predec", "predecoder"), ("uts_sdffr", "register flop"),
                      ("uts_clkbuf", "clock buffer"), ("uts_wldrv_x4", "CLKB inverter"),
                      ("uts_wldrv_x2", "word-line driver"), ("uts_tielo", "tie-low")):
        if cell.startswith(pre):
            return what
    raise ValueError(f"{cell}: no role in the macro")


def level(r: Run, key: str, inst: str, sch_net: str) -> float:
    """The level (V) of a leaf instance's net at a span, by the leaf schematic's name."""
    return r.nets_v[key][inst][r.names[r.cell_of[inst]][sch_net]]


def row_groups(r: Run, key: str) -> dict[str, list[str]]:
    """Row OR4 instances at a span: the selected row (X low: its word line high), the others
    by how many of their inputs are high, and any whose X is neither (tolerances'
    logic_low_frac / logic_high_frac)."""
    v = CORNERS[r.corner].vdd
    out: dict[str, list[str]] = {}
    for inst, cell in r.cell_of.items():
        if not cell.startswith("uts_or"):
            continue
        x = logic_bit(level(r, key, inst, "X"), v)
        if x == "0":
            g = "selected"
        elif x == "1":
            g = f"{sum(logic_bit(level(r, key, inst, p), v) == '1' for p in ('A', 'B', 'C', 'D'))} inputs high"
        else:
            g = "X between the rails"
        out.setdefault(g, []).append(inst)
    return out


ROW_NETS = ("DN", "NN", "NF", "NS", "FA", "FB", "FC", "FD", "NL", "X")


def _fmt_hold(r: Run) -> str:
    if r.hold_ns is None:
        return f"> {LONG * 1e6:g} us"
    return (f"{r.hold_ns / 1000:.1f} us" if r.hold_ns >= 1000 else f"{r.hold_ns:.0f} ns") + f" ({r.hold_line})"


def hold_lines(runs: list[Run]) -> list[str]:
    """The report's section of the hold time at every point of hold_points(), both macros,
    and the shortest at each corner (over the macros, temperatures and clock levels)."""
    get = {(r.macro, r.corner, r.temp, r.clock): r for r in runs}
    names = [MacroSpec(variant=v).name for v in VARIANTS]
    missing = [f"{m} {c} {t:g} C CLK {'high' if ck else 'low'}" for c, t in hold_points() for m in names
               for ck in CLOCK_LEVELS if (m, c, float(t), ck) not in get]
    if missing:
        raise RuntimeError(f"no hold time for {', '.join(missing[:6])}: run `make macro-leakage`")
    others = [c for c in dict(hold_points()) if c != CORNER]
    L = ["## How long the word lines hold at each corner", "",
         f"The last instant after the clock stopped before a word line leaves its rail by {DRIFT:.0%} of "
         f"VDD (the run's last point within it), at each corner's process and supply: {CORNER} from the runs above, "
         f"{' and '.join(others) or 'no other corner'} from the long run alone (the same deck to "
         f"{LONG * 1e6:g} us, no current read), at each temperature of the leakage tables and at the corner's "
         "own (the word lines droop by leakage, which grows with temperature). The "
         "macro datasheets (docs/macros/) state these figures.", "",
         "| corner | temperature | " + " | ".join(f"{m.split('_')[-1]}, CLK {'high' if ck else 'low'}"
                                                for m in names for ck in CLOCK_LEVELS) + " |",
         "|---|---|" + "---|" * (len(names) * len(CLOCK_LEVELS))]
    for c, t in hold_points():
        L.append(f"| {c} ({CORNERS[c].lib}, {CORNERS[c].vdd:.2f} V) | {float(t):g} C | " +
                 " | ".join(_fmt_hold(get[(m, c, float(t), ck)]) for m in names for ck in CLOCK_LEVELS) + " |")
    L += [""]
    for c in dict(hold_points()):
        (m, _, t, ck), _ = least({k: r.hold_ns for k, r in get.items() if k[1] == c})
        L.append(f"* shortest at {c}: {_fmt_hold(get[(m, c, t, ck)])}, {m}, {t:g} C, CLK {'high' if ck else 'low'}")
    L.append("")
    return L


def report(runs: list[Run], run: dict) -> str:
    from ..runstamp import line
    full = [r for r in runs if r.corner == CORNER and r.total_na]
    get = {(r.macro, r.temp, r.clock): r for r in full}
    temps = sorted({r.temp for r in full})
    names = {v: MacroSpec(variant=v).name for v in VARIANTS}
    keys = [span_key(sp) for sp in SPANS]
    span_txt = lambda k: f"{float(k):g} ns" if float(k) < 1000 else f"{float(k) / 1000:g} us"
    c = CORNERS[CORNER]
    L = ["# Where the decoder macros' idle supply current flows (use case 3)", "",
         line(run, "(src/uvtspcslice/benches/macro_leakage.py)") + "", "",
         "Each extracted macro with a 0 V source in every instance's VDD pin and one in the top cell's wiring "
         "capacitance to VDD: the ordered acceptance set's reset and its last three addresses (0, 11, 22, EN "
         "high; the state `make bench` measures reports/macro.md's idle leakage in), then the clock stopped low "
         "(after its falling edge, the project's clock-gated idle) or high (after one more rising edge, the "
         "reference's idle, section 4.3). Currents (nA, into each instance's VDD pin; negative: the instance "
         "returns current to VDD) and levels (V) are means over the last third of each span after the clock "
         f"stopped: {', '.join(span_txt(k) for k in keys)}; the first from a run with a "
         f"{TSTEP * 1e12:g} ps largest step, the others from a long run (Gear, {LONG_TMAX * 1e9:g} ns largest "
         f"step) to {LONG * 1e6:g} us, which also gives how long the word lines hold: the last instant before a "
         f"word line leaves its rail by {DRIFT:.0%} of VDD (the run's last point within it). {c.label.split(',')[0]} process and supply ({c.vdd:g} V).", ""]
    L += ["## Totals", "",
          "| idle | " + " | ".join(f"{v} at {span_txt(k)} (nA)" for k in keys for v in VARIANTS) +
          " | word lines hold, conv | word lines hold, dio |", "|---|" + "---|" * (2 * len(keys) + 2)]
    for t in temps:
        for ck in CLOCK_LEVELS:
            ra, rb = (get[(names[v], t, ck)] for v in VARIANTS)
            L.append(f"| {t:g} C, CLK {'high' if ck else 'low'} | " +
                     " | ".join(f"{r.total_na[k]:.2f}" for k in keys for r in (ra, rb)) +
                     f" | {_fmt_hold(ra)} | {_fmt_hold(rb)} |")
    L += [""] + hold_lines(runs)
    L += ["## By role", "",
          "Current (nA) of each role's instances together, conv / dio; the two macros have the same "
          "instances in the same places.", ""]
    for t in temps:
        for ck in CLOCK_LEVELS:
            ra, rb = (get[(names[v], t, ck)] for v in VARIANTS)
            L += [f"### {t:g} C, CLK {'high' if ck else 'low'}", "",
                  "| role | instances | " + " | ".join(f"{span_txt(k)}: conv / dio" for k in keys) + " |",
                  "|---|---|" + "---|" * len(keys)]
            roles = sorted(by_role(ra, keys[0]), key=lambda x: -abs(by_role(rb, keys[0]).get(x, (0, 0.0))[1]))
            for what in roles:
                n = by_role(ra, keys[0])[what][0]
                L.append(f"| {what} | {n} | " + " | ".join(
                    f"{by_role(ra, k)[what][1]:.3f} / {by_role(rb, k).get(what, (0, float('nan')))[1]:.3f}"
                    for k in keys) + " |")
            L.append("| all | | " + " | ".join(f"{ra.total_na[k]:.3f} / {rb.total_na[k]:.3f}" for k in keys) + " |")
            L.append("")
            for k in (keys[0], keys[-1]):
                L += [f"Row OR4s at {span_txt(k)} (mean over the group: current per instance in nA, levels in V):",
                      "", "| macro | rows | instances | nA each | " + " | ".join(ROW_NETS) + " |",
                      "|---|---|---|---|" + "---|" * len(ROW_NETS)]
                for r in (ra, rb):
                    for g, insts in sorted(row_groups(r, k).items()):
                        mean = lambda f: sum(f(i) for i in insts) / len(insts)
                        has = r.names[r.cell_of[insts[0]]]
                        L.append(f"| {r.macro} | {g} | {len(insts)} | {mean(lambda i: r.inst_na[k][i]):.3f} | " +
                                 " | ".join(f"{mean(lambda i, p=p: level(r, k, i, p)):.3f}" if p in has else "-"
                                            for p in ROW_NETS) + " |")
                L += ["", f"Predecoder stages at {span_txt(k)} (levels in V, YN / DN per stage; a stage's line YN "
                      "low selects):", "",
                      "| macro | instance | current (nA) | " + " | ".join(f"YN{j} / DN{j}" for j in range(4)) + " |",
                      "|---|---|---|" + "---|" * 4]
                for r in (ra, rb):
                    for inst in sorted(i for i, cc in r.cell_of.items() if cc.startswith("uts_predec")):
                        L.append(f"| {r.macro} | {inst} | {r.inst_na[k][inst]:.3f} | " + " | ".join(
                            f"{level(r, k, inst, f'YN{j}'):.2f} / {level(r, k, inst, f'DN{j}'):.2f}"
                            for j in range(4)) + " |")
                L.append("")
    return "\n".join(L)


def data_text(runs: list[Run], run: dict) -> str:
    """reports/macro_leakage.json: the run, the hold criterion and span, every record."""
    return json.dumps({"run": run, "long_span_ns": LONG * 1e9, "wl_glitch_frac": DRIFT,
                       "runs": [asdict(r) for r in sorted(runs, key=order)]}, indent=1, sort_keys=True) + "\n"


def main(argv: list[str]) -> int:
    from .. import macro_hold
    from ..util import atomic_write
    from ..runstamp import stamp
    if argv:
        print(f"error: `macro-leakage` takes no arguments: {argv}")
        return 2
    run = stamp("python -m uvtspcslice macro-leakage")
    runs = run_all()
    atomic_write(DATA, data_text(runs, run))
    atomic_write(REPORT, report(runs, run))
    print(f"wrote {REPORT} and {DATA}")
    for p in macro_hold.refresh():                  # the datasheets' clock-stop section follows the data
        print(p)
    return 0


def load(path: Path = DATA) -> list[Run]:
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make macro-leakage`")
    d = json.loads(path.read_text())
    if not isinstance(d, dict) or "runs" not in d:
        raise ValueError(f"{path}: not the records of this bench (no 'runs'): run `make macro-leakage`")
    return [Run(**r) for r in d["runs"]]
