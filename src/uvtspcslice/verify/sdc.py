"""SDC and ORFS flow files against the spec (spec/uvtspcslice.toml).

An SDC is evaluated by a real Tcl interpreter (Python's tkinter.Tcl, no display) in
which the SDC commands are stubs that record their arguments and the object queries
(get_ports, all_inputs, get_clocks ...) return handles: `expr`, `set` and variables
work as in OpenSTA, and what the file constrains is read as values and as the ports
each value lands on, not as text. `sdc_values(text)` gives those values;
`compare_sdc(text, section, ports)` the differences from a [sdc.<section>] of the spec
for a design with these ports; `sdc_lines(section, ...)` writes the SDC of the designs
the code times (one-cell designs, the macro) from the spec.

A flow (flow/<name>/, spec [sdc.<name>]) is judged whole by `flow_problems(name, ...)`:
its config.mk is evaluated by ORFS's own Makefile (`make print-<VAR>`, the command line
the benches use), so SDC_FILE, VERILOG_FILES, the Liberty lists of every corner, the RC
rules, the slack margins and every Tcl hook ORFS sources are the values the flow runs
with; the SDC it names is compared with the spec for the ports of its Verilog, and every
timing-constraint command in a hook is judged as if it followed the SDC.
`routed_sdc_problems` compares an SDC the flow wrote (6_final.sdc) in the same way.
"""
from __future__ import annotations

import fnmatch
import itertools
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from .. import ROOT
from ..spec import lookup, load as load_spec

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# the kit's standard-cell Liberty of a corner in the ORFS platform (PLATFORM_DIR/lib)
KIT_LIB = "sg13g2_stdcell_{liberty}.lib"

# SDC commands recorded: name -> the option flags that take a value
_CMDS = {
    "create_clock": ("-name", "-period", "-waveform", "-comment"),
    "set_input_delay": ("-clock", "-reference_pin"),
    "set_output_delay": ("-clock", "-reference_pin"),
    "set_input_transition": (),
    "set_load": (),
    "set_clock_uncertainty": ("-from", "-to", "-rise_from", "-rise_to", "-fall_from", "-fall_to"),
    "set_timing_derate": (),
    "set_clock_transition": (),
    "set_max_transition": (),
    "set_max_capacitance": (),
    "set_driving_cell": ("-lib_cell", "-library", "-pin", "-from_pin", "-multiply_by"),
    "set_false_path": ("-from", "-to", "-through"),
    "set_multicycle_path": ("-from", "-to", "-through"),
    "set_max_delay": ("-from", "-to", "-through"),
    "set_min_delay": ("-from", "-to", "-through"),
    "current_design": (),
}
# every other timing-constraint command of SDC / OpenSTA: recorded, and an error
# wherever it appears (the spec holds no value for it)
_OTHER_CONSTRAINTS = (
    "create_generated_clock", "delete_clock", "delete_generated_clock", "group_path",
    "read_sdc", "set_case_analysis", "set_clock_gating_check", "set_clock_groups",
    "set_clock_latency", "set_clock_sense", "set_sense", "set_data_check", "set_disable_timing",
    "set_drive", "set_fanout_load", "set_ideal_latency", "set_ideal_network",
    "set_ideal_transition", "set_logic_dc", "set_logic_one", "set_logic_zero", "set_max_area",
    "set_max_fanout", "set_max_time_borrow", "set_min_capacitance", "set_min_pulse_width",
    "set_operating_conditions", "set_port_fanout_number", "set_resistance", "set_units",
    "set_voltage", "set_wire_load_min_block_size", "set_wire_load_mode", "set_wire_load_model",
    "set_wire_load_selection_group", "set_assigned_check", "set_assigned_delay",
    "set_assigned_transition", "set_annotated_delay", "set_annotated_check", "read_sdf",
    "set_load_pin_cap", "set_pvt", "set_clock_latency", "unset_case_analysis",
    "unset_clock_latency", "unset_clock_transition", "unset_clock_uncertainty",
    "unset_data_check", "unset_disable_timing", "unset_input_delay", "unset_output_delay",
    "unset_path_exceptions", "unset_propagated_clock", "unset_timing_derate",
    "unset_clock_groups", "remove_clock_groups")
# commands that change no constraint the spec holds (the benches propagate the clock
# themselves after CTS)
_HARMLESS = ("set_propagated_clock", "puts", "set_hierarchy_separator")
SDC_COMMANDS = frozenset(_CMDS) | frozenset(_OTHER_CONSTRAINTS) | frozenset(_HARMLESS)
# object queries return a handle
_QUERIES = ("get_ports", "get_pins", "get_clocks", "get_nets", "get_cells", "get_lib_cells",
            "all_inputs", "all_outputs", "all_clocks", "all_registers")
_HANDLE = re.compile(r"@q\d+")
_counter = itertools.count()


class SdcError(ValueError):
    pass


def _interp(queries: dict, calls: list):
    import tkinter
    tcl = tkinter.Tcl()

    def recorder(name):
        def f(*args):
            calls.append((name, args))
            return ""
        return f

    def query(q):
        def f(*args):
            h = f"@q{next(_counter)}"
            queries[h] = (q, tuple(str(a) for a in args))
            return h
        return f

    for name in SDC_COMMANDS:
        tcl.createcommand(name, recorder(name))
    for q in _QUERIES:
        tcl.createcommand(q, query(q))
    return tcl


