"""Use case 3 (issue 16): what the diode pair TLP/TLN of the diode-stacked OR2 buys, and at
what width, after extraction, beside the conventional OR2.

Sizes (spec [diode_sizing]): TLN and TLP at factor x diode_sizing.unit_um, the width both
have in the library's uts_or2_dio_x1 (0.40 um, the footer TEN's: the reference sizes its
diodes against its other transistors). Each size is drawn by the generator
(cells/or_tspc.or_dio with wd, wtlp: a parameter, not a copy) as uts_or2_dio_d<10 x
factor>_x1 (the 1x size is the library cell), kit DRC and kit LVS against its schematic
(netlists/sizing/<name>.sp, written apart from the layout; 1x: netlists/uts_or2_dio_x1.sp),
and Magic-extracted. One finger holds TLP up to diode_sizing.tlp_max_um (0.78 um, where its
gate contact still clears its Activ in the 11-site cell); a size whose TLP falls short of its
width by more than diode_sizing.tlp_short_frac in one finger is drawn with both diodes in two
fingers of half the width (2.5x: 2 x 0.50 um, the cell 13 sites wide; or_dio's docstring has
its stick plan), and one that two fingers do not hold either is not drawn.

Per size and corner (diode_sizing.corners), after extraction:
  * energy per cycle (fJ) and the mean CLK->X rise and fall delays (ps, 50 % points) over
    every input pair at the bench clock (clocks.bench_period_ns, 500 MHz) into
    loads.clocked_bench_pf, from benches/kit_compare.transient (the function bench's
    vector set; its kit-peer half is not reported here);
  * idle leakage (pW, the VDD source's current x VDD; input pins' currents not counted)
    at each leakage.temps_c, with every input low and with every input high, CLK low (the
    project's clock-gated idle), X held at its logic value as the characterization holds
    it, a DC operating point; and the reference's idle (section 4.3: the clock held high
    for a long span), from a transient (idle_high): with CLK high and the inputs low the
    dynamic node floats, so the current is read at each of the macro's spans
    (benches/macro_leakage.py) after the clock stopped, with how long X holds.
The conventional uts_or2_conv_x1 is the reference row.

`python -m uvtspcslice diode-sizing` (`make diode-sizing`) writes reports/diode_sizing.md.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, NETLISTS, REPORTS, ROOT
from ..library import CellSpec, get
from ..logic import evaluate
from ..netlist import subckt_ports
from ..sim import CORNERS, header, run_deck
from ..spec import leak_temps, spec
from .. import slice as S

BASE = "uts_or2_dio_x1"
CONV = "uts_or2_conv_x1"
UNIT = float(spec("diode_sizing.unit_um"))
TLP_MAX = float(spec("diode_sizing.tlp_max_um"))
SHORT = float(spec("diode_sizing.tlp_short_frac"))   # a size is drawn while TLP falls short of it by at most this
FACTORS = [float(x) for x in spec("diode_sizing.factors")]
SWEEP_CORNERS = [str(c) for c in spec("diode_sizing.corners")]
REPORT = REPORTS / "diode_sizing.md"
PLOT = ROOT / "docs" / "img" / "diode_sizing.png"
ROOT_DIR = BUILD / "sizing"
IDLE_TMAX = float(spec("diode_sizing.idle_tmax_ns")) * 1e-9
HIGH_CYCLES = int(spec("diode_sizing.idle_cycles"))
RAMP_SPAN = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100


@dataclass(frozen=True)
class Size:
    factor: float
    tln_um: float                 # each diode's whole width (its fingers together)
    tlp_um: float
    fingers: int = 1

    @property
    def sites(self) -> int:
        from ..cells import or_tspc
        return or_tspc.OR2_DIO_SITES if self.fingers == 1 else or_tspc.OR2_DIO_2F_SITES

    @property
    def name(self) -> str:
        return BASE if self.factor == 1.0 else f"uts_or2_dio_d{int(round(self.factor * 10))}_x1"

    @property
    def schematic(self) -> Path:
        return NETLISTS / f"{BASE}.sp" if self.factor == 1.0 else NETLISTS / "sizing" / f"{self.name}.sp"


def sizes() -> tuple[list[Size], list[tuple[float, str]]]:
    """The sizes drawn, and the factors not drawn with the reason: each size in the fewest
    fingers (1 or 2) whose TLP finger falls short of its share of the width by at most
    tlp_short_frac."""
    drawn, skipped = [], []
    for f in FACTORS:
        w = round(f * UNIT, 4)
        n = next((k for k in (1, 2) if w / k - TLP_MAX <= SHORT * w / k), None)
        if n is None:
            skipped.append((f, f"TLP {w:g} um is past two fingers of the {TLP_MAX:g} um the cell holds"))
            continue
        drawn.append(Size(f, w, round(min(w / n, TLP_MAX) * n, 4), n))
    return drawn, skipped


def cell(size: Size) -> CellSpec:
    """The size's CellSpec: the library cell's, another name and the diode widths."""
    from ..cells import or_tspc
    base = get(BASE)
    if size.factor == 1.0:
        return base
    return dataclasses.replace(base, name=size.name, sites=size.sites,
                               draw=lambda c, s=size: or_tspc.or_dio(c, ["A", "B"], wd=s.tln_um, wtlp=s.tlp_um,
                                                                     fingers=s.fingers))


def gds(size: Size) -> Path:
    """The size's GDS under build/sizing/<name>/ (the library cell's for 1x)."""
    import klayout.db as db
    from ..build import atomic_write_gds, build_cell, draw
    spec_ = cell(size)
    if size.factor == 1.0:
        return build_cell(spec_)
    ly = db.Layout()
    ly.dbu = 0.001
    top = draw(spec_, ly)
    return atomic_write_gds(ly, ROOT_DIR / size.name / f"{size.name}.gds", top)


@dataclass
class Row:
    name: str
    factor: float | None          # None: the conventional reference
    tln_um: float | None
    tlp_um: float | None
    fingers: int = 1
    width_um: float | None = None  # the cell's width
    drc_items: int | None = None
    lvs: str = ""
    energy_fj: dict = field(default_factory=dict)      # corner -> fJ per cycle
    rise_ps: dict = field(default_factory=dict)
    fall_ps: dict = field(default_factory=dict)
    leak_pw: dict = field(default_factory=dict)        # "corner/temp/inputs/clk" -> pW
    idle_high_pw: dict = field(default_factory=dict)   # "corner/temp/inputs/span ns" -> pW, CLK held high
    hold_ns: dict = field(default_factory=dict)        # "corner/temp/inputs" -> ns X holds (None: the whole run)


def leakage(spec_: CellSpec, net: Path, corner: str, temp: float, run_dir: Path) -> dict[str, float]:
    """pW with every input low and with every input high, CLK low, X held at its logic
    value (the characterization's idle state), one DC operating point deck."""
    c = CORNERS[corner].at(temp)
    v = c.vdd
    ports = subckt_ports(net.read_text(), spec_.name)
    lines = [f"* idle leakage {spec_.name}, {c.label}", header(c), f".include {net.resolve()}",
             "Vvss VSS 0 DC 0"]
    states = ["low", "high"]
    for n, ins in enumerate(states):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines.append(f"Vdd{n} {node['VDD']} 0 DC {v}")
        for p in spec_.inputs:
            lines.append(f"V{p}{n} {node[p]} 0 DC {v if ins == 'high' else 0.0}")
        lines.append(f"Vclk{n} {node[spec_.clock]} 0 DC 0")
        vals = {p: int(ins == "high") for p in spec_.inputs}
        for o, f in spec_.funcs.items():              # X holds its evaluated value (a dynamic latch)
            lines.append(f"Vfx{o}{n} {node[o]} 0 DC {evaluate(f, vals) * v}")
        lines.append(f"X{n} {' '.join(node[p] for p in ports)} {spec_.name}")
    lines += [".control", "op"] + [f"echo R {n} $&vdd{n}#branch" for n in range(len(states))]
    lines += [".endc", ".end"]
    tag = f"leak_{corner}_{int(temp)}"
    run_deck("\n".join(lines) + "\n", run_dir, tag)
    out = {}
    for line in (run_dir / f"{tag}.log").read_text().splitlines():
        if line.startswith("R "):
            _, n, i = line.split()
            out[f"inputs {states[int(n)]}, CLK low"] = -float(i) * v * 1e12
    if len(out) != len(states):
        raise RuntimeError(f"{spec_.name} {corner} {temp} C: {len(out)} of {len(states)} leakage states "
                           f"in {run_dir / (tag + '.log')}")
    return out


def idle_high(spec_: CellSpec, net: Path, corner: str, temp: float, run_dir: Path) -> tuple[dict, dict]:
    """The reference's idle (section 4.3: the clock held high for a long span): with every
    input low and with every input high, HIGH_CYCLES cycles of the bench clock, then the
    clock stopped high after a rising edge; the VDD source's mean current x VDD (pW) over the
    last third of each span of macro_leakage (the macro's spans), and how long X stays
    within tolerances.wl_glitch_frac x VDD of its rail, counted from half a period after the
    clock stopped (its evaluation settled) (ns after the stop; None: to the longest span).
    X carries the bench load. Gear integration, largest step diode_sizing.idle_tmax_ns."""
    from .macro_leakage import SPANS, span_key
    c = CORNERS[corner].at(temp)
    v = c.vdd
    T = float(spec("clocks.bench_period_ns")) * 1e-9
    tr = float(spec("clocks.clock_transition_ns")) * 1e-9 / RAMP_SPAN
    ports = subckt_ports(net.read_text(), spec_.name)
    edges = []
    for k in range(HIGH_CYCLES):
        edges += [(k * T + T / 2, 0), (k * T + T / 2 + tr, v), (k * T + T, v), (k * T + T + tr, 0)]
    t_stop = HIGH_CYCLES * T + T / 2 + tr
    edges += [(t_stop - tr, 0), (t_stop, v)]
    t_end = t_stop + max(SPANS)
    lines = [f"* clock-high idle {spec_.name}, {c.label}", header(c).rstrip("\n") + " method=gear",
             f".include {net.resolve()}", "Vvss VSS 0 DC 0",
             "Vclk CLK 0 PWL(0 0 " + " ".join(f"{t:.6g} {x:.6g}" for t, x in edges) + ")"]
    states = ["low", "high"]
    for n, ins in enumerate(states):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"], node[spec_.clock] = "VSS", "CLK"
        lines.append(f"Vdd{n} {node['VDD']} 0 DC {v}")
        for p in spec_.inputs:
            lines.append(f"V{p}{n} {node[p]} 0 DC {v if ins == 'high' else 0.0}")
        for o in spec_.outputs:
            lines.append(f"C{o}{n} {node[o]} 0 {float(spec('loads.clocked_bench_pf'))}p")
        lines.append(f"X{n} {' '.join(node[p] for p in ports)} {spec_.name}")
    out_ = spec_.outputs[0]
    lines += [".control", f"tran {IDLE_TMAX:.6g} {t_end:.6g} 0 {IDLE_TMAX:.6g}"]
    names = []
    for n in range(len(states)):
        for si, sp in enumerate(SPANS):
            lines.append(f"meas tran i{n}_{si} avg i(Vdd{n}) from={t_stop + sp * 2 / 3:.6g} to={t_stop + sp:.6g}")
            names.append(f"i{n}_{si}")
    lines += ["echo R " + " ".join(f"{m} $&{m}" for m in names),
              "wrdata x.txt " + " ".join(f"v({out_}_{n})" for n in range(len(states))), ".endc", ".end"]
    tag = f"idle_high_{corner}_{int(temp)}"
    rd = run_dir / tag
    run_deck("\n".join(lines) + "\n", rd, tag)
    vals = {}
    for line in (rd / f"{tag}.log").read_text().splitlines():
        if line.startswith("R "):
            tok = line.split()[1:]
            vals.update({tok[k]: float(tok[k + 1]) for k in range(0, len(tok) - 1, 2)})
    missing = [m for m in names if m not in vals]
    if missing:
        raise RuntimeError(f"{spec_.name} {corner} {temp} C: clock-high idle measurements missing "
                           f"({', '.join(missing)}); see {rd / (tag + '.log')}")
    from ..sim import read_wrdata
    x = read_wrdata(rd / "x.txt", [f"x{n}" for n in range(len(states))])
    pw, hold = {}, {}
    drift = float(spec("tolerances.wl_glitch_frac")) * v
    vals_in = {p: 0 for p in spec_.inputs}
    for n, ins in enumerate(states):
        for si, sp in enumerate(SPANS):
            pw[f"inputs {ins}, {span_key(sp)} ns"] = -vals[f"i{n}_{si}"] * v * 1e12
        level = evaluate(next(iter(spec_.funcs.values())), {p: int(ins == "high") for p in vals_in}) * v
        off = (abs(x[f"x{n}"] - level) > drift) & (x["time"] > t_stop + T / 2)
        hold[f"inputs {ins}"] = float((x["time"][off.argmax()] - t_stop) * 1e9) if off.any() else None
    return pw, hold


def measure(spec_: CellSpec, net: Path, corner: str, run_dir: Path, row: Row) -> None:
    from .kit_compare import kit_netlist, kit_peer, transient
    peer = kit_peer(spec_)
    ours, _ = transient(spec_, net, peer, kit_netlist(peer), CORNERS[corner], run_dir / corner)
    row.energy_fj[corner] = ours.energy_per_cycle * 1000
    row.rise_ps[corner] = ours.delay_rise * 1000
    row.fall_ps[corner] = ours.delay_fall * 1000
    for t in leak_temps():
        for k, pw in leakage(spec_, net, corner, float(t), run_dir).items():
            row.leak_pw[f"{corner}/{t}/{k}"] = pw
        pw, hold = idle_high(spec_, net, corner, float(t), run_dir)
        row.idle_high_pw.update({f"{corner}/{t}/{k}": x for k, x in pw.items()})
        row.hold_ns.update({f"{corner}/{t}/{k}": x for k, x in hold.items()})


def run_size(size: Size | None, corners: list[str] | None = None, checks: bool = True) -> Row:
    """One row: a size (None: the conventional OR2), DRC, LVS, extraction, the figures."""
    from ..build import build_cell, gds_path
    from ..verify.drc import run_drc
    from ..verify.extract import extract
    from ..verify.lvs import run_lvs
    corners = corners or SWEEP_CORNERS
    if size is None:
        spec_ = get(CONV)
        g = build_cell(spec_)
        row = Row(CONV, None, None, None, width_um=S.width(spec_.sites))
        sch = NETLISTS / f"{CONV}.sp"
        rd = ROOT_DIR / CONV
    else:
        spec_ = cell(size)
        g = gds(size)
        row = Row(size.name, size.factor, size.tln_um, size.tlp_um, size.fingers, S.width(spec_.sites))
        sch = size.schematic
        rd = ROOT_DIR / size.name
    if checks:
        d = run_drc(g, spec_.name, rd / "drc")
        row.drc_items = len(d.items)
        row.lvs = run_lvs(g, spec_.name, sch, rd / "lvs").verdict
    net = extract(g, spec_.name, rd / "pex") if size is not None and size.factor != 1.0 else \
        extract(gds_path(spec_.name), spec_.name)
    for c in corners:
        measure(spec_, net, c, rd, row)
    return row


def _job(factor: float | None) -> Row:
    if factor is None:
        return run_size(None)
    return run_size(next(s for s in sizes()[0] if s.factor == factor))


def run_all() -> list[Row]:
    from ..util import pool_progress
    jobs = [(None,)] + [(s.factor,) for s in sizes()[0]]
    rows = pool_progress(_job, jobs, lambda r: f"measured {r.name}")
    return sorted(rows, key=lambda r: -1 if r.factor is None else r.factor)


def report(rows: list[Row], run: dict) -> str:
    from ..runstamp import line
    _, skipped = sizes()
    L = ["# Diode sizing of the diode-stacked OR2 (use case 3)", "",
         line(run, "(src/uvtspcslice/benches/diode_sizing.py)") + "", "",
         f"TLN and TLP at a factor times {UNIT:g} um, their width in the library's {BASE} (the footer TEN's); "
         "each size drawn by the generator, kit DRC and kit LVS against its own schematic "
         "(netlists/sizing/), Magic-extracted. Energy per cycle and mean CLK->X delays over every input "
         f"pair at {1000 / float(spec('clocks.bench_period_ns')):.0f} MHz into "
         f"{float(spec('loads.clocked_bench_pf')) * 1000:g} fF; idle leakage from the VDD source at DC, "
         "CLK low, X held at its value; and the reference's idle, the clock held high, from a transient "
         "(below each corner's leakage table).", ""]
    for f, why in skipped:
        L.append(f"Not drawn: {f:g}x ({why}).")
    if skipped:
        L.append("")
    for c in SWEEP_CORNERS:
        L += [f"## {CORNERS[c].label}", "",
              "| cell | diodes TLN / TLP (um) | DRC items | LVS | energy per cycle (fJ) | CLK->X rise (ps) | "
              "CLK->X fall (ps) | cell width (um) |", "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            dio = "-" if r.factor is None else f"{r.factor:g}x: {r.tln_um:g} / {r.tlp_um:g}"
            if r.fingers > 1:
                dio += f", each in {r.fingers} fingers"
            L.append(f"| {r.name} | {dio} | {'-' if r.drc_items is None else r.drc_items} | {r.lvs or '-'} | "
                     f"{r.energy_fj[c]:.2f} | {r.rise_ps[c]:.1f} | {r.fall_ps[c]:.1f} | {r.width_um:.2f} |")
        keys = [k.split("/", 2)[1:] for k in rows[0].leak_pw if k.startswith(f"{c}/")]
        L += ["", "Idle leakage (pW):", "",
              "| cell | " + " | ".join(f"{t} C, {s}" for t, s in keys) + " |", "|---|" + "---|" * len(keys)]
        for r in rows:
            L.append(f"| {r.name} | " + " | ".join(f"{r.leak_pw[f'{c}/{t}/{s}']:.1f}" for t, s in keys) + " |")
        L += ["", "Idle with the clock held high (the reference's, section 4.3): the supply current x VDD (pW; "
              "negative: the cell returns current to VDD) over the last third of each span after the clock "
              f"stopped high, {' / '.join(_span(sp) for sp in spans_())}, and how long X stays within "
              f"{float(spec('tolerances.wl_glitch_frac')):.0%} of VDD of its value:", "",
              "| cell | " + " | ".join(f"{t} C, inputs {st}" for t in leak_temps() for st in ("low", "high")) +
              " | " + " | ".join(f"X holds, {t} C, inputs {st}" for t in leak_temps() for st in ("low", "high")) +
              " |", "|---|" + "---|" * (4 * len(leak_temps()))]
        for r in rows:
            L.append(f"| {r.name} | " + " | ".join(
                " / ".join(f"{r.idle_high_pw[f'{c}/{t}/inputs {st}, {span_key(sp)} ns']:.1f}" for sp in spans_())
                for t in leak_temps() for st in ("low", "high")) + " | " + " | ".join(
                _hold(r.hold_ns[f"{c}/{t}/inputs {st}"]) for t in leak_temps() for st in ("low", "high")) + " |")
        L.append("")
    L += reference_lines(rows)
    L += ["![energy, delay and leakage against the diode size](../docs/img/diode_sizing.png)", ""]
    return "\n".join(L)


def spans_() -> list[float]:
    from .macro_leakage import SPANS
    return SPANS


def span_key(sp: float) -> str:
    from .macro_leakage import span_key as k
    return k(sp)


def _span(sp: float) -> str:
    return f"{sp * 1e9:g} ns" if sp < 1e-6 else f"{sp * 1e6:g} us"


def _hold(ns_: float | None) -> str:
    return f"> {_span(max(spans_()))}" if ns_ is None else f"{ns_ / 1000:.2f} us"


def reference_lines(rows: list[Row], corner: str = "tt") -> list[str]:
    """Ours beside the leakage-reduced TSPC paper's Table 4 and 5 (spec
    [diode_sizing.reference]), each as a ratio to its own TSPC gate (the conventional OR2
    for ours), at tt. Compared with, not checked against: the paper's node is 90 nm at 1.0 V;
    its idle leakage is with the clock held high, ours with the clock low and held high."""
    ref = lambda k: spec(f"diode_sizing.reference.{k}")
    conv = next(r for r in rows if r.factor is None)
    ours = {r.factor: r for r in rows if r.factor is not None}
    L = ["## Beside the reference (ratios to each one's TSPC gate, tt)", "",
         "The leakage-reduced TSPC paper, section 4.2, Table 4 (power, delay per diode size) and section "
         "4.3, Table 5 (idle leakage, the clock held high): 90 nm at 1.0 V, compared with, not checked "
         "against. Ours: energy per cycle at a fixed clock (so its ratio is the power's), CLK->X rise and "
         "fall, idle leakage with the clock low (DC) and with the clock held high (at each span; a ratio of "
         "two currents of which one is negative or past its hold time says little).", "",
         "| diode size | paper power | ours energy | paper delay | ours CLK->X rise / fall |", "|---|---|---|---|---|"]
    for f, pw, dl in zip(ref("table4_factors"), ref("table4_power"), ref("table4_delay_ps")):
        r = ours.get(float(f))
        paper = (f"{float(pw) / float(ref('table4_tspc_power')):.3f}", f"{float(dl) / float(ref('table4_tspc_delay_ps')):.3f}")
        if r is None:
            mine = ("not drawn", "not drawn")
        else:
            mine = (f"{r.energy_fj[corner] / conv.energy_fj[corner]:.3f}",
                    f"{r.rise_ps[corner] / conv.rise_ps[corner]:.3f} / {r.fall_ps[corner] / conv.fall_ps[corner]:.3f}")
        L.append(f"| {float(f):g}x | {paper[0]} | {mine[0]} | {paper[1]} | {mine[1]} |")
    one = ours.get(1.0)
    L += ["", "| idle leakage, 1x | paper (clock high) | ours, clock low | ours, clock high at " +
          " / ".join(_span(sp) for sp in spans_()) + " |", "|---|---|---|---|"]
    for k, (what, t) in enumerate((("inputs low", "25"), ("inputs low", "110"), ("inputs high", "25"),
                                   ("inputs high", "110"))):
        key = f"{corner}/{t}/{what}, CLK low"
        p = float(ref("table5_proposed")[k]) / float(ref("table5_tspc")[k])
        high = " / ".join(f"{one.idle_high_pw[h] / conv.idle_high_pw[h]:.3f}"
                          for h in (f"{corner}/{t}/{what}, {span_key(sp)} ns" for sp in spans_()))
        L.append(f"| {what}, {t} C | {p:.3f} | {one.leak_pw[key] / conv.leak_pw[key]:.3f} | {high} |")
    L.append("")
    return L


def plot(rows: list[Row], path: Path) -> Path:
    """Energy per cycle, CLK->X rise and idle leakage against the diode size, at each sweep
    corner (leakage at tt, both temperatures, both input states); the conventional OR2 as
    dashed lines."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    conv = next(r for r in rows if r.factor is None)
    dio = [r for r in rows if r.factor is not None]
    x = [r.factor for r in dio]
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    for k, c in enumerate(SWEEP_CORNERS):
        col = f"C{k}"
        ax[0].plot(x, [r.energy_fj[c] for r in dio], "o-", color=col, label=c)
        ax[0].axhline(conv.energy_fj[c], ls="--", color=col)
        ax[1].plot(x, [r.rise_ps[c] for r in dio], "o-", color=col, label=c)
        ax[1].axhline(conv.rise_ps[c], ls="--", color=col)
    k = 0
    for t in leak_temps():
        for state in ("low", "high"):
            key = f"tt/{t}/inputs {state}, CLK low"
            col = f"C{k + 2}"
            ax[2].plot(x, [r.leak_pw[key] for r in dio], "o-", color=col, label=f"{t} C, inputs {state}")
            ax[2].axhline(conv.leak_pw[key], ls="--", color=col)
            k += 1
    ax[2].set_yscale("log")
    for a, title in zip(ax, ("energy per cycle (fJ)", "CLK->X rise (ps)", "idle leakage at tt, CLK low (pW)")):
        a.set_xlabel("TLN/TLP width (x 0.4 um)")
        a.set_title(title, fontsize=10)
        a.legend(fontsize=7)
    fig.suptitle("diode-stacked OR2 by diode size (solid), conventional OR2 (dashed)", fontsize=10)
    fig.tight_layout()
    from ..util import save_png
    return save_png(fig, path)


def main(argv: list[str]) -> int:
    from ..util import atomic_write
    from ..runstamp import stamp
    run = stamp("python -m uvtspcslice diode-sizing")
    rows = run_all()
    plot(rows, PLOT)
    atomic_write(REPORT, report(rows, run))
    bad = [r.name for r in rows if r.drc_items or r.lvs != "match"]
    for n in bad:
        print(f"FAIL {n}: DRC or LVS")
    print(f"wrote {REPORT}")
    return 1 if bad else 0
