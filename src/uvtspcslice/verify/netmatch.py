"""The schematic's net names on an extracted netlist.

Magic names a net it found no label on by a position (`a_541_96#`); a bench that acts on
an internal net of an extracted cell (a strike at a storage node) needs the net the
cell's schematic (netlists/, written apart from the layout) means. `net_map` matches the
two device lists: every schematic device to one extracted device of the same model,
width and length, terminal to terminal (a MOS device's drain and source either way
round), the ports by name, every net to one net. It searches with backtracking, the
device with the most nets already placed first, so a cell of a few dozen devices matches
in milliseconds.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..netlist import _lines


class MatchError(ValueError):
    pass


@dataclass(frozen=True)
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float        # um
    l: float        # um


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _um(text: str) -> float:
    t = text.lower().rstrip("m") if text.lower().endswith("meg") else text.lower()
    for suffix, k in _SCALE.items():
        if t.endswith(suffix):
            return float(t[:-1]) * k * 1e6
    return float(t) * 1e6


def mos_devices(text: str, cell: str) -> tuple[list[str], list[Dev]]:
    """Ports and MOS devices (M lines of a schematic, X lines of an extracted netlist)
    of subckt `cell`; KeyError when the text has no such subckt."""
    ports: list[str] | None = None
    devs: list[Dev] = []
    inside = False
    for line in _lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1] == cell
            if inside:
                ports = tok[2:]
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "mx" and len(tok) >= 6 and "mos" in tok[5]:
            par = dict(p.split("=", 1) for p in tok[6:] if "=" in p)
            m = int(float(par.get("m", "1")))
            if m != 1:
                raise MatchError(f"{cell}: device {tok[0]} has m={m}; net_map matches single devices")
            devs.append(Dev(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5],
                            _um(par["w"]), _um(par["l"])))
    if ports is None:
        raise KeyError(f"subckt {cell} not in the netlist")
    return ports, devs


def net_map(schematic_text: str, cell: str, extracted_text: str) -> dict[str, str]:
    """{schematic net: extracted net} for every net of `cell`'s schematic. MatchError
    naming the cell and the cause when the two differ (device count, a device with no
    counterpart): the layout does not match its schematic, so LVS fails on it too."""
    sports, sdev = mos_devices(schematic_text, cell)
    eports, edev = mos_devices(extracted_text, cell)
    if len(sdev) != len(edev):
        raise MatchError(f"{cell}: the schematic has {len(sdev)} MOS devices, the extracted "
                         f"netlist {len(edev)}; run LVS on the cell and mend the layout")
    fwd: dict[str, str] = {}
    back: dict[str, str] = {}
    for p in sports:
        if p not in eports:
            raise MatchError(f"{cell}: port {p} of the schematic is not a port of the extracted "
                             f"netlist (its label is missing from the layout)")
        fwd[p] = back[p] = p
    used = [False] * len(edev)
    key = lambda d: (d.model, round(d.w, 3), round(d.l, 3))
    cands = {i: [j for j, e in enumerate(edev) if key(e) == key(s)] for i, s in enumerate(sdev)}
    for i, c in cands.items():
        if not c:
            s = sdev[i]
            raise MatchError(f"{cell}: schematic device {s.name} ({s.model} w={s.w}u l={s.l}u) has "
                             f"no extracted device of its model and size")

    def bind(pairs):
        """Bind (schematic net, extracted net) pairs; the new bindings, or None on a clash."""
        new = []
        for a, b in pairs:
            if a in fwd:
                if fwd[a] != b:
                    break
            elif b in back:
                break
            else:
                fwd[a], back[b] = b, a
                new.append(a)
        else:
            return new
        for a in new:
            del back[fwd.pop(a)]
        return None

    def score(i):
        s = sdev[i]
        return -sum(n in fwd for n in (s.d, s.g, s.s, s.b)), len(cands[i])

    todo = set(range(len(sdev)))

    def search() -> bool:
        if not todo:
            return True
        i = min(todo, key=score)
        s = sdev[i]
        todo.discard(i)
        for j in cands[i]:
            if used[j]:
                continue
            e = edev[j]
            for d, src in ((e.d, e.s), (e.s, e.d)):
                new = bind([(s.g, e.g), (s.b, e.b), (s.d, d), (s.s, src)])
                if new is None:
                    continue
                used[j] = True
                if search():
                    return True
                used[j] = False
                for a in new:
                    del back[fwd.pop(a)]
        todo.add(i)
        return False

    if not search():
        raise MatchError(f"{cell}: no one-to-one match of the schematic's devices and nets on the "
                         f"extracted netlist; run LVS on the cell and mend the layout")
    return dict(fwd)