def _records(calls: list, queries: dict) -> list[tuple[str, dict]]:
    out = []
    for name, args in calls:
        if name in _HARMLESS:
            continue
        flags = _CMDS.get(name, ())
        rec: dict = {"args": [], "q": queries}
        a = [str(x) for x in args]
        i = 0
        while i < len(a):
            tok = a[i]
            if tok in flags and i + 1 < len(a):
                rec[tok] = a[i + 1]
                i += 2
            elif tok.startswith("-") and not _is_number(tok):
                rec[tok] = True
                i += 1
            else:
                rec["args"].append(tok)
                i += 1
        out.append((name, rec))
    return out


def sdc_values(text: str) -> list[tuple[str, dict]]:
    """[(command, {"args": [...], "<flag>": value, ..., "q": queries})] for every SDC
    command the text runs, after Tcl evaluation; an object query in an argument is a
    handle (@q<n>) that rec["q"] maps to (query, its arguments). A text that does not
    evaluate raises SdcError."""
    import tkinter
    queries: dict = {}
    calls: list = []
    tcl = _interp(queries, calls)
    try:
        tcl.eval(text)
    except tkinter.TclError as e:
        raise SdcError(f"the SDC does not evaluate: {e}") from None
    return _records(calls, queries)


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


def _num(rec: dict) -> float:
    nums = [float(x) for x in rec["args"] if _is_number(x)]
    if len(nums) != 1:
        raise SdcError(f"expected one value in {_show(rec)}")
    return nums[0]


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def _show(rec: dict) -> str:
    """A record's arguments with its object handles written out."""
    def w(tok):
        return _HANDLE.sub(lambda m: "[" + " ".join((rec["q"][m.group(0)][0],)
                                                    + rec["q"][m.group(0)][1]) + "]", tok)
    parts = [w(a) for a in rec["args"]]
    parts += [f"{k} {w(v) if isinstance(v, str) else ''}".strip() for k, v in rec.items()
              if k.startswith("-")]
    return " ".join(parts)


# -- objects: ports and clocks ----------------------------------------------------------

def _words(tok: str) -> list[str]:
    return [w.strip("{}") for w in tok.split() if w.strip("{}")]


def _match(pattern: str, names: list[str]) -> list[str]:
    """Names a get_ports/get_clocks pattern matches: * and ? are wildcards, brackets are
    literal (a bus bit, as write_sdc writes it); a bus's name matches all its bits."""
    rx = re.compile(fnmatch.translate(pattern.replace("[", "\x00").replace("]", "\x01"))
                    .replace("\x00", r"\[").replace("\x01", r"\]"))
    out = [n for n in names if rx.fullmatch(n)]
    out += [n for n in names if "[" in n and rx.fullmatch(n.split("[", 1)[0])]
    return out


def _port_objects(rec: dict, toks: list[str], ports: dict[str, str],
                  clock_ports: set[str]) -> tuple[set[str], list[str]]:
    """(port names, problems) of the objects in toks (handles or bare port names)."""
    names = list(ports)
    got: set[str] = set()
    bad: list[str] = []
    for tok in toks:
        for w in _words(tok):
            if w in rec["q"]:
                q, args = rec["q"][w]
                flags = [a for a in args if a.startswith("-")]
                pats = [p for a in args if not a.startswith("-") for p in _words(a)]
                if q == "get_ports":
                    if set(flags) - {"-quiet", "-nocase"}:
                        bad.append(f"get_ports {' '.join(flags)}: options the check does not read")
                    for p in pats:
                        m = _match(p, names)
                        if not m:
                            bad.append(f"get_ports {p} matches no port of the design")
                        got.update(m)
                elif q == "all_inputs":
                    got.update(n for n, d in ports.items() if d in ("input", "inout")
                               and not ("-no_clocks" in flags and n in clock_ports))
                elif q == "all_outputs":
                    got.update(n for n, d in ports.items() if d in ("output", "inout"))
                else:
                    bad.append(f"[{q} {' '.join(args)}] is not a port of the design")
            elif _is_number(w):
                continue
            else:                                   # a bare port name
                m = _match(w, names)
                if not m:
                    bad.append(f"{w} matches no port of the design")
                got.update(m)
    return got, bad


def _clock_names(rec: dict, tok: str, clocks: list[str]) -> set[str]:
    got: set[str] = set()
    for w in _words(tok):
        if w in rec["q"]:
            q, args = rec["q"][w]
            if q == "all_clocks":
                got.update(clocks)
            elif q == "get_clocks":
                for p in (p for a in args if not a.startswith("-") for p in _words(a)):
                    got.update(_match(p, clocks) or [f"?{p}"])
            else:
                got.add(f"?[{q} {' '.join(args)}]")
        else:
            got.update(_match(w, clocks) or [f"?{w}"])
    return got


def _port_key(n: str):
    m = re.fullmatch(r"(.*)\[(\d+)\]", n)
    return (m.group(1), int(m.group(2))) if m else (n, -1)


