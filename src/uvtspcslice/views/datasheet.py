"""docs/cells/<cell>.md: a one-page datasheet per cell, generated.

Numbers come from the stored records alone (results.py): the characterization
(results/cells/<cell>/<corner>.json, the same data as the Liberty files) and the
side-by-side benches against the kit cell (results/compare/<cell>/, benches.kit_compare),
run after extraction.
"""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

from .. import BUILD, ROOT
from .. import slice as S
from ..benches.kit_compare import Comparison, Side, compare
from ..characterize import CSLEWS, LOADS, SLEWS, Char
from ..clocklimit import bound, clock_limit, results as chain_results
from ..library import CellSpec, select
from ..sim import CORNERS
from ..spec import leak_temps, spec as _spec

# the bench conditions the pages state, from the spec
MHZ = f"{1e3 / _spec('clocks.bench_period_ns'):.0f} MHz"
LOAD_FF = f"{_spec('loads.clocked_bench_pf') * 1e3:g} fF"
_HC = CORNERS[_spec("hold.corner")]
HOLD_AT = f"{_HC.name} corner ({_HC.lib}, {_HC.vdd:.2f} V) at {_spec('hold.temp_c'):g} C"
LEVEL_PCT = f"{_spec('hold.level_frac') * 100:g} %"
PERIOD_NS = f"{_spec('hold.period_ns'):g} ns"
from ..util import atomic_write

DOCS = ROOT / "docs" / "cells"
PT_S, PT_L, PT_C = 1, 2, 1          # table point shown: slew 0.04 ns, load 12 fF, constraint slews 0.1 ns


def _required(kind: str, name: str, corner: str) -> dict:
    """A stored record a datasheet or report section is made from (results.read: missing,
    garbled or holding a failed measurement, it is an error naming the file and the fix;
    a section never vanishes silently)."""
    from .. import results
    return results.read(kind, name, corner)


def _char(name: str, corner: str) -> Char:
    from .. import results
    return results.read_as(Char, "cells", name, corner)


def _record_terms(spec: CellSpec, corner: str, net: Path) -> dict[str, str]:
    from .. import charlib, results
    if spec.kind == "ff":
        from ..benches.kit_compare_ff import PEER, input_terms as ff_terms, kit_terms
        return ff_terms(spec, corner, net, charlib.stored_hash(spec.name, corner),
                        results.hash_of(kit_terms(corner)))
    from ..benches.kit_compare import input_terms
    return input_terms(spec, corner, net)


def stale_compare(spec: CellSpec, corners=None) -> list[str]:
    """A line per stored side-by-side or hold record of the cell whose terms moved."""
    from .. import results
    from ..benches.dn_hold import input_terms as hold_terms
    net = BUILD / "pex" / spec.name / f"{spec.name}.pex.spice"
    out = [results.stale_line("compare", spec.name, c, _record_terms(spec, c, net))
           for c in (list(CORNERS) if corners is None else corners)]
    if spec.kind in ("ff", "logic"):
        out.append(results.stale_line("compare", spec.name, "hold", hold_terms(spec, net)))
    return [x for x in out if x]


def run_compare(spec: CellSpec, corners=None, fresh: bool = True, run: dict | None = None) -> dict:
    """The side-by-side benches of one cell at the corners (default: every corner of
    the spec), each stored as a record (results/compare/<cell>/<corner>.json, and
    hold.json for a TSPC gate or flop); a record whose terms are this checkout's is kept
    unless fresh. A flop's reads its characterization record and the kit flop's."""
    from .. import results
    from ..benches.dn_hold import input_terms as hold_terms
    from ..runstamp import command, stamp
    run = run or stamp(command())
    corners = list(CORNERS) if corners is None else corners
    out = {}
    net = BUILD / "pex" / spec.name / f"{spec.name}.pex.spice"

    def due(corner: str, terms: dict) -> bool:
        return fresh or results.stored_hash("compare", spec.name, corner) != results.hash_of(terms)
    if spec.kind in ("ff", "logic"):            # how long the dynamic node or the flop holds
        from ..benches.dn_hold import MEASURE_T_SIM, dn_hold, flop_hold
        terms = hold_terms(spec, net)
        if due("hold", terms):
            h = flop_hold(spec, net) if spec.kind == "ff" else dn_hold(spec, net, t_sim=MEASURE_T_SIM)
            results.write("compare", spec.name, "hold", terms, run, asdict(h))
    for c in corners:
        terms = _record_terms(spec, c, net)
        if not due(c, terms):
            continue
        if spec.kind == "ff":
            from ..benches.kit_compare_ff import compare as compare_ff
            from ..charlib import load
            cmp = compare_ff(spec, net, c, load(c, [spec])[0][spec.name])
        else:
            cmp = compare(spec, net, c)
        results.write("compare", spec.name, c, terms, run, asdict(cmp))
        out[c] = cmp
    return out


