"""DC tests of the cells without logic.

- tie cells: the extracted netlist in ngspice at tt and ss; the output must sit within
  TIE_TOL of its rail unloaded and while sourcing/sinking TIE_LOAD.
- tap and fill cells: connectivity read from the layout with klayout.db's
  LayoutToNetlist: VDD and VSS are separate nets; in a tap, the NWell is on VDD
  and the p+ substrate tie on VSS. A fill has no contacts, so its well is on VDD
  only through an abutting cell: checked on a row tap | fill | tap.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..library import CellSpec
from ..netlist import subckt_ports
from ..sim import CORNERS, header, run_deck
from ..spec import spec
from .. import slice as S

TIE_TOL = float(spec("tolerances.tie_level_v"))     # V from the rail
TIE_LOAD = float(spec("tolerances.tie_load_a"))     # A drawn from the output


@dataclass
class DcResult:
    cell: str
    what: str
    ok: bool
    detail: str


def tie_levels(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path) -> DcResult:
    corner = CORNERS[corner_name]
    out = spec.outputs[0]
    high = out == "HI"
    ports = subckt_ports(netlist.read_text(), spec.name)
    v = corner.vdd
    out2 = out + "2"
    # the load pulls the second instance's output towards the other rail
    iload = f"Iload {out2} 0 DC {TIE_LOAD}" if high else f"Iload VDD {out2} DC {TIE_LOAD}"
    deck = "\n".join([
        f"* {spec.name} DC, {corner.label}", header(corner), f".include {netlist.resolve()}",
        f"Vvdd VDD 0 DC {v}", "Vvss VSS 0 DC 0",
        f"Xdut {' '.join(ports)} {spec.name}",
        f"Xdut2 {' '.join(p if p != out else out2 for p in ports)} {spec.name}",
        iload,
        ".control", "op",
        f"echo RESULT $&v({out}) $&v({out2})",
        ".endc", ".end"]) + "\n"
    run_deck(deck, run_dir)
    text = (run_dir / "bench.log").read_text()
    vals = None
    for line in text.splitlines():
        if line.startswith("RESULT"):
            vals = [float(x) for x in line.split()[1:3]]
    if vals is None:
        return DcResult(spec.name, f"tie level {corner_name}", False, "no result in log")
    target = v if high else 0.0
    ok = tie_level_ok(vals, target)
    return DcResult(spec.name, f"tie level {corner_name}", ok,
                    f"{out}={vals[0]:.4f} V unloaded, {vals[1]:.4f} V at {TIE_LOAD*1e6:g} uA "
                    f"(limit {TIE_TOL*1000:.0f} mV from {target:.2f} V)")


def _l2n(layout: db.Layout, cell: db.Cell) -> db.LayoutToNetlist:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def reg(l, d, name):
        return l2n.make_layer(layout.layer(l, d), name)

    nwell = reg(31, 0, "nwell")
    activ = reg(1, 0, "activ")
    psd = reg(14, 0, "psd")
    cont = reg(6, 0, "cont")
    m1 = reg(8, 0, "m1")
    m1t = l2n.make_text_layer(layout.layer(*S.M1_TEXT), "m1t")
    ntie = (activ & nwell) - psd
    ptie = (activ & psd) - nwell
    l2n.register(ntie, "ntie")
    l2n.register(ptie, "ptie")
    for a, b in ((nwell, ntie), (ntie, cont), (ptie, cont), (cont, m1), (m1, m1t)):
        l2n.connect(a, b)
    for lay in (nwell, ntie, ptie, cont, m1):
        l2n.connect(lay)
    l2n.extract_netlist()
    l2n._keep = (nwell, ntie, ptie, m1, m1t)
    return l2n


def connectivity(layout: db.Layout, cell: db.Cell) -> dict[str, set[str]]:
    """{net name: set of layer kinds on it} for the labelled nets of the cell."""
    l2n = _l2n(layout, cell)
    nwell, ntie, ptie, m1, _ = l2n._keep
    circ = l2n.netlist().circuit_by_name(cell.name)
    out: dict[str, set[str]] = {}
    for net in circ.each_net():
        kinds = set()
        for name, lay in (("nwell", nwell), ("ntie", ntie), ("ptie", ptie), ("m1", m1)):
            if not l2n.shapes_of_net(net, lay, True).is_empty():
                kinds.add(name)
        out.setdefault(net.expanded_name(), set()).update(kinds)
    return out


def tie_level_ok(levels: list[float], target: float, tol: float = TIE_TOL) -> bool:
    """Every level (unloaded, loaded) within tol of the rail the tie holds (target)."""
    return all(abs(x - target) <= tol for x in levels)


def tap_terms(nets: dict[str, set[str]]) -> list[str]:
    """What a tap's connectivity lacks or has wrong (empty: it passes): the NWell and the
    n+ tie on the VDD net, the p+ tie on the VSS net, and neither rail holding the other's."""
    vdd, vss = nets.get("VDD", set()), nets.get("VSS", set())
    bad = [f"no {k} on VDD" for k in ("nwell", "ntie") if k not in vdd]
    bad += ["no ptie on VSS"] if "ptie" not in vss else []
    bad += [f"{k} on VSS" for k in ("nwell", "ntie") if k in vss]
    bad += ["ptie on VDD"] if "ptie" in vdd else []
    return bad


def tap_check(layout: db.Layout, cell: db.Cell) -> DcResult:
    nets = connectivity(layout, cell)
    bad = tap_terms(nets)
    return DcResult(cell.name, "tap connectivity", not bad,
                    f"VDD net: {sorted(nets.get('VDD', set()))}; VSS net: {sorted(nets.get('VSS', set()))}"
                    + (f"; {', '.join(bad)}" if bad else ""))


def fill_row_terms(nets: dict[str, set[str]]) -> list[str]:
    """What a tap|fill|tap row's connectivity lacks or has wrong (empty: it passes): the
    NWell on VDD, one NWell net only, the p+ tie on VSS and not on VDD."""
    vdd, vss = nets.get("VDD", set()), nets.get("VSS", set())
    nwell_nets = [n for n, k in nets.items() if "nwell" in k]
    bad = [] if "nwell" in vdd else ["no nwell on VDD"]
    bad += [] if len(nwell_nets) == 1 else [f"{len(nwell_nets)} NWell nets"]
    bad += [] if "ptie" in vss else ["no ptie on VSS"]
    bad += ["ptie on VDD"] if "ptie" in vdd else []
    return bad


def fill_row_check(spec: CellSpec) -> DcResult:
    """A fill between two taps: one VDD net holding the (merged) NWell and the n+ tie,
    one VSS net holding the p+ tie, and the two apart."""
    from ..build import draw_row
    from ..library import get
    ly = db.Layout()
    ly.dbu = 0.001
    top = draw_row(f"row_{spec.name}", [get("uts_tap"), spec, get("uts_tap")], ly)
    flat = ly.create_cell(f"flat_{spec.name}")
    flat.copy_tree(top)
    flat.flatten(True)
    nets = connectivity(ly, flat)
    vdd, vss = nets.get("VDD", set()), nets.get("VSS", set())
    nwell_nets = [n for n, k in nets.items() if "nwell" in k]
    ok = not fill_row_terms(nets)
    return DcResult(spec.name, "fill row connectivity", ok,
                    f"tap|{spec.name}|tap: VDD {sorted(vdd)}, VSS {sorted(vss)}, "
                    f"{len(nwell_nets)} NWell net(s)")