def ports_text(names) -> str:
    """Port names in order, a bus's bits as NAME[a..b]."""
    out, bus = [], {}
    for n in sorted(set(names), key=_port_key):
        b, i = _port_key(n)
        if i < 0:
            out.append(n)
        else:
            if b not in bus:
                bus[b] = []
                out.append(b)
            bus[b].append(i)
    def show(n):
        if n not in bus:
            return n
        ix = bus[n]
        if ix == list(range(ix[0], ix[-1] + 1)):
            return f"{n}[{ix[0]}]" if len(ix) == 1 else f"{n}[{ix[0]}..{ix[-1]}]"
        return ", ".join(f"{n}[{i}]" for i in ix)
    return ", ".join(show(n) for n in out)


# -- an SDC against [sdc.<section>] ------------------------------------------------------

def load_key(s: dict, port: str) -> str | None:
    """The spec key of the load on an output port: load_pf for every output, else
    load_<name>_pf for the outputs whose name starts with <name> (the longest such)."""
    if "load_pf" in s:
        return "load_pf"
    keys = sorted((k for k in s if re.fullmatch(r"load_\w+_pf", k)
                   and port.lower().startswith(k[5:-3])), key=len, reverse=True)
    return keys[0] if keys else None


def judge(vals: list[tuple[str, dict]], section: str, ports: dict[str, str],
          data: dict | None = None) -> list[str]:
    """Differences between evaluated SDC commands and the spec's [sdc.<section>] for a
    design whose ports are `ports` (name -> input / output / inout, one entry per bit)."""
    data = data or load_spec()
    s = lookup(data, f"sdc.{section}")
    period = float(lookup(data, f"clocks.{s['period_key']}"))
    bad: list[str] = []
    try:
        return _judge(vals, s, section, period, ports, bad)
    except SdcError as e:
        return bad + [str(e)]


def _judge(vals, s, section, period, ports, bad):
    # the design
    designs = [" ".join(r["args"]) for c, r in vals if c == "current_design"]
    if "design" in s and designs != [s["design"]]:
        bad.append(f"current_design {designs or 'missing'}, spec sdc.{section}.design = {s['design']}")
    # the clock: period, waveform (rise at 0, fall at duty_frac of the period), port
    clocks = [r for c, r in vals if c == "create_clock"]
    clock_ports: set[str] = set()
    clock_name = None
    if len(clocks) != 1:
        bad.append(f"{len(clocks)} create_clock commands (expected 1)")
    else:
        clk = clocks[0]
        if "-period" not in clk or not _is_number(clk["-period"]):
            bad.append(f"create_clock without a -period: {_show(clk)}")
        else:
            p = float(clk["-period"])
            if not _close(p, period):
                bad.append(f"clock period {p:g} ns, spec {period:g} ns")
        want_w = [0.0, period * float(s["duty_frac"])]
        wf = clk.get("-waveform")
        if wf is None:                                   # SDC's default: {0 period/2}
            got_w = [0.0, period / 2]
        elif isinstance(wf, str) and all(_is_number(x) for x in _words(wf)):
            got_w = [float(x) for x in _words(wf)]
        else:
            got_w = []
        if len(got_w) != 2 or not all(_close(a, b) for a, b in zip(got_w, want_w)):
            bad.append(f"clock waveform {wf}, spec {{{want_w[0]:g} {want_w[1]:g}}} "
                       f"(rise at 0, fall at sdc.{section}.duty_frac = {s['duty_frac']:g} of the period)")
        clock_ports, pb = _port_objects(clk, clk["args"], ports, set())
        bad += [f"create_clock: {m}" for m in pb]
        if "clock_port" in s and clock_ports != {s["clock_port"]}:
            bad.append(f"clock on ports {sorted(clock_ports)}, spec sdc.{section}.clock_port = {s['clock_port']}")
        clock_name = clk.get("-name") or (next(iter(clock_ports)) if len(clock_ports) == 1 else None)
        if clock_name is None:
            bad.append(f"create_clock without a -name or one port: {_show(clk)}")
    inputs = {n for n, d in ports.items() if d in ("input", "inout")}
    outputs = {n for n, d in ports.items() if d in ("output", "inout")}
    clocks_n = [clock_name] if clock_name else []

    def cover(cmd, want_ports, what):
        recs = [r for c, r in vals if c == cmd]
        if not recs:
            bad.append(f"no {cmd}")
            return {}
        on: dict[str, list[tuple[float, dict]]] = {}
        for r in recs:
            v = _num(r)
            got, pb = _port_objects(r, [a for a in r["args"] if not _is_number(a)], ports, clock_ports)
            bad.extend(f"{cmd}: {m}" for m in pb)
            if not got and not pb:
                bad.append(f"{cmd} on no port: {_show(r)}")
            for p in got:
                on.setdefault(p, []).append((v, r))
        missing, extra = want_ports - set(on), set(on) - want_ports
        if missing:
            bad.append(f"no {cmd} on {ports_text(missing)} (spec: {what})")
        if extra:
            bad.append(f"{cmd} on {ports_text(extra)} (spec: {what} only)")
        return on

    for cmd, key, want_ports, what in (
            ("set_input_delay", "input_delay_frac", inputs - clock_ports, "every input but the clock"),
            ("set_output_delay", "output_delay_frac", outputs, "every output")):
        want = float(s[key]) * period
        on = cover(cmd, want_ports, what)
        seen = set()
        for p, lst in sorted(on.items()):
            for v, r in lst:
                if not _close(v, want) and (v, id(r)) not in seen:
                    seen.add((v, id(r)))
                    bad.append(f"{cmd} {v:g} ns, spec {key} x period = {want:g} ns")
                ref = r.get("-clock")
                if not isinstance(ref, str):
                    if ("noclk", id(r)) not in seen:
                        seen.add(("noclk", id(r)))
                        bad.append(f"{cmd} without -clock: {_show(r)}")
                elif _clock_names(r, ref, clocks_n) != set(clocks_n) and ("clk", id(r)) not in seen:
                    seen.add(("clk", id(r)))
                    bad.append(f"{cmd} relative to clock {_show({'args': [ref], 'q': r['q']})}, "
                               f"not the design's clock {clock_name}")
    want_tr = float(s["input_transition_ns"])
    on = cover("set_input_transition", inputs, "every input")
    for v in sorted({v for lst in on.values() for v, _ in lst}):
        if not _close(v, want_tr):
            bad.append(f"set_input_transition {v:g} ns, spec {want_tr:g} ns")
    on = cover("set_load", outputs, "every output")
    wrong: dict[tuple, list[str]] = {}
    for p, lst in on.items():
        key = load_key(s, p)
        for v, _ in lst:
            if key is None or not _close(v, float(s[key])):
                wrong.setdefault((v, key), []).append(p)
    for (v, key), ps in sorted(wrong.items(), key=lambda kv: (kv[0][0], str(kv[0][1]))):
        if key is None:
            bad.append(f"set_load {v:g} pF on {ports_text(ps)}: no load in the spec for these ports")
        else:
            bad.append(f"set_load {v:g} pF on {ports_text(ps)}, spec sdc.{section}.{key} = {s[key]:g} pF")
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
    # the clock network's largest slew: the lowest CLK max_transition of the clocked cells
    # the design holds (spec sdc.<section>.clock_max_transition_ns; tests/test_chain.py holds
    # that value to the Liberty's)
    known = {"create_clock", "set_input_delay", "set_output_delay", "set_input_transition", "set_load",
             "current_design", "set_clock_uncertainty", "set_timing_derate"}
    if "clock_max_transition_ns" in s:
        known.add("set_max_transition")
        want_mt = float(s["clock_max_transition_ns"])
        mts = [r for c, r in vals if c == "set_max_transition"]
        if len(mts) != 1:
            bad.append(f"{len(mts)} set_max_transition commands (expected one, -clock_path on the clock: "
                       f"spec sdc.{section}.clock_max_transition_ns = {want_mt:g} ns)")
        else:
            r = mts[0]
            objs = [a for a in r["args"] if not _is_number(a)]
            if r.get("-clock_path") is not True or set(r) - {"args", "q", "-clock_path"}:
                bad.append(f"set_max_transition not on the clock path alone: {_show(r)}")
            if len(objs) != 1 or _clock_names(r, objs[0], clocks_n) != set(clocks_n) or not clocks_n:
                bad.append(f"set_max_transition on {_show(r)}, not on the design's clock {clock_name}")
            if not _close(_num(r), want_mt):
                bad.append(f"set_max_transition {_num(r):g} ns, spec sdc.{section}.clock_max_transition_ns "
                           f"= {want_mt:g} ns")
    others = sorted({c for c, _ in vals} - known)
    if others:
        bad.append(f"commands the spec has no value for: {', '.join(others)}")
    return bad