def _compare_job(name: str, fresh: bool, run: dict) -> str:
    from ..library import get
    run_compare(get(name), fresh=fresh, run=run)
    return name


def _kit_flop_job(corner: str, fresh: bool, run: dict) -> str:
    from ..benches.kit_compare_ff import kit_figures
    kit_figures(corner, run, fresh=fresh)
    return corner


def run_compare_all(specs: list[CellSpec], fresh: bool = True, run: dict | None = None) -> None:
    """run_compare for every cell, one worker per usable CPU (each cell in its own run
    folders, build/compare/<cell>/ and build/hold/<cell>/), with a line per finished
    cell and at least one a minute; fresh=False measures only the records missing or
    stale. What several cells share is made first, once: the kit peers' extracted
    netlists (one Magic run folder each), then the kit flop's figures at each corner
    (build/compare/sg13g2_dfrbp_1/<corner>/), so that no two workers write the same folder."""
    from ..benches.kit_compare import kit_netlist, kit_peer
    from ..benches.kit_compare_ff import PEER
    from ..runstamp import command, stamp
    from ..sim import CORNERS
    from ..util import pool_progress
    run = run or stamp(command())
    flops = any(s.kind == "ff" for s in specs)
    peers = sorted({kit_peer(s) for s in specs if s.kind in ("logic", "comb", "domino")} | ({PEER} if flops else set()))
    for peer in peers:
        kit_netlist(peer)
    if flops:
        pool_progress(_kit_flop_job, [(c, fresh, run) for c in CORNERS], lambda c: f"measured {PEER} at {c}")
    if not fresh:
        specs = [s for s in specs if _missing_or_stale(s)]
        print(f"  {len(specs)} cells with a side-by-side or hold record missing or stale", flush=True)
    pool_progress(_compare_job, [(s.name, fresh, run) for s in specs], lambda n: f"compared {n} with its kit peer")


def _missing_or_stale(spec: CellSpec) -> bool:
    from ..results import ResultError
    try:
        return bool(stale_compare(spec))
    except ResultError:
        return True


def compare_lines(name: str) -> list[str]:
    """The run lines of the side-by-side and hold records of a cell, one per run with
    what it measured."""
    from .. import results
    from ..library import get
    from ..runstamp import line
    corners = list(CORNERS) + (["hold"] if get(name).kind in ("logic", "ff") else [])
    return [line(st, "(the side-by-side benches against the kit cells at "
                 + ", ".join(x if x != "hold" else "the hold bench" for x in cs) + ")")
            for st, cs in results.runs_of("compare", name, corners)]


def all_compare_lines(specs: list[CellSpec]) -> list[str]:
    """The run lines of every side-by-side and hold record of the cells, one per run."""
    from ..runstamp import line
    runs = {}
    for s in specs:
        if s.kind not in ("logic", "comb", "domino", "ff"):
            continue
        for c in list(CORNERS) + (["hold"] if s.kind in ("logic", "ff") else []):
            st = _required("compare", s.name, c)["run"]
            runs[json.dumps(st, sort_keys=True)] = st
    return [line(st, "(the side-by-side benches against the kit cells)") for st in runs.values()]


