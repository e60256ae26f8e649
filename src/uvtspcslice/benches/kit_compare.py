"""Side-by-side bench: one of our cells and its sg13g2_stdcell counterpart, both
extracted with Magic, in ONE ngspice run per corner with the same input vectors.

  TSPC / dynamic gates  vs the kit gate of the same function where one exists
                        (OR2 -> sg13g2_or2_1, OR4 -> sg13g2_or4_1), else sg13g2_or2_1
                        (ours: CLK->X, kit: inputs->X)
  flip-flops            vs sg13g2_dfrbp_1 (added with the flip-flops)

Per corner: energy per cycle at 500 MHz over every input pair (the function bench's
vector set), the mean delays of every output edge, and leakage per input state at
25 C and 110 C (DC operating points; our dynamic nodes held at their logical
values as in the characterization, with CLK low: the clock-gated idle state).
"""
from __future__ import annotations

import functools
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, pdk
from .. import slice as S
from ..library import CellSpec
from ..logic import evaluate
from ..netlist import precharge_node, subckt_ports
from ..sim import CORNERS, Corner, header, pulse, read_wrdata, run_deck
from ..spec import leak_temps, ns, pf, spec

SLEW = ns("clocks.input_transition_ns")
CLK_SLEW = ns("clocks.clock_transition_ns")
from ..verify.extract import extract
from ..verify.function import Schedule, all_pairs_vectors

HALF = float(spec("thresholds.delay_pct")) / 100     # delays between 50 % points (spec [thresholds])

# kit compositions for our multi-output tiles: (name, {instance: (kit cell, connections)})
# a 2-to-4 predecoder from kit cells: YNi = OR2 of the address literals, as ours
KIT_COMPOSED = {
    "kit_predec2to4": (("A0", "A1", "YN0", "YN1", "YN2", "YN3", "VDD", "VSS"), [
        ("sg13g2_inv_1", {"A": "A0", "Y": "A0N"}),
        ("sg13g2_inv_1", {"A": "A1", "Y": "A1N"}),
        ("sg13g2_or2_1", {"A": "A1", "B": "A0", "X": "YN0"}),
        ("sg13g2_or2_1", {"A": "A1", "B": "A0N", "X": "YN1"}),
        ("sg13g2_or2_1", {"A": "A1N", "B": "A0", "X": "YN2"}),
        ("sg13g2_or2_1", {"A": "A1N", "B": "A0N", "X": "YN3"})]),
}


def kit_peer(spec: CellSpec) -> str:
    fn = spec.name.split("_")[1]            # uts_<function>_...
    if fn == "predec2to4":
        return "kit_predec2to4"
    if spec.kind == "comb":
        return {"uts_wldrv_x2": "sg13g2_inv_2", "uts_wldrv_x4": "sg13g2_inv_4",
                "uts_clkbuf_x4": "sg13g2_buf_4"}[spec.name]
    return {"or2": "sg13g2_or2_1", "or4": "sg13g2_or4_1", "and2": "sg13g2_and2_1"}.get(fn, "sg13g2_or2_1")


# loads the static drivers are sized for (docs/drivers.md): a word line of 32 / 64 bit
# cells, and the decoder's clock spine
COMB_LOAD = {"uts_wldrv_x2": pf("loads.word_line_pf"), "uts_wldrv_x4": pf("loads.word_line_x4_pf"),
             "uts_clkbuf_x4": pf("loads.word_line_x4_pf")}