def compare_sdc(text: str, section: str, ports: dict[str, str], data: dict | None = None) -> list[str]:
    """Differences between an SDC text and the spec's [sdc.<section>] (and the clock
    period it names) for a design with these ports. Empty when they agree."""
    try:
        vals = sdc_values(text)
    except SdcError as e:
        return [str(e)]
    return judge(vals, section, ports, data)


def sdc_lines(section: str, clock: str | None, inputs: list[str], outputs: list[str],
              data: dict | None = None) -> list[str]:
    """The SDC lines of a design the code times, generated from [sdc.<section>]: a clock
    on `clock` (a virtual one when None) with the spec's waveform, input and output
    delays as fractions of the period, the input transition, and each output's load
    (load_pf for every output, or load_<name>_pf for the outputs whose name starts with
    <name>)."""
    data = data or load_spec()
    s = lookup(data, f"sdc.{section}")
    period = float(lookup(data, f"clocks.{s['period_key']}"))
    ports = lambda ps: "[get_ports {" + " ".join(ps) + "}]"
    wave = f"-waveform {{0 {period * float(s['duty_frac']):g}}}"
    L = [f"create_clock -name clk -period {period:g} {wave} [get_ports {clock}]" if clock
         else f"create_clock -name clk -period {period:g} {wave}",
         f"set_input_transition {s['input_transition_ns']:g} [all_inputs]",
         f"set_input_delay {s['input_delay_frac'] * period:g} -clock clk {ports(inputs)}",
         f"set_output_delay {s['output_delay_frac'] * period:g} -clock clk {ports(outputs)}"]
    by_key: dict[str, list[str]] = {}
    for o in outputs:
        key = load_key(s, o)
        if key is None:
            raise SdcError(f"no load for output {o} in spec [sdc.{section}] (load_pf, or load_<name>_pf)")
        by_key.setdefault(key, []).append(o)
    for key, outs in by_key.items():
        L.append(f"set_load {s[key]:g} {ports(outs)}")
    if s.get("clock_uncertainty_ns"):
        L.append(f"set_clock_uncertainty {s['clock_uncertainty_ns']:g} [all_clocks]")
    return L


