"""lib/uvtspcslice__<corner>.lib from our own ngspice characterization.

Numbers are printed with spec characterization.liberty_digits (5) significant digits;
a regenerated file equals the committed one byte for byte.
"""
from __future__ import annotations

from pathlib import Path

from .. import LIB
from .. import slice as S
from ..characterize import CSLEWS, LOADS, SLEWS, Char, drive
from ..clocklimit import clock_limit
from ..spec import spec as _spec

# the limits the Liberty states (spec/uvtspcslice.toml [limits])
MAX_TRAN_IN = float(_spec("limits.max_transition_input_ns"))
MAX_CAP_X1 = float(_spec("limits.max_capacitance_x1_pf"))
DIGITS = int(_spec("characterization.liberty_digits"))
from ..library import CellSpec
from ..sim import CORNERS
from ..util import atomic_write


def fmt(x: float) -> str:
    if x == 0 or abs(x) < 1e-12:
        return "0"
    return f"{x:.{DIGITS}g}"


def _idx(v: list[float]) -> str:
    return '"' + ", ".join(fmt(x) for x in v) + '"'


def _table(name: str, template: str, tab, i1=None, i2=None, ind: str = "        ") -> list[str]:
    out = [f"{ind}{name} ({template}) {{"]
    if i1 is not None:
        out.append(f"{ind}  index_1 ({_idx(i1)});")
    if i2 is not None:
        out.append(f"{ind}  index_2 ({_idx(i2)});")
    if isinstance(tab[0], list):
        rows = [", ".join(fmt(x) for x in r) for r in tab]
        out.append(f"{ind}  values ( \\")
        out += [f'{ind}    "{r}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out.append(f"{ind}  );")
    else:
        out.append(f'{ind}  values ("{", ".join(fmt(x) for x in tab)}");')
    out.append(f"{ind}}}")
    return out


def threshold_lines() -> list[str]:
    """The measurement thresholds every table was measured at (spec [thresholds]) and
    the nominal process (spec [liberty]), as Liberty header attributes."""
    d, lo, hi = (int(_spec(f"thresholds.{k}")) for k in ("delay_pct", "slew_lower_pct", "slew_upper_pct"))
    return [f"  input_threshold_pct_fall : {d};", f"  input_threshold_pct_rise : {d};",
            f"  output_threshold_pct_fall : {d};", f"  output_threshold_pct_rise : {d};",
            "  slew_derate_from_library : 1;",
            f"  slew_lower_threshold_pct_fall : {lo};", f"  slew_lower_threshold_pct_rise : {lo};",
            f"  slew_upper_threshold_pct_fall : {hi};", f"  slew_upper_threshold_pct_rise : {hi};",
            f"  nom_process : {fmt(float(_spec('liberty.nom_process')))};"]


def operating_lines(name: str, temp: float, vdd: float) -> list[str]:
    """nom_temperature/nom_voltage and the one operating condition of a corner."""
    return [f"  nom_temperature : {fmt(temp)};", f"  nom_voltage : {fmt(vdd)};",
            f"  operating_conditions ({name}) {{",
            f"    process : {fmt(float(_spec('liberty.nom_process')))};", f"    temperature : {fmt(temp)};",
            f"    voltage : {fmt(vdd)};", "  }", f"  default_operating_conditions : {name};"]


def lib_name(corner: str) -> str:
    return f"uvtspcslice_{CORNERS[corner].liberty}"


def lib_path(corner: str) -> Path:
    return LIB / f"uvtspcslice__{CORNERS[corner].liberty}.lib"


def header(corner: str) -> list[str]:
    c = CORNERS[corner]
    n = len(SLEWS)
    return [
        f"/* uvtspcslice, {c.label}: characterized with ngspice on Magic-extracted layouts",
        "   by uvtspcslice.characterize (generated; do not edit). */",
        f"library ({lib_name(corner)}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {fmt(MAX_TRAN_IN)};",
        *threshold_lines(),
        *operating_lines(lib_name(corner), c.temp, c.vdd),
        f"  lu_table_template (DELAY_{n}x{n}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(SLEWS)});", f"    index_2 ({_idx(LOADS)});", "  }",
        f"  power_lut_template (POWER_{n}x{n}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(SLEWS)});", f"    index_2 ({_idx(LOADS)});", "  }",
        f"  power_lut_template (PASSIVE_{n}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_idx(SLEWS)});", "  }",
        f"  lu_table_template (CONSTRAINT_{len(CSLEWS)}x{len(CSLEWS)}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({_idx(CSLEWS)});", f"    index_2 ({_idx(CSLEWS)});", "  }",
    ]


def area(spec: CellSpec) -> float:
    return round(S.width(spec.sites) * S.HEIGHT, 4)


def _constraints(p: str, k: dict, tmpl: str, clock: str) -> list[str]:
    """setup_rising, hold_rising and hold_falling groups of data pin p. Keys name the
    steered output's edge; a '~' key is for the pin's inverse (its edges swap)."""
    def t(kind: str, pin_edge: str):
        """Table for the pin's edge: the positive literal's or the inverse literal's."""
        other = {"rise": "fall", "fall": "rise"}[pin_edge]
        cands = [k.get(f"{p}:{kind}_{pin_edge}"), k.get(f"{p}:~{kind}_{other}")]
        cands = [c for c in cands if c is not None]
        if not cands:
            return None
        return [[max(c[i][j] for c in cands) for j in range(len(cands[0][0]))]
                for i in range(len(cands[0]))]
    L = []
    groups = (("setup_rising", (("rise_constraint", t("setup", "rise")), ("fall_constraint", t("setup", "fall")))),
              # hold_rising: an input may stop steering the output only after the dynamic
              # node has discharged (the literal falls after the rising edge)
              ("hold_rising", (("rise_constraint", k.get(f"{p}:~hold_fall")),
                               ("fall_constraint", k.get(f"{p}:hold_fall")))),
              # hold_falling: the literal may rise only after CLK has fallen
              ("hold_falling", (("rise_constraint", k.get(f"{p}:hold_rise")),
                                ("fall_constraint", k.get(f"{p}:~hold_rise")))))
    for ttype, tabs in groups:
        tabs = [(n, tb) for n, tb in tabs if tb is not None]
        if not tabs:
            continue
        L += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {ttype};"]
        for n, tb in tabs:
            L += _table(n, tmpl, tb, CSLEWS, CSLEWS)
        L += ["      }"]
    return L


def cell_clocked(spec: CellSpec, ch: Char) -> list[str]:
    """A TSPC cell as flip-flops whose next states are its functions, on CLK rise: one
    ff group per output (IQ for a single output)."""
    n = len(SLEWS)
    outs = spec.outputs
    funcs = spec.funcs
    multi = len(outs) > 1
    leak = ch.leakage
    L = [f"  cell ({spec.name}) {{",
         f"    area : {fmt(area(spec))};",
         f'    cell_footprint : "{spec.name.rsplit("_", 1)[0]}";',
         f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};"]
    for when, val in leak.items():
        L += ["    leakage_power () {", f"      value : {fmt(val)};", f'      when : "{when}";', "    }"]
    iq = {o: (f"IQ{k}", f"IQN{k}") if multi else ("IQ", "IQN") for k, o in enumerate(outs)}
    for o in outs:
        L += [f"    ff ({iq[o][0]},{iq[o][1]}) {{", f'      clocked_on : "{spec.clock}";',
              f'      next_state : "{funcs[o]}";', "    }"]
    # clock pin
    c = ch.caps[spec.clock]
    L += [f"    pin ({spec.clock}) {{", '      direction : "input";', "      clock : true;",
          f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
          f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
          f"      max_transition : {fmt(clock_limit(spec.name, ch.corner))};"]
    cp = ch.clk_power
    if not multi:
        off = "&".join(f"!{p}" for p in spec.inputs)
        for st, when in (("0", off), ("1", f"!({off})")):
            L += ["      internal_power () {", f'        when : "{when}";']
            L += _table("rise_power", f"PASSIVE_{n}", cp[f"{st}_rise"], SLEWS)
            L += _table("fall_power", f"PASSIVE_{n}", cp[f"{st}_fall"], SLEWS)
            L += ["      }"]
    else:          # outputs steady: the mean of the two measured input states
        mean = lambda e: [(a + b) / 2 for a, b in zip(cp[f"0_{e}"], cp[f"1_{e}"])]
        L += ["      internal_power () {"]
        L += _table("rise_power", f"PASSIVE_{n}", mean("rise"), SLEWS)
        L += _table("fall_power", f"PASSIVE_{n}", mean("fall"), SLEWS)
        L += ["      }"]
    L += ["    }"]
    # data pins
    tmpl = f"CONSTRAINT_{len(CSLEWS)}x{len(CSLEWS)}"
    for p in spec.inputs:
        c = ch.caps[p]
        L += [f"    pin ({p}) {{", '      direction : "input";', '      nextstate_type : "data";',
              f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
              f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
              f"      max_transition : {fmt(MAX_TRAN_IN)};"]
        L += _constraints(p, ch.constraints, tmpl, spec.clock)
        L += ["    }"]
    # outputs
    for o in outs:
        key = lambda k: k if o == outs[0] else f"{o}:{k}"
        L += [f"    pin ({o}) {{", '      direction : "output";', f'      function : "{iq[o][0]}";',
              f"      max_capacitance : {fmt(MAX_CAP_X1)};",
              "      timing () {", f'        related_pin : "{spec.clock}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(k, f"DELAY_{n}x{n}", ch.delay[key(k)], SLEWS, LOADS)
        L += ["      }", "      internal_power () {", f'        related_pin : "{spec.clock}";']
        L += _table("rise_power", f"POWER_{n}x{n}", ch.power[key("rise")], SLEWS, LOADS)
        L += _table("fall_power", f"POWER_{n}x{n}", ch.power[key("fall")], SLEWS, LOADS)
        L += ["      }", "    }"]
    L += ["  }"]
    return L


def cell_comb(spec: CellSpec, ch: Char) -> list[str]:
    """A static single-input cell: A -> Y combinational arcs."""
    n = len(SLEWS)
    pin, out = spec.inputs[0], spec.outputs[0]
    inv = spec.logic.replace("(", "").startswith("!")
    c = ch.caps[pin]
    leak = ch.leakage
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area(spec))};",
         f'    cell_footprint : "{spec.name.rsplit("_", 1)[0]}";',
         f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};"]
    for when, val in leak.items():
        L += ["    leakage_power () {", f"      value : {fmt(val)};", f'      when : "{when}";', "    }"]
    L += [f"    pin ({pin}) {{", '      direction : "input";',
          f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
          f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
          f"      max_transition : {fmt(MAX_TRAN_IN)};", "    }",
          f"    pin ({out}) {{", '      direction : "output";',
          f'      function : "{spec.logic}";', f"      max_capacitance : {fmt(MAX_CAP_X1 * drive(spec))};",
          "      timing () {", f'        related_pin : "{pin}";',
          f"        timing_sense : {'negative_unate' if inv else 'positive_unate'};",
          "        timing_type : combinational;"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(key, f"DELAY_{n}x{n}", ch.delay[key], SLEWS, ch.loads)
    L += ["      }", "      internal_power () {", f'        related_pin : "{pin}";']
    L += _table("rise_power", f"POWER_{n}x{n}", ch.power["rise"], SLEWS, ch.loads)
    L += _table("fall_power", f"POWER_{n}x{n}", ch.power["fall"], SLEWS, ch.loads)
    L += ["      }", "    }", "  }"]
    return L


def cell_domino(spec: CellSpec, ch: Char) -> list[str]:
    """Domino gate as a combinational cell of CLK and its inputs: CLK->X rise and fall;
    each input->X rise only (an input falling during evaluation cannot pull X low)."""
    n = len(SLEWS)
    out = spec.outputs[0]
    leak = ch.leakage
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area(spec))};",
         f'    cell_footprint : "{spec.name.rsplit("_", 1)[0]}";',
         f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};"]
    for when, val in leak.items():
        L += ["    leakage_power () {", f"      value : {fmt(val)};", f'      when : "{when}";', "    }"]
    for p in (spec.clock,) + spec.inputs:
        c = ch.caps[p]
        L += [f"    pin ({p}) {{", '      direction : "input";',
              f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
              f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
              f"      max_transition : {fmt(MAX_TRAN_IN)};", "    }"]
    L += [f"    pin ({out}) {{", '      direction : "output";', f'      function : "{spec.logic}";',
          f"      max_capacitance : {fmt(MAX_CAP_X1)};",
          "      timing () {", f'        related_pin : "{spec.clock}";',
          "        timing_sense : positive_unate;", "        timing_type : combinational;"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(key, f"DELAY_{n}x{n}", ch.delay[key], SLEWS, LOADS)
    L.append("      }")
    for p in spec.inputs:
        L += ["      timing () {", f'        related_pin : "{p}";', "        timing_sense : positive_unate;",
              "        timing_type : combinational_rise;"]
        L += _table("cell_rise", f"DELAY_{n}x{n}", ch.delay[f"{p}:cell_rise"], SLEWS, LOADS)
        L += _table("rise_transition", f"DELAY_{n}x{n}", ch.delay[f"{p}:rise_transition"], SLEWS, LOADS)
        L.append("      }")
    L += ["      internal_power () {", f'        related_pin : "{spec.clock}";']
    L += _table("rise_power", f"POWER_{n}x{n}", ch.power["rise"], SLEWS, LOADS)
    L += _table("fall_power", f"POWER_{n}x{n}", ch.power["fall"], SLEWS, LOADS)
    L.append("      }")
    for p in spec.inputs:
        L += ["      internal_power () {", f'        related_pin : "{p}";']
        L += _table("rise_power", f"POWER_{n}x{n}", ch.power[f"{p}:rise"], SLEWS, LOADS)
        L.append("      }")
    L += ["    }", "  }"]
    return L


def cell_ff(spec: CellSpec, ch: Char) -> list[str]:
    """A TSPC flip-flop as a Liberty ff group: setup/hold of each data pin, recovery/removal
    and clear/preset arcs of each async pin, CLK->Q tables, power, leakage per state."""
    n = len(SLEWS)
    leak = ch.leakage
    k = ch.constraints
    tmpl = f"CONSTRAINT_{len(CSLEWS)}x{len(CSLEWS)}"
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area(spec))};",
         f'    cell_footprint : "{spec.name.rsplit("_", 1)[0]}";',
         f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};"]
    for when, val in leak.items():
        L += ["    leakage_power () {", f"      value : {fmt(val)};", f'      when : "{when}";', "    }"]
    L += ["    ff (IQ,IQN) {", f'      clocked_on : "{spec.clock}";', f'      next_state : "{spec.next_state}";']
    if spec.clear:
        L.append(f'      clear : "{spec.clear}";')
    if spec.preset:
        L.append(f'      preset : "{spec.preset}";')
    if spec.clear and spec.preset:
        L += ['      clear_preset_var1 : L;', '      clear_preset_var2 : H;']
    L.append("    }")
    c = ch.caps[spec.clock]
    L += [f"    pin ({spec.clock}) {{", '      direction : "input";', "      clock : true;",
          f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
          f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
          f"      max_transition : {fmt(clock_limit(spec.name, ch.corner))};"]
    for st, when in (("0", "!Q"), ("1", "Q")):     # Q steady
        L += ["      internal_power () {", f'        when : "{when}";']
        L += _table("rise_power", f"PASSIVE_{n}", ch.clk_power[f"{st}_rise"], SLEWS)
        L += _table("fall_power", f"PASSIVE_{n}", ch.clk_power[f"{st}_fall"], SLEWS)
        L += ["      }"]
    L += ["    }"]
    asyncs = {f.strip("!() "): f for f in (spec.clear, spec.preset) if f}
    for p in spec.inputs:
        c = ch.caps[p]
        L += [f"    pin ({p}) {{", '      direction : "input";',
              f"      capacitance : {fmt((c['rise'] + c['fall']) / 2)};",
              f"      rise_capacitance : {fmt(c['rise'])};", f"      fall_capacitance : {fmt(c['fall'])};",
              f"      max_transition : {fmt(MAX_TRAN_IN)};"]
        if p in asyncs:
            # release is the inactive-going edge: rising for an active-low pin
            rel = "rise_constraint" if asyncs[p].startswith("!") else "fall_constraint"
            for ttype, key in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
                L += ["      timing () {", f'        related_pin : "{spec.clock}";', f"        timing_type : {ttype};"]
                L += _table(rel, tmpl, k[f"{p}:{key}"], CSLEWS, CSLEWS)
                L += ["      }"]
        else:
            L.append('      nextstate_type : "data";')
            for ttype, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
                tabs = []
                for edge in ("rise", "fall"):
                    cands = [k[x] for x in (f"{p}:{kind}_{edge}", f"{p}:{kind}_{edge}~") if x in k]
                    if cands:
                        tabs.append((f"{edge}_constraint",
                                     [[max(c_[i][j] for c_ in cands) for j in range(len(CSLEWS))]
                                      for i in range(len(CSLEWS))]))
                if tabs:
                    L += ["      timing () {", f'        related_pin : "{spec.clock}";', f"        timing_type : {ttype};"]
                    for name, tb in tabs:
                        L += _table(name, tmpl, tb, CSLEWS, CSLEWS)
                    L += ["      }"]
        L += ["    }"]
    L += ['    pin (Q) {', '      direction : "output";', '      function : "IQ";',
          f"      max_capacitance : {fmt(MAX_CAP_X1)};",
          "      timing () {", f'        related_pin : "{spec.clock}";', "        timing_sense : non_unate;",
          "        timing_type : rising_edge;"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(key, f"DELAY_{n}x{n}", ch.delay[key], SLEWS, LOADS)
    L += ["      }"]
    for p, f in asyncs.items():
        clear = f == spec.clear
        edge = "fall" if clear else "rise"
        sense = "positive_unate" if f.startswith("!") == clear else "negative_unate"
        L += ["      timing () {", f'        related_pin : "{p}";', f"        timing_sense : {sense};",
              f"        timing_type : {'clear' if clear else 'preset'};"]
        L += _table(f"cell_{edge}", f"DELAY_{n}x{n}", ch.delay[f"{p}:cell_{edge}"], SLEWS, LOADS)
        L += _table(f"{edge}_transition", f"DELAY_{n}x{n}", ch.delay[f"{p}:{edge}_transition"], SLEWS, LOADS)
        L += ["      }"]
    L += ["      internal_power () {", f'        related_pin : "{spec.clock}";']
    L += _table("rise_power", f"POWER_{n}x{n}", ch.power["rise"], SLEWS, LOADS)
    L += _table("fall_power", f"POWER_{n}x{n}", ch.power["fall"], SLEWS, LOADS)
    L += ["      }", "    }", "  }"]
    return L


def cell_static(spec: CellSpec, leakage: float) -> list[str]:
    L = [f"  cell ({spec.name}) {{", f"    area : {fmt(area(spec))};",
         f"    cell_leakage_power : {fmt(leakage)};"]
    if spec.kind in ("tap", "fill"):
        L.append("    dont_use : true;")
    if spec.kind == "tie":
        out = spec.outputs[0]
        L += [f"    pin ({out}) {{", '      direction : "output";',
              f'      function : "{1 if out == "HI" else 0}";', "    }"]
    L.append("  }")
    return L


INPUTS = "characterized from inputs"


def text(corner: str, specs: list[CellSpec], chars: dict[str, Char], tie_leak: dict[str, float],
         hashes: dict[str, str] | None = None) -> str:
    """hashes: each cell's characterization input hash (charlib.input_hash), written
    as a comment in the cell so a stale Liberty is found without re-characterizing."""
    L = header(corner)
    for spec in specs:
        if hashes and hashes.get(spec.name):
            L.append(f"  /* {spec.name}: {INPUTS} {hashes[spec.name]} */")
        if spec.kind == "logic":
            L += cell_clocked(spec, chars[spec.name])
        elif spec.kind == "comb":
            L += cell_comb(spec, chars[spec.name])
        elif spec.kind == "domino":
            L += cell_domino(spec, chars[spec.name])
        elif spec.kind == "ff":
            L += cell_ff(spec, chars[spec.name])
        else:
            L += cell_static(spec, tie_leak.get(spec.name, 0.0))
    L.append("}")
    return "\n".join(L) + "\n"


def write(corner: str, specs, chars, tie_leak, hashes=None) -> Path:
    return atomic_write(lib_path(corner), text(corner, specs, chars, tie_leak, hashes))


def recorded_hashes(text_: str) -> dict[str, str]:
    """{cell: input hash} as recorded in a Liberty text."""
    import re
    return dict(re.findall(rf"/\* (\S+): {INPUTS} (\S+) \*/", text_))


def read_table(text: str, cell: str, pin: str, key: str, timing_type: str = "rising_edge"):
    """(index_1, index_2, values) of one table of one timing group in a Liberty text."""
    import re
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise KeyError(f"cell {cell} not in Liberty")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    p = body.find(f"pin ({pin})")
    if p < 0:
        raise KeyError(f"pin {pin} of {cell} not in Liberty")
    q = body.find(f"timing_type : {timing_type};", p)
    if q < 0:
        raise KeyError(f"{cell}/{pin}: no {timing_type} timing")
    t = body.find(f"{key} (", q)
    blk = body[t:body.find("}", t)]
    nums = lambda s: [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", s)]
    i1 = nums(re.search(r"index_1 \(\"([^\"]*)\"\)", blk).group(1))
    i2 = nums(re.search(r"index_2 \(\"([^\"]*)\"\)", blk).group(1))
    rows = re.findall(r"\"([^\"]*)\"", blk[blk.find("values"):])
    return i1, i2, [nums(r) for r in rows]
