"""Side-by-side bench of a TSPC flip-flop and sg13g2_dfrbp_1, both extracted with Magic.

One ngspice run per corner drives both flops from the same 500 MHz clock and the same
D with 10 % activity (D toggles every fifth cycle: one data edge per ten cycles... two
per twenty), 5 fF on each Q; our other pins hold their enabling values (RN = SN = 1,
E = 1, SE = 0), the kit's RESET_B = 1. Measured there: energy per cycle and the mean
clock-to-Q of every Q edge. Setup, hold and clock-pin capacitance of both flops are
measured by the same constraint and capacitance benches (characterize_ff) run on each
extracted netlist; leakage is the mean over the static states (ours as in the
characterization; the kit flop, static CMOS, from plain operating points).
"""
from __future__ import annotations

import itertools
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD
from .. import slice as S
from ..characterize import CSLEWS, LOADS, SLEWS, Char
from ..characterize_ff import data_pins, inactive, load_vector, measure_caps, measure_constraints
from ..library import CellSpec
from ..netlist import subckt_ports
from ..sim import CORNERS, Corner, header, pulse, pwl, read_wrdata, run_deck
from ..spec import ns
from .kit_compare import CLK_SLEW, HALF, LOAD, SLEW, _crossings, kit_area, kit_netlist

PEER = "sg13g2_dfrbp_1"
PEER_SPEC = CellSpec(PEER, 0, None, "ff", ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"),
                     clock="CLK", functions=(("Q", "IQ"), ("Q_N", "IQN")), next_state="D",
                     clear="!RESET_B")
PERIOD = ns("clocks.bench_period_ns")
CYCLES = 40
ACTIVITY_EVERY = 5          # D changes every 5th cycle: 10 % of the cycles have a Q edge


@dataclass
class FlopSide:
    name: str
    area: float
    energy_per_cycle: float      # pJ
    clk_to_q: float              # ns, mean over Q edges
    setup: float                 # ns, worst of rise/fall at 0.1 ns slews
    hold: float
    clk_cap: float               # pF
    leakage: float               # pW, mean over states


@dataclass
class FlopComparison:
    cell: str
    peer: str
    corner: str
    ours: FlopSide
    kit: FlopSide

    def ratios(self) -> dict[str, float]:
        o, k = self.ours, self.kit
        return {"area": o.area / k.area, "clk_to_q": o.clk_to_q / k.clk_to_q,
                "energy": o.energy_per_cycle / k.energy_per_cycle,
                "clk_cap": o.clk_cap / k.clk_cap, "leakage": o.leakage / k.leakage}


def transient(spec: CellSpec, ours: Path, kitnet: Path, corner: Corner, run_dir: Path):
    v = corner.vdd
    po = subckt_ports(ours.read_text(), spec.name)
    pk = subckt_ports(kitnet.read_text(), PEER)
    d_t, d_v = [0.0], [0.0]
    val = 0
    for k in range(1, CYCLES + 1):
        if k % ACTIVITY_EVERY == 0:
            t = k * PERIOD + PERIOD / 4
            d_t += [t, t + SLEW]
            d_v += [val * v, (1 - val) * v]
            val = 1 - val
    from ..characterize_ff import delay_pin
    pin, _, assign = delay_pin(spec)              # D, with the others letting it through
    if pin != "D":
        raise ValueError(f"{spec.name}: the comparison drives D, but {pin} decides Q")
    en = {**inactive(spec), **assign}
    lines = [f"* {spec.name} vs {PEER}, {corner.label}", header(corner),
             f".include {ours.resolve()}", f".include {kitnet.resolve()}",
             f"Vvdda VDDA 0 DC {v}", f"Vvddk VDDK 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Vclk CLK 0 {pulse(v, PERIOD / 2, CLK_SLEW, PERIOD)}",
             f"Vd D 0 {pwl(d_t, d_v)}", f"Vrb RB 0 DC {v}"]
    lines += [f"V{p} {p}_A 0 DC {x * v}" for p, x in en.items()]
    mo = {p: (f"{p}_A" if p in en else p) for p in po}
    mo.update({"VDD": "VDDA", "Q": "QA"})
    mk = {p: p for p in pk}
    mk.update({"VDD": "VDDK", "Q": "QK", "Q_N": "QNK", "RESET_B": "RB"})
    lines += [f"Xours {' '.join(mo[p] for p in po)} {spec.name}",
              f"Xkit {' '.join(mk[p] for p in pk)} {PEER}", f"Cqa QA 0 {LOAD}", f"Cqk QK 0 {LOAD}"]
    t0, t1 = 2 * PERIOD, (CYCLES + 2) * PERIOD
    lines += [f".tran 2p {t1 + PERIOD:.6g}", ".control", "run",
              f"meas tran ea integ i(Vvdda) from={t0:.6g} to={t1:.6g}",
              f"meas tran ek integ i(Vvddk) from={t0:.6g} to={t1:.6g}",
              "echo R $&ea $&ek", "wrdata wave.txt v(CLK) v(QA) v(QK)", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "compare")
    for line in (run_dir / "compare.log").read_text().splitlines():
        if line.startswith("R "):
            ea, ek = (float(x) for x in line.split()[1:3])
    d = read_wrdata(run_dir / "wave.txt", ["clk", "qa", "qk"])
    t = d["time"]
    clk_r = _crossings(t, d["clk"], HALF * v, True)

    def c2q(q):
        ds = []
        for x in _crossings(t, d[q], HALF * v, True) + _crossings(t, d[q], HALF * v, False):
            prev = [e for e in clk_r if e <= x]
            if prev and x > t0:
                ds.append(x - prev[-1])
        return float(np.mean(ds)) * 1e9 if ds else float("nan")

    cyc = (t1 - t0) / PERIOD
    return (-ea * v / cyc * 1e12, c2q("qa")), (-ek * v / cyc * 1e12, c2q("qk"))