# -- Verilog ports -----------------------------------------------------------------------

def verilog_ports(text: str, module: str) -> dict[str, str]:
    """Ports of a Verilog module (name -> input / output / inout, one entry per bit of
    a bus: ADDR[0] ...), from its header (ANSI) or its declarations. SdcError when the
    module is absent."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\b\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule",
                  text, re.S)
    if m is None:
        raise SdcError(f"no module {module} in the design's Verilog")
    header, body = m.groups()
    out: dict[str, str] = {}

    def decl(direction, rest):
        rest = re.sub(r"\b(wire|reg|logic|signed|unsigned|tri)\b", " ", rest)
        r = re.match(r"\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", rest, re.S)
        names = (r.group(3) if r else rest).replace(",", " ").split()
        for n in names:
            if r:
                a, b = int(r.group(1)), int(r.group(2))
                for i in range(min(a, b), max(a, b) + 1):
                    out[f"{n}[{i}]"] = direction
            else:
                out[n] = direction

    if re.search(r"\b(input|output|inout)\b", header):           # ANSI header
        for part in re.split(r",(?=\s*(?:input|output|inout)\b)", header):
            d = re.match(r"\s*(input|output|inout)\b(.*)$", part, re.S)
            if d:
                decl(d.group(1), d.group(2))
    for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
        decl(d.group(1), d.group(2))
    return out


# -- ORFS config.mk, evaluated by ORFS ----------------------------------------------------

def make_vars(text: str) -> dict[str, list[str]]:
    """`export NAME = words` / `NAME ?= ...` / `+=` assignments of a Makefile as written
    (unexpanded), with backslash continuations; += appends."""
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


@lru_cache(maxsize=1)
def orfs_hook_vars() -> tuple[str, ...]:
    """The variables whose file ORFS's scripts source: PRE_/POST_<step>_TCL,
    source_env_var_if_exists NAME, source $::env(NAME)."""
    names: set[str] = set()
    for f in sorted((FLOW_HOME / "scripts").glob("*.tcl")):
        t = f.read_text(errors="replace")
        names.update(f"{a}_{b}_TCL" for a, b in re.findall(r"source_step_tcl\s+(PRE|POST)\s+(\w+)", t))
        names.update(re.findall(r"source_env_var_if_exists\s+(\w+)", t))
        names.update(re.findall(r"\bsource\s+\$::env\((\w+)\)", t))
    return tuple(sorted(names))


def _norm(p) -> str:
    """An absolute, normalised path; symbolic links are kept (as make's abspath does)."""
    return os.path.normpath(os.path.abspath(str(p)))


def make_args(flow: str, root: Path = ROOT) -> list[str]:
    """The variables the benches give ORFS on its command line (benches/block.py,
    benches/kit_decoder.py), for a flow under root/flow/."""
    return [f"DESIGN_CONFIG={_norm(root / 'flow' / flow / 'config.mk')}",
            f"WORK_HOME={_norm(root / 'build' / flow)}", f"UTS={_norm(root)}"]


@lru_cache(maxsize=64)
def _orfs_print(args: tuple[str, ...], names: tuple[str, ...], stamp: str) -> dict[str, list[str]]:
    from .. import pdk
    env = pdk.tool_env()
    env["FLOW_HOME"] = str(FLOW_HOME)
    # one target prints them all (ORFS's print-<NAME> costs a recipe each)
    cmd = [pdk.tool("make"), "-s", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
           "--eval=uts-print: ; $(foreach v,$(UTS_PRINT),$(info $(v): $($(v))))",
           *args, "NUM_CORES=1", "UTS_PRINT=" + " ".join(names), "uts-print"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=str(FLOW_HOME))
    if p.returncode:
        raise SdcError(f"ORFS could not evaluate the flow config ({' '.join(args[:1])}): "
                       f"{(p.stderr or p.stdout).strip()[-800:]}")
    out = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*): ?(.*)$", line)
        if m and m.group(1) in names:
            out[m.group(1)] = m.group(2).split()
    missing = [n for n in names if n not in out]
    if missing:
        raise SdcError(f"ORFS printed no value for {missing} ({' '.join(cmd)})")
    return out


def orfs_vars(flow: str, names, root: Path = ROOT) -> dict[str, list[str]]:
    """The values ORFS gives these variables for root/flow/<flow>/config.mk, with the
    benches' command line. A copy of the tree (root, the planted-copy tests) whose
    config.mk equals the repository's is evaluated as the repository's, its paths
    moved from ROOT to root (a config's values depend on the tree only through where it
    lies: its own folder, UTS, WORK_HOME)."""
    cfg = root / "flow" / flow / "config.mk"
    text = cfg.read_text() if cfg.exists() else ""
    names = tuple(sorted(set(names)))
    real = ROOT / "flow" / flow / "config.mk"
    if _norm(root) != _norm(ROOT) and real.exists() and real.read_text() == text:
        v = _orfs_print(tuple(make_args(flow, ROOT)), names, text)
        a, b = _norm(ROOT), _norm(root)
        return {k: [b + w[len(a):] if w == a or w.startswith(a + "/") else w for w in ws]
                for k, ws in v.items()}
    return _orfs_print(tuple(make_args(flow, root)), names, text)