def char_lines(name: str) -> list[str]:
    """The run lines of the characterization records a page reads, one per run with the
    corners it measured."""
    from .. import results
    from ..runstamp import line
    return [line(st, f"(the characterization at {', '.join(cs)})")
            for st, cs in results.runs_of("cells", name, CORNERS)]


def load_compare(name: str, corner: str) -> Comparison:
    d = _required("compare", name, corner)["data"]
    return Comparison(d["cell"], d["peer"], d["corner"], Side(**d["ours"]), Side(**d["kit"]))


def _ps(x: float) -> str:
    return f"{x * 1000:.1f}"


def page(spec: CellSpec) -> str:
    w = S.width(spec.sites)
    L = [f"# {spec.name}", "", f"{spec.function}.", ""]
    if spec.variant:
        fam = spec.name.split("_")[1]
        doc = {"and2": "domino.md", "predec2to4": "predecoder.md"}.get(fam, "or2.md")
        if spec.kind == "ff":
            doc = "dff.md"
        kind = {"and2": "domino"}.get(fam, "TSPC")
        L.append(f"Variant: **{'conventional' if spec.variant == 'conv' else 'diode-stacked'} {kind}** "
                 f"(see [docs/{doc}](../{doc})).")
        L.append("")
    L += [f"Size: {w:.2f} x {S.HEIGHT:.2f} um ({spec.sites} sites of {S.SITE_NAME}), "
          f"{w * S.HEIGHT:.2f} um2. Schematic: [netlists/{spec.name}.sp](../../netlists/{spec.name}.sp). "
          "Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.", "",
          f"![{spec.name}](../img/{spec.name}.png)", ""]
    if spec.kind == "comb":
        return "\n".join(L + comb_page(spec))
    if spec.kind == "domino":
        return "\n".join(L + domino_page(spec))
    if spec.kind == "ff":
        return "\n".join(L + ff_page(spec))
    if spec.kind != "logic":
        L += ["No timing arcs.", ""]
        return "\n".join(L)
    chars = {c: _char(spec.name, c) for c in CORNERS}
    tt = chars["tt"]
    L += ["## Pins", "", "| pin | direction | capacitance tt (fF, rise/fall) |", "|---|---|---|"]
    for p in (spec.clock,) + spec.inputs:
        c = tt.caps[p]
        L.append(f"| {p} | input{' (clock)' if p == spec.clock else ''} | "
                 f"{c['rise'] * 1000:.2f} / {c['fall'] * 1000:.2f} |")
    for p in spec.outputs:
        L.append(f"| {p} | output (max load {LOADS[-1] * 1000:.0f} fF) | - |")
    L += ["", "VDD, VSS: Metal1 rails.", "",
          f"## Timing and power per corner",
          "",
          f"Delays at CLK slew {SLEWS[PT_S] * 1000:.0f} ps and load {LOADS[PT_L] * 1000:.0f} fF; "
          f"setup/hold at {CSLEWS[PT_C] * 1000:.0f} ps data and CLK slews (pin {spec.inputs[0]}); "
          f"energy per cycle at {MHZ} over every input pair ({LOAD_FF} load); leakage with CLK low "
          "(clock-gated idle), per input state. Full tables: the Liberty files.", ""]
    states = list(load_compare(spec.name, "tt").ours.leakage[leak_temps()[0]])
    head = ["quantity"] + [f"{c} ({CORNERS[c].vdd:.2f} V, {CORNERS[c].temp:g} C)" for c in CORNERS]
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    o = spec.outputs[0]
    rows = [(f"CLK->{o} rise (ps)", lambda ch, cp: _ps(ch.delay["cell_rise"][PT_S][PT_L])),
            (f"CLK->{o} fall (ps)", lambda ch, cp: _ps(ch.delay["cell_fall"][PT_S][PT_L])),
            (f"{o} rise transition (ps)", lambda ch, cp: _ps(ch.delay["rise_transition"][PT_S][PT_L])),
            (f"{o} fall transition (ps)", lambda ch, cp: _ps(ch.delay["fall_transition"][PT_S][PT_L]))]
    for o2 in spec.outputs[1:]:
        rows += [(f"CLK->{o2} rise (ps)", lambda ch, cp, o2=o2: _ps(ch.delay[f"{o2}:cell_rise"][PT_S][PT_L])),
                 (f"CLK->{o2} fall (ps)", lambda ch, cp, o2=o2: _ps(ch.delay[f"{o2}:cell_fall"][PT_S][PT_L]))]
    p0 = spec.inputs[0]
    for kind, label in (("setup_rise", "setup, input rising (ps)"), ("setup_fall", "setup, input falling (ps)"),
                        ("hold_fall", "hold after CLK rise, input falling (ps)"),
                        ("hold_rise", "hold after CLK fall, input rising (ps)")):
        rows.append((label, lambda ch, cp, k=kind: _ps(ch.constraints[f"{p0}:{k}"][PT_C][PT_C])))
    rows.append(("CLK max_transition (ps; see Clock slew)", lambda ch, cp: _ps(clock_limit(spec.name, ch.corner))))
    rows.append((f"energy per cycle at {MHZ} (fJ)", lambda ch, cp: f"{cp.ours.energy_per_cycle * 1000:.2f}"))
    for t in leak_temps():
        for st in states:
            rows.append((f"leakage {t} C, {st} (pW)", lambda ch, cp, t=t, st=st: f"{cp.ours.leakage[t][st]:.1f}"))
    cmps = {c: load_compare(spec.name, c) for c in CORNERS}
    for label, fn in rows:
        L.append(f"| {label} | " + " | ".join(fn(chars[c], cmps[c]) for c in CORNERS) + " |")
    L += clock_slew_section(spec)
    # the section needs its bench's result: a missing one fails (_required)
    h = _required("compare", spec.name, "hold")["data"]
    tf = h["t_fail"]
    L += ["", "## Dynamic-node hold", "",
          f"The {HOLD_AT}, every input low, CLK held high after a "
          "precharge: leakage through the input branches discharges the dynamic node until "
          f"the latch flips {spec.outputs[0]}. "
          + (f"{spec.outputs[0]} stays low for {tf / 1000:.1f} us (DN {h['dn_after_period']:.3f} V one {PERIOD_NS} "
             f"period in), so CLK may stay high up to about {tf / 1000:.1f} us: the cell works "
             f"down to {1e3 / (2 * tf) * 1e3:.0f} kHz at 50 % duty." if tf else
             f"{spec.outputs[0]} stayed low for the {h['t_sim'] / 1000:.0f} us simulated.")]
    L += _compare_table(spec, cmps["tt"], "Both cells extracted with Magic and simulated in one "
                        f"ngspice run with the same inputs (every input pair, {MHZ}, {LOAD_FF}). Ours is "
                        f"timed from CLK, {cmps['tt'].peer} from its inputs.")
    L += ["The clocked cell spends energy every cycle (precharge and evaluation), whatever its "
          "inputs do; the static gate only when an input changes.", ""]
    return "\n".join(L)


