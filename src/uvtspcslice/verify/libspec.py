"""The committed Liberty files against the spec (spec/uvtspcslice.toml), per pin and per
attribute:

- pin_limit_problems: every input pin's max_transition is its kind's limit (a pin with
  `clock : true` limits.max_transition_clock_ns, or, for a cell the chain bench ran,
  chain.margin_frac times its lowest failing chain slew if that is lower: clocklimit;
  any other input
  limits.max_transition_input_ns; in the macro Liberty every input
  macro_limits.max_transition_ns), every output's max_capacitance is
  limits.max_capacitance_x1_pf times the cell's drive (x<n> in its name; 1 without), and
  in the macro Liberty the word-line bus limits.max_capacitance_macro_wl_pf and SO
  macro_limits.max_capacitance_so_pf;
- header_problems: every attribute of the library header: the corner (library and
  operating-condition names, nominal and operating process, voltage and temperature),
  the delay and slew thresholds ([thresholds]), the slew derate (1: the tables hold the
  slews measured between those thresholds, unscaled), the units the spec's numbers are
  given in (ns, pF, V), the delay model and default_max_transition; an attribute the spec
  has no value for (NOT_IN_SPEC) must be alike in every committed Liberty
  (header_alike_problems), any other is a problem;
- index_problems: every table template's indices are the spec's tables
  ([characterization] / [macro_characterization], chosen by the template's variables),
  and every table's own indices are its template's (the load index times the drive of a
  driver cell), with as many rows and columns of values.

Each returns a list of problems (empty when the file agrees), each naming the cell, pin
or attribute, what the file says and the spec key it should equal.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..sim import corners_from
from ..spec import load as load_spec, lookup
from ..views.libparse import Group, parse

CELLS, MACROS = "cells", "macros"


def kind_of(path: Path | str) -> str:
    """cells for lib/uvtspcslice__<corner>.lib, macros for lib/uvtspcslice_macros__<corner>.lib."""
    name = Path(path).name
    if name.startswith("uvtspcslice_macros__"):
        return MACROS
    if name.startswith("uvtspcslice__"):
        return CELLS
    raise ValueError(f"{name}: not a Liberty of this library (uvtspcslice__<corner>.lib or "
                     "uvtspcslice_macros__<corner>.lib)")


def lib_prefix(kind: str) -> str:
    return {CELLS: "uvtspcslice_", MACROS: "uvtspcslice_macros_"}[kind]


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def _num(s: str) -> float | None:
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


def drive(cell: str) -> int:
    """The drive in a cell's name (uts_..._x<n>), 1 without one."""
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


# -- max_transition / max_capacitance per pin kind ------------------------------------------

# the macro Liberty's outputs and the key of each one's max_capacitance
MACRO_OUTPUT_KEYS = {"WL": "limits.max_capacitance_macro_wl_pf", "SO": "macro_limits.max_capacitance_so_pf"}


def _pins(cell: Group) -> list[Group]:
    return cell.find("pin") + cell.find("bus")


def _limit(name: str, p: Group, attr: str, what: str, v: float, required: bool = True) -> list[str]:
    got = p.attrs.get(attr)
    if got is None:
        return [f"{name}: no {attr} (spec {what} = {v:g})"] if required else []
    if _num(got) is None or not _close(_num(got), v):
        return [f"{name}: {attr} {got}, spec {what} = {v:g}"]
    return []


def _no_limit(name: str, p: Group, attr: str, direction: str) -> list[str]:
    if attr not in p.attrs:
        return []
    return [f"{name}: an {direction} states {attr} {p.attrs[attr]} (the spec has no such limit)"]


def corner_of(lib: Group, data: dict) -> str:
    """The spec corner whose Liberty name the library's name ends with."""
    for c, corner in corners_from(data).items():
        if lib.args and lib.args[0].endswith(f"_{corner.liberty}"):
            return c
    raise ValueError(f"library {lib.args}: no spec corner's liberty name ends it")


def pin_limit_problems(text: str, kind: str, data: dict | None = None, chains: dict | None = None) -> list[str]:
    """chains: the chain bench's results (reports/chain.json by default) that a clocked
    cell's CLK max_transition comes from (clocklimit.clock_limit)."""
    from ..clocklimit import bound, clock_limit, results
    data = data or load_spec()
    val = lambda key: float(lookup(data, key))
    bad = []
    lib = parse(text)
    corner = None
    for cell in lib.find("cell"):
        cname = cell.args[0]
        for p in _pins(cell):
            name = f"{cname}/{p.args[0]}"
            d = p.attrs.get("direction")
            if d == "input":
                key = "macro_limits.max_transition_ns" if kind == MACROS else \
                    "limits.max_transition_clock_ns" if p.attrs.get("clock") == "true" else \
                    "limits.max_transition_input_ns"
                want = val(key)
                if key == "limits.max_transition_clock_ns":
                    corner = corner or corner_of(lib, data)
                    chains = chains or results()
                    b, how = bound(cname, corner, chains)
                    if b is not None:
                        want = clock_limit(cname, corner, chains, data)
                        key = (f"{key} or chain.margin_frac x {b:g} ns ({how}; reports/chain.json), "
                               f"the lower, to 1 ps,")
                bad += _limit(name, p, "max_transition", key, want)
                bad += _no_limit(name, p, "max_capacitance", d)
            elif d == "output":
                if kind == MACROS:
                    key = MACRO_OUTPUT_KEYS.get(p.args[0])
                    if key is None:
                        bad.append(f"{name}: an output the spec has no max_capacitance for "
                                   f"(it has {', '.join(MACRO_OUTPUT_KEYS)})")
                        continue
                    what, v = key, val(key)
                else:
                    n = drive(cname)
                    what, v = f"limits.max_capacitance_x1_pf x {n} (drive x{n})", val("limits.max_capacitance_x1_pf") * n
                # a tie output (no timing arc) states none
                bad += _limit(name, p, "max_capacitance", what, v, required=bool(p.find("timing")))
                bad += _no_limit(name, p, "max_transition", d)
            else:
                bad.append(f"{name}: direction {d!r} (input or output expected)")
    return bad