def corner_lib_vars(orfs_lib_var: str) -> str:
    """The platform's Liberty list of the corner whose ADDITIONAL_<X>_LIBS is given:
    <X>_LIB_FILES."""
    m = re.fullmatch(r"ADDITIONAL_(\w+)_LIBS", orfs_lib_var)
    if m is None:
        raise SdcError(f"spec orfs_lib_var {orfs_lib_var}: not an ORFS ADDITIONAL_<corner>_LIBS variable")
    return f"{m.group(1)}_LIB_FILES"


# -- Tcl hooks: every timing-constraint command ORFS would run ----------------------------

def _match_close(s: str, i: int, open_: str, close: str) -> int:
    """Index of the bracket closing the one at s[i]."""
    depth = 0
    j = i
    while j < len(s):
        c = s[j]
        if c == "\\":
            j += 2
            continue
        if c == open_:
            depth += 1
        elif c == close:
            depth -= 1
            if depth == 0:
                return j
        elif open_ == "[" and c == "{":
            j = _match_close(s, j, "{", "}")
        j += 1
    return len(s) - 1


def _scan(s: str, j: int, stop: str) -> int:
    """Index of the first character of stop at or after j, past backslash escapes and
    [command substitutions]."""
    while j < len(s) and s[j] not in stop:
        if s[j] == "\\":
            j += 2
            continue
        if s[j] == "[":
            j = _match_close(s, j, "[", "]")
        j += 1
    return j


def _word_end(s: str, i: int) -> int:
    if s.startswith("{*}", i):
        i += 3
        if i >= len(s) or s[i] in " \t\r\n;":
            return i
    if s[i] == "{":
        return _match_close(s, i, "{", "}") + 1
    if s[i] == '"':
        return _scan(s, i + 1, '"') + 1
    return _scan(s, i, " \t\r\n;")


def tcl_split(script: str) -> list[list[str]]:
    """The commands of a Tcl script, each as its words (raw text), comments left out."""
    cmds: list[list[str]] = []
    i, n = 0, len(script)
    while i < n:
        c = script[i]
        if c in " \t\r\n;":
            i += 1
            continue
        if script.startswith("\\\n", i):
            i += 2
            continue
        if c == "#":
            while i < n and script[i] != "\n":
                i += 2 if script[i] == "\\" else 1
            continue
        words = []
        while i < n and script[i] not in "\n;":
            if script[i] in " \t\r":
                i += 1
                continue
            if script.startswith("\\\n", i):
                i += 2
                continue
            j = _word_end(script, i)
            words.append(script[i:j])
            i = j
        cmds.append(words)
    return cmds


def tcl_commands(script: str) -> list[list[str]]:
    """Every command of a script, and of every braced body and [substitution] in it,
    at any depth (the bodies of proc, foreach, if ... are read as scripts)."""
    out = []
    for words in tcl_split(script):
        out.append(words)
        for w in words:
            if w.startswith("{") and w.endswith("}"):
                out += tcl_commands(w[1:-1])
            else:
                k = 0
                while True:
                    k = w.find("[", k)
                    if k < 0:
                        break
                    e = _match_close(w, k, "[", "]")
                    out += tcl_commands(w[k + 1:e])
                    k = e + 1
    return out


def _command_name(word: str) -> str:
    return word.strip('{}"').lstrip(":")


def is_constraint(name: str) -> bool:
    """A timing-constraint command: an SDC / OpenSTA constraint, or any command of
    OpenSTA's own namespace (sta::...)."""
    return name in SDC_COMMANDS - set(_HARMLESS) or name.startswith("sta::")


def hook_constraints(text: str) -> tuple[list[tuple[str, dict]], list[str]]:
    """The timing constraints a Tcl hook sets, evaluated as the SDC ones (the hook's
    top-level `set` of literal values first), and the problems: a constraint whose
    values the check cannot read (they come from the design at run time)."""
    import tkinter
    queries: dict = {}
    calls: list = []
    tcl = _interp(queries, calls)
    for words in tcl_split(text):
        if words and words[0] == "set" and len(words) == 3:
            try:
                tcl.eval(" ".join(words))
            except tkinter.TclError:
                pass
    bad = []
    for words in tcl_commands(text):
        if not words:
            continue
        name = _command_name(words[0])
        if not is_constraint(name):
            continue
        cmd = " ".join(words)
        if name.startswith("sta::") or name not in SDC_COMMANDS:
            bad.append(f"`{cmd}`: a timing command the spec holds no value for")
            continue
        try:
            tcl.eval(cmd)
        except tkinter.TclError as e:
            bad.append(f"`{cmd}`: its values cannot be read ({e}); write them literally "
                       f"or put the constraint in the flow's SDC")
    return _records(calls, queries), bad


def sourced_files(text: str, env: dict[str, list[str]]) -> tuple[list[Path], list[str]]:
    """Files a Tcl hook sources (`source <path>` with $::env(NAME) from env), and the
    problems: a path the check cannot resolve."""
    out, bad = [], []
    for words in tcl_commands(text):
        if len(words) < 2 or _command_name(words[0]) != "source":
            continue
        path = words[-1].strip('{}"')

        def sub(m):
            v = env.get(m.group(1))
            if v is None:
                raise KeyError(m.group(1))
            return " ".join(v)
        try:
            path = re.sub(r"\$(?:::)?env\((\w+)\)", sub, path)
        except KeyError as e:
            bad.append(f"`{' '.join(words)}`: $::env({e.args[0]}) is not a variable of the flow")
            continue
        if "$" in path or "[" in path or not Path(path).is_file():
            bad.append(f"`{' '.join(words)}`: sources {path}, which the check cannot read")
            continue
        out.append(Path(path))
    return out, bad


