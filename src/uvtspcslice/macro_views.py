"""Views of the decoder macro: LEF (one block), written from its generated layout.

  CLASS BLOCK, ORIGIN 0 0, SIZE = the prBoundary.
  Signal pins: the Metal4 pin shapes at the bottom edge (CLK, SI, SE, RN, A*, EN, SO)
  and the Metal3 pin shapes at the left/right edges (WL[i]), read from the pin layers.
  VDD / VSS: the Metal5 straps over the rails (USE POWER / GROUND), each a PORT.
  OBS: Metal1 and Metal2 over the whole block (cells and stubs everywhere); Metal3,
  Metal4 and Metal5 as drawn, less the pins, grown by the layer's spacing so a router
  keeps clear of them. What the layout draws beyond the block's edges (the outer halves
  of the rails and of the via stacks on them: Metal1..Metal5, Via1..Via4) is obstruction
  as drawn, less the pins: clipped to the block, a router laid a Metal3 wire 0.13 um
  from such a stack's pad (M3.b in the routed block).
"""
from __future__ import annotations

from dataclasses import asdict
from pathlib import Path

import klayout.db as db

from . import slice as S
from .macro import LAYER, PIN, TEXT, MacroSpec, build, ports

UM = 1000
SPACE = 0.21          # Metal3..Metal5 minimum spacing


def _rects(region: db.Region) -> list[tuple[float, float, float, float]]:
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = trap.bbox()
            out.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
    return sorted(out, key=lambda r: (r[1], r[0]))


