"""Source/drain diffusion of each schematic net, and the spacing between storage nodes.

Everything here is klayout.db, independent of Magic and of the kit's LVS deck (only the
layer numbers come from `uvtspcslice.layout.gds_layers`):

1. The GDS is read once; the cell is copied flat into a layout of its own.
2. A `LayoutToNetlist` (deep mode) extracts MOS4 devices, with the derivations of the
   kit's LVS deck (general_derivations.lvs), lv devices only:
     nactiv = Activ not pSD                  pactiv = Activ and pSD
     ngate  = nactiv and GatPoly not NWell   pgate  = pactiv and GatPoly and NWell
              (both not ThickGateOx)
     nsd    = nactiv not NWell, interacting ngate, not ngate     -> sg13_lv_nmos S/D
     psd    = pactiv and NWell, interacting pgate, not pgate     -> sg13_lv_pmos S/D
     ntap   = nactiv and NWell not GatPoly   ptap = pactiv and pwell not GatPoly
     pwell  = (cell extent) not NWell        bulk: NMOS pwell, PMOS NWell
   connectivity nsd/psd/ntap/ptap/GatPoly - Cont - Metal1 - Via1 - Metal2 - ... - Metal5,
   pwell - ptap, NWell - ntap, nsd|psd abutting ptap|ntap (salicide), port labels from the
   texts on Metal1.text (8/25) and on the metal pin layers.
3. The extracted netlist is compared with the cell's schematic (netlists/; read with
   `NetlistSpiceReader`; both simplified, parallel devices combined, series devices
   kept) by `NetlistComparer`; its cross reference names each layout net by its schematic
   net. A mismatch raises ValueError naming the cell and the first unmatched net/device.
   Nets the comparer can only pair by symmetry (MatchWithWarning, e.g. two identical
   parallel stacks) are named as it pairs them.

A net's diffusion is the S/D Activ of the transistors on it (nsd + psd: Activ minus
GatPoly), taps excluded. A net between two gates on one Activ strip with no contact
(e.g. N3 between MN2 and MN3) is a net like any other and gets its diffusion.

Distances are exact Euclidean edge-to-edge distances between the polygons (the minimum
over all pairs of boundary segments of the segment-to-segment distance; 0 where the
polygons touch or overlap). It is the value KLayout's `separation_check` with
`Metrics.Euclidian` reports, without its rounding to whole database units.
"""
from __future__ import annotations

import math
import os
import re
import tempfile
from pathlib import Path

import klayout.db as db

from ..layout import gds_layers

_LV_NMOS = "sg13_lv_nmos"
_LV_PMOS = "sg13_lv_pmos"
_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
_VIAS = ("Via1", "Via2", "Via3", "Via4")
_FIX = "re-run LVS (`make lvs`) and fix the layout or the schematic until they match"


# -- reading -----------------------------------------------------------------------------
def _read_cell(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """The GDS read once; the cell flattened into a layout of its own."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(
            f"{cell}: GDS {gds} does not exist; build it (`make gds`, or "
            f"uvtspcslice.build.build_cell) or pass the path of the GDS that holds {cell}")
    src = db.Layout()
    src.read(str(gds))
    if not src.has_cell(cell):
        names = sorted(c.name for c in src.each_cell())
        shown = ", ".join(names[:12]) + (" ..." if len(names) > 12 else "")
        raise ValueError(
            f"cell '{cell}' is not in {gds} (it holds: {shown or 'no cells'}); pass the name "
            f"of a cell in that GDS (the cell's spec name), or the GDS built for '{cell}' "
            f"(build/gds/{cell}.gds, `make gds`)")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src.cell(cell))
    top.flatten(-1, True)
    return ly, top


def _schematic_names(text: str) -> dict[str, str]:
    """Upper-case name -> the schematic's own spelling (the SPICE reader upper-cases)."""
    out: dict[str, str] = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] in "*$":
            continue
        for tok in re.split(r"\s+", s):
            if "=" not in tok:
                out.setdefault(tok.upper(), tok)
    return out