def load_ff_compare(name: str, corner: str):
    from ..benches.kit_compare_ff import FlopComparison, FlopSide
    d = _required("compare", name, corner)["data"]
    return FlopComparison(d["cell"], d["peer"], d["corner"], FlopSide(**d["ours"]), FlopSide(**d["kit"]))


def clock_slew_section(spec: CellSpec) -> list[str]:
    """The CLK max_transition per corner and the chain bench's finding it comes from
    (reports/chain.json; clocklimit)."""
    data = chain_results()
    run = data["run"]
    L = ["", "## Clock slew", "",
         "Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that "
         "arrives from the stage before it soon after the edge can race through. The chain bench "
         f"(`make chain`, [reports/chain.md](../../reports/chain.md)) runs {data['settings']['stages']}-stage "
         "shift registers of this cell (alone and mixed with the other kinds) after extraction and "
         "finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is "
         f"{float(_spec('chain.margin_frac')):g} times that (at most the tables' "
         f"{float(_spec('limits.max_transition_clock_ns')) * 1000:.0f} ps). Run: {run['command']}; "
         f"commit {run['commit']}, {run['started']}.", "",
         "| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |", "|---|---|---|"]
    for c in CORNERS:
        b, how = bound(spec.name, c, data)
        found = "-" if b is None else (f"{b * 1000:g} ({how})" if "fails" in how
                                       else f"none up to {b * 1000:g} ({how})")
        L.append(f"| {c} | {found} | {clock_limit(spec.name, c, data) * 1000:g} |")
    return L