# -- a flow against the spec ---------------------------------------------------------------

def _rel(p: Path, root: Path) -> str:
    a, r = _norm(p), _norm(root)
    return a[len(r) + 1:] if a.startswith(r + "/") else a


def _same(got: list[str], want: list[Path]) -> bool:
    """The same files, named the same way (a link to another file is another name)."""
    return [_norm(g) for g in got] == [_norm(w) for w in want]


def flow_ports(flow: str, root: Path = ROOT, data: dict | None = None) -> dict[str, str]:
    """The ports of a flow's design: module sdc.<flow>.design in its VERILOG_FILES."""
    data = data or load_spec()
    design = lookup(data, f"sdc.{flow}.design")
    files = orfs_vars(flow, ["VERILOG_FILES"], root)["VERILOG_FILES"]
    text = "\n".join(Path(f).read_text() for f in files if Path(f).is_file())
    return verilog_ports(text, design)


def flow_problems(flow: str, lib_patterns: list[str], root: Path = ROOT,
                  data: dict | None = None) -> list[str]:
    """Differences between the flow root/flow/<flow>/ and the spec's [sdc.<flow>] and
    corners, as ORFS runs it:
    - DESIGN_NAME and the SDC's current_design are sdc.<flow>.design;
    - SDC_FILE resolves to sdc.<flow>.file, and that SDC (and SDC_FILE's, if another)
      agrees with the spec for the ports of the design's Verilog (compare_sdc);
    - every Tcl hook the flow sources (the config's and ORFS's hook variables, the
      files they source, every .tcl under the flow's folder) sets no timing constraint
      that, following the SDC, would differ from the spec;
    - per corner c: ADDITIONAL_<X>_LIBS (corners.c.orfs_lib_var) lists exactly our
      Liberty files of c (lib_patterns, '{liberty}' filled in, under root/lib),
      <X>_LIB_FILES is the kit's Liberty of c in the platform and those, and LIB_FILES
      is that list of the corner sdc.<flow>.lib_files_corner;
    - RCX_RULES is the platform's file every corner's rc_rules names, and neither
      SET_RC_TCL nor LAYER_PARASITICS_FILE replaces the platform's setRC.tcl;
    - HOLD_SLACK_MARGIN / SETUP_SLACK_MARGIN are sdc.<flow>.hold_/setup_slack_margin_ns."""
    data = data or load_spec()
    fdir = root / "flow" / flow
    s = data["sdc"].get(flow)
    if not s or "file" not in s:
        return [f"flow/{flow}: the spec has no [sdc.{flow}] with a file"]
    cfg_text = (fdir / "config.mk").read_text()
    tcl_files = sorted(fdir.rglob("*.tcl"))
    env_refs = {n for f in tcl_files for n in re.findall(r"\$(?:::)?env\((\w+)\)", f.read_text())}
    lib_vars = {c["orfs_lib_var"]: corner_lib_vars(c["orfs_lib_var"]) for c in data["corners"].values()}
    names = (set(make_vars(cfg_text)) | set(orfs_hook_vars()) | env_refs | set(lib_vars)
             | set(lib_vars.values()) | {"DESIGN_NAME", "SDC_FILE", "VERILOG_FILES", "LIB_FILES",
                                         "PLATFORM_DIR", "RCX_RULES", "SET_RC_TCL", "LAYER_PARASITICS_FILE",
                                         "HOLD_SLACK_MARGIN", "SETUP_SLACK_MARGIN"})
    try:
        v = orfs_vars(flow, names, root)
    except SdcError as e:
        return [str(e)]
    bad: list[str] = []
    design = s["design"]
    if v["DESIGN_NAME"] != [design]:
        bad.append(f"DESIGN_NAME {' '.join(v['DESIGN_NAME'])}, spec sdc.{flow}.design = {design}")
    # the SDC
    want_sdc = root / s["file"]
    if not _same(v["SDC_FILE"], [want_sdc]):
        bad.append(f"SDC_FILE is {' '.join(_rel(Path(x), root) for x in v['SDC_FILE']) or 'empty'}, "
                   f"spec sdc.{flow}.file = {s['file']}")
    try:
        ports = verilog_ports("\n".join(Path(f).read_text() for f in v["VERILOG_FILES"]
                                        if Path(f).is_file()), design)
    except SdcError as e:
        return bad + [f"VERILOG_FILES {' '.join(v['VERILOG_FILES'])}: {e}"]
    sdcs = [want_sdc] + [Path(x) for x in v["SDC_FILE"] if not _same([x], [want_sdc])]
    base_vals: list = []
    for f in sdcs:
        if not f.is_file():
            bad.append(f"{_rel(f, root)}: no such SDC file")
            continue
        try:
            vals = sdc_values(f.read_text())
        except SdcError as e:
            bad.append(f"{_rel(f, root)}: {e}")
            continue
        bad += [f"{_rel(f, root)}: {m}" for m in judge(vals, flow, ports, data)]
        if _same([str(f)], [want_sdc]):
            base_vals = vals
    base = set(judge(base_vals, flow, ports, data))
    # the hooks
    hooks: list[Path] = []
    for n in sorted(names - {"SDC_FILE", "VERILOG_FILES"}):
        hooks += [Path(w) for w in v.get(n, []) if w.endswith(".tcl") and Path(w).is_file()]
    hooks += tcl_files
    seen: set[Path] = set()
    all_hook_vals: list = []
    while hooks:
        h = Path(_norm(hooks.pop(0)))
        if h in seen:
            continue
        seen.add(h)
        text = h.read_text(errors="replace")
        more, sb = sourced_files(text, v)
        hooks += more
        hv, hb = hook_constraints(text)
        bad += [f"{_rel(h, root)}: {m}" for m in sb + hb]
        if hv:
            all_hook_vals += hv
            bad += [f"{_rel(h, root)}: {m}" for m in judge(base_vals + hv, flow, ports, data) if m not in base]
    if all_hook_vals:
        extra = [m for m in judge(base_vals + all_hook_vals, flow, ports, data) if m not in base]
        bad += [f"the flow's hooks together: {m}" for m in extra if not any(m in b for b in bad)]
    # the Liberty files of each corner
    plat = Path(" ".join(v["PLATFORM_DIR"]))
    lists = {}
    for name, c in data["corners"].items():
        ours = [root / "lib" / p.format(liberty=c["liberty"]) for p in lib_patterns]
        add, full = c["orfs_lib_var"], lib_vars[c["orfs_lib_var"]]
        lists[name] = [plat / "lib" / KIT_LIB.format(liberty=c["liberty"])] + ours
        for var, want in ((add, ours), (full, lists[name])):
            if not _same(v[var], want):
                bad.append(f"{var} ({name}): {[_rel(Path(x), root) for x in v[var]]}, "
                           f"spec {[_rel(x, root) for x in want]}")
    main = s["lib_files_corner"]
    if main not in lists:
        bad.append(f"spec sdc.{flow}.lib_files_corner = {main} is not a corner of the spec")
    elif not _same(v["LIB_FILES"], lists[main]):
        bad.append(f"LIB_FILES: {[_rel(Path(x), root) for x in v['LIB_FILES']]}, spec the "
                   f"{main} corner's (sdc.{flow}.lib_files_corner) {[_rel(x, root) for x in lists[main]]}")
    # RC
    for over in ("RCX_RULES", "SET_RC_TCL", "LAYER_PARASITICS_FILE"):
        if over in make_vars(cfg_text):
            bad.append(f"config.mk sets {over}: the flow extracts with the platform's RC files only")
    for over in ("SET_RC_TCL", "LAYER_PARASITICS_FILE"):
        if v[over]:
            bad.append(f"{over} = {' '.join(v[over])} replaces the platform's setRC.tcl")
    bad += rc_problems(flow, None, root, data, v)
    # slack margins
    for var, key in (("HOLD_SLACK_MARGIN", "hold_slack_margin_ns"), ("SETUP_SLACK_MARGIN", "setup_slack_margin_ns")):
        got = v[var]
        want = float(s[key])
        if len(got) != 1 or not _is_number(got[0]) or not _close(float(got[0]), want):
            bad.append(f"{var} = {' '.join(got) or '(unset)'}, spec sdc.{flow}.{key} = {want:g}")
    return bad