def _read_schematic(text: str, cell: str, spelled: dict[str, str]) -> db.Netlist:
    nl = db.Netlist()
    fd, tmp = tempfile.mkstemp(suffix=".sp", prefix="spacing-")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text if text.endswith("\n") else text + "\n")
        try:
            nl.read(tmp, db.NetlistSpiceReader())
        except RuntimeError as e:
            raise ValueError(f"{cell}: the schematic does not read as SPICE/CDL ({e}); "
                             f"fix netlists/{cell}.sp") from None
    finally:
        os.unlink(tmp)
    circ = nl.circuit_by_name(cell)
    if circ is None:
        names = [spelled.get(c.name.upper(), c.name) for c in nl.each_circuit()]
        raise ValueError(
            f"{cell}: the schematic has no .SUBCKT {cell} (it has: {', '.join(names) or 'none'}); "
            f"pass the schematic of {cell} (netlists/{cell}.sp)")
    # keep the cell's subcircuit only, flat (the layout is flattened as well)
    for c in [c for c in nl.each_circuit() if c.name != circ.name]:
        if c.has_refs():
            nl.flatten_circuit(c)
    for c in [c for c in nl.each_circuit() if c.name != circ.name]:
        nl.remove(c)
    nl.simplify()
    return nl


# -- extraction --------------------------------------------------------------------------
def _extract(ly: db.Layout, top: db.Cell):
    """(LayoutToNetlist, [nsd, psd] regions) after device and net extraction."""
    L = gds_layers()
    # the cell's extent: the p-well is where the NWell is not
    chip = ly.layer()
    top.shapes(chip).insert(top.bbox().enlarged(1000, 1000))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        ln, dt = L[name]
        return l2n.make_layer(ly.layer(ln, dt), name)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    psd_drw, nwell = layer("pSD"), layer("NWell")
    thick = layer("ThickGateOx") if "ThickGateOx" in L else None
    metals = [layer(m) for m in _METALS if m in L]
    vias = [layer(v) for v in _VIAS if v in L][: max(0, len(metals) - 1)]
    texts = []
    for m, reg in zip(_METALS, metals):
        for lname in (f"{m}.text", f"{m}.pin"):
            if lname in L:
                ln, dt = L[lname]
                texts.append((reg, l2n.make_text_layer(ly.layer(ln, dt), lname + ".lbl")))
    pwell = l2n.make_layer(chip, "chip") - nwell

    nactiv = activ - psd_drw
    pactiv = activ & psd_drw
    ngate = (nactiv & poly) - nwell
    pgate = (pactiv & poly) & nwell
    if thick is not None:
        ngate -= thick
        pgate -= thick
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    nsd_abutt = (nsd.edges() & ptap.edges()).extended(1, 1, 1, 1, False)
    psd_abutt = (psd.edges() & ntap.edges()).extended(1, 1, 1, 1, False)
    for reg, name in [(pwell, "pwell"), (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"),
                      (psd, "psd"), (ntap, "ntap"), (ptap, "ptap"),
                      (nsd_abutt, "nsd_abutt"), (psd_abutt, "psd_abutt")]:
        l2n.register(reg, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(_LV_NMOS),
                        {"SD": nsd, "G": ngate, "tS": nsd, "tD": nsd, "tG": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(_LV_PMOS),
                        {"SD": psd, "G": pgate, "tS": psd, "tD": psd, "tG": poly, "W": nwell})

    conductors = [pwell, nwell, ptap, ntap, nsd, psd, nsd_abutt, psd_abutt, poly, cont,
                  *metals, *vias]
    for r in conductors:
        l2n.connect(r)                      # each layer connects within itself
    pairs = [(pwell, ptap), (nwell, ntap), (ntap, cont), (ptap, cont), (poly, cont),
             (nsd, cont), (psd, cont), (nsd, nsd_abutt), (nsd_abutt, ptap),
             (psd, psd_abutt), (psd_abutt, ntap)]
    if metals:
        pairs.append((cont, metals[0]))
    for k, via in enumerate(vias):
        pairs += [(metals[k], via), (via, metals[k + 1])]
    for a, b in pairs:
        l2n.connect(a, b)
    for reg, lbl in texts:
        l2n.connect(reg, lbl)
    l2n.extract_netlist()
    l2n.netlist().simplify()
    return l2n, [nsd, psd]


def _dev_name(d: db.Device, schematic: bool) -> str:
    cls = d.device_class().name.lower()
    if schematic:
        return f"M{d.name} ({cls})"
    t = d.trans.disp
    return f"{d.expanded_name()} ({cls} at x={t.x:.3f} y={t.y:.3f} um)"


def _net_name(n: db.Net | None, schematic: bool, names: dict[str, str]) -> str:
    if n is None:
        return "-"
    if schematic:
        return names.get(n.name.upper(), n.name) if n.name else n.expanded_name()
    return n.expanded_name()


def _mismatches(cell: str, xref, pair, names: dict[str, str]) -> str:
    """'first unmatched: ...' from the cross reference: devices first, then nets."""
    if pair is None:
        return f"first unmatched: circuit {cell} (no layout/schematic pair)"
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    bad = []
    for kind, pairs, show in (("device", xref.each_device_pair(pair), lambda x, sch: _dev_name(x, sch)),
                              ("net", xref.each_net_pair(pair), lambda x, sch: _net_name(x, sch, names))):
        for p in pairs:
            if p.status() in good:
                continue
            a, b = p.first(), p.second()
            if b is None:
                bad.append(f"layout {kind} {show(a, False)} has no schematic partner")
            elif a is None:
                bad.append(f"schematic {kind} {show(b, True)} has no layout partner")
            else:
                bad.append(f"schematic {kind} {show(b, True)} / layout {kind} {show(a, False)} differ")
    if not bad:
        return f"first unmatched: circuit {cell} (pins or parameters differ)"
    more = ""
    if len(bad) > 1:
        more = f" (then {'; '.join(bad[1:4])}{' ...' if len(bad) > 4 else ''})"
    return f"first unmatched: {bad[0]}{more}"


def _compare(cell: str, layout_nl: db.Netlist, sch_nl: db.Netlist, names: dict[str, str]):
    """{schematic net name: layout net}; ValueError on a mismatch."""
    xref = db.NetlistCrossReference()
    comparer = db.NetlistComparer()
    try:
        ok = comparer.compare(layout_nl, sch_nl, xref)
    except RuntimeError as e:
        raise ValueError(f"{cell}: the layout netlist could not be compared with the schematic "
                         f"({e}); {_FIX}") from None
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pair = None
    for cp in xref.each_circuit_pair():
        if cp.second() is not None and cp.second().name.upper() == cell.upper():
            pair = cp
    if not ok or pair is None or pair.status() not in good:
        raise ValueError(f"{cell}: layout and schematic do not match; "
                         f"{_mismatches(cell, xref, pair, names)}; {_FIX}")
    out: dict[str, db.Net] = {}
    for np_ in xref.each_net_pair(pair):
        a, b = np_.first(), np_.second()
        if a is not None and b is not None and b.name:
            out[_net_name(b, True, names)] = a
    return out


def _diffusions(gds: Path, cell: str, schematic_text: str) -> tuple[dict[str, db.Region], float]:
    ly, top = _read_cell(gds, cell)            # the GDS, once
    names = _schematic_names(schematic_text)
    sch = _read_schematic(schematic_text, cell, names)
    l2n, sd_layers = _extract(ly, top)
    matched = _compare(cell, l2n.netlist(), sch, names)
    out: dict[str, db.Region] = {}
    for sn in sch.circuit_by_name(cell).each_net():
        name = _net_name(sn, True, names)
        reg = db.Region()
        net = matched.get(name)
        if net is not None:
            for sd in sd_layers:
                reg += l2n.shapes_of_net(net, sd, True)
        out[name] = reg.merged()
    return out, ly.dbu


def net_diffusions(gds: Path, cell: str, schematic_text: str) -> dict[str, db.Region]:
    """The S/D diffusion (Activ minus GatPoly of its transistors, taps excluded) of every
    net of the schematic `schematic_text` (M-device CDL with .SUBCKT `cell`), keyed by
    the schematic's net names, as a merged klayout Region in the GDS's database units
    (0.001 um here). A net with gates only (e.g. CLK) maps to an empty Region.

    The layout nets are named by comparing the netlist extracted from `cell` of `gds`
    with the schematic (NetlistComparer). Raises ValueError when they do not match
    (naming the cell and the first unmatched net/device), when the cell is not in the
    GDS, or when the schematic has no subcircuit `cell`; FileNotFoundError when the GDS
    does not exist."""
    return _diffusions(gds, cell, schematic_text)[0]


# -- distances ---------------------------------------------------------------------------
def _point_segment(px, py, ax, ay, bx, by) -> float:
    dx, dy = bx - ax, by - ay
    ll = dx * dx + dy * dy
    if ll == 0:
        return math.hypot(px - ax, py - ay)
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / ll))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def region_distance(a: db.Region, b: db.Region) -> float:
    """Exact Euclidean edge-to-edge distance between two Regions, in database units: 0 if
    they touch or overlap, inf if either is empty."""
    if a.is_empty() or b.is_empty():
        return math.inf
    a, b = a.merged(), b.merged()
    if not a.interacting(b).is_empty():          # overlapping or touching
        return 0.0
    best = math.inf
    b_edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in b.edges().each()]
    for ea in a.edges().each():
        p1, p2 = (ea.p1.x, ea.p1.y), (ea.p2.x, ea.p2.y)
        for q in b_edges:
            # the segments do not cross (the regions do not interact): the minimum is at
            # an end point of one of them
            d = min(_point_segment(*p1, *q), _point_segment(*p2, *q),
                    _point_segment(q[0], q[1], *p1, *p2), _point_segment(q[2], q[3], *p1, *p2))
            if d < best:
                best = d
    return best