def kit_leakage(kitnet: Path, corner: Corner, run_dir: Path) -> float:
    """Mean leakage (pW) of the kit flop over D, RESET_B, CLK and Q."""
    v = corner.vdd
    pk = subckt_ports(kitnet.read_text(), PEER)
    lines = [f"* leakage {PEER} {corner.label}", header(corner), f".include {kitnet.resolve()}",
             "Vvss VSS 0 DC 0"]
    sts = list(itertools.product((0, 1), repeat=3))
    for n, (clk, dd, rb) in enumerate(sts):
        node = {p: f"{p}_{n}" for p in pk}
        node["VSS"] = "VSS"
        lines += [f"Vdd{n} {node['VDD']} 0 DC {v}", f"Vc{n} {node['CLK']} 0 DC {clk * v}",
                  f"Vd{n} {node['D']} 0 DC {dd * v}", f"Vr{n} {node['RESET_B']} 0 DC {rb * v}",
                  f"X{n} {' '.join(node[p] for p in pk)} {PEER}"]
    lines += [".control", "op"] + [f"echo R {n} $&vdd{n}#branch" for n in range(len(sts))]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "kit_leak")
    vals = [-float(l.split()[2]) * v * 1e12 for l in (run_dir / "kit_leak.log").read_text().splitlines()
            if l.startswith("R ")]
    return sum(vals) / len(vals)


def _constraints(spec: CellSpec, net: Path, corner: Corner, run_dir: Path) -> tuple[float, float, float]:
    ch = Char(spec.name, corner.name, corner.vdd, corner.temp, SLEWS, LOADS, CSLEWS)
    measure_caps(spec, net, corner, run_dir, ch)
    measure_constraints(spec, net, corner, run_dir, ch)
    k = 1
    setup = max(v[k][k] for key, v in ch.constraints.items() if key.startswith("D:setup"))
    hold = max(v[k][k] for key, v in ch.constraints.items() if key.startswith("D:hold"))
    c = ch.caps[spec.clock]
    return setup, hold, (c["rise"] + c["fall"]) / 2