def _f(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def lef_text(ms: MacroSpec) -> str:
    b = build(ms)
    ly, top = b.ly, b.top
    W, H = b.width, b.rows * S.HEIGHT

    def layer_region(key):
        return db.Region(top.begin_shapes_rec(ly.layer(*key))).merged()

    pins: dict[str, list[tuple[str, tuple]]] = {}
    pin_regions = {m: db.Region() for m in ("M3", "M4", "M5")}
    for m in ("M3", "M4", "M5"):
        pin_li, txt_li = ly.layer(*PIN[m]), ly.layer(*TEXT[m])
        boxes = [s.bbox() for s in top.shapes(pin_li).each()]
        for s in top.shapes(txt_li).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp
            for bx in boxes:
                if bx.contains(p):
                    if m == "M5":       # the whole strap is the power pin
                        strap = layer_region(LAYER["M5"]).interacting(db.Region(bx))
                        for r in _rects(strap):
                            pins.setdefault(s.text.string, []).append(("Metal5", r))
                        pin_regions[m] += strap
                    else:
                        # the pin shape: the metal that the label's mark sits on, at the edge
                        pins.setdefault(s.text.string, []).append(
                            ({"M3": "Metal3", "M4": "Metal4"}[m],
                             (bx.left / UM, bx.bottom / UM, bx.right / UM, bx.top / UM)))
                        pin_regions[m] += db.Region(bx)
    missing = [p for p in ports(ms) if p not in pins]
    if missing:
        raise ValueError(f"{ms.name}: no pin shape for {missing}")
    L = [f"MACRO {ms.name}", "  CLASS BLOCK ;", f"  FOREIGN {ms.name} 0 0 ;", "  ORIGIN 0 0 ;",
         f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;"]
    outs = {"SO"} | {p for p in ports(ms) if p.startswith("WL[")}
    for p in ports(ms):
        if p in ("VDD", "VSS"):
            L += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {'POWER' if p == 'VDD' else 'GROUND'} ;"]
        else:
            L += [f"  PIN {p}", f"    DIRECTION {'OUTPUT' if p in outs else 'INPUT'} ;",
                  f"    USE {'CLOCK' if p == 'CLK' else 'SIGNAL'} ;"]
        for lname, r in pins[p]:
            L += ["    PORT", f"      LAYER {lname} ;", f"        RECT {' '.join(_f(v) for v in r)} ;", "    END"]
        L.append(f"  END {p}")
    L += ["  OBS"]
    full = (0.0, 0.0, W, H)
    block = db.Region(db.Box(0, 0, int(W * UM), int(H * UM)))
    # the layout beyond the block's edges, as drawn, less the pins (the straps' pin
    # shapes reach past the edges already)
    outside = {m: layer_region(LAYER[m]) - block - pin_regions.get(m, db.Region())
               for m in ("M1", "M2", "M3", "M4", "M5", "V1", "V2", "V3", "V4")}
    for m, lname in (("M1", "Metal1"), ("M2", "Metal2")):
        L += [f"    LAYER {lname} ;", f"      RECT {' '.join(_f(v) for v in full)} ;"]
        L += [f"      RECT {' '.join(_f(v) for v in r)} ;" for r in _rects(outside[m])]
    for m, lname in (("M3", "Metal3"), ("M4", "Metal4"), ("M5", "Metal5")):
        shapes = layer_region(LAYER[m])
        # shapes that carry no pin, grown by the spacing (clipped to the block)
        other = shapes - shapes.interacting(pin_regions[m]) if not pin_regions[m].is_empty() else shapes
        if m != "M5":
            # pin-carrying wires: everything but the pin shape itself is obstruction too
            other += (shapes.interacting(pin_regions[m]) - pin_regions[m]) if not pin_regions[m].is_empty() else db.Region()
        grown = other.sized(int(SPACE * UM)) & block
        rects = _rects(grown + outside[m])
        if rects:
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
    for m, lname in (("V1", "Via1"), ("V2", "Via2"), ("V3", "Via3"), ("V4", "Via4")):
        rects = _rects(outside[m])
        if rects:
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
    L += ["  END", f"END {ms.name}", ""]
    return "\n".join(L)


HEADER = """\
# uvtspcslice decoder macros (generated by uvtspcslice.macro_views from the layout; do not edit)
# Use with the kit's technology LEF: libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

"""


def lef(macros: list[MacroSpec]) -> str:
    return HEADER + "\n".join(lef_text(m) for m in macros) + "END LIBRARY\n"


# --- Liberty ----------------------------------------------------------------------

CHARACTERIZE_USED = ("DELAY_FRAC", "SLEW_HI", "SLEW_LO", "ramp")   # what macro_char takes of characterize.py


def input_terms(ms: MacroSpec, corner: str, netlist: Path | None = None) -> dict[str, str]:
    """What sets a macro's measured numbers, term by term (results.bench_terms): its
    extracted netlist, the code that writes the decks and reads their output
    (macro_char.py, the definitions it takes of characterize.py: its ramp and thresholds,
    the netlist reader), the spec values that code reads, the corner, the toolchain and
    the macro's own description (its spec, register bits and ports). Not a term: this
    writer, the cell Liberty (the input constraints are derived from the flop's Liberty
    block when the views are written, not measured), the checks of a result."""
    from . import characterize, macro_char, netlist as netlist_mod
    from .macro import macro_dir
    from .results import bench_terms, short
    net = netlist or macro_dir(ms) / "pex" / f"{ms.name}.pex.spice"
    return bench_terms({"": net}, [macro_char, (characterize, CHARACTERIZE_USED), netlist_mod], corner,
                       {"macro": short(repr((ms, ms.flops(), ports(ms))))})


def input_hash(ms: MacroSpec, corner: str, netlist: Path | None = None) -> str:
    from .results import hash_of
    return hash_of(input_terms(ms, corner, netlist))


_PARSED: dict[str, object] = {}


def _parsed(text: str):
    """views.libparse.parse of a Liberty text, parsed once a process for each text."""
    from .results import short
    from .views.libparse import parse
    key = short(text)
    if key not in _PARSED:
        _PARSED[key] = parse(text)
    return _PARSED[key]


def derive_constraints(ms: MacroSpec, corner_name: str, ch) -> None:
    """Input constraints from the register flop's Liberty at this corner (0.1 ns slews)
    shifted by the measured clock insertion delay (at 0.15 ns CLK slew)."""
    from .views.liberty import lib_path
    from .views.libparse import timing_table
    ff = f"uts_sdffr_{ms.variant}_x1"
    lib = _parsed(lib_path(corner_name).read_text())
    ins = ch.insertion[1]
    k = 1
    for p_macro, p_ff in [(b, "D") for b in ms.flops()] + [("SI", "SI"), ("SE", "SE")]:
        for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
            vals = [t[k][k] for t in (timing_table(lib, ff, p_ff, ttype, "rise_constraint"),
                                      timing_table(lib, ff, p_ff, ttype, "fall_constraint")) if t]
            if not vals:
                raise RuntimeError(f"{ff}: no {ttype} on {p_ff} in the Liberty")
            ch.constraints[f"{p_macro}:{kind}"] = max(vals) - ins if kind == "setup" else max(vals) + ins
    for kind, ttype in (("recovery", "recovery_rising"), ("removal", "removal_rising")):
        t = timing_table(lib, ff, "RN", ttype, "rise_constraint")
        ch.constraints[f"RN:{kind}"] = t[k][k] - ins if kind == "recovery" else t[k][k] + ins


def load_char(ms: MacroSpec, corner: str, root: Path | None = None):
    """A macro's stored characterization (results/macros/<macro>/<corner>.json) with
    the input constraints derived from the register flop's Liberty at the corner."""
    from . import results
    from .macro_char import MacroChar
    ch = results.read_as(MacroChar, "macros", ms.name, corner, root)
    derive_constraints(ms, corner, ch)
    return ch


def liberty_text(corner: str, chars: list, built: dict | None = None) -> str:
    """One Liberty library holding the decoder macros' timing models at a corner. built:
    {macro name: macro.build(ms)} already drawn (texts draws each macro once for every
    corner; the area is all the Liberty reads of it); a macro missing there is drawn."""
    from .macro_char import MLOADS, MSLEWS
    from .sim import CORNERS
    from .spec import spec
    from .views.liberty import fmt, operating_lines, threshold_lines
    c = CORNERS[corner]
    name = f"uvtspcslice_macros_{c.liberty}"
    idx = lambda v: '"' + ", ".join(fmt(x) for x in v) + '"'

    def table(kind, tmpl, vals, ind="        "):
        rows = [", ".join(fmt(x) for x in r) for r in vals]
        out = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({idx(MSLEWS)});", f"{ind}  index_2 ({idx(MLOADS)});",
               f"{ind}  values ( \\"]
        out += [f'{ind}    "{r}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        return out + [f"{ind}  );", f"{ind}}}"]

    def scalar(kind, val, ind="        "):
        return [f"{ind}{kind} (scalar) {{", f'{ind}  values ("{fmt(val)}");', f"{ind}}}"]

    L = [f"/* uvtspcslice decoder macros, {c.label}: timing models from ngspice runs of the",
         "   Magic-extracted macros (uvtspcslice.macro_char; generated, do not edit).",
         "   Input setup/hold/recovery/removal: the register flop's characterized constraints",
         "   shifted by the clock insertion delay measured on the extracted macro. */",
         f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', *threshold_lines(), *operating_lines(name, c.temp, c.vdd),
         "  lu_table_template (MDELAY) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({idx(MSLEWS)});",
         f"    index_2 ({idx(MLOADS)});", "  }"]
    for ms, ch, leak in chars:
        L += [f"  type ({ms.name}_WL) {{", "    base_type : array;", "    data_type : bit;",
              f"    bit_width : {ms.words};", f"    bit_from : {ms.words - 1};", "    bit_to : 0;",
              "    downto : true;", "  }"]
    from . import slice as S
    from .macro import build
    for ms, ch, leak in chars:
        b = (built or {}).get(ms.name) or build(ms)
        from .results import stored_hash
        L.append(f"  /* {ms.name}: characterized from inputs {stored_hash('macros', ms.name, corner)} */")
        L += [f"  cell ({ms.name}) {{", f"    area : {fmt(b.width * b.rows * S.HEIGHT)};",
              "    dont_touch : true;", "    dont_use : true;", f"    cell_leakage_power : {fmt(leak * 1000)};"]
        tmax = f"      max_transition : {fmt(spec('macro_limits.max_transition_ns'))};"
        L += ["    pin (CLK) {", '      direction : "input";', "      clock : true;",
              f"      capacitance : {fmt(ch.caps['CLK'])};", tmax, "    }"]
        for p in ["SI", "SE"] + ms.flops():
            L += [f"    pin ({p}) {{", '      direction : "input";', f"      capacitance : {fmt(ch.caps[p])};",
                  tmax]
            for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
                v = ch.constraints[f"{p}:{kind}"]
                L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {ttype};"]
                L += scalar("rise_constraint", v) + scalar("fall_constraint", v)
                L += ["      }"]
            L += ["    }"]
        L += ["    pin (RN) {", '      direction : "input";', f"      capacitance : {fmt(ch.caps['RN'])};", tmax]
        for kind, ttype in (("recovery", "recovery_rising"), ("removal", "removal_rising")):
            L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {ttype};"]
            L += scalar("rise_constraint", ch.constraints[f"RN:{kind}"])
            L += ["      }"]
        # RN may not fall inside a window around the rising edge (docs/macro.md, Reset)
        for kind, ttype in (("assert_setup", "setup_rising"), ("assert_hold", "hold_rising")):
            L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {ttype};"]
            L += scalar("fall_constraint", ch.constraints[f"RN:{kind}"])
            L += ["      }"]
        L += ["    }", "    pin (SO) {", '      direction : "output";',
              f"      max_capacitance : {fmt(spec('macro_limits.max_capacitance_so_pf'))};", "      timing () {",
              '        related_pin : "CLK";', "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += table(k, "MDELAY", ch.so[k])
        L += ["      }", "      timing () {", '        related_pin : "RN";', "        timing_sense : positive_unate;",
              "        timing_type : clear;"]
        for k in ("cell_fall", "fall_transition"):
            L += table(k, "MDELAY", ch.rn_so[k])
        L += ["      }", "    }"]
        L += [f"    bus (WL) {{", f"      bus_type : {ms.name}_WL;", '      direction : "output";',
              f"      max_capacitance : {fmt(spec('limits.max_capacitance_macro_wl_pf'))};", "      timing () {", '        related_pin : "CLK";',
              "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += table(k, "MDELAY", ch.wl[k])
        L += ["      }", "    }", "  }"]
    L.append("}")
    return "\n".join(L) + "\n"


# --- all views of the macros ------------------------------------------------------------

MACROS = [MacroSpec(5, "conv"), MacroSpec(5, "dio")]


def _part_job(bits: int, variant: str, corner: str, part: str) -> tuple[str, str, str, dict]:
    from .macro import macro_dir
    from .macro_char import measure_part
    ms = MacroSpec(bits, variant)
    got = measure_part(ms, macro_dir(ms) / "pex" / f"{ms.name}.pex.spice", corner, part,
                       macro_dir(ms) / "char" / corner / part)
    return ms.name, corner, part, got


def characterize_all(corners: tuple[str, ...] | None = None, fresh: bool = False,
                     run: dict | None = None) -> list[tuple[str, str]]:
    """Extract each macro and measure it at every corner of the spec (or the given ones):
    every part of every (macro, corner) whose record is missing or stale (or all, if
    fresh) in one pool, longest first, a line as each ends and at least one a minute;
    then each (macro, corner) assembled and stored (results/macros/). Returns the
    (macro, corner) pairs measured."""
    from . import results
    from .macro import macro_dir, write
    from .macro_char import assemble, part_cost, parts
    from .runstamp import command, stamp
    from .sim import CORNERS
    from .util import pool_progress
    from .verify.extract import extract
    run = run or stamp(command())
    corners = tuple(corners or CORNERS)
    for ms in MACROS:
        gds, _ = write(ms)
        extract(gds, ms.name, macro_dir(ms) / "pex")
    due = [(ms, c, input_terms(ms, c)) for ms in MACROS for c in corners]
    due = [(ms, c, t) for ms, c, t in due
           if fresh or results.stored_hash("macros", ms.name, c) != results.hash_of(t)]
    print(f"  {len(due)} (macro, corner) records to measure"
          + ("" if fresh else " (missing or stale)"), flush=True)
    jobs = [(ms.bits, ms.variant, c, p_) for ms, c, _ in due for p_ in parts(ms)]
    jobs.sort(key=lambda j: -part_cost(MacroSpec(j[0], j[1]), j[3]))
    got: dict[tuple[str, str], dict] = {}
    for name, c, part, figs in pool_progress(_part_job, jobs, lambda r: f"measured {r[0]} at {r[1]}: {r[2]}"):
        got.setdefault((name, c), {})[part] = figs
    for ms, c, terms in due:
        results.write("macros", ms.name, c, terms, run, asdict(assemble(ms, c, got[(ms.name, c)])))
    return [(ms.name, c) for ms, c, _ in due]


def texts(corners: tuple[str, ...] | None = None) -> dict[Path, str]:
    """lib/uvtspcslice_macros__<corner>.lib (every spec corner, or those given) and
    lib/uvtspcslice_macros.v (with tt), written from the stored records alone."""
    from . import LIB
    from .macro_model import verilog
    from .sim import CORNERS
    corners = tuple(corners or CORNERS)
    chars = {c: [(ms, ch, ch.leakage) for ms in MACROS for ch in (load_char(ms, c),)] for c in corners}
    from .macro import build
    built = {ms.name: build(ms) for ms in MACROS}
    out = {LIB / f"uvtspcslice_macros__{CORNERS[c].liberty}.lib": liberty_text(c, chars[c], built) for c in corners}
    if "tt" in chars:
        mods = ["// uvtspcslice decoder macros: behavioural models (generated by uvtspcslice.macro_views;",
                "// do not edit). Specify numbers from the typical characterization.", "`timescale 1ns/1ps", ""]
        for ms, ch, _ in chars["tt"]:
            mods.append(verilog(ms, model_figures(ms, ch)))
        out[LIB / "uvtspcslice_macros.v"] = "\n".join(mods)
    return out


def write_views(corners: tuple[str, ...] | None = None) -> list[Path]:
    """lib/uvtspcslice_macros.lef (from the layout), and the Liberty files and Verilog
    from the stored records (texts)."""
    from . import LIB
    from .util import atomic_write
    out = [atomic_write(LIB / "uvtspcslice_macros.lef", lef(MACROS))]
    out += [atomic_write(p_, t) for p_, t in texts(corners).items()]
    return out


SLEW_I = 1     # the tables' middle CLK / RN slew (0.15 ns): the model's and datasheets' figures


def _load_i(pf: float) -> int:
    """The table load nearest a spec load (pF)."""
    from .macro_char import MLOADS
    return min(range(len(MLOADS)), key=lambda j: abs(MLOADS[j] - pf))


def model_figures(ms: MacroSpec, ch) -> dict:
    """The macro's single-number timing (ns), as both its Verilog specify block and its
    datasheet state it: the Liberty tables at CLK slew SLEW_I and the table load
    nearest the spec's word-line / SO load, each pin's own setup and hold, recovery,
    removal and the RN-assertion window."""
    from .spec import spec
    iw, iso = _load_i(float(spec("loads.word_line_pf"))), _load_i(float(spec("loads.so_pf")))
    r4 = lambda x: round(float(x), 4)
    pins = ["SI", "SE"] + ms.flops()
    return {"clk_wl_rise": r4(ch.wl["cell_rise"][SLEW_I][iw]), "clk_wl_fall": r4(ch.wl["cell_fall"][SLEW_I][iw]),
            "clk_so": r4(max(ch.so["cell_rise"][SLEW_I][iso], ch.so["cell_fall"][SLEW_I][iso])),
            "rn_so": r4(ch.rn_so["cell_fall"][SLEW_I][iso]),
            "setup": {p: r4(ch.constraints[f"{p}:setup"]) for p in pins},
            "hold": {p: r4(ch.constraints[f"{p}:hold"]) for p in pins},
            "recovery": r4(ch.constraints["RN:recovery"]), "removal": r4(ch.constraints["RN:removal"]),
            "rn_assert_setup": r4(ch.constraints["RN:assert_setup"]),
            "rn_assert_hold": r4(ch.constraints["RN:assert_hold"])}