def spacing_of(regions: dict[str, db.Region], nodes: list[str], dbu: float
               ) -> dict[str, tuple[float, str]]:
    """For each of `nodes`: (the smallest exact Euclidean edge-to-edge distance in um
    between its region and the region of any other of `nodes`, that node's name).
    A node whose region is empty, or with no other node with a region, gets
    (inf, ""). Ties go to the node listed first. ValueError on a node not in
    `regions`."""
    missing = [n for n in nodes if n not in regions]
    if missing:
        raise ValueError(f"node(s) {', '.join(missing)} not among the nets "
                         f"({', '.join(sorted(regions))})")
    uniq = list(dict.fromkeys(nodes))
    out: dict[str, tuple[float, str]] = {n: (math.inf, "") for n in uniq}
    for i, a in enumerate(uniq):
        for b in uniq[i + 1:]:
            d = region_distance(regions[a], regions[b])
            if math.isinf(d):
                continue
            um = round(d * dbu, 6)
            if um < out[a][0]:
                out[a] = (um, b)
            if um < out[b][0]:
                out[b] = (um, a)
    return out


def node_spacing(gds: Path, cell: str, schematic_text: str, nodes: list[str]
                 ) -> dict[str, tuple[float, str]]:
    """For each listed node (a schematic net name): (distance in um, nearest node), the
    smallest exact Euclidean edge-to-edge distance between its S/D diffusion
    (net_diffusions) and the diffusion of any OTHER listed node, and that node's name.

    A node with no diffusion of its own (gates only, e.g. CLK), or with no other listed
    node that has diffusion, gets (inf, ""). Nodes on one Activ strip separated by a
    single gate are the gate length apart (0.13 um). The GDS is read once. Raises
    ValueError naming the cell when a node is not a net of the schematic, or for the
    reasons net_diffusions gives."""
    regions, dbu = _diffusions(gds, cell, schematic_text)
    # the schematic's spelling, matched case-insensitively (SPICE names are)
    key = {n.upper(): n for n in regions}
    unknown = [n for n in nodes if n.upper() not in key]
    if unknown:
        raise ValueError(
            f"{cell}: node(s) {', '.join(unknown)} not nets of the schematic (its nets: "
            f"{', '.join(sorted(regions))}); list nets of .SUBCKT {cell} only")
    by_given = {n: regions[key[n.upper()]] for n in nodes}
    return spacing_of(by_given, nodes, dbu)