def ff_page(spec: CellSpec) -> list[str]:
    from ..characterize_ff import async_pins, data_pins
    chars = {c: _char(spec.name, c) for c in CORNERS}
    tt = chars["tt"]
    fn = f"Q takes `{spec.next_state.replace('IQ', 'Q')}` at the rising edge of CLK"
    if spec.clear:
        fn += f"; `{spec.clear}` clears Q at once, in either clock phase"
    if spec.preset:
        fn += f"; `{spec.preset}` presets Q at once, in either clock phase"
    L = [f"Function: {fn}.", ""]
    if spec.variant == "dio":
        L += ["Diode-stacked: stage 2 (the precharged dynamic stage) uses the reference gate's "
              "technique (precharge TPP, diode pair TLP/TLN between the input node and the footer "
              "node, stacked TS1/TS2). Stage 1 (a clocked p-stage), the n-latch and the output "
              "inverter have no precharged node with an evaluation stack, so the technique does "
              "not apply to them.", ""]
    L += ["## Pins", "", "| pin | direction | capacitance tt (fF, rise/fall) |", "|---|---|---|"]
    for p in (spec.clock,) + spec.inputs:
        c = tt.caps[p]
        kind = " (clock)" if p == spec.clock else " (async)" if p in async_pins(spec) else ""
        L.append(f"| {p} | input{kind} | {c['rise'] * 1000:.2f} / {c['fall'] * 1000:.2f} |")
    L += [f"| Q | output (max load {LOADS[-1] * 1000:.0f} fF) | - |", "", "VDD, VSS: Metal1 rails.", "",
          "## Timing and power per corner", "",
          f"Delays at CLK slew {SLEWS[PT_S] * 1000:.0f} ps and load {LOADS[PT_L] * 1000:.0f} fF; "
          f"constraints at {CSLEWS[PT_C] * 1000:.0f} ps data and CLK slews; leakage the mean over the "
          "static states (full tables: the Liberty files).", ""]
    head = ["quantity"] + [f"{c} ({CORNERS[c].vdd:.2f} V, {CORNERS[c].temp:g} C)" for c in CORNERS]
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    rows = [("CLK->Q rise (ps)", lambda ch: _ps(ch.delay["cell_rise"][PT_S][PT_L])),
            ("CLK->Q fall (ps)", lambda ch: _ps(ch.delay["cell_fall"][PT_S][PT_L]))]
    for p in data_pins(spec):
        for kind in ("setup", "hold"):
            for e in ("rise", "fall"):
                keys = [k for k in tt.constraints if k.startswith(f"{p}:{kind}_{e}")]
                if keys:
                    rows.append((f"{kind} {p} {e} (ps)", lambda ch, keys=keys:
                                 _ps(max(ch.constraints[k][PT_C][PT_C] for k in keys))))
    for p in async_pins(spec):
        for kind in ("recovery", "removal"):
            rows.append((f"{kind} {p} (ps)", lambda ch, p=p, kind=kind: _ps(ch.constraints[f"{p}:{kind}"][PT_C][PT_C])))
        e = "fall" if spec.clear and p in spec.clear else "rise"
        rows.append((f"{p}->Q {e} (ps)", lambda ch, p=p, e=e: _ps(ch.delay[f"{p}:cell_{e}"][PT_S][PT_L])))
    rows.append(("CLK max_transition (ps; see Clock slew)", lambda ch: _ps(clock_limit(spec.name, ch.corner))))
    rows.append(("mean leakage (pW)", lambda ch: f"{sum(ch.leakage.values()) / len(ch.leakage):.1f}"))
    for label, f in rows:
        L.append(f"| {label} | " + " | ".join(f(chars[c]) for c in CORNERS) + " |")
    L += clock_slew_section(spec)
    # the section needs its bench's result: a missing one fails (_required)
    h = _required("compare", spec.name, "hold")["data"]
    vals = [t for t in h["t_hold"].values() if t is not None]
    w = min(vals) if vals else None
    L += ["", "## Lowest clock frequency", "",
          f"The {HOLD_AT}: Q loaded to 0 and to 1, then the clock stopped "
          f"low and high; the time until Q first moves by {LEVEL_PCT} of VDD:", "",
          "| clock stopped | Q = 0 | Q = 1 |", "|---|---|---|"]
    for lv in ("0", "1"):
        cells = []
        for q in ("0", "1"):
            t = h["t_hold"][f"clk{lv}_q{q}"]
            cells.append(f"{t / 1000:.1f} us" if t is not None else f"held {h['t_sim'] / 1000:.0f} us")
        L.append(f"| {'low' if lv == '0' else 'high'} | " + " | ".join(cells) + " |")
    fmin = 1 / (2 * (w if w else h["t_sim"]) * 1e-9)
    L += ["", f"So each clock phase must stay shorter than {(w if w else h['t_sim']) / 1000:.1f} us: "
          f"the flop works down to **{fmin / 1e3:.0f} kHz** at 50 % duty"
          + (" (no failure within the simulated time: a lower bound)" if not w else "") + ".", ""]
    cp = load_ff_compare(spec.name, "tt")
    r = cp.ratios()
    o, k = cp.ours, cp.kit
    L += ["", f"## Against {cp.peer} (after extraction, tt)", "",
          "Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same "
          f"{MHZ} clock and the same D at 10 % activity ({LOAD_FF} loads); setup, hold and CLK capacitance "
          "from the same constraint and capacitance benches run on both netlists.", "",
          f"| quantity | {spec.name} | {cp.peer} | ratio |", "|---|---|---|---|",
          f"| area (um2) | {o.area:.2f} | {k.area:.2f} | {r['area']:.2f} |",
          f"| clock-to-Q, mean (ps) | {_ps(o.clk_to_q)} | {_ps(k.clk_to_q)} | {r['clk_to_q']:.2f} |",
          f"| setup D (ps) | {_ps(o.setup)} | {_ps(k.setup)} | - |",
          f"| hold D (ps) | {_ps(o.hold)} | {_ps(k.hold)} | - |",
          f"| CLK capacitance (fF) | {o.clk_cap * 1000:.2f} | {k.clk_cap * 1000:.2f} | {r['clk_cap']:.2f} |",
          f"| energy per cycle, 10 % activity (fJ) | {o.energy_per_cycle * 1000:.2f} | "
          f"{k.energy_per_cycle * 1000:.2f} | {r['energy']:.2f} |",
          f"| mean leakage (pW) | {o.leakage:.1f} | {k.leakage:.1f} | {r['leakage']:.2f} |", ""]
    return L


