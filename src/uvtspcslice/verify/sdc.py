"""SDC and ORFS flow files against the spec (spec/uvtspcslice.toml).

An SDC is evaluated by a real Tcl interpreter (Python's tkinter.Tcl, no display) in
which the SDC commands are stubs that record their arguments: `expr`, `set` and
variables work as in OpenSTA, and what the file constrains is read as values, not
as text. `sdc_values(text)` gives those values; `compare_sdc(text, section)` the
differences from a [sdc.<section>] of the spec; `sdc_lines(section, ...)` writes the
SDC of the designs the code times (one-cell designs, the macro) from the spec.

Flow configs (config.mk): `compare_config(text, ...)` checks that each corner's
ADDITIONAL_<X>_LIBS lists our Liberty files of that corner (and no other), and that
the RC rules the flow extracts with are the spec's.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..spec import lookup, load as load_spec

# SDC commands recorded: name -> the option flags that take a value
_CMDS = {
    "create_clock": ("-name", "-period", "-waveform"),
    "set_input_delay": ("-clock",),
    "set_output_delay": ("-clock",),
    "set_input_transition": (),
    "set_load": (),
    "set_clock_uncertainty": ("-from", "-to"),
    "set_timing_derate": (),
    "set_clock_transition": (),
    "set_max_transition": (),
    "set_max_capacitance": (),
    "set_driving_cell": ("-lib_cell", "-pin"),
    "set_false_path": ("-from", "-to", "-through"),
    "set_multicycle_path": ("-from", "-to"),
    "set_max_delay": ("-from", "-to"),
    "set_min_delay": ("-from", "-to"),
}
# object queries return a readable token
_QUERIES = ("get_ports", "get_pins", "get_clocks", "get_nets", "all_inputs", "all_outputs",
            "all_clocks", "all_registers")


def sdc_values(text: str) -> list[tuple[str, dict]]:
    """[(command, {"args": [...], "<flag>": value, ...})] for every SDC command the
    text runs, after Tcl evaluation."""
    import tkinter
    tcl = tkinter.Tcl()
    calls: list[tuple[str, tuple]] = []

    def recorder(name):
        def f(*args):
            calls.append((name, args))
            return ""
        return f

    for name in _CMDS:
        tcl.createcommand(name, recorder(name))
    for q in _QUERIES:
        tcl.createcommand(q, lambda *a, q=q: "{" + q + " " + " ".join(a) + "}")
    for noop in ("current_design", "set_units", "puts", "set_propagated_clock"):
        tcl.createcommand(noop, recorder(noop))
    tcl.eval(text)
    out = []
    for name, args in calls:
        if name not in _CMDS:
            continue
        rec: dict = {"args": []}
        a = list(args)
        i = 0
        while i < len(a):
            tok = str(a[i])
            if tok in _CMDS[name] and i + 1 < len(a):
                rec[tok] = str(a[i + 1])
                i += 2
            elif tok.startswith("-") and not _is_number(tok):
                rec[tok] = True
                i += 1
            else:
                rec["args"].append(tok)
                i += 1
        out.append((name, rec))
    return out


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


def _num(rec: dict) -> float:
    nums = [float(x) for x in rec["args"] if _is_number(x)]
    if len(nums) != 1:
        raise ValueError(f"expected one value in {rec}")
    return nums[0]


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def compare_sdc(text: str, section: str, data: dict | None = None) -> list[str]:
    """Differences between an SDC text and the spec's [sdc.<section>] (and the clock
    period it names). Empty when they agree."""
    data = data or load_spec()
    s = lookup(data, f"sdc.{section}")
    period = float(lookup(data, f"clocks.{s['period_key']}"))
    vals = sdc_values(text)
    bad: list[str] = []
    clocks = [r for c, r in vals if c == "create_clock"]
    if len(clocks) != 1:
        bad.append(f"{len(clocks)} create_clock commands (expected 1)")
    else:
        p = float(clocks[0]["-period"])
        if not _close(p, period):
            bad.append(f"clock period {p:g} ns, spec {period:g} ns")
        if "clock_port" in s and not any(s["clock_port"] in a for a in clocks[0]["args"]):
            bad.append(f"clock not on port {s['clock_port']}: {clocks[0]['args']}")
    want = {"set_input_delay": s["input_delay_frac"] * period,
            "set_output_delay": s["output_delay_frac"] * period}
    for cmd, v in want.items():
        got = [_num(r) for c, r in vals if c == cmd]
        if not got:
            bad.append(f"no {cmd} (spec {v:g} ns)")
        for g in got:
            if not _close(g, v):
                bad.append(f"{cmd} {g:g} ns, spec {v:g} ns")
    tr = [_num(r) for c, r in vals if c == "set_input_transition"]
    if not tr:
        bad.append("no set_input_transition")
    for g in tr:
        if not _close(g, float(s["input_transition_ns"])):
            bad.append(f"set_input_transition {g:g} ns, spec {s['input_transition_ns']:g} ns")
    loads = [(r, _num(r)) for c, r in vals if c == "set_load"]
    if not loads:
        bad.append("no set_load")
    for r, g in loads:
        key = _load_key(s, " ".join(r["args"]))
        if key is None:
            bad.append(f"set_load {g:g} on {r['args']}: no load in the spec for these ports")
        elif not _close(g, float(s[key])):
            bad.append(f"set_load {g:g} pF on {r['args']}, spec {key} = {s[key]:g} pF")
    unc = [_num(r) for c, r in vals if c == "set_clock_uncertainty"] or [0.0]
    for g in unc:
        if not _close(g, float(s["clock_uncertainty_ns"])):
            bad.append(f"clock uncertainty {g:g} ns, spec {s['clock_uncertainty_ns']:g} ns")
    derates = [r for c, r in vals if c == "set_timing_derate"]
    for kind in ("early", "late"):
        key = f"timing_derate_{kind}"
        want_d = float(s.get(key, 1.0))
        got_d = [_num(r) for r in derates if r.get(f"-{kind}") or not (r.get("-early") or r.get("-late"))]
        for g in got_d or [1.0]:
            if not _close(g, want_d):
                bad.append(f"timing derate -{kind} {g:g}, spec {want_d:g}")
    others = sorted({c for c, _ in vals} - {"create_clock", "set_input_delay", "set_output_delay",
                                            "set_input_transition", "set_load",
                                            "set_clock_uncertainty", "set_timing_derate"})
    if others:
        bad.append(f"commands the spec has no value for: {', '.join(others)}")
    return bad


def _load_key(s: dict, ports: str) -> str | None:
    """The spec key of the load on these ports: load_pf for all outputs, load_<port>_pf
    for a named port pattern (WL*, SO)."""
    m = re.search(r"get_ports\s+\{?([A-Za-z_]+)", ports)
    if m:
        key = f"load_{m.group(1).lower()}_pf"
        if key in s:
            return key
    return "load_pf" if "load_pf" in s else None


def sdc_lines(section: str, clock: str | None, inputs: list[str], outputs: list[str],
              data: dict | None = None) -> list[str]:
    """The SDC lines of a design the code times, generated from [sdc.<section>]: a clock
    on `clock` (a virtual one when None), input and output delays as fractions of the
    period, the input transition, and each output's load (load_pf for every output, or
    load_<name>_pf for the outputs whose name starts with <name>)."""
    data = data or load_spec()
    s = lookup(data, f"sdc.{section}")
    period = float(lookup(data, f"clocks.{s['period_key']}"))
    ports = lambda ps: "[get_ports {" + " ".join(ps) + "}]"
    L = [f"create_clock -name clk -period {period:g} [get_ports {clock}]" if clock
         else f"create_clock -name clk -period {period:g}",
         f"set_input_transition {s['input_transition_ns']:g} [all_inputs]",
         f"set_input_delay {s['input_delay_frac'] * period:g} -clock clk {ports(inputs)}",
         f"set_output_delay {s['output_delay_frac'] * period:g} -clock clk {ports(outputs)}"]
    if "load_pf" in s:
        L.append(f"set_load {s['load_pf']:g} {ports(outputs)}")
    else:
        for key, val in s.items():
            m = re.match(r"load_(\w+)_pf$", key)
            if m:
                mine = [o for o in outputs if o.lower().startswith(m.group(1))]
                if mine:
                    L.append(f"set_load {val:g} {ports(mine)}")
    if s.get("clock_uncertainty_ns"):
        L.append(f"set_clock_uncertainty {s['clock_uncertainty_ns']:g} [all_clocks]")
    return L


# -- ORFS config.mk ------------------------------------------------------------------

def make_vars(text: str) -> dict[str, list[str]]:
    """`export NAME = words` / `NAME ?= ...` / `+=` assignments of a Makefile, with
    backslash continuations; += appends."""
    text = re.sub(r"\\\n", " ", text)
    out: dict[str, list[str]] = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        m = re.match(r"^(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*(\+=|\?=|:=|=)\s*(.*)$", line)
        if not m:
            continue
        name, op, val = m.groups()
        words = val.split()
        out[name] = out.get(name, []) + words if op == "+=" else words
    return out


def compare_config(text: str, lib_patterns: list[str], platform_config: str,
                   data: dict | None = None) -> list[str]:
    """Differences between an ORFS config.mk and the spec's corners:
    - each corner's orfs_lib_var lists exactly the files lib_patterns give for that
      corner (a pattern holds '{liberty}'), matched on their file names;
    - the RC rules: the config does not override RCX_RULES / SET_RC_TCL, and the
      platform's RCX_RULES is the rule file every corner's rc_rules names."""
    data = data or load_spec()
    v = make_vars(text)
    bad = []
    for name, c in data["corners"].items():
        var = c["orfs_lib_var"]
        got = sorted(Path(w).name for w in v.get(var, []))
        want = sorted(p.format(liberty=c["liberty"]) for p in lib_patterns)
        if got != want:
            bad.append(f"{var} ({name}): {got}, spec {want}")
    for over in ("RCX_RULES", "SET_RC_TCL"):
        if over in v:
            bad.append(f"config overrides {over} = {' '.join(v[over])}")
    pv = make_vars(platform_config)
    rules = Path((pv.get("RCX_RULES") or ["?"])[0]).name
    for name, c in data["corners"].items():
        if c["rc_rules"] != rules:
            bad.append(f"corner {name}: spec rc_rules {c['rc_rules']}, the flow extracts with {rules}")
    return bad
