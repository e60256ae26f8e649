"""Liberty timing model of a decoder macro, from ngspice runs of the extracted macro.

Measured on the extracted macro:
  * CLK -> WL[i] rise (a newly selected line) and fall (the line it replaces), and
    CLK -> SO, over CLK slew x load (3 x 3): the register first takes an address with
    RN/SE/EN set, then the address changes every cycle;
  * the clock insertion delay from the CLK pin to the register's clock net CLKR (a
    labelled net inside the macro), at each CLK slew;
  * pin capacitances (charge over one data edge of the spec's input transition), and the idle leakage (from the
    acceptance bench).
Derived by the writer (macro_views.derive_constraints), and stated so in the Liberty's
comments and docs/macro.md: the setup, hold, recovery and removal of the input pins are
the register flop's own (its Liberty tables at the same corner, at CLK slew 0.1 ns into
the flop) shifted by the insertion delay: setup_macro = setup_flop - insertion,
hold_macro = hold_flop + insertion (the input wires are a few um of Metal3/Metal4, whose
delay is below a picosecond and is neglected).

The measurement is cut into parts (parts()), each one ngspice process, so that
macro_views.characterize_all runs every part of both macros at every corner side by side;
the record (results/macros/<macro>/<corner>.json) holds the assembled MacroChar.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .characterize import DELAY_FRAC, SLEW_HI, SLEW_LO, ramp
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


def parts(ms: MacroSpec) -> list[str]:
    """The independent parts of a (macro, corner) characterization, each one ngspice
    process (the RN window: its bisection rounds, one after the other): a CLK->WL/SO
    table point, an RN->SO table point (both CLK phases), a side of the RN window, the
    pin capacitances, the idle leakage. Each case of a deck sets every source and load
    itself, so a part run alone gives what it gave inside the whole deck."""
    ij = [(i, j) for i in range(len(MSLEWS)) for j in range(len(MLOADS))]
    return ([f"timing_{i}_{j}" for i, j in ij] + [f"rn_so_{i}_{j}" for i, j in ij]
            + ["rn_window_setup", "rn_window_hold", "caps", "leakage"])


def part_cost(ms: MacroSpec, part: str) -> float:
    """Relative ngspice time of a part (simulated ns of its transients; the RN window's
    rounds run one after the other): the longest run first keeps the cores busy."""
    if part.startswith("rn_window"):
        return (int(spec("macro_characterization.rn_window_rounds")) + 1) * (3.5 * P + 0.2)
    if part.startswith("rn_so"):
        return 2 * (2.75 * P + P)
    if part == "caps":
        return 3.0 * (4 + ms.bits)
    if part == "leakage":
        return (2.5 * P + IDLE_NS) / 2
    return 12.0


def _timing_case(ms: MacroSpec, v: float, i: int, j: int) -> list[str]:
    """One CLK->WL / CLK->SO table point (CLK slew i, load j): reset (2 cycles), then
    word a loaded (EN=1), then word b; every address bit changes from a to b."""
    a, b = 0, ms.words - 1          # every address bit changes from a to b: WL[a] falls
    s, cl = MSLEWS[i], MLOADS[j]
    r = ramp(s)
    edges = [P / 2 + k * P for k in range(6)]
    ck = [(0, 0)]
    for e in edges:
        ck += [(e - r / 2, 0), (e + r / 2, v), (e + P / 2 - r / 2, v), (e + P / 2 + r / 2, 0)]
    rn = [(0, 0), (edges[1] - P / 4, 0), (edges[1] - P / 4 + DEDGE, v)]
    addr = {}
    for k in range(ms.bits):
        va, vb = (a >> k) & 1, (b >> k) & 1
        addr[f"A{k}"] = [(0, va * v), (edges[2] - P / 4, va * v), (edges[2] - P / 4 + DEDGE, vb * v)]
    # EN toggles low at edge 3 so SO (= the EN bit) falls one edge later
    en = [(0, v), (edges[3] - P / 4, v), (edges[3] - P / 4 + DEDGE, 0)]
    c = [f"alter @VCLK[pwl] = [ {_pwl(ck)} ]", f"alter @VRN[pwl] = [ {_pwl(rn)} ]",
         f"alter @VEN[pwl] = [ {_pwl(en)} ]", "alter @VSE[pwl] = [ 0n 0 1n 0 ]",
         "alter @VSI[pwl] = [ 0n 0 1n 0 ]"]
    c += [f"alter @VA{k}[pwl] = [ {_pwl(addr[f'A{k}'])} ]" for k in range(ms.bits)]
    c += [f"alter Cw{w} {cl:.6g}p" for w in range(ms.words)] + [f"alter Cso {cl:.6g}p"]
    # WL[a] rises after edge 2 (register took a at edge 1), falls after edge 3
    t2, t3 = edges[2], edges[3]
    return c + ["tran 5p 12n",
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


def _echoed(log: Path, prefix: str) -> dict[str, list[float]]:
    """The `echo R <tag> <values>` lines of a log whose tag starts with prefix."""
    res = {}
    for line in log.read_text().splitlines():
        if line.startswith(f"R {prefix}"):
            t = line.split()
            res[t[1]] = [float(x) for x in t[2:]]
    return res


def measure_part(ms: MacroSpec, netlist: Path, corner_name: str, part: str, run_dir: Path) -> dict:
    """One part of parts(ms), run in run_dir; its raw figures (what assemble reads)."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    if part.startswith("timing_"):
        i, j = (int(x) for x in part.split("_")[1:])
        run_deck(_deck(ms, netlist, corner, _timing_case(ms, v, i, j)), run_dir, "timing", meas_may_fail=True)
        r = _echoed(run_dir / "timing.log", f"m{i}_{j}").get(f"m{i}_{j}")
        if r is None or len(r) != 13 or min(r) < -1e29:
            raise RuntimeError(f"{ms.name} {corner_name}: timing point slew {MSLEWS[i]} load {MLOADS[j]} "
                               f"did not switch (see {run_dir}/timing.log)")
        return {"m": r}
    if part.startswith("rn_so_"):
        i, j = (int(x) for x in part.split("_")[2:])
        return measure_rn_so(ms, netlist, corner, run_dir, [(i, j)])[f"{i}_{j}"]
    if part.startswith("rn_window_"):
        side = part[len("rn_window_"):]
        key = {"setup": "RN:assert_setup", "hold": "RN:assert_hold"}[side]
        return {key: measure_rn_window(ms, netlist, corner, run_dir, sides=(side,))[key]}
    if part == "caps":
        return measure_caps(ms, netlist, corner, run_dir)
    if part == "leakage":
        return {"leakage": measure_leakage(ms, netlist, corner, run_dir)}
    raise ValueError(f"no part {part!r} of a macro characterization (parts: {', '.join(parts(ms))})")