def comb_page(spec: CellSpec) -> list[str]:
    from ..benches.kit_compare import COMB_LOAD
    chars = {c: _char(spec.name, c) for c in CORNERS}
    tt = chars["tt"]
    load = COMB_LOAD[spec.name]
    j = min(range(len(tt.loads)), key=lambda k: abs(tt.loads[k] - load * 1e12))
    c = tt.caps["A"]
    L = ["A static CMOS driver has no dynamic node: the conventional / diode-stacked "
         "variants do not apply (see docs/drivers.md).", "",
         "## Pins", "", "| pin | direction | capacitance tt (fF, rise/fall) |", "|---|---|---|",
         f"| A | input | {c['rise'] * 1000:.2f} / {c['fall'] * 1000:.2f} |",
         f"| Y | output (max load {tt.loads[-1] * 1000:.0f} fF) | - |", "",
         "## Timing and power per corner", "",
         f"Delays at input slew {SLEWS[PT_S] * 1000:.0f} ps and load {tt.loads[j] * 1000:.0f} fF "
         f"(the stated load is {load * 1e15:.0f} fF); energy per cycle with a {MHZ} square wave "
         f"on A into {load * 1e15:.0f} fF; leakage per input state.", ""]
    head = ["quantity"] + [f"{c} ({CORNERS[c].vdd:.2f} V, {CORNERS[c].temp:g} C)" for c in CORNERS]
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    cmps = {c: load_compare(spec.name, c) for c in CORNERS}
    rows = [("A->Y rise (ps)", lambda ch, cp: _ps(ch.delay["cell_rise"][PT_S][j])),
            ("A->Y fall (ps)", lambda ch, cp: _ps(ch.delay["cell_fall"][PT_S][j])),
            ("Y rise transition (ps)", lambda ch, cp: _ps(ch.delay["rise_transition"][PT_S][j])),
            ("Y fall transition (ps)", lambda ch, cp: _ps(ch.delay["fall_transition"][PT_S][j])),
            (f"energy per cycle at {MHZ} (fJ)", lambda ch, cp: f"{cp.ours.energy_per_cycle * 1000:.2f}")]
    for t in leak_temps():
        for st in cmps["tt"].ours.leakage[t]:
            rows.append((f"leakage {t} C, {st} (pW)", lambda ch, cp, t=t, st=st: f"{cp.ours.leakage[t][st]:.1f}"))
    for label, fn in rows:
        L.append(f"| {label} | " + " | ".join(fn(chars[c], cmps[c]) for c in CORNERS) + " |")
    L += _compare_table(spec, cmps["tt"], f"Both cells extracted with Magic and simulated in one "
                        f"ngspice run: the same {MHZ} square wave on A, {load * 1e15:.0f} fF on the output.")
    return L


