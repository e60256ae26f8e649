"""A small Liberty reader: groups, attributes and tables, enough to take numbers back
out of our own Liberty files (Verilog specify numbers, checks)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or arg in g.args)]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        f = self.find(kind, arg)
        if len(f) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(f)} groups {kind}({arg or ''})")
        return f[0]

    def table(self) -> list[list[float]]:
        """values of a table group as rows of floats."""
        rows = [r.strip('"') for r in self.complex["values"]]
        return [[float(x) for x in r.split(",")] for r in rows]


def parse(text: str) -> Group:
    toks = [t for t in _TOK.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val).strip('"')
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, [a.strip('"') for a in args])
                    g.groups.append(sub)
                    group_body(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex[name] = args
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")

    root = Group("root", [])
    group_body(root)
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise ValueError("not a Liberty library")
    return root.groups[0]


def timing_table(lib: Group, cell: str, pin: str, timing_type: str, table: str,
                 related: str | None = None) -> list[list[float]] | None:
    """One table of one timing group of a pin; None if the group lacks that table."""
    p = lib.one("cell", cell).one("pin", pin)
    for t in p.find("timing"):
        if t.attrs.get("timing_type") == timing_type and (related is None or t.attrs.get("related_pin") == related):
            tabs = t.find(table)
            return tabs[0].table() if tabs else None
    return None