def transient_comb(spec: CellSpec, ours: Path, peer: str, kitnet: Path, corner: Corner,
                   run_dir: Path) -> tuple[Side, Side]:
    """Both drivers driven by the same 500 MHz square wave into the same load."""
    v = corner.vdd
    load = COMB_LOAD[spec.name]
    po = subckt_ports(ours.read_text(), spec.name)
    pk = subckt_ports(kitnet.read_text(), peer)
    out_k = [p for p in pk if p not in ("A", "VDD", "VSS")][0]
    n_cyc = 6
    t0, t1 = 1.5 * PERIOD, (1.5 + n_cyc - 1) * PERIOD
    lines = [f"* {spec.name} vs {peer}, {corner.label}", header(corner),
             f".include {ours.resolve()}", f".include {kitnet.resolve()}",
             f"Vvdda VDDA 0 DC {v}", f"Vvddk VDDK 0 DC {v}", "Vvss VSS 0 DC 0",
             f"Va A 0 {pulse(v, PERIOD / 4, SLEW, PERIOD)}"]
    mo = {p: p for p in po}
    mo.update({"VDD": "VDDA", "Y": "YA"})
    mk = {p: p for p in pk}
    mk.update({"VDD": "VDDK", out_k: "YK"})
    lines += [f"Xours {' '.join(mo[p] for p in po)} {spec.name}",
              f"Xkit {' '.join(mk[p] for p in pk)} {peer}",
              f"Cla YA 0 {load}", f"Clk YK 0 {load}",
              f".tran 2p {(n_cyc + 1) * PERIOD:.6g}", ".control", "run",
              f"meas tran ea integ i(Vvdda) from={t0:.6g} to={t1:.6g}",
              f"meas tran ek integ i(Vvddk) from={t0:.6g} to={t1:.6g}",
              "echo R $&ea $&ek", "wrdata wave.txt v(A) v(YA) v(YK)", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "compare")
    for line in (run_dir / "compare.log").read_text().splitlines():
        if line.startswith("R "):
            ea, ek = (float(x) for x in line.split()[1:3])
    d = read_wrdata(run_dir / "wave.txt", ["a", "ya", "yk"])
    t = d["time"]
    half = HALF * v
    edges = sorted(_crossings(t, d["a"], half, True) + _crossings(t, d["a"], half, False))

    def mean_delay(out, rising):
        ds = []
        for x in _crossings(t, d[out], half, rising):
            prev = [e for e in edges if e <= x]
            if prev and x > t0:
                ds.append(x - prev[-1])
        return float(np.mean(ds)) * 1e9 if ds else float("nan")

    cycles = (t1 - t0) / PERIOD
    o = Side(spec.name, S.width(spec.sites) * S.HEIGHT, -ea * v / cycles * 1e12,
             mean_delay("ya", True), mean_delay("ya", False))
    k = Side(peer, kit_area(peer), -ek * v / cycles * 1e12, mean_delay("yk", True), mean_delay("yk", False))
    return o, k


def leakage_comb(spec, ours, peer, kitnet, corner, temp, run_dir):
    v = corner.vdd
    c = corner.at(temp)
    po = subckt_ports(ours.read_text(), spec.name)
    pk = subckt_ports(kitnet.read_text(), peer)
    lines = [f"* leakage {spec.name} vs {peer} at {temp} C", header(c),
             f".include {ours.resolve()}", f".include {kitnet.resolve()}", "Vvss VSS 0 DC 0"]
    for n, a in enumerate((0, 1)):
        for side, ports, sub in (("a", po, spec.name), ("k", pk, peer)):
            node = {p: f"{p}_{side}{n}" for p in ports}
            node["VSS"] = "VSS"
            lines += [f"Vdd{side}{n} {node['VDD']} 0 DC {v}", f"Vin{side}{n} {node['A']} 0 DC {a * v}",
                      f"X{side}{n} {' '.join(node[p] for p in ports)} {sub}"]
    lines += [".control", "op"]
    lines += [f"echo R {n} $&vdda{n}#branch $&vddk{n}#branch" for n in range(2)]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, f"leak_{int(temp)}")
    la, lk = {}, {}
    for line in (run_dir / f"leak_{int(temp)}.log").read_text().splitlines():
        if line.startswith("R "):
            _, n, a, k = line.split()
            key = "A" if n == "1" else "!A"
            la[key], lk[key] = -float(a) * v * 1e12, -float(k) * v * 1e12
    return la, lk
LOAD = pf("loads.clocked_bench_pf")
PERIOD = ns("clocks.bench_period_ns")


@dataclass
class Side:
    name: str
    area: float
    energy_per_cycle: float          # pJ
    delay_rise: float                # ns, mean over output rises
    delay_fall: float
    leakage: dict[str, dict[str, float]] = field(default_factory=dict)   # temp -> state -> pW

    def mean_leak(self, temp: str) -> float:
        v = self.leakage[temp]
        return sum(v.values()) / len(v)


@dataclass
class Comparison:
    cell: str
    peer: str
    corner: str
    ours: Side
    kit: Side

    def ratios(self) -> dict[str, float]:
        o, k = self.ours, self.kit
        return {"area": o.area / k.area,
                "delay_rise": o.delay_rise / k.delay_rise,
                "delay_fall": o.delay_fall / k.delay_fall,
                "energy": o.energy_per_cycle / k.energy_per_cycle,
                **{f"leak_{t}": o.mean_leak(t) / k.mean_leak(t) for t in leak_temps()}}


@functools.lru_cache(maxsize=None)
def kit_netlist(peer: str) -> Path:
    """The kit peer's extracted netlist (Magic, from the kit's GDS), extracted once a
    process (the kit does not change under a run)."""
    if peer in KIT_COMPOSED:
        return _composed_netlist(peer)
    return extract(pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds", peer,
                   BUILD / "pex" / peer)