def domino_page(spec: CellSpec) -> list[str]:
    chars = {c: _char(spec.name, c) for c in CORNERS}
    tt = chars["tt"]
    L = ["## Pins", "", "| pin | direction | capacitance tt (fF, rise/fall) |", "|---|---|---|"]
    for p in (spec.clock,) + spec.inputs:
        c = tt.caps[p]
        L.append(f"| {p} | input | {c['rise'] * 1000:.2f} / {c['fall'] * 1000:.2f} |")
    L += [f"| X | output (max load {LOADS[-1] * 1000:.0f} fF) | - |", "",
          "Domino rule: A and B must be stable, or rise only, while CLK is high; X falls only "
          "when CLK falls.", "", "## Timing and power per corner", "",
          f"Delays at input slew {SLEWS[PT_S] * 1000:.0f} ps and load {LOADS[PT_L] * 1000:.0f} fF; "
          f"energy per cycle at {MHZ} over every input pair ({LOAD_FF}); leakage with CLK low.", ""]
    head = ["quantity"] + [f"{c} ({CORNERS[c].vdd:.2f} V, {CORNERS[c].temp:g} C)" for c in CORNERS]
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    cmps = {c: load_compare(spec.name, c) for c in CORNERS}
    p0 = spec.inputs[0]
    rows = [("CLK->X rise (ps)", lambda ch, cp: _ps(ch.delay["cell_rise"][PT_S][PT_L])),
            ("CLK->X fall (ps)", lambda ch, cp: _ps(ch.delay["cell_fall"][PT_S][PT_L])),
            (f"{p0}->X rise (ps)", lambda ch, cp: _ps(ch.delay[f"{p0}:cell_rise"][PT_S][PT_L])),
            ("X rise transition (ps)", lambda ch, cp: _ps(ch.delay["rise_transition"][PT_S][PT_L])),
            ("X fall transition (ps)", lambda ch, cp: _ps(ch.delay["fall_transition"][PT_S][PT_L])),
            (f"energy per cycle at {MHZ} (fJ)", lambda ch, cp: f"{cp.ours.energy_per_cycle * 1000:.2f}")]
    for t in leak_temps():
        for st in cmps["tt"].ours.leakage[t]:
            rows.append((f"leakage {t} C, {st} (pW)", lambda ch, cp, t=t, st=st: f"{cp.ours.leakage[t][st]:.1f}"))
    for label, fn in rows:
        L.append(f"| {label} | " + " | ".join(fn(chars[c], cmps[c]) for c in CORNERS) + " |")
    L += _compare_table(spec, cmps["tt"], "Both cells extracted with Magic and simulated in one "
                        f"ngspice run with the same inputs (every input pair, {MHZ}, {LOAD_FF}). Ours is "
                        f"timed from CLK, {cmps['tt'].peer} from its inputs.")
    return L