def compare(spec: CellSpec, ours: Path, corner_name: str, ours_char: Char,
            run_dir: Path | None = None) -> FlopComparison:
    corner = CORNERS[corner_name]
    run_dir = run_dir or BUILD / "compare" / spec.name / corner_name
    run_dir.mkdir(parents=True, exist_ok=True)
    kitnet = kit_netlist(PEER)
    (ea, qa), (ek, qk) = transient(spec, ours, kitnet, corner, run_dir)
    k = 1
    setup = max(v[k][k] for key, v in ours_char.constraints.items() if key.startswith("D:setup"))
    hold = max(v[k][k] for key, v in ours_char.constraints.items() if key.startswith("D:hold"))
    c = ours_char.caps[spec.clock]
    leak = sum(ours_char.leakage.values()) / len(ours_char.leakage)
    o = FlopSide(spec.name, S.width(spec.sites) * S.HEIGHT, ea, qa, setup, hold,
                 (c["rise"] + c["fall"]) / 2, leak)
    ks, kh, kc, kl = stored_kit_figures(corner_name)
    kk = FlopSide(PEER, kit_area(PEER), ek, qk, ks, kh, kc, kl)
    return FlopComparison(spec.name, PEER, corner_name, o, kk)


def input_terms(spec: CellSpec, corner_name: str, ours: Path, char_hash: str, kit_hash: str) -> dict[str, str]:
    """What sets a flop's side-by-side figures: both extracted netlists, this module and
    the code it measures with (kit_compare.py, characterize.py, characterize_ff.py, the
    logic and netlist readers, the slice), the spec values they read, the corner, the
    toolchain, the cell's description, and the two records it reads: the flop's
    characterization (its setup, hold, CLK capacitance and leakage) and the kit flop's
    figures."""
    import sys
    from .. import characterize, characterize_ff, logic, netlist as netlist_mod, slice as slice_mod
    from ..results import bench_terms
    from . import kit_compare
    return bench_terms({"": ours, PEER: kit_netlist(PEER)},
                       [sys.modules[__name__], kit_compare, characterize, characterize_ff, logic, netlist_mod,
                        slice_mod], corner_name,
                       {"cell": kit_compare.cell_term(spec), "record cells": char_hash, "record kit flop": kit_hash})


def kit_terms(corner_name: str) -> dict[str, str]:
    """What sets the kit flop's figures: its extracted netlist, the code that measures
    them (this module, kit_compare.py, characterize.py, characterize_ff.py, the logic and
    netlist readers), the spec values they read, the corner and the toolchain."""
    import sys
    from .. import characterize, characterize_ff, logic, netlist as netlist_mod
    from ..results import bench_terms, short
    from . import kit_compare
    return bench_terms({PEER: kit_netlist(PEER)},
                       [sys.modules[__name__], kit_compare, characterize, characterize_ff, logic, netlist_mod],
                       corner_name, {"cell": short(repr(PEER_SPEC))})


FIGURES = ("setup_ns", "hold_ns", "clk_cap_pf", "leakage_pw")


def kit_figures(corner_name: str, run: dict | None = None, root: Path | None = None,
                fresh: bool = False) -> tuple[float, float, float, float]:
    """Setup, hold, CLK capacitance and mean leakage of the kit flop at a corner, measured
    once and stored (results/compare/sg13g2_dfrbp_1/<corner>.json), shared by every
    flop's page; a stored record of other terms is measured again (and any, if fresh)."""
    from .. import results
    from ..runstamp import command, stamp
    corner = CORNERS[corner_name]
    terms = kit_terms(corner_name)
    if not fresh and results.stored_hash("compare", PEER, corner_name, root) == results.hash_of(terms):
        d = results.read("compare", PEER, corner_name, root)["data"]
        return tuple(float(d[k]) for k in FIGURES)
    run_dir = BUILD / "compare" / PEER / corner_name
    run_dir.mkdir(parents=True, exist_ok=True)
    kitnet = kit_netlist(PEER)
    ks, kh, kc = _constraints(PEER_SPEC, kitnet, corner, run_dir)
    out = (ks, kh, kc, kit_leakage(kitnet, corner, run_dir))
    results.write("compare", PEER, corner_name, terms, run or stamp(command()), dict(zip(FIGURES, out)), root)
    return out


def stored_kit_figures(corner_name: str, root: Path | None = None) -> tuple[float, float, float, float]:
    """The kit flop's stored figures (a missing or unreadable record raises ResultError)."""
    from .. import results
    d = results.read("compare", PEER, corner_name, root)["data"]
    if set(d) != set(FIGURES):
        raise results.ResultError(f"{results.path('compare', PEER, corner_name, root)}: holds {sorted(d)}, "
                                  f"not {', '.join(FIGURES)}; run `make views`")
    return tuple(float(d[k]) for k in FIGURES)