# -- the library header ----------------------------------------------------------------------

# header attributes the spec has no value for: alike in every committed Liberty
NOT_IN_SPEC = ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "default_fanout_load",
               "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap")
# the units the spec's numbers are given in (its key names: _ns, _pf, _v)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V"}
CAP_UNIT = ["1", "pf"]
# the groups a header holds besides cells (templates: index_problems; bus types)
HEADER_GROUPS = ("operating_conditions", "lu_table_template", "power_lut_template", "type", "cell")


def header_want(corner: str, kind: str, data: dict | None = None) -> dict[str, tuple[str, object]]:
    """attribute -> (where the value comes from, value) of a library header."""
    data = data or load_spec()
    c = corners_from(data)[corner]
    name = lib_prefix(kind) + c.liberty
    delay = float(lookup(data, "thresholds.delay_pct"))
    lower = float(lookup(data, "thresholds.slew_lower_pct"))
    upper = float(lookup(data, "thresholds.slew_upper_pct"))
    w: dict[str, tuple[str, object]] = {}
    for io in ("input", "output"):
        for rf in ("rise", "fall"):
            w[f"{io}_threshold_pct_{rf}"] = ("thresholds.delay_pct", delay)
    for rf in ("rise", "fall"):
        w[f"slew_lower_threshold_pct_{rf}"] = ("thresholds.slew_lower_pct", lower)
        w[f"slew_upper_threshold_pct_{rf}"] = ("thresholds.slew_upper_pct", upper)
    w["slew_derate_from_library"] = ("the tables hold the slews measured between the spec's slew thresholds, "
                                     "unscaled", 1.0)
    w["nom_process"] = ("liberty.nom_process", float(lookup(data, "liberty.nom_process")))
    w["nom_temperature"] = (f"corners.{corner}.temp_c", c.temp)
    w["nom_voltage"] = (f"corners.{corner}.vdd_v", c.vdd)
    w["default_operating_conditions"] = (f"corners.{corner}.liberty", name)
    w["delay_model"] = ("the spec's tables ([characterization])", "table_lookup")
    for k, v in UNITS.items():
        w[k] = ("the units of the spec's numbers", v)
    if kind == CELLS:
        w["default_max_transition"] = ("limits.max_transition_input_ns",
                                       float(lookup(data, "limits.max_transition_input_ns")))
    return w


def _same(got: str, want: object) -> bool:
    if isinstance(want, float):
        g = _num(got)
        return g is not None and _close(g, want)
    return got == want


def header_problems(text: str, corner: str, kind: str, data: dict | None = None) -> list[str]:
    data = data or load_spec()
    c = corners_from(data)[corner]
    lib = parse(text)
    bad = []
    name = lib_prefix(kind) + c.liberty
    if lib.args != [name]:
        bad.append(f"library {lib.args}, spec corners.{corner}.liberty gives {name}")
    want = header_want(corner, kind, data)
    for k, (src, v) in want.items():
        got = lib.attrs.get(k)
        if got is None:
            bad.append(f"header: no {k} (spec: {src} = {v})")
        elif not _same(got, v):
            bad.append(f"header: {k} {got}, spec: {src} = {v:g}" if isinstance(v, float)
                       else f"header: {k} {got}, spec: {src} = {v}")
    for k in sorted(set(lib.attrs) - set(want) - set(NOT_IN_SPEC)):
        bad.append(f"header: {k} {lib.attrs[k]}: an attribute the spec has no value for")
    cap = lib.complex.get("capacitive_load_unit")
    if cap != CAP_UNIT:
        bad.append(f"header: capacitive_load_unit {cap}, the spec's capacitances are in pF ({CAP_UNIT})")
    for k in sorted(set(lib.complex) - {"capacitive_load_unit"}):
        bad.append(f"header: {k} {lib.complex[k]}: an attribute the spec has no value for")
    oc = lib.find("operating_conditions")
    if [g.args for g in oc] != [[name]]:
        bad.append(f"operating_conditions {[g.args for g in oc]}, spec: one named {name}")
    for g in oc:
        ow = {"process": want["nom_process"], "temperature": want["nom_temperature"],
              "voltage": want["nom_voltage"]}
        for k, (src, v) in ow.items():
            got = g.attrs.get(k)
            if got is None or not _same(got, v):
                bad.append(f"operating_conditions: {k} {got}, spec: {src} = {v:g}")
        for k in sorted(set(g.attrs) - set(ow)):
            bad.append(f"operating_conditions: {k} {g.attrs[k]}: an attribute the spec has no value for")
    for g in lib.groups:
        if g.kind not in HEADER_GROUPS:
            bad.append(f"header: group {g.kind}({','.join(g.args)}): not one the spec describes")
    return bad