def _composed_netlist(peer: str) -> Path:
    """A subckt of extracted kit cells wired as KIT_COMPOSED says."""
    ports, insts = KIT_COMPOSED[peer]
    cells = sorted({c for c, _ in insts})
    parts = [kit_netlist(c).read_text() for c in cells]
    lines = [f".subckt {peer} {' '.join(ports)}"]
    for k, (c, conn) in enumerate(insts):
        cp = subckt_ports(kit_netlist(c).read_text(), c)
        lines.append(f"X{k} {' '.join(conn.get(p, p) for p in cp)} {c}")
    lines.append(f".ends {peer}")
    path = BUILD / "pex" / peer / f"{peer}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts) + "\n" + "\n".join(lines) + "\n")
    return path


def kit_area(peer: str) -> float:
    if peer in KIT_COMPOSED:
        return sum(kit_area(c) for c, _ in KIT_COMPOSED[peer][1])
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(pdk.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    c = ly.cell(peer)
    b = db.Region(c.begin_shapes_rec(ly.layer(*S.PRBOUNDARY))).bbox()
    return b.width() * b.height() * ly.dbu ** 2


def _crossings(t, y, level, rising):
    s = np.sign(y - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return [t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx]


def transient(spec: CellSpec, ours: Path, peer: str, kitnet: Path, corner: Corner,
              run_dir: Path) -> tuple[Side, Side]:
    v = corner.vdd
    sch = Schedule(PERIOD, all_pairs_vectors(spec.inputs), spec.clock)
    po = subckt_ports(ours.read_text(), spec.name)
    pk = subckt_ports(kitnet.read_text(), peer)
    lines = [f"* {spec.name} vs {peer}, {corner.label}", header(corner),
             f".include {ours.resolve()}", f".include {kitnet.resolve()}",
             f"Vvdda VDDA 0 DC {v}", f"Vvddk VDDK 0 DC {v}", "Vvss VSS 0 DC 0"]
    lines.append(f"Vclk CLK 0 {sch.clock_pwl(v)}")
    for p in spec.inputs:
        lines.append(f"V{p} {p} 0 {sch.input_pwl(p, v)}")
    outs = list(spec.outputs)
    kouts = outs if all(o in pk for o in outs) else ["X"]      # composed peers keep our names
    mo = {p: p for p in po}
    mo.update({"VDD": "VDDA", **{o: f"{o}_A" for o in outs}})
    mk = {p: p for p in pk}
    mk.update({"VDD": "VDDK", **{o: f"{o}_K" for o in kouts}})
    lines += [f"Xours {' '.join(mo[p] for p in po)} {spec.name}",
              f"Xkit {' '.join(mk[p] for p in pk)} {peer}"]
    lines += [f"Cla{o} {o}_A 0 {LOAD}" for o in outs] + [f"Clk{o} {o}_K 0 {LOAD}" for o in kouts]
    n = len(sch.vectors)
    t0, t1 = sch.t_change(1) - PERIOD / 8, sch.t_change(n - 1) + 7 * PERIOD / 8 - PERIOD / 8
    cycles = (t1 - t0) / PERIOD
    lines += [f".tran 2p {sch.t_end:.6g}", ".control", "run",
              f"meas tran ea integ i(Vvdda) from={t0:.6g} to={t1:.6g}",
              f"meas tran ek integ i(Vvddk) from={t0:.6g} to={t1:.6g}",
              "echo R $&ea $&ek",
              "wrdata wave.txt v(CLK) " + " ".join(f"v({o}_A)" for o in outs) + " "
              + " ".join(f"v({o}_K)" for o in kouts) + " " + " ".join(f"v({p})" for p in spec.inputs),
              ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, "compare")
    ea = ek = None
    for line in (run_dir / "compare.log").read_text().splitlines():
        if line.startswith("R "):
            ea, ek = (float(x) for x in line.split()[1:3])
    d = read_wrdata(run_dir / "wave.txt", ["clk"] + [f"{o}_A" for o in outs] +
                    [f"{o}_K" for o in kouts] + list(spec.inputs))
    t = d["time"]
    half = HALF * v
    clk_r = _crossings(t, d["clk"], half, True)
    data_edges = sorted(sum((_crossings(t, d[p], half, r) for p in spec.inputs for r in (True, False)), []))

    def after(events, x):
        prev = [e for e in events if e <= x]
        return x - prev[-1] if prev else None

    def mean_delay(nodes, rising, ref):
        ds = [after(ref, x) for o in nodes for x in _crossings(t, d[o], half, rising) if x > t0]
        ds = [q for q in ds if q is not None]
        return float(np.mean(ds)) * 1e9 if ds else float("nan")

    oa, ok_ = [f"{o}_A" for o in outs], [f"{o}_K" for o in kouts]
    ours_side = Side(spec.name, S.width(spec.sites) * S.HEIGHT, -ea * v / cycles * 1e12,
                     mean_delay(oa, True, clk_r), mean_delay(oa, False, clk_r))
    kit_side = Side(peer, kit_area(peer), -ek * v / cycles * 1e12,
                    mean_delay(ok_, True, data_edges), mean_delay(ok_, False, data_edges))
    return ours_side, kit_side


def leakage(spec: CellSpec, ours: Path, peer: str, kitnet: Path, corner: Corner, temp: float,
            run_dir: Path) -> tuple[dict[str, float], dict[str, float]]:
    """pW per input state (CLK low for ours), both cells, one operating point."""
    v = corner.vdd
    c = corner.at(temp)
    ins = list(spec.inputs)
    po = subckt_ports(ours.read_text(), spec.name)
    pk = subckt_ports(kitnet.read_text(), peer)
    lines = [f"* leakage {spec.name} vs {peer} at {temp} C", header(c),
             f".include {ours.resolve()}", f".include {kitnet.resolve()}", "Vvss VSS 0 DC 0"]
    states = [{p: (n >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)} for n in range(2 ** len(ins))]
    for n, vals in enumerate(states):
        for side, ports, sub in (("a", po, spec.name), ("k", pk, peer)):
            node = {p: f"{p}_{side}{n}" for p in ports}
            node["VSS"] = "VSS"
            lines.append(f"Vdd{side}{n} {node['VDD']} 0 DC {v}")
            for p in ins:
                lines.append(f"V{p}{side}{n} {node[p]} 0 DC {vals[p] * v}")
            if side == "a":
                lines.append(f"Vclk{n} {node['CLK']} 0 DC 0")
                if spec.kind == "logic":                   # TSPC: outputs held, not driven
                    for o, f in spec.funcs.items():
                        lines.append(f"Vfx{o}{n} {node[o]} 0 DC {evaluate(f, vals) * v}")
            lines.append(f"X{side}{n} {' '.join(node[p] for p in ports)} {sub}")
    lines += [".control", "op"]
    lines += [f"echo R {n} $&vdda{n}#branch $&vddk{n}#branch" for n in range(len(states))]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, f"leak_{int(temp)}")
    la, lk = {}, {}
    for line in (run_dir / f"leak_{int(temp)}.log").read_text().splitlines():
        if line.startswith("R "):
            _, n, a, k = line.split()
            vals = states[int(n)]
            key = "&".join(p if vals[p] else f"!{p}" for p in ins)
            la[key], lk[key] = -float(a) * v * 1e12, -float(k) * v * 1e12
    return la, lk


def cell_term(spec: CellSpec) -> str:
    """A cell's own description, as a bench's record takes it (its pins, function, width)."""
    from ..results import short
    return short(repr((spec.name, spec.kind, spec.pins, spec.clock, spec.logic, spec.functions, spec.inputs,
                       spec.outputs, spec.funcs, spec.sites, spec.next_state, spec.clear, spec.preset)))


def input_terms(spec: CellSpec, corner_name: str, ours: Path) -> dict[str, str]:
    """What sets a gate's side-by-side figures (results.bench_terms): our extracted netlist
    and the kit peer's, this module, the logic and netlist readers, the function bench's
    vectors (verify/function.py), the slice (our area), the spec values they read, the
    corner, the toolchain and the cell's description."""
    import sys
    from .. import logic, netlist as netlist_mod, slice as slice_mod
    from ..results import bench_terms
    from ..verify import function
    peer = kit_peer(spec)
    return bench_terms({"": ours, peer: kit_netlist(peer)},
                       [sys.modules[__name__], logic, netlist_mod, function, slice_mod], corner_name,
                       {"cell": cell_term(spec)})


def compare(spec: CellSpec, ours: Path, corner_name: str, run_dir: Path | None = None) -> Comparison:
    peer = kit_peer(spec)
    corner = CORNERS[corner_name]
    run_dir = run_dir or BUILD / "compare" / spec.name / corner_name
    kitnet = kit_netlist(peer)
    comb = spec.kind == "comb"
    o, k = (transient_comb if comb else transient)(spec, ours, peer, kitnet, corner, run_dir)
    for t in leak_temps():             # keys "25", "110": the spec's temperatures as typed
        la, lk = (leakage_comb if comb else leakage)(spec, ours, peer, kitnet, corner, float(t), run_dir)
        o.leakage[t], k.leakage[t] = la, lk
    return Comparison(spec.name, peer, corner_name, o, k)