def _compare_table(spec: CellSpec, cp: Comparison, how: str) -> list[str]:
    r = cp.ratios()
    return ["", f"## Against {cp.peer} (after extraction, one bench, tt)", "", how, "",
            f"| quantity | {spec.name} | {cp.peer} | ratio |", "|---|---|---|---|",
            f"| area (um2) | {cp.ours.area:.2f} | {cp.kit.area:.2f} | {r['area']:.2f} |",
            f"| mean delay, output rising (ps) | {_ps(cp.ours.delay_rise)} | {_ps(cp.kit.delay_rise)} | {r['delay_rise']:.2f} |",
            f"| mean delay, output falling (ps) | {_ps(cp.ours.delay_fall)} | {_ps(cp.kit.delay_fall)} | {r['delay_fall']:.2f} |",
            f"| energy per cycle (fJ) | {cp.ours.energy_per_cycle * 1000:.2f} | {cp.kit.energy_per_cycle * 1000:.2f} | {r['energy']:.2f} |",
            *[f"| mean leakage {t} C (pW) | {cp.ours.mean_leak(t):.1f} | {cp.kit.mean_leak(t):.1f} | "
              f"{r['leak_' + t]:.2f} |" for t in leak_temps()], ""]


def run_lines(spec: CellSpec, run: dict) -> list[str]:
    """What a page names of the runs its figures come from: this writer's run (the one
    that last changed the page: see write), the side-by-side benches' and the
    characterization's (cells that have them), each from its records."""
    from ..runstamp import line
    L = ["## Runs", "", line(run, "(this page)")]
    if spec.kind in ("logic", "comb", "domino", "ff"):
        L += [""] + [x for st in compare_lines(spec.name) for x in (st, "")][:-1]
    if spec.kind in ("logic", "comb", "domino", "ff", "tie"):
        L += [""] + [x for st in char_lines(spec.name) for x in (st, "")][:-1]
    return L + [""]


def text(spec: CellSpec, run: dict) -> str:
    """The page of a cell with `run` as the run that wrote it."""
    return page(spec).rstrip("\n") + "\n\n" + "\n".join(run_lines(spec, run))


def own_run(page_text: str) -> dict | None:
    """The run a page names as its writer's ('(this page)'), as runstamp.stamp makes it."""
    from ..runstamp import RUN
    for m in RUN.finditer(page_text):
        if "(this page)" in m.group(0):
            return {"command": m.group("command"), "commit": m.group("commit"),
                    "diff": m.group("digest") or "", "started": m.group("date")}
    return None


def pages(specs: list[CellSpec] | None = None) -> list[CellSpec]:
    """The cells with a page of their own (a fill cell of more than one site shares the
    one-site page)."""
    return [s for s in specs or select(None) if not (s.kind == "fill" and s.sites > 1)]


def committed_diff(spec: CellSpec) -> list[str]:
    """Where the committed page differs from the one written from the records now, with
    the run the committed page names as its writer's (empty: byte for byte equal)."""
    from ..util import text_diff
    path = DOCS / f"{spec.name}.md"
    if not path.exists():
        return [f"{path} missing: run `make`"]
    old = path.read_text()
    st = own_run(old)
    if st is None:
        return [f"{path}: names no run of its own ('(this page)'): run `make`"]
    return text_diff(old, text(spec, st))


def write(specs: list[CellSpec] | None = None, run: dict | None = None) -> list[Path]:
    """docs/cells/<cell>.md for every cell; run: this writer's run (runstamp.stamp;
    default: this one). A page that would change in nothing but its own run line is left
    as it is, so that its run line names the run that last changed it."""
    from ..runstamp import command, stamp
    run = run or stamp(command())
    out = []
    for s in pages(specs):
        path = DOCS / f"{s.name}.md"
        if path.exists() and not committed_diff(s):
            out.append(path)
            continue
        out.append(atomic_write(path, text(s, run)))
    return out
