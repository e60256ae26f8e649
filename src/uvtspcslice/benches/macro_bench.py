"""Acceptance bench of the decoder macro (use case 1): the extracted macro in ngspice
against the macro's Icarus model (macro_model), on the same vectors, at 500 MHz.

Three vector sets (per cycle, changed a quarter period before the rising edge):
  ordered (vectors())
    reset    RN low for two cycles
    sweep    every address with EN = 1, in an order that changes several bits a step
             (address k*13+5 mod 2^n)
    enable   EN toggling every cycle over eight addresses
    scan     SE = 1 for (bits + 3) cycles with SI toggling (the register shifts; SO
             shows the chain's last bit), then SE = 0 again
  random (random_vectors(), seeded from the spec)
    an address change every cycle (every address enabled in the full set), EN high in
    about random_en_frac of the cycles, a scan shift in the middle, and a reset while
    the clock runs in each clock phase (RN falling a quarter period before a rising
    edge, and a quarter period after one); random_set_problems() checks each promise
  ci (ci_vectors(), seeded from the spec: the one set CI runs)
    both reduced sets' essentials in one run of ci_cycles() cycles: every address
    selected once, the address changing every cycle, EN toggling, a scan shift with SI
    toggling, a reset in each clock phase; and a reset of a register holding all ones
    followed by a scan-out, which a register bit that does not reset fails (the reduced
    sets miss it: EN's reset hides the address bits from the word lines, and no scan-out
    follows their resets); ci_set_problems() checks each promise
Every word line and SO are sampled before each falling and each rising edge and must
equal the model's. Reported: CLK-to-word-line delay (selected line rising, deselected
falling, 50 % points), energy per cycle over the sweep, the highest voltage an
unselected word line reaches in any cycle (the glitch; limit tolerances.wl_glitch_frac
of VDD), and idle leakage (clock stopped low after the vectors, mean supply current
over the last third of 60 ns).

`reduced=True` keeps the reset, eight sweep addresses, four enable cycles and the scan
shift (ordered), or random_cycles_reduced cycles (random), idles 10 ns (its leakage
figure is then only indicative) and lets ngspice step by up to 20 ps instead of 5 ps
(spec [macro_bench]; the sampled logic values are the same, its delay and glitch
figures are not the reported ones); the full sets take several minutes a run on one
core (`make bench` runs them). The ci set runs with the reduced idle span and its own
step and solver settings (macro_bench.ci_tstep_ns, ci_options; reports/macro_bench_settings.md).
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, pdk
from ..macro import MacroSpec, macro_dir, ports
from ..netlist import subckt_ports
from ..sim import CORNERS, corners_from, header, logic_bit, pwl, read_wrdata, run_deck
from ..spec import load as load_spec, lookup, ns, pf, spec

SLEW = ns("clocks.input_transition_ns")        # data edges
CLK_SLEW = ns("clocks.clock_transition_ns")    # clock edges
PERIOD = ns("clocks.macro_period_ns")          # 500 MHz
WL_LOAD = pf("loads.word_line_pf")     # the word line uts_wldrv_x2 is sized for (docs/drivers.md)
SO_LOAD = pf("loads.so_pf")
TSTEP_FULL, TSTEP_REDUCED = ns("macro_bench.tstep_full_ns"), ns("macro_bench.tstep_reduced_ns")
IDLE_FULL, IDLE_REDUCED = ns("macro_bench.idle_full_ns"), ns("macro_bench.idle_reduced_ns")


def vectors(ms: MacroSpec, reduced: bool = False) -> list[dict[str, int]]:
    bits = [f"A{k}" for k in range(ms.bits)]
    zero = {**{b: 0 for b in bits}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}

    def addr(a: int, en: int = 1) -> dict[str, int]:
        return {**zero, **{f"A{k}": (a >> k) & 1 for k in range(ms.bits)}, "EN": en, "RN": 1}

    out = [dict(zero), dict(zero)]
    n = 8 if reduced else ms.words
    out += [addr((k * 13 + 5) % ms.words) for k in range(n)]
    m = 4 if reduced else 8
    out += [addr((k * 7 + 3) % ms.words, en=k % 2) for k in range(m)]
    last = out[-1]
    out += [{**last, "SE": 1, "SI": (k // 2) % 2} for k in range(len(ms.flops()) + 3)]
    out += [addr(k * 11 % ms.words) for k in range(3)]
    return out


_ordered = vectors   # run() takes a parameter of the same name


RN_AT = "RN@"      # a vector's key: when in its cycle RN changes (fraction of the period)


def random_vectors(ms: MacroSpec, cycles: int, seed: str | None = None,
                   en_frac: float | None = None) -> list[dict[str, int]]:
    """The seeded random vector set: two reset cycles, then `cycles` cycles in which the
    address changes every cycle (drawn from shuffled decks of every address, so each
    appears, and with EN = 1 at least once each when the normal cycles are as many as
    the addresses: the full set; the reduced one covers what its cycles allow), EN high
    with probability en_frac, a scan shift (SE = 1, random SI, the address still
    changing) in the middle, and a reset while the clock runs in each clock phase: RN
    falling while CLK is low (at reset_low_at_frac of its cycle; CLK rises at 0.5) and,
    a half of the run later, while CLK is high (reset_high_at_frac), each time rising
    again a cycle later with the other inputs (key RN_AT). Seed, EN fraction and the
    reset times from the spec ([macro_bench])."""
    import random
    seed = str(spec("macro_bench.random_seed")) if seed is None else seed
    en_frac = float(spec("macro_bench.random_en_frac")) if en_frac is None else en_frac
    rnd = random.Random(f"{seed}-{ms.name}-{cycles}")
    bits = [f"A{k}" for k in range(ms.bits)]
    zero = {**{b: 0 for b in bits}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}
    scan0 = cycles // 2
    n_scan = len(ms.flops()) + 3
    scan = set(range(scan0, min(cycles, scan0 + n_scan)))
    rst_low, rst_high = cycles // 4, (3 * cycles) // 4
    special = scan | {rst_low, rst_high}
    deck: list[int] = []
    addrs: list[int] = []
    for k in range(cycles):
        prev = addrs[-1] if addrs else None
        if k in special:               # scan and reset cycles: any other address
            addrs.append(rnd.choice([a for a in range(ms.words) if a != prev]))
            continue
        if not deck:                   # normal cycles draw from shuffled decks of every address
            deck = rnd.sample(range(ms.words), ms.words)
        if deck[-1] == prev and len(deck) > 1:
            deck[-1], deck[0] = deck[0], deck[-1]
        elif deck[-1] == prev:
            deck = rnd.sample([a for a in range(ms.words) if a != prev], ms.words - 1) + deck
        addrs.append(deck.pop())
    ens = [int(rnd.random() < en_frac) for _ in addrs]
    normal = [k for k in range(cycles) if k not in special]
    seen = {addrs[k] for k in normal if ens[k]}
    for k in normal if len(normal) >= ms.words else ():   # an address never enabled: EN = 1 once
        if addrs[k] not in seen:
            ens[k] = 1
            seen.add(addrs[k])
    out = [dict(zero), dict(zero)]
    for k, a in enumerate(addrs):
        v = {**zero, **{f"A{j}": (a >> j) & 1 for j in range(ms.bits)}, "EN": ens[k], "RN": 1}
        if k in scan:
            v.update(SE=1, SI=rnd.randrange(2))
        if k == rst_low:
            v.update(RN=0, **{RN_AT: float(spec("macro_bench.reset_low_at_frac"))})
        if k == rst_high:
            v.update(RN=0, **{RN_AT: float(spec("macro_bench.reset_high_at_frac"))})
        out.append(v)
    return out


def random_set_problems(ms: MacroSpec, vecs: list[dict], cover: bool = True, en_frac: float | None = None,
                        en_slack: float | None = None) -> list[str]:
    """What a random vector set (random_vectors) lacks of what the acceptance bench
    promises: (cover: the full set) every address enabled at least once (SE = 0, RN = 1), the address
    changing every cycle after the two reset cycles, EN high in en_frac +- en_slack of
    the cycles, a scan shift of len(flops) + 3 cycles, and a reset while the clock runs
    in each clock phase (RN falling while CLK is low and while it is high)."""
    en_frac = float(spec("macro_bench.random_en_frac")) if en_frac is None else en_frac
    en_slack = float(spec("macro_bench.random_en_tolerance")) if en_slack is None else en_slack
    bits = [f"A{k}" for k in range(ms.bits)]
    body = vecs[2:]
    addr = [sum(v[b] << k for k, b in enumerate(bits)) for v in body]
    bad = []
    if any(v["RN"] for v in vecs[:2]):
        bad.append("the set does not open with two reset cycles (RN = 0)")
    enabled = {a for a, v in zip(addr, body) if v["EN"] and v["RN"] and not v["SE"]}
    missing = sorted(set(range(ms.words)) - enabled)
    if missing and cover:
        bad.append(f"addresses never enabled in a normal cycle: {missing}")
    same = [k + 2 for k in range(1, len(addr)) if addr[k] == addr[k - 1]]
    if same:
        bad.append(f"the address does not change at cycles {same}")
    frac = sum(v["EN"] for v in body) / max(1, len(body))
    if abs(frac - en_frac) > en_slack:
        bad.append(f"EN high in {frac:.2f} of the cycles, not {en_frac} +- {en_slack}")
    run = best = 0
    for v in body:
        run = run + 1 if v["SE"] else 0
        best = max(best, run)
    if best < len(ms.flops()) + 3:
        bad.append(f"no scan shift of {len(ms.flops()) + 3} cycles (longest SE = 1 run: {best})")
    phases = set()
    for k in range(2, len(vecs)):
        if vecs[k - 1]["RN"] and not vecs[k]["RN"]:
            at = _at(vecs[k], "RN") % 1.0
            phases.add("low" if at < 0.5 else "high")     # CLK rises at 0.5 of the cycle
    for ph in ("low", "high"):
        if ph not in phases:
            bad.append(f"no reset while the clock runs with RN falling while CLK is {ph}")
    return bad


def ci_vectors(ms: MacroSpec, seed: str | None = None) -> list[dict]:
    """The merged vector set CI runs (vector_set="ci"): the essentials of the reduced
    ordered and random sets in one run, in as few cycles as they need (ci_cycles), the
    address changing every cycle (a seeded shuffle of every address for the selected
    cycles, seeded draws different from both neighbours for the others):

      reset       two opening cycles at RN = 0
      selected    every address once with EN = 1, SE = 0, RN = 1 (a cycle whose word line
                  the next rising edge raises), half of them before the scan-out, half after
      EN toggling macro_bench.ci_en_gaps cycles at EN = 0 (SE = 0, RN = 1), each between
                  two selected cycles, after the first two selected ones
      reset, CLK high, then scan-out
                  the address of all ones with EN = 1 (SE = 0) loaded at a rising edge and
                  RN falling reset_high_at_frac into that cycle (CLK high), then SE = 1 for
                  len(flops) + 3 cycles with SI toggling (0, 1, 1, 0, 0, ...): every register
                  bit was 1 just before the reset, so a bit that did not reset reaches SO
                  within len(flops) shifts, and the shift then carries SI through the chain
      reset, CLK low
                  RN falling reset_low_at_frac into the cycle after the scan (CLK low; the
                  last shift is sampled before it), rising again a cycle later
      tail        one last cycle (EN = 1): the word line of the last selected address rises
                  at its rising edge (the last vector's own is past the samples)

    Each RN fall lies where random_vectors puts its own (spec reset_*_at_frac, outside the
    window the Liberty forbids). ci_set_problems checks each promise. Seed from the spec
    (macro_bench.ci_seed)."""
    import random
    seed = str(spec("macro_bench.ci_seed")) if seed is None else seed
    gaps = int(spec("macro_bench.ci_en_gaps"))
    n_scan = len(ms.flops()) + 3
    ones = ms.words - 1
    first = ms.words // 2                        # selected cycles before the scan-out
    if first < 2 + gaps:
        raise ValueError(f"{ms.name}: {ms.words} addresses leave no room for {gaps} EN gaps")
    kinds = ["sel"] * 2 + ["gap", "sel"] * gaps + ["sel"] * (first - 2 - gaps)
    kinds += ["ones"] + ["scan"] * n_scan + ["rlow"] + ["sel"] * (ms.words - first) + ["tail"]
    rnd = random.Random(f"{seed}-{ms.name}-ci")
    while True:                                  # a draw whose neighbours all differ (seeded)
        deck = rnd.sample(range(ms.words), ms.words)
        addrs: list[int] = []
        di = 0
        for k, kind in enumerate(kinds):
            if kind == "sel":
                addrs.append(deck[di])
                di += 1
                continue
            if kind == "ones":
                addrs.append(ones)
                continue
            nxt = kinds[k + 1] if k + 1 < len(kinds) else None
            avoid = {addrs[-1]} if addrs else set()
            avoid |= {deck[di]} if nxt == "sel" else {ones} if nxt == "ones" else set()
            addrs.append(rnd.choice([a for a in range(ms.words) if a not in avoid]))
        if all(a != b for a, b in zip(addrs, addrs[1:])):
            break
    bits = [f"A{k}" for k in range(ms.bits)]
    zero = {**{b: 0 for b in bits}, "EN": 0, "SE": 0, "SI": 0, "RN": 0}
    out = [dict(zero), dict(zero)]
    i_scan = 0
    for kind, a in zip(kinds, addrs):
        v = {**zero, **{f"A{j}": (a >> j) & 1 for j in range(ms.bits)}, "EN": int(kind != "gap"), "RN": 1}
        if kind == "ones":
            v.update(RN=0, **{RN_AT: float(spec("macro_bench.reset_high_at_frac"))})
        elif kind == "scan":
            v.update(SE=1, SI=(i_scan + 1) // 2 % 2)
            i_scan += 1
        elif kind == "rlow":
            v.update(RN=0, **{RN_AT: float(spec("macro_bench.reset_low_at_frac"))})
        out.append(v)
    return out


def ci_cycles(ms: MacroSpec) -> int:
    """The cycles the merged set's promises need (ci_vectors): the two opening resets,
    one selected cycle per address, the EN gaps, the reset with CLK high (its own cycle
    loads the all-ones register), the scan shift, the reset with CLK low, and the tail
    that lets the last selected word line rise before the samples end."""
    return 2 + ms.words + int(spec("macro_bench.ci_en_gaps")) + 1 + len(ms.flops()) + 3 + 1 + 1


def _selected(vecs: list[dict], k: int) -> bool:
    """Whether vector k selects its address: EN = 1, SE = 0, RN = 1, its word line
    sampled (not the last vector: the line rises at the next rising edge) and the register
    not cleared before that edge (the next vector does not make RN fall while CLK is low)."""
    v = vecs[k]
    if not (2 <= k < len(vecs) - 1 and v["EN"] and not v["SE"] and v["RN"]):
        return False
    nxt = vecs[k + 1]
    return bool(nxt["RN"]) or _at(nxt, "RN") % 1.0 >= 0.5


def ci_set_problems(ms: MacroSpec, vecs: list[dict], gaps: int | None = None) -> list[str]:
    """What the merged vector set (ci_vectors) lacks of what it promises: two opening
    reset cycles; every address selected (_selected); the address changing every cycle
    after the two opening ones; `gaps` (spec macro_bench.ci_en_gaps) cycles at EN = 0
    (SE = 0, RN = 1) each between two selected cycles; a scan shift of len(flops) + 3
    cycles (SE = 1) in which SI rises and falls; RN falling while CLK is low and while it
    is high; and a reset after which the register is scanned out: the vector loaded at
    the last rising edge before RN falls has every address bit and EN at 1 (SE = 0), and
    the len(flops) vectors after the reset's own shift the register (SE = 1, RN = 1), each
    sampled."""
    gaps = int(spec("macro_bench.ci_en_gaps")) if gaps is None else gaps
    bits = [f"A{k}" for k in range(ms.bits)]
    n_flops = len(ms.flops())
    addr = [sum(v[b] << k for k, b in enumerate(bits)) for v in vecs]
    bad = []
    if len(vecs) < 2 or any(v["RN"] for v in vecs[:2]):
        bad.append("the set does not open with two reset cycles (RN = 0)")
    sel = {k for k in range(len(vecs)) if _selected(vecs, k)}
    missing = sorted(set(range(ms.words)) - {addr[k] for k in sel})
    if missing:
        bad.append(f"addresses never selected (EN = 1, SE = 0, RN = 1, word line sampled): {missing}")
    same = [k for k in range(3, len(vecs)) if addr[k] == addr[k - 1]]
    if same:
        bad.append(f"the address does not change at cycles {same}")
    toggles = [k for k in range(1, len(vecs) - 1) if k - 1 in sel and k + 1 in sel and vecs[k]["RN"]
               and not vecs[k]["SE"] and not vecs[k]["EN"]]
    if len(toggles) < gaps:
        bad.append(f"EN toggles in {len(toggles)} cycles (EN = 0 between two selected cycles), not {gaps}")
    runs, start = [], None
    for k, v in enumerate(vecs + [{"SE": 0}]):
        if v["SE"] and start is None:
            start = k
        elif not v["SE"] and start is not None:
            runs.append((start, k))
            start = None
    longest = max((b - a for a, b in runs), default=0)
    if longest < n_flops + 3:
        bad.append(f"no scan shift of {n_flops + 3} cycles (longest SE = 1 run: {longest})")
    else:
        si = lambda a, b: [vecs[k]["SI"] for k in range(a, b)]
        if not any(b - a >= n_flops + 3 and any(x < y for x, y in zip(si(a, b), si(a, b)[1:]))
                   and any(x > y for x, y in zip(si(a, b), si(a, b)[1:])) for a, b in runs):
            bad.append(f"SI does not toggle (rise and fall) in the scan shift of {n_flops + 3} cycles")
    falls = [k for k in range(2, len(vecs)) if vecs[k - 1]["RN"] and not vecs[k]["RN"]]
    phases = {"low" if _at(vecs[k], "RN") % 1.0 < 0.5 else "high" for k in falls}
    for ph in ("low", "high"):
        if ph not in phases:
            bad.append(f"no reset while the clock runs with RN falling while CLK is {ph}")

    def scanned_out(k: int) -> bool:
        j = k - 1 if _at(vecs[k], "RN") % 1.0 < 0.5 else k     # the last load before RN falls
        v = vecs[j]
        held = all(v[b] for b in bits) and v["EN"] and not v["SE"] and (j == k or v["RN"])
        shift = vecs[k + 1:k + 1 + n_flops]
        return held and len(shift) == n_flops and all(s["SE"] and s["RN"] for s in shift)
    if not any(scanned_out(k) for k in falls):
        bad.append(f"no reset with every register bit at 1 just before it (all address bits and EN) "
                   f"followed by a scan-out of {n_flops} cycles (SE = 1, RN = 1)")
    return bad


def _at(vec: dict, pin: str) -> float:
    """When in its cycle a vector changes a pin (fraction of the period)."""
    return float(vec.get(RN_AT, 0.25)) if pin == "RN" else 0.25


@dataclass
class MacroResult:
    macro: str
    corner: str
    cycles: int
    compared: int
    mismatches: list[str]
    delay_rise: float = float("nan")      # ns, CLK 50 % -> selected WL 50 % (mean)
    delay_rise_max: float = float("nan")
    delay_fall: float = float("nan")      # ns, CLK -> deselected WL falling (mean)
    energy_per_cycle: float = float("nan")  # pJ, over the address sweep
    glitch: float = float("nan")          # V, largest rise of a word line that stays low
    glitch_at: str = ""                   # where: "WL[i] cycle k"
    leakage: float = float("nan")         # nW, clock stopped low
    problems: list = field(default_factory=list)   # a figure the run could not measure

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.mismatches and not self.problems


def _schedule(ms, vecs, P):
    """Pin -> PWL points, clock, sample times."""
    t_change = lambda k: k * P + P / 4
    rise = lambda k: k * P + P / 2
    return t_change, rise


def stimulus(ms: MacroSpec, vecs, v: float, P: float) -> tuple[list[str], dict, tuple[list, list]]:
    """The bench's sources: the input pins, their PWL points {pin: (times, levels)} (each
    vector's change at _at of its cycle, SLEW long) and the clock's (times, levels): a
    rising edge at k P + P/2 for k = 0..len(vecs), each falling half a period later."""
    pins_in = ["SI", "SE", "RN"] + ms.flops()
    ts = {p: ([0.0], [vecs[0][p] * v]) for p in pins_in}
    for k, vec in enumerate(vecs):
        prev = vecs[k - 1] if k else vec
        for p in pins_in:
            t = k * P + _at(vec, p) * P
            ts[p][0].extend([t, t + SLEW])
            ts[p][1].extend([prev[p] * v, vec[p] * v])
    ck_t, ck_v = [0.0], [0.0]
    for k in range(len(vecs) + 1):
        r = k * P + P / 2
        ck_t += [r, r + CLK_SLEW, r + P / 2, r + P / 2 + CLK_SLEW]
        ck_v += [0, v, v, 0]
    return pins_in, ts, (ck_t, ck_v)


def spice_run(ms: MacroSpec, netlist: Path, corner_name: str, vecs, run_dir: Path,
              period: float = PERIOD, idle: float = IDLE_FULL, tstep: float = TSTEP_FULL,
              probes: tuple[str, ...] = (), options: str = ""):
    """probes: more of the netlist's ports to write into wave.txt (a diagnosis run).
    options: an `.options` card's settings after the deck header (ci_options, the
    merged set's solver settings); none by default."""
    c = CORNERS[corner_name]
    v = c.vdd
    P = period
    pins_in, ts, (ck_t, ck_v) = stimulus(ms, vecs, v, P)
    n = len(vecs)
    t_stop_clk = (n + 1) * P
    # half a step past the idle span: a run whose end fell on the step grid stopped there
    # with "timestep too small" (ss, the reduced random set)
    t_end = t_stop_clk + idle + tstep / 2
    prt = subckt_ports(netlist.read_text(), ms.name)
    lines = [f"* {ms.name} acceptance bench, {c.label}", header(c), f".include {netlist.resolve()}",
             f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0", f"Vclk CLK 0 {pwl(ck_t, ck_v)}"]
    if options:
        lines.insert(2, f".options {options}")
    lines += [f"V{p} {p} 0 {pwl(*ts[p])}" for p in pins_in]
    node = {p: p.replace("[", "_").replace("]", "") for p in prt}
    lines.append(f"Xdut {' '.join(node[p] for p in prt)} {ms.name}")
    lines += [f"Cw{k} {node[f'WL[{k}]']} 0 {WL_LOAD}" for k in range(ms.words)]
    lines.append(f"Cso SO 0 {SO_LOAD}")
    sweep0, sweep1 = 2 * P, (2 + min(ms.words, len(vecs) - 2)) * P
    outs = ["CLK", "SO"] + [node[f"WL[{k}]"] for k in range(ms.words)] + list(probes)
    # the transient is run from the control section only (no .tran card, which ngspice in
    # batch mode would run a second time after it)
    lines += [".control", f"tran {tstep:.6g} {t_end:.6g}",
              f"meas tran esw integ i(Vvdd) from={sweep0 + P:.6g} to={sweep1 + P:.6g}",
              f"meas tran ileak avg i(Vvdd) from={t_end - idle / 3:.6g} to={t_end:.6g}",
              "echo R $&esw $&ileak",
              "wrdata wave.txt " + " ".join(f"v({o})" for o in outs), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "bench")
    esw, ileak = energy_leakage(run_dir / "bench.log")
    d = read_wrdata(run_dir / "wave.txt", outs)
    cycles = (sweep1 - sweep0) / P
    return d, {"energy": -esw * v / cycles * 1e12, "leak": -ileak * v * 1e9}


def energy_leakage(log: Path) -> tuple[float, float]:
    """The bench's 'R <energy integral> <leakage current>' line: two finite numbers, else
    an error naming the log."""
    import math
    found = [line.split()[1:] for line in log.read_text().splitlines() if line.startswith("R ")]
    try:
        esw, ileak = (float(x) for x in found[-1])
    except (IndexError, ValueError):
        raise RuntimeError(f"{log}: no energy and leakage line ('R <energy> <leakage>'), or one that is not "
                           f"two numbers: {found[-1:]}") from None
    if not (math.isfinite(esw) and math.isfinite(ileak)):
        raise RuntimeError(f"{log}: energy {esw!r}, leakage {ileak!r}")
    return esw, ileak


def model_run(ms: MacroSpec, vecs, run_dir: Path, model: Path, period: float = PERIOD) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    P = period
    ps = 1e12
    pins_in = ["SI", "SE", "RN"] + ms.flops()
    tb = ["`timescale 1ps/1ps", "module tb;", "  reg CLK = 0;"]
    tb += [f"  reg {p} = {vecs[0][p]};" for p in pins_in]
    tb += ["  wire SO;", f"  wire [{ms.words - 1}:0] WL;",
           f"  {ms.name} dut (.CLK(CLK), " + ", ".join(f".{p}({p})" for p in pins_in) + ", .SO(SO), .WL(WL));"]
    ev = []
    n = len(vecs)
    for k in range(n + 1):
        r = k * P + P / 2
        ev.append((r + CLK_SLEW / 2, "CLK = 1;"))
        ev.append((r + P / 2 + CLK_SLEW / 2, "CLK = 0;"))
    for k, vec in enumerate(vecs):
        for at in sorted({_at(vec, p) for p in pins_in}):
            ev.append((k * P + at * P + SLEW / 2,
                       " ".join(f"{p} = {vec[p]};" for p in pins_in if _at(vec, p) == at)))
    for k, ph, t in samples(n, P):
        ev.append((t, f'$display("S {k} {ph} %b %b", SO, WL);'))
    ev.sort(key=lambda e: e[0])
    tb.append("  initial begin")
    now = 0
    for t, st in ev:
        tt = int(round(t * ps))
        if tt > now:
            tb.append(f"    #{tt - now};")
            now = tt
        tb.append(f"    {st}")
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = run_dir / "tb.vvp"
    p = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(exe), str(run_dir / "tb.v"), str(model)],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed: {p.stderr.strip()[:400]}")
    p = subprocess.run([pdk.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "icarus.log").write_text(p.stdout + p.stderr)
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("S "):
            _, k, ph, so, wl = line.split()
            out[(int(k), ph, "SO")] = so.lower()
            for i in range(ms.words):
                out[(int(k), ph, f"WL[{i}]")] = wl[ms.words - 1 - i].lower()
    if not out:
        raise RuntimeError(f"Icarus printed no samples; see {run_dir / 'icarus.log'}")
    return out


def samples(n: int, P: float) -> list[tuple[int, str, float]]:
    d = float(spec("tolerances.sample_point_frac")) * P
    out = []
    for k in range(n):
        out.append((k, "E", (k + 1) * P - d))
        out.append((k, "H", (k + 1) * P + P / 2 - d))
    return out


def vector_set_problems(ms: MacroSpec, vecs: list[dict], skip: int = 3) -> list[str]:
    """What keeps the bench from running a vector set (any: vectors(), random_vectors(),
    or one a caller writes), each with its fix: the set opens with the two reset cycles
    (RN = 0), holds more cycles than `skip` (the bench compares the cycles from skip on),
    and every vector gives each input the bench drives (SI, SE, RN, the address bits and
    EN) as 0 or 1, with no other key but RN_AT (a fraction of the period in [0, 1))."""
    pins = ["SI", "SE", "RN"] + ms.flops()
    bad = []
    if len(vecs) <= skip:
        bad.append(f"{len(vecs)} cycles, not more than skip = {skip}: the bench compares the cycles from "
                   f"skip on, so none would be compared (give more than {skip} vectors)")
    for k, v in enumerate(vecs):
        missing = [p for p in pins if p not in v]
        if missing:
            bad.append(f"vector {k} lacks {', '.join(missing)} (every vector gives {', '.join(pins)})")
        wrong = [f"{p}={v[p]!r}" for p in pins if p in v and v[p] not in (0, 1)]
        if wrong:
            bad.append(f"vector {k} gives {', '.join(wrong)} (each input is 0 or 1)")
        other = sorted(set(v) - set(pins) - {RN_AT})
        if other:
            bad.append(f"vector {k} has keys the bench does not read: {', '.join(map(str, other))} "
                       f"(the inputs are {', '.join(pins)}, and {RN_AT!r})")
        if RN_AT in v and not 0 <= v[RN_AT] < 1:
            bad.append(f"vector {k}: {RN_AT!r} = {v[RN_AT]!r}, not a fraction of the period in [0, 1)")
    if len(vecs) < 2 or any(v.get("RN", 1) != 0 for v in vecs[:2]):
        bad.append("the set does not open with two reset cycles (RN = 0): begin it with two vectors of RN = 0, "
                   "as vectors() and random_vectors() do")
    return bad


def run(ms: MacroSpec, corner_name: str, model: Path, netlist: Path | None = None,
        reduced: bool = False, run_dir: Path | None = None, skip: int = 3,
        vector_set: str | None = None, period: float | None = None,
        tstep: float | None = None, vectors: list[dict] | None = None,
        options: str | None = None) -> MacroResult:
    """vector_set: "ordered" (vectors(), the default), "random" (random_vectors(), the
    spec's full or reduced cycle count, refused when random_set_problems finds a lack) or
    "ci" (ci_vectors(), the merged set CI runs: one size, so reduced=True only, refused
    when ci_set_problems finds a lack; its deck steps by macro_bench.ci_tstep_ns with the
    solver settings macro_bench.ci_options, unless tstep is given).
    vectors: a set the caller writes instead (dicts as vectors() returns them, e.g. a
    short look at a macro). Whichever set runs, vector_set_problems must find nothing in
    it, else a ValueError names each problem and its fix before anything is simulated.
    reduced: the reduced set of vector_set, and the reduced idle span and ngspice step.
    options: the `.options` card's settings (spice_run); by default ci_options for the
    ci set, none for the others."""
    P = PERIOD if period is None else period
    if vectors is not None:
        if vector_set is not None:
            raise ValueError(f"vector set {vector_set!r} named and a set of vectors given: pass one of them")
        vecs = [dict(v) for v in vectors]
        vector_set = "vectors"
    elif vector_set in (None, "ordered"):
        vector_set = "ordered"
        vecs = _ordered(ms, reduced)
    elif vector_set == "random":
        vecs = random_vectors(ms, int(spec(f"macro_bench.random_cycles_{'reduced' if reduced else 'full'}")))
        bad = random_set_problems(ms, vecs, cover=not reduced)
        if bad:
            raise ValueError(f"{ms.name}: the random vector set misses: {'; '.join(bad)} "
                             "(more cycles in spec macro_bench.random_cycles_*, or another seed)")
    elif vector_set == "ci":
        if not reduced:
            raise ValueError("the ci vector set has one size, run with reduced=True "
                             "(the full sets are 'ordered' and 'random')")
        vecs = ci_vectors(ms)
        bad = ci_set_problems(ms, vecs)
        if bad:
            raise ValueError(f"{ms.name}: the ci vector set misses: {'; '.join(bad)} "
                             "(another spec macro_bench.ci_seed, or a fix of ci_vectors)")
    else:
        raise ValueError(f"vector set {vector_set!r}: name 'ordered', 'random' or 'ci'")
    bad = vector_set_problems(ms, vecs, skip)
    if bad:
        raise ValueError(f"{ms.name}: the bench cannot run this vector set: {'; '.join(bad)}")
    tag = "" if vector_set == "ordered" else f"_{vector_set}"
    run_dir = run_dir or macro_dir(ms) / f"bench_{corner_name}{tag}{'_reduced' if reduced else ''}"
    netlist = netlist or macro_dir(ms) / "pex" / f"{ms.name}.pex.spice"
    ci = vector_set == "ci"
    if tstep is None:
        tstep = ns("macro_bench.ci_tstep_ns") if ci else TSTEP_REDUCED if reduced else TSTEP_FULL
    if options is None:
        options = str(spec("macro_bench.ci_options")) if ci else ""
    d, figs = spice_run(ms, netlist, corner_name, vecs, run_dir, P,
                        idle=IDLE_REDUCED if reduced else IDLE_FULL, tstep=tstep,
                        options=options)
    md = model_run(ms, vecs, run_dir, model, P)
    v = CORNERS[corner_name].vdd
    n, bad = compare_samples(md, d, len(vecs), P, v, skip)
    r = MacroResult(ms.name, corner_name, len(vecs), n, bad, energy_per_cycle=figs["energy"],
                    leakage=figs["leak"])
    word_line_figures(r, d, len(vecs), ms.words, P, v, skip)
    (run_dir / "result.json").write_text(json.dumps(asdict(r), indent=1))
    return r


def compare_samples(md: dict, d: dict, n: int, P: float, v: float, skip: int) -> tuple[int, list[str]]:
    """Every model sample of the cycles from `skip` on against the simulated level at its
    instant (samples()): (samples compared, each mismatch: a level that is not the model's,
    or a model value that is not 0 or 1)."""
    t = d["time"]
    bad = []
    m = 0
    when = {(kk, pp): tt for kk, pp, tt in samples(n, P)}
    for key, want in sorted(md.items()):
        k, ph, o = key
        if k < skip:
            continue
        col = o if o == "SO" else o.replace("[", "_").replace("]", "")
        val = float(np.interp(when[(k, ph)], t, d[col]))
        got = logic_bit(val, v)
        m += 1
        if want not in "01" or got != want:
            bad.append(f"cycle {k} {ph} {o}: model {want} spice {got} ({val:.3f} V)")
    return m, bad


def word_line_figures(r: MacroResult, d: dict, n: int, words: int, P: float, v: float, skip: int) -> None:
    """Into r: the mean and largest CLK->WL rise delay (a selected line rising in a cycle),
    the mean fall delay (a deselected line falling), the highest an unselected line (low at
    both ends of a cycle) reaches and where; a problem for each of them that no line gives.
    d: wrdata columns ('time', 'WL_<i>'), cycles k = skip..n-1 (rising edge at k P + P/2)."""
    t = d["time"]
    half = float(spec("thresholds.delay_pct")) / 100 * v     # delays between 50 % points
    rises, falls, glitch, lows = [], [], 0.0, 0
    for k in range(skip, n):
        tr = k * P + P / 2 + CLK_SLEW / 2
        w = (t >= tr - P / 40) & (t <= tr + P - P / 20)    # the cycle, less its edges
        for i in range(words):
            y = d[f"WL_{i}"][w]
            tt = t[w]
            if y[0] < half and y[-1] > half:
                rises.append(tt[np.argmax(y > half)] - tr)
            elif y[0] > half and y[-1] < half:
                falls.append(tt[np.argmax(y < half)] - tr)
            elif y[0] < half and y[-1] < half:
                lows += 1
                if not lows - 1 or float(y.max()) > glitch:
                    glitch, r.glitch_at = float(y.max()), f"WL[{i}] cycle {k}"
    r.problems += [what for what, m in (("no selected word line rose: no CLK->WL rise delay", len(rises)),
                                         ("no word line fell: no CLK->WL fall delay", len(falls)),
                                         ("no word line stayed low through a cycle: no glitch to read", lows))
                   if not m]
    if rises:
        r.delay_rise, r.delay_rise_max = float(np.mean(rises)) * 1e9, float(np.max(rises)) * 1e9
    if falls:
        r.delay_fall = float(np.mean(falls)) * 1e9
    if lows:
        r.glitch = glitch


# -- the glitch verdict --------------------------------------------------------------------

def glitch_limit(corner: str, data: dict | None = None) -> float:
    """V: the highest an unselected word line may reach at a corner
    (tolerances.wl_glitch_frac of the corner's VDD)."""
    data = data or load_spec()
    return float(lookup(data, "tolerances.wl_glitch_frac")) * corners_from(data)[corner].vdd


def glitch_problem(macro: str, corner: str, glitch: float, data: dict | None = None) -> str | None:
    """The verdict on one measured glitch (V): None at or under the limit."""
    lim = glitch_limit(corner, data)
    if glitch <= lim:
        return None
    return (f"{macro} {corner}: unselected word-line glitch {glitch * 1e3:.1f} mV, over the limit "
            f"{lim * 1e3:.1f} mV (spec tolerances.wl_glitch_frac x VDD)")


def listed_glitches(text: str) -> set[tuple[str, str]]:
    """(macro, corner) of each glitch row of reports/unmet.md (its text): the rows
    `unselected word-line glitch, <macro>, <corner>` (unmet.glitch_rows)."""
    from ..unmet import glitch_rows
    return glitch_rows(text)


def glitch_verdict_problems(glitches: dict[tuple[str, str], float], listed: set[tuple[str, str]],
                            data: dict | None = None, judge_listed: bool = True) -> list[str]:
    """The measured glitches {(macro, corner): V} against the limit and reports/unmet.md:
    a glitch over the limit must be listed there, and (judge_listed) a listed (macro,
    corner) that was measured must still be over it, else its row is stale. The rows give
    the full vector set's figures (`make bench`): the reduced set CI runs (fewer
    addresses, a coarser step) is judged with judge_listed=False, as a glitch it finds
    over the limit is one all the same, but one it finds within says nothing of the full
    set's."""
    bad = []
    for (m, c), g in sorted(glitches.items()):
        p = glitch_problem(m, c, g, data)
        if p and (m, c) not in listed:
            bad.append(f"{p}; reports/unmet.md lists no row 'unselected word-line glitch, {m}, {c}' "
                       "(fix the macro, or add the row)")
        elif not p and (m, c) in listed and judge_listed:
            bad.append(f"{m} {c}: unselected word-line glitch {g * 1e3:.1f} mV, within the limit "
                       f"{glitch_limit(c, data) * 1e3:.1f} mV, but reports/unmet.md lists it as not met "
                       "(remove the row)")
    return bad
