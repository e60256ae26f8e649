"""The storage nodes of every clocked cell: the one list the critical-charge bench
(benches/qcrit.py) strikes, by the names of the cell's schematic (netlists/, written apart
from the layout).

A node stores when, in some clock phase, nothing may drive it and a gate reads it (a
dynamic node), or when it sits in a loop that holds its value (a static node). The
list gives, per node, the clock phases (CLK level) in which it stores, and its kind:
"dynamic" nodes are struck at the dynamic-node temperature too.

`candidates` derives from a schematic the nets that can store, and `missing` names
any candidate the list leaves out (tests/test_qcrit.py fails on one): a net that is
driven by a clocked stage or a stage in a feedback loop, and is read by a gate (of a
device that is not diode-connected) or leaves the cell as an output. A stage is a
channel-connected group of devices (joined through drains and sources, not through
VDD or VSS); it is clocked when the clock, or a net a stage of the cell derives from
the clock alone, is a gate of one of its devices; it is in a feedback loop when one of
its outputs reaches one of its own gates through other stages.
"""
from __future__ import annotations

from dataclasses import dataclass

from .netlist import parse


@dataclass(frozen=True)
class Node:
    name: str                   # schematic net
    phases: tuple[int, ...]     # CLK levels in which it stores
    kind: str = "dynamic"       # dynamic | static (held by a loop)


def _tspc_flop(*extra: Node) -> tuple[Node, ...]:
    """The TSPC flop core (docs/dff.md): stage 1's N1 holds while CLK is high, the
    precharged N2 while CLK is high, the n-latch output QB while CLK is low."""
    return (Node("N1", (1,)), Node("N2", (1,)), Node("QB", (0,))) + extra


def _tspc_gate(dn: str = "DN", x: str = "X") -> tuple[Node, ...]:
    """A TSPC gate (docs/or2.md): the precharged node holds through evaluation (CLK
    high), the latched output through precharge (CLK low)."""
    return (Node(dn, (1,)), Node(x, (0,)))


STORAGE: dict[str, tuple[Node, ...]] = {
    **{f"uts_{f}_{v}_x1": _tspc_flop() for f in ("dff", "dffr", "dffs", "sdffr") for v in ("conv", "dio")},
    # the enable flop recirculates Q into stage 1 (E low): Q is in a loop in both phases
    **{f"uts_dffe_{v}_x1": _tspc_flop(Node("Q", (0, 1), "static")) for v in ("conv", "dio")},
    **{f"uts_or{n}_{v}_x1": _tspc_gate() for n in (2, 4) for v in ("conv", "dio")},
    **{f"uts_predec2to4_{v}_x1": sum((_tspc_gate(f"DN{k}", f"YN{k}") for k in range(4)), ())
       for v in ("conv", "dio")},
    # footed domino: the precharged node holds through evaluation; X is a static inverter
    **{f"uts_and2_{v}_x1": (Node("DN", (1,)),) for v in ("conv", "dio")},
    # the kit's reference flop (a static master-slave flop: the master loop net6/net4
    # holds while CLK is high, the slave loop net5/net2 while CLK is low)
    "sg13g2_dfrbp_1": (Node("net6", (1,), "static"), Node("net4", (1,), "static"),
                       Node("net5", (0,), "static"), Node("net2", (0,), "static")),
}


def nodes(cell: str) -> tuple[Node, ...]:
    if cell not in STORAGE:
        raise KeyError(f"no storage nodes listed for {cell}: add its entry to STORAGE in "
                       f"src/uvtspcslice/storage.py (cells listed: {', '.join(sorted(STORAGE))})")
    return STORAGE[cell]


SUPPLIES = ("VDD", "VSS")


def candidates(text: str, cell: str, clock: str = "CLK", outputs: tuple[str, ...] = ()) -> set[str]:
    """The nets of `cell`'s schematic that can store (see the module text). outputs:
    the cell's output ports (they count as read)."""
    sub = next((s for s in parse(text) if s.name == cell), None)
    if sub is None:
        raise KeyError(f"subckt {cell} not in the schematic text")
    devs = [(t[1], t[2], t[3]) for t in sub.devices]          # (d, g, s)
    inputs = set(sub.ports) - set(outputs) - set(SUPPLIES)
    # stages: union-find over drain/source nets
    parent: dict[str, str] = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for d, g, s in devs:
        if d not in SUPPLIES and s not in SUPPLIES:
            parent[find(d)] = find(s)
        for n in (d, s):
            if n not in SUPPLIES:
                find(n)
    stage_of = {n: find(n) for n in parent}
    stages: dict[str, dict] = {}
    for d, g, s in devs:
        n = d if d not in SUPPLIES else s
        if n in SUPPLIES:
            continue
        st = stages.setdefault(stage_of[n], {"gates": set(), "nets": set()})
        st["gates"].add(g)
        st["nets"].update(x for x in (d, s) if x not in SUPPLIES)
    # nets derived from the clock alone: outputs of stages whose gates are all clock-like
    clocky = {clock}
    grew = True
    while grew:
        grew = False
        for st in stages.values():
            if st["gates"] <= clocky and not st["nets"] <= clocky:
                clocky |= st["nets"]
                grew = True
    # stage graph: stage A -> stage B when a net of A is a gate in B
    net_stage = {n: k for k, st in stages.items() for n in st["nets"]}
    succ = {k: {net_stage[g] for g in st["gates"] if g in net_stage} for k, st in stages.items()}
    succ_of = {k: set() for k in stages}
    for k, st in stages.items():
        for g in st["gates"]:
            if g in net_stage:
                succ_of[net_stage[g]].add(k)

    def reaches(a, b):
        seen, todo = set(), [a]
        while todo:
            x = todo.pop()
            for y in succ_of[x]:
                if y == b:
                    return True
                if y not in seen:
                    seen.add(y)
                    todo.append(y)
        return False

    del succ
    read = {g for d, g, s in devs if g not in (d, s)} | set(outputs)
    out = set()
    for k, st in stages.items():
        clocked = bool(st["gates"] & clocky)
        loop = reaches(k, k)
        if not (clocked or loop):
            continue
        for n in st["nets"]:
            if n in read and n not in inputs and n not in clocky:
                out.add(n)
    return out


def missing(text: str, cell: str, clock: str = "CLK", outputs: tuple[str, ...] = (),
            listed: tuple[Node, ...] | None = None) -> list[str]:
    """Candidates (`candidates`) that the storage list of `cell` leaves out."""
    names = {n.name for n in (nodes(cell) if listed is None else listed)}
    return sorted(candidates(text, cell, clock, outputs) - names)