def header_alike_problems(texts: dict[str, str]) -> list[str]:
    """The header attributes the spec has no value for (NOT_IN_SPEC) are the same in every
    Liberty that states them. texts: file name -> text."""
    seen: dict[str, dict[str, str]] = {}
    for fname, text in texts.items():
        attrs = parse(text).attrs
        for k in NOT_IN_SPEC:
            if k in attrs:
                seen.setdefault(k, {})[fname] = attrs[k]
    bad = []
    for k, by in sorted(seen.items()):
        if len(set(by.values())) > 1:
            bad.append(f"header: {k} differs between the Liberty files: {by}")
    return bad


# -- table indices ----------------------------------------------------------------------------

# a template variable -> the spec table its index is, per Liberty kind
INDEX_KEYS = {
    CELLS: {"input_net_transition": "characterization.slews_ns",
            "input_transition_time": "characterization.slews_ns",
            "total_output_net_capacitance": "characterization.loads_pf",
            "constrained_pin_transition": "characterization.cslews_ns",
            "related_pin_transition": "characterization.cslews_ns"},
    MACROS: {"input_net_transition": "macro_characterization.slews_ns",
             "total_output_net_capacitance": "macro_characterization.loads_pf"},
}
LOAD_VARIABLE = "total_output_net_capacitance"


def _floats(v: list[str] | None) -> list[float] | None:
    if not v:
        return None
    try:
        return [float(x) for x in " ".join(a.strip('"') for a in v).replace(",", " ").split()]
    except ValueError:
        return None


def _same_list(a: list[float] | None, b: list[float]) -> bool:
    return a is not None and len(a) == len(b) and all(_close(x, y) for x, y in zip(a, b))


def _tables(g: Group, path: str):
    for sub in g.groups:
        p = f"{path}/{sub.kind}({','.join(sub.args)})"
        if "values" in sub.complex:
            yield p, sub
        yield from _tables(sub, p)


def index_problems(text: str, kind: str, data: dict | None = None) -> list[str]:
    data = data or load_spec()
    lib = parse(text)
    bad = []
    templates: dict[str, list[tuple[str, str, list[float]]]] = {}
    for t in lib.find("lu_table_template") + lib.find("power_lut_template"):
        tname = t.args[0]
        dims = []
        n = 1
        while f"variable_{n}" in t.attrs:
            var = t.attrs[f"variable_{n}"]
            key = INDEX_KEYS[kind].get(var)
            if key is None:
                bad.append(f"template {tname}: variable_{n} {var} has no index in the spec "
                           f"(known: {', '.join(INDEX_KEYS[kind])})")
                break
            want = [float(x) for x in lookup(data, key)]
            got = _floats(t.complex.get(f"index_{n}"))
            if not _same_list(got, want):
                bad.append(f"template {tname}: index_{n} {got}, spec {key} = {want}")
            dims.append((var, key, want))
            n += 1
        if f"index_{n}" in t.complex:
            bad.append(f"template {tname}: index_{n} without variable_{n}")
        templates[tname] = dims
    if not templates:
        bad.append("no table templates")
    for cell in lib.find("cell"):
        n_drive = drive(cell.args[0]) if kind == CELLS else 1
        for where, tab in _tables(cell, f"cell({cell.args[0]})"):
            tname = tab.args[0] if tab.args else "scalar"
            if tname == "scalar":
                continue
            if tname not in templates:
                bad.append(f"{where}: template {tname} not defined")
                continue
            shape = []
            for i, (var, key, want) in enumerate(templates[tname], 1):
                scale = n_drive if var == LOAD_VARIABLE else 1
                w = [x * scale for x in want]
                own = _floats(tab.complex.get(f"index_{i}"))
                if own is None and scale != 1:
                    bad.append(f"{where}: no index_{i} (a x{scale} cell: spec {key} x {scale})")
                elif own is not None and not _same_list(own, w):
                    bad.append(f"{where}: index_{i} {own}, spec {key}" + (f" x {scale}" if scale != 1 else "")
                               + f" = {w}")
                shape.append(len(w))
            try:
                vals = tab.table()
            except ValueError:
                bad.append(f"{where}: values are not numbers")
                continue
            got_shape = [len(vals), len(vals[0])] if len(shape) == 2 else [len(vals[0])] if len(vals) == 1 else \
                [len(vals)]
            if got_shape != shape or any(len(r) != len(vals[0]) for r in vals):
                bad.append(f"{where}: values {got_shape}, the template's indices {shape}")
    return bad
