"""One hand-written schematic source per cell (netlists/<cell>.sp, M-device CDL form)
and its two renderings: CDL for the kit LVS (M lines) and ngspice (X lines, the kit's
MOS models are subcircuits)."""
from __future__ import annotations

import re
from dataclasses import dataclass


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[list[str]]     # tokens of each M line


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse(text: str) -> list[Subckt]:
    subs: list[Subckt] = []
    cur = None
    for line in _lines(text):
        tok = line.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            cur = Subckt(tok[1], tok[2:], [])
        elif head == ".ENDS":
            if cur is None:
                raise ValueError(".ENDS without .SUBCKT")
            subs.append(cur)
            cur = None
        elif cur is not None and head.startswith("M"):
            if len(tok) < 6:
                raise ValueError(f"short device line: {line}")
            cur.devices.append(tok)
        elif cur is not None and head.startswith("X"):
            cur.devices.append(tok)
    if cur is not None:
        raise ValueError(f"subckt {cur.name} has no .ENDS")
    return subs


def to_cdl(text: str) -> str:
    """The source is already CDL; normalise units so both LVS decks read it."""
    return text


def to_ngspice(text: str) -> str:
    """M lines -> X lines (kit models are subcircuits)."""
    out = []
    for raw in text.splitlines():
        s = raw.lstrip()
        if s[:1] in ("M", "m") and not s.upper().startswith(("MODEL",)):
            out.append("X" + s)
        elif s.upper().startswith("*.PININFO"):
            out.append("* " + s)
        else:
            out.append(raw)
    return "\n".join(out) + "\n"


def ports(text: str, name: str) -> list[str]:
    for s in parse(text):
        if s.name == name:
            return s.ports
    raise KeyError(f"subckt {name} not found")


def device_count(text: str, name: str) -> int:
    for s in parse(text):
        if s.name == name:
            return len(s.devices)
    raise KeyError(name)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def subckt_ports(text: str, name: str) -> list[str]:
    """Port order of a subckt in any SPICE text (e.g. an extracted netlist); the port
    list may continue on '+' lines."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        m = _SUBCKT.match(line)
        if m and m.group(1) == name:
            ports = m.group(2).split()
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            return ports
    raise KeyError(f"subckt {name} not in netlist")


def devices(text: str, name: str) -> list[tuple[str, str, str, str, str]]:
    """(d, g, s, b, model) of each MOS device of subckt `name` in a SPICE text
    (M lines of a schematic, or X lines of an extracted netlist)."""
    out = []
    inside = False
    for line in _lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1] == name
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "mx" and len(tok) >= 6 and "mos" in tok[5]:
            out.append((tok[1], tok[2], tok[3], tok[4], tok[5]))
    return out


def precharge_node(text: str, name: str, clock: str = "CLK", vdd: str = "VDD") -> str:
    """The dynamic node of a TSPC/domino stage: the far terminal of the PMOS whose gate is
    the clock and whose other terminal is VDD."""
    found = []
    for d, g, s, b, model in devices(text, name):
        if "pmos" in model and g == clock and vdd in (d, s):
            found.append(s if d == vdd else d)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one precharge PMOS, found {found}")
    return found[0]


def latch_input(text: str, name: str, out: str, vdd: str = "VDD") -> str:
    """The dynamic node that drives output `out` of a TSPC stage: the gate of the PMOS
    between VDD and `out` (the n-latch pull-up)."""
    found = {g for d, g, s, b, model in devices(text, name)
             if "pmos" in model and {d, s} == {out, vdd}}
    if len(found) != 1:
        raise ValueError(f"{name}: expected one latch pull-up PMOS on {out}, found gates {sorted(found)}")
    return found.pop()