def assemble(ms: MacroSpec, corner_name: str, got: dict[str, dict]) -> MacroChar:
    """The macro's measured characterization from its parts' figures (every part of
    parts(ms) must be there): the tables, the insertion delay, the RN->SO arc (the later
    CLK phase at each point), the RN window, the capacitances, the leakage. The input
    pins' setup/hold/recovery/removal are derived by the writer (macro_views.load_char)."""
    missing = [p_ for p_ in parts(ms) if p_ not in got]
    if missing:
        raise RuntimeError(f"{ms.name} {corner_name}: parts not measured: {', '.join(missing)}")
    ch = MacroChar(ms.name, corner_name, MSLEWS, MLOADS)
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    ch.wl = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in keys}
    ch.so = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in keys}
    ch.insertion = [0.0] * len(MSLEWS)
    ch.rn_so = {k: [[0.0] * len(MLOADS) for _ in MSLEWS] for k in ("cell_fall", "fall_transition")}
    edges = [P / 2 + k * P for k in range(6)]
    for i in range(len(MSLEWS)):
        for j in range(len(MLOADS)):
            tr, tf, r2, r8, f8, f2, sr, sf, ci, s2r, s8r, s8f, s2f = got[f"timing_{i}_{j}"]["m"]
            ch.wl["cell_rise"][i][j] = tr * 1e9 - edges[2]
            ch.wl["cell_fall"][i][j] = tf * 1e9 - edges[3]
            ch.wl["rise_transition"][i][j] = (r8 - r2) * 1e9
            ch.wl["fall_transition"][i][j] = (f2 - f8) * 1e9
            ch.so["cell_rise"][i][j] = sr * 1e9 - edges[1]
            ch.so["cell_fall"][i][j] = sf * 1e9 - edges[3]
            ch.so["rise_transition"][i][j] = (s8r - s2r) * 1e9
            ch.so["fall_transition"][i][j] = (s2f - s8f) * 1e9
            ch.insertion[i] = ci * 1e9 - edges[4]
            rn = got[f"rn_so_{i}_{j}"]
            ch.rn_so["cell_fall"][i][j] = rn["cell_fall"]
            ch.rn_so["fall_transition"][i][j] = rn["fall_transition"]
    ch.caps = dict(got["caps"])
    ch.leakage = got["leakage"]["leakage"]
    ch.constraints = {**got["rn_window_setup"], **got["rn_window_hold"]}
    return ch