def rc_problems(flow: str, corner: str | None = None, root: Path = ROOT, data: dict | None = None,
                v: dict | None = None) -> list[str]:
    """The RC rules a corner (or every corner) of the spec names against the file the
    flow extracts its SPEF with (RCX_RULES, in the platform)."""
    data = data or load_spec()
    v = v or orfs_vars(flow, ["RCX_RULES", "PLATFORM_DIR"], root)
    rules = v["RCX_RULES"]
    plat = Path(" ".join(v["PLATFORM_DIR"]))
    bad = []
    for name, c in data["corners"].items():
        if corner not in (None, name):
            continue
        if not _same(rules, [plat / c["rc_rules"]]):
            bad.append(f"corner {name}: spec rc_rules {c['rc_rules']}, the flow extracts with "
                       f"{' '.join(rules) or '(no RCX_RULES)'}; set corners.{name}.rc_rules to the "
                       f"platform's rule file, or give the flow that corner's rules")
    return bad


def routed_sdc_problems(flow: str, text: str, root: Path = ROOT, data: dict | None = None) -> list[str]:
    """An SDC the flow wrote (6_final.sdc, what the benches time the routed design
    with) against the spec's [sdc.<flow>], for the ports of the flow's design."""
    try:
        ports = flow_ports(flow, root, data)
    except SdcError as e:
        return [str(e)]
    return compare_sdc(text, flow, ports, data)


def unheld_sdc_files(root: Path = ROOT, data: dict | None = None) -> list[str]:
    """SDC files under root/flow (at any depth) that no [sdc.*] section's file names,
    and spec files that do not exist."""
    data = data or load_spec()
    held = {s["file"] for s in data["sdc"].values() if "file" in s}
    found = {_rel(p, root) for p in (root / "flow").rglob("*.sdc")}
    return ([f"{f}: an SDC no spec [sdc.*] section holds" for f in sorted(found - held)]
            + [f"{f}: named by the spec, missing" for f in sorted(held - found)])
