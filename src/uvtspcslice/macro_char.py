"""Liberty timing model of a decoder macro, from ngspice runs of the extracted macro.

Measured on the extracted macro (one ngspice process per kind, like the cells):
  * CLK -> WL[i] rise (a newly selected line) and fall (the line it replaces), and
    CLK -> SO, over CLK slew x load (3 x 3): the register first takes an address with
    RN/SE/EN set, then the address changes every cycle;
  * the clock insertion delay from the CLK pin to the register's clock net CLKR (a
    labelled net inside the macro), at each CLK slew;
  * pin capacitances (charge over one data edge of the spec's input transition), and the idle leakage (from the
    acceptance bench).
Derived, and stated so in the Liberty's comments and docs/macro.md: the setup, hold,
recovery and removal of the input pins are the register flop's own (its Liberty tables at
the same corner, at CLK slew 0.1 ns into the flop) shifted by the insertion delay:
setup_macro = setup_flop - insertion, hold_macro = hold_flop + insertion (the input wires
are a few um of Metal3/Metal4, whose delay is below a picosecond and is neglected).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .characterize import DELAY_FRAC, SLEW_HI, SLEW_LO, Bench, ramp
from .library import get
from .macro import MacroSpec, macro_dir, ports
from .netlist import subckt_ports
from .sim import CORNERS, header, run_deck
from .spec import spec

MSLEWS = [float(x) for x in spec("macro_characterization.slews_ns")]   # CLK slew (ns)
MLOADS = [float(x) for x in spec("macro_characterization.loads_pf")]   # word-line load (pF)
P = float(spec("clocks.macro_period_ns"))                             # ns
WL_LOAD = float(spec("loads.word_line_pf"))                           # pF
SO_LOAD = float(spec("loads.so_pf"))                                  # pF
DEDGE = ramp(float(spec("clocks.input_transition_ns")))               # 0-100 % of a data edge (ns)
IDLE_NS = float(spec("macro_characterization.idle_ns"))              # idle span after the clock stops


@dataclass
class MacroChar:
    macro: str
    corner: str
    slews: list[float]
    loads: list[float]
    wl: dict[str, list[list[float]]] = field(default_factory=dict)    # cell_rise ... (ns)
    so: dict[str, list[list[float]]] = field(default_factory=dict)
    insertion: list[float] = field(default_factory=list)             # ns per CLK slew
    caps: dict[str, float] = field(default_factory=dict)             # pF
    constraints: dict[str, float] = field(default_factory=dict)      # pin:kind -> ns
    leakage: float = float("nan")                                    # nW, idle, CLK stopped low
    rn_so: dict[str, list[list[float]]] = field(default_factory=dict)  # RN fall -> SO fall (ns)

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True))
        return path

    @staticmethod
    def load(path: Path) -> "MacroChar":
        return MacroChar(**json.loads(path.read_text()))


def _node(p: str) -> str:
    return p.replace("[", "_").replace("]", "")


def _deck(ms: MacroSpec, netlist: Path, corner, cases: list[str], load_wl: float = WL_LOAD) -> str:
    v = corner.vdd
    prt = subckt_ports(netlist.read_text(), ms.name)
    ins = ["CLK", "SI", "SE", "RN"] + ms.flops()
    L = [f"* {ms.name} characterization {corner.label}", header(corner), f".include {netlist.resolve()}",
         f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0"]
    L += [f"V{p} {p} 0 PWL(0 0 1 0)" for p in ins]
    L.append(f"Xdut {' '.join(_node(p) for p in prt)} {ms.name}")
    L += [f"Cw{k} WL_{k} 0 {load_wl}p" for k in range(ms.words)]
    L.append(f"Cso SO 0 {SO_LOAD}p")
    L += [".control", "set noaskquit"] + cases + [".endc", ".end"]
    return "\n".join(L) + "\n"


def _pwl(pts):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def measure(ms: MacroSpec, netlist: Path, corner_name: str, run_dir: Path) -> MacroChar:
    corner = CORNERS[corner_name]
    v = corner.vdd
    ch = MacroChar(ms.name, corner_name, MSLEWS, MLOADS)
    # the reset runs first: the shorter ones, so that a failure shows early
    ch.rn_so = measure_rn_so(ms, netlist, corner, run_dir)
    rn_window = measure_rn_window(ms, netlist, corner, run_dir)
    cases = []
    # address sequence: reset (2 cycles), then load word a (EN=1), then word b, c
    a, b = 0, ms.words - 1          # every address bit changes from a to b: WL[a] falls
    for i, s in enumerate(MSLEWS):
        r = ramp(s)
        edges = [P / 2 + k * P for k in range(6)]
        ck = [(0, 0)]
        for e in edges:
            ck += [(e - r / 2, 0), (e + r / 2, v), (e + P / 2 - r / 2, v), (e + P / 2 + r / 2, 0)]
        rn = [(0, 0), (edges[1] - P / 4, 0), (edges[1] - P / 4 + DEDGE, v)]
        en = [(0, v), (1, v)]
        addr = {}
        for k in range(ms.bits):
            va, vb = (a >> k) & 1, (b >> k) & 1
            addr[f"A{k}"] = [(0, va * v), (edges[2] - P / 4, va * v), (edges[2] - P / 4 + DEDGE, vb * v)]
        # EN toggles low at edge 3 so SO (= the EN bit) falls one edge later
        en = [(0, v), (edges[3] - P / 4, v), (edges[3] - P / 4 + DEDGE, 0)]
        for j, cl in enumerate(MLOADS):
            c = [f"alter @VCLK[pwl] = [ {_pwl(ck)} ]", f"alter @VRN[pwl] = [ {_pwl(rn)} ]",
                 f"alter @VEN[pwl] = [ {_pwl(en)} ]", "alter @VSE[pwl] = [ 0n 0 1n 0 ]",
                 "alter @VSI[pwl] = [ 0n 0 1n 0 ]"]
            c += [f"alter @VA{k}[pwl] = [ {_pwl(addr[f'A{k}'])} ]" for k in range(ms.bits)]
            c += [f"alter Cw{w} {cl:.6g}p" for w in range(ms.words)] + [f"alter Cso {cl:.6g}p"]
            # WL[a] rises after edge 2 (register took a at edge 1), falls after edge 3
            t2, t3 = edges[2], edges[3]
            c += ["tran 5p 12n",
                  f"meas tran tr when v(WL_{a})={DELAY_FRAC * v} rise=1 td={t2 - 0.2:.6g}n",
                  f"meas tran tf when v(WL_{a})={DELAY_FRAC * v} fall=1 td={t3 - 0.2:.6g}n",
                  f"meas tran r2 when v(WL_{a})={SLEW_LO * v} rise=1 td={t2 - 0.2:.6g}n",
                  f"meas tran r8 when v(WL_{a})={SLEW_HI * v} rise=1 td={t2 - 0.2:.6g}n",
                  f"meas tran f8 when v(WL_{a})={SLEW_HI * v} fall=1 td={t3 - 0.2:.6g}n",
                  f"meas tran f2 when v(WL_{a})={SLEW_LO * v} fall=1 td={t3 - 0.2:.6g}n",
                  f"meas tran sr when v(SO)={DELAY_FRAC * v} rise=1 td={edges[1] - 0.2:.6g}n",
                  f"meas tran sf when v(SO)={DELAY_FRAC * v} fall=1 td={edges[3] - 0.2:.6g}n",
                  f"meas tran ci when v(Xdut.CLKR)={DELAY_FRAC * v} rise=1 td={edges[4] - 0.2:.6g}n",
                  f"meas tran s2r when v(SO)={SLEW_LO * v} rise=1 td={edges[1] - 0.2:.6g}n",
                  f"meas tran s8r when v(SO)={SLEW_HI * v} rise=1 td={edges[1] - 0.2:.6g}n",
                  f"meas tran s8f when v(SO)={SLEW_HI * v} fall=1 td={edges[3] - 0.2:.6g}n",
                  f"meas tran s2f when v(SO)={SLEW_LO * v} fall=1 td={edges[3] - 0.2:.6g}n",
                  f"echo R m{i}_{j} $&tr $&tf $&r2 $&r8 $&f8 $&f2 $&sr $&sf $&ci $&s2r $&s8r $&s8f $&s2f",
                  "destroy all"]
            cases += c
    text = _deck(ms, netlist, corner, cases)
    run_deck(text, run_dir, "timing", meas_may_fail=True)
    res = {}
    for line in (run_dir / "timing.log").read_text().splitlines():
        if line.startswith("R "):
            t = line.split()
            res[t[1]] = [float(x) for x in t[2:]]
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    ch.wl = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in keys}
    ch.so = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in keys}
    ch.insertion = [0.0] * len(MSLEWS)
    for i, s in enumerate(MSLEWS):
        edges = [P / 2 + k * P for k in range(6)]
        for j, cl in enumerate(MLOADS):
            r = res.get(f"m{i}_{j}")
            if r is None or min(r) < -1e29:
                raise RuntimeError(f"{ms.name} {corner_name}: timing point slew {s} load {cl} "
                                   f"did not switch (see {run_dir}/timing.log)")
            tr, tf, r2, r8, f8, f2, sr, sf, ci, s2r, s8r, s8f, s2f = r
            ch.wl["cell_rise"][i][j] = tr * 1e9 - edges[2]
            ch.wl["cell_fall"][i][j] = tf * 1e9 - edges[3]
            ch.wl["rise_transition"][i][j] = (r8 - r2) * 1e9
            ch.wl["fall_transition"][i][j] = (f2 - f8) * 1e9
            ch.so["cell_rise"][i][j] = sr * 1e9 - edges[1]
            ch.so["cell_fall"][i][j] = sf * 1e9 - edges[3]
            ch.so["rise_transition"][i][j] = (s8r - s2r) * 1e9
            ch.so["fall_transition"][i][j] = (s2f - s8f) * 1e9
            ch.insertion[i] = ci * 1e9 - edges[4]
    # pin capacitances: charge from each input's source over one data edge
    cases = []
    ins = ["CLK", "SI", "SE", "RN"] + ms.flops()
    for p in ins:
        c = [f"alter @V{q}[pwl] = [ 0n 0 1n 0 ]" for q in ins if q != p]
        c += [f"alter @V{p}[pwl] = [ 0n 0 2n 0 {2 + DEDGE:.6g}n {v} ]", "tran 5p 3n",
              f"meas tran q integ i(V{p}) from=1.9n to=3n", f"echo R c_{p} $&q", "destroy all"]
        cases += c
    run_deck(_deck(ms, netlist, corner, cases), run_dir, "caps", meas_may_fail=True)
    for line in (run_dir / "caps.log").read_text().splitlines():
        if line.startswith("R c_"):
            _, k, q = line.split()
            ch.caps[k[2:]] = abs(float(q)) / v * 1e12
    ch.leakage = measure_leakage(ms, netlist, corner, run_dir)
    derive_constraints(ms, corner_name, ch)
    ch.constraints.update(rn_window)
    return ch


def _clock(v: float, n: int, r: float | None = None) -> tuple[list, list]:
    """CLK points (ns, V) of n cycles, rising edges at P/2 + kP, and the edges."""
    r = ramp(float(spec("clocks.clock_transition_ns"))) if r is None else r
    edges = [P / 2 + k * P for k in range(n)]
    ck = [(0, 0)]
    for e in edges:
        ck += [(e - r / 2, 0), (e + r / 2, v), (e + P / 2 - r / 2, v), (e + P / 2 + r / 2, 0)]
    return ck, edges


def measure_rn_so(ms: MacroSpec, netlist: Path, corner, run_dir: Path) -> dict:
    """The RN -> SO clear arc (ns) over RN slew x SO load: the register holds EN = 1
    (SO high) and RN falls a quarter period before a rising edge (CLK low) or after it
    (CLK high); each table point keeps the later of the two phases (Liberty's
    cell_fall and fall_transition of a `clear` arc)."""
    v = corner.vdd
    ck, edges = _clock(v, 4)
    cases = []
    for i, s in enumerate(MSLEWS):
        r = ramp(s)
        for j, cl in enumerate(MLOADS):
            for ph, t_rn in (("lo", edges[2] - P / 4), ("hi", edges[2] + P / 4)):
                rn = [(0, 0), (edges[0] + P / 4, 0), (edges[0] + P / 4 + DEDGE, v), (t_rn - r / 2, v),
                      (t_rn + r / 2, 0)]
                c = [f"alter @VCLK[pwl] = [ {_pwl(ck)} ]", f"alter @VRN[pwl] = [ {_pwl(rn)} ]",
                     f"alter @VEN[pwl] = [ 0n {v} 1n {v} ]", "alter @VSE[pwl] = [ 0n 0 1n 0 ]",
                     "alter @VSI[pwl] = [ 0n 0 1n 0 ]"]
                c += [f"alter @VA{k}[pwl] = [ 0n 0 1n 0 ]" for k in range(ms.bits)]
                c += [f"alter Cso {cl:.6g}p", f"tran 5p {t_rn + P:.6g}n",
                      f"meas tran trn when v(RN)={DELAY_FRAC * v} fall=1 td={t_rn - r:.6g}n",
                      f"meas tran tso when v(SO)={DELAY_FRAC * v} fall=1 td={t_rn - r:.6g}n",
                      f"meas tran s8 when v(SO)={SLEW_HI * v} fall=1 td={t_rn - r:.6g}n",
                      f"meas tran s2 when v(SO)={SLEW_LO * v} fall=1 td={t_rn - r:.6g}n",
                      f"echo R rn{i}_{j}_{ph} $&trn $&tso $&s8 $&s2", "destroy all"]
                cases += c
    run_deck(_deck(ms, netlist, corner, cases), run_dir, "rn_so", meas_may_fail=True)
    res = {}
    for line in (run_dir / "rn_so.log").read_text().splitlines():
        if line.startswith("R rn"):
            t = line.split()
            res[t[1]] = [float(x) for x in t[2:]]
    out = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in ("cell_fall", "fall_transition")}
    for i, s in enumerate(MSLEWS):
        for j, cl in enumerate(MLOADS):
            for ph in ("lo", "hi"):
                r = res.get(f"rn{i}_{j}_{ph}")
                if r is None or min(r) < -1e29:
                    raise RuntimeError(f"{ms.name} {corner.name}: SO did not clear after RN fell "
                                       f"(RN slew {s}, load {cl}, CLK {ph}; see {run_dir}/rn_so.log)")
                trn, tso, s8, s2 = r
                out["cell_fall"][i][j] = max(out["cell_fall"][i][j], (tso - trn) * 1e9)
                out["fall_transition"][i][j] = max(out["fall_transition"][i][j], (s2 - s8) * 1e9)
    return out


def rn_window_verdict(ms: MacroSpec, t, wl: dict, side: str, edge: float, v: float) -> bool:
    """One RN-assertion run judged (times in ns, wl: word line -> volts): word a = 0 was
    selected before the edge; RN fell before it (side "setup": every word line must be
    low, within tolerances.wl_glitch_frac x VDD, from the edge's first sample point to
    the next edge) or after it (side "hold": word line 0 must stay above the logic-high
    level at both sample points of the cycle, every other within the glitch limit)."""
    import numpy as np
    lim = float(spec("tolerances.wl_glitch_frac")) * v
    hi = float(spec("tolerances.logic_high_frac")) * v
    d = float(spec("tolerances.sample_point_frac")) * P
    t = np.asarray(t)
    e_sample, h_sample = edge + P / 2 - d, edge + P - d
    for k, y in wl.items():
        y = np.asarray(y)
        if side == "setup" or k != 0:
            w = (t >= (e_sample if k == 0 else edge)) & (t <= h_sample)
            if float(y[w].max()) > lim:
                return False
        else:
            if min(float(np.interp(e_sample, t, y)), float(np.interp(h_sample, t, y))) < hi:
                return False
    return True


def measure_rn_window(ms: MacroSpec, netlist: Path, corner, run_dir: Path) -> dict[str, float]:
    """The window around a rising CLK edge in which RN may not fall (ns, from CLK's
    50 % point): RN:assert_setup before it (RN falling earlier clears the word lines
    at this edge) and RN:assert_hold after it (RN falling later leaves the selected
    word line for this cycle and clears it at the next edge), each bisected over
    [0, P/2] in macro_characterization.rn_window_rounds rounds (by count; the bound
    kept is the passing one, so a coarse bisection widens the window). The
    Icarus model's boundary is the edge itself (the predecoders are a latch open
    while CLK is low)."""
    v = corner.vdd
    ck, edges = _clock(v, 5)
    edge = edges[3]
    rounds = int(spec("macro_characterization.rn_window_rounds"))
    tstep = float(spec("macro_characterization.rn_window_tstep_ns"))
    bounds = {"setup": [0.0, P / 2], "hold": [0.0, P / 2]}   # [fails, passes] offsets (ns)
    r = DEDGE
    words = list(range(ms.words))
    for rnd in range(rounds + 1):
        cases = []
        trial = {}
        for side in ("setup", "hold"):
            lo, hi_ = bounds[side]
            x = hi_ if rnd == 0 else (lo + hi_) / 2       # round 0 checks the bound passes
            trial[side] = x
            t_rn = edge - x if side == "setup" else edge + x
            rn = [(0, 0), (edges[0] + P / 4, 0), (edges[0] + P / 4 + r, v), (t_rn - r / 2, v), (t_rn + r / 2, 0)]
            c = [f"alter @VCLK[pwl] = [ {_pwl(ck)} ]", f"alter @VRN[pwl] = [ {_pwl(rn)} ]",
                 f"alter @VEN[pwl] = [ 0n {v} 1n {v} ]", "alter @VSE[pwl] = [ 0n 0 1n 0 ]",
                 "alter @VSI[pwl] = [ 0n 0 1n 0 ]"]
            c += [f"alter @VA{k}[pwl] = [ 0n 0 1n 0 ]" for k in range(ms.bits)]
            c += [f"tran {tstep:.6g}n {edge + P + 0.2:.6g}n",
                  f"wrdata rnw_{side}.txt " + " ".join(f"v(WL_{k})" for k in words), "destroy all"]
            cases += c
        run_deck(_deck(ms, netlist, corner, cases), run_dir, f"rn_window_{rnd}")
        for side in ("setup", "hold"):
            from .sim import read_wrdata
            dd = read_wrdata(run_dir / f"rnw_{side}.txt", [f"WL_{k}" for k in words])
            ok = rn_window_verdict(ms, dd["time"] * 1e9, {k: dd[f"WL_{k}"] for k in words}, side, edge, v)
            if rnd == 0:
                if not ok:
                    raise RuntimeError(f"{ms.name} {corner.name}: RN falling {P / 2} ns "
                                       f"{'before' if side == 'setup' else 'after'} a rising edge already "
                                       f"fails (see {run_dir}); the reset cannot be timed")
                continue
            bounds[side][1 if ok else 0] = trial[side]
    return {"RN:assert_setup": bounds["setup"][1], "RN:assert_hold": bounds["hold"][1]}




def measure_leakage(ms: MacroSpec, netlist: Path, corner, run_dir: Path) -> float:
    """Idle leakage (nW): reset, then word 0 selected (EN = 1) for two cycles, the clock
    stopped low after the second rising edge, the supply current averaged over the last
    third of IDLE_NS."""
    v = corner.vdd
    edges = [P / 2 + k * P for k in range(3)]
    e = float(spec("clocks.clock_transition_ns"))
    ck = [(0, 0)]
    for t in edges:
        ck += [(t, 0), (t + e, v), (t + P / 2, v), (t + P / 2 + e, 0)]
    t_end = edges[-1] + P / 2 + IDLE_NS
    c = [f"alter @VCLK[pwl] = [ {_pwl(ck)} ]",
         f"alter @VRN[pwl] = [ {_pwl([(0, 0), (edges[0] + P / 4, 0), (edges[0] + P / 4 + e, v)])} ]",
         f"alter @VEN[pwl] = [ 0n {v} 1n {v} ]", "alter @VSE[pwl] = [ 0n 0 1n 0 ]",
         "alter @VSI[pwl] = [ 0n 0 1n 0 ]"]
    c += [f"alter @VA{k}[pwl] = [ 0n 0 1n 0 ]" for k in range(ms.bits)]
    c += [f"tran 10p {t_end:.6g}n",
          f"meas tran il avg i(Vvdd) from={t_end - IDLE_NS / 3:.6g}n to={t_end:.6g}n",
          "echo R leak $&il", "destroy all"]
    run_deck(_deck(ms, netlist, corner, c), run_dir, "leakage", meas_may_fail=True)
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R leak "):
            return -float(line.split()[2]) * v * 1e9
    raise RuntimeError(f"{ms.name} {corner.name}: no idle leakage in {run_dir}/leakage.log")


def derive_constraints(ms: MacroSpec, corner_name: str, ch: MacroChar) -> None:
    """Input constraints from the register flop's Liberty at this corner (0.1 ns slews)
    shifted by the measured clock insertion delay (at 0.15 ns CLK slew)."""
    from .views.liberty import lib_path
    from .views.libparse import parse, timing_table
    ff = f"uts_sdffr_{ms.variant}_x1"
    lib = parse(lib_path(corner_name).read_text())
    ins = ch.insertion[1]
    k = 1
    for p_macro, p_ff in [(b, "D") for b in ms.flops()] + [("SI", "SI"), ("SE", "SE")]:
        for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
            vals = [t[k][k] for t in (timing_table(lib, ff, p_ff, ttype, "rise_constraint"),
                                      timing_table(lib, ff, p_ff, ttype, "fall_constraint")) if t]
            if not vals:
                raise RuntimeError(f"{ff}: no {ttype} on {p_ff} in the Liberty")
            ch.constraints[f"{p_macro}:{kind}"] = max(vals) - ins if kind == "setup" else max(vals) + ins
    for kind, ttype in (("recovery", "recovery_rising"), ("removal", "removal_rising")):
        t = timing_table(lib, ff, "RN", ttype, "rise_constraint")
        ch.constraints[f"RN:{kind}"] = t[k][k] - ins if kind == "recovery" else t[k][k] + ins


def char_path(ms: MacroSpec, corner: str) -> Path:
    return macro_dir(ms) / "char" / f"{corner}.json"
