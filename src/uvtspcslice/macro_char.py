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
    return ch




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