def measure(ms: MacroSpec, netlist: Path, corner_name: str, run_dir: Path) -> MacroChar:
    """Every part of parts(ms), one after the other (each in run_dir/<part>/), assembled
    (macro_views.characterize_all runs the parts side by side instead)."""
    return assemble(ms, corner_name, {p_: measure_part(ms, netlist, corner_name, p_, run_dir / p_)
                                      for p_ in parts(ms)})


def measure_caps(ms: MacroSpec, netlist: Path, corner, run_dir: Path) -> dict[str, float]:
    """Pin capacitances (pF): the charge from each input's source over one data edge."""
    v = corner.vdd
    cases = []
    ins = ["CLK", "SI", "SE", "RN"] + ms.flops()
    for p in ins:
        c = [f"alter @V{q}[pwl] = [ 0n 0 1n 0 ]" for q in ins if q != p]
        c += [f"alter @V{p}[pwl] = [ 0n 0 2n 0 {2 + DEDGE:.6g}n {v} ]", "tran 5p 3n",
              f"meas tran q integ i(V{p}) from=1.9n to=3n", f"echo R c_{p} $&q", "destroy all"]
        cases += c
    run_deck(_deck(ms, netlist, corner, cases), run_dir, "caps", meas_may_fail=True)
    caps = {}
    for k, q in _echoed(run_dir / "caps.log", "c_").items():
        caps[k[2:]] = abs(q[0]) / v * 1e12
    missing = [p for p in ins if p not in caps]
    if missing or any(abs(q) >= 1e17 for q in caps.values()):
        raise RuntimeError(f"{ms.name} {corner.name}: no pin capacitance of {missing or 'a pin'} "
                           f"(see {run_dir}/caps.log)")
    return caps


def _clock(v: float, n: int, r: float | None = None) -> tuple[list, list]:
    """CLK points (ns, V) of n cycles, rising edges at P/2 + kP, and the edges."""
    r = ramp(float(spec("clocks.clock_transition_ns"))) if r is None else r
    edges = [P / 2 + k * P for k in range(n)]
    ck = [(0, 0)]
    for e in edges:
        ck += [(e - r / 2, 0), (e + r / 2, v), (e + P / 2 - r / 2, v), (e + P / 2 + r / 2, 0)]
    return ck, edges


def measure_rn_so(ms: MacroSpec, netlist: Path, corner, run_dir: Path, points=None) -> dict:
    """The RN -> SO clear arc (ns) at the table points (i, j) of RN slew x SO load
    (default: every one): the register holds EN = 1 (SO high) and RN falls a quarter
    period before a rising edge (CLK low) or after it (CLK high); each point keeps the
    later of the two phases (Liberty's cell_fall and fall_transition of a `clear` arc).
    Returns {"i_j": {"cell_fall": ns, "fall_transition": ns}}."""
    v = corner.vdd
    ck, edges = _clock(v, 4)
    points = points or [(i, j) for i in range(len(MSLEWS)) for j in range(len(MLOADS))]
    cases = []
    for i, j in points:
        s, cl = MSLEWS[i], MLOADS[j]
        r = ramp(s)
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
    res = _echoed(run_dir / "rn_so.log", "rn")
    out = {}
    for i, j in points:
        cf = ft = 0.0
        for ph in ("lo", "hi"):
            r = res.get(f"rn{i}_{j}_{ph}")
            if r is None or len(r) != 4 or min(r) < -1e29:
                raise RuntimeError(f"{ms.name} {corner.name}: SO did not clear after RN fell "
                                   f"(RN slew {MSLEWS[i]}, load {MLOADS[j]}, CLK {ph}; see {run_dir}/rn_so.log)")
            trn, tso, s8, s2 = r
            cf = max(cf, (tso - trn) * 1e9)
            ft = max(ft, (s2 - s8) * 1e9)
        out[f"{i}_{j}"] = {"cell_fall": cf, "fall_transition": ft}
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


def measure_rn_window(ms: MacroSpec, netlist: Path, corner, run_dir: Path,
                      sides: tuple[str, ...] = ("setup", "hold")) -> dict[str, float]:
    """The window around a rising CLK edge in which RN may not fall (ns, from CLK's
    50 % point): RN:assert_setup before it (RN falling earlier clears the word lines
    at this edge) and RN:assert_hold after it (RN falling later leaves the selected
    word line for this cycle and clears it at the next edge), each bisected over
    [0, P/2] in macro_characterization.rn_window_rounds rounds (by count; the bound
    kept is the passing one, so a coarse bisection widens the window). The
    Icarus model's boundary is the edge itself (the predecoders are a latch open
    while CLK is low). sides: the sides to bisect (each side's trials are independent of
    the other's; one deck a round holds a trial of each side given)."""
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
        for side in sides:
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
        for side in sides:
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
    return {f"RN:assert_{side}": bounds[side][1] for side in sides}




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
