"""The spec (spec/uvtspcslice.toml) is the one source of every number the flow, the
benches and the views are held to. Every SDC and flow config under flow/, the SDC the
code writes, the Liberty headers and limits, and the benches' constants agree with it;
a planted copy with one value changed (a period, a derate, a corner temperature, an RC
rule file, a lib file swapped between corners) fails."""
import copy
import re
from pathlib import Path

import pytest

from uvtspcslice import LIB, ROOT
from uvtspcslice.sim import CORNERS, corners_from
from uvtspcslice.spec import load, spec
from uvtspcslice.verify import sdc

FLOW = ROOT / "flow"
FLOW_HOME = Path(__import__("os").environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_CONFIG = FLOW_HOME / "platforms" / "ihp-sg13g2" / "config.mk"
# the Liberty files each flow reads, per corner (README "Views")
FLOW_LIBS = {"block": ["uvtspcslice__{liberty}.lib", "uvtspcslice_macros__{liberty}.lib"],
             "kit_decoder": []}


def _sdc_sections():
    return {k: v for k, v in load()["sdc"].items() if "file" in v}


# -- the spec's own values: the mission's ------------------------------------------------

def test_spec_holds_the_missions_values():
    assert spec("supply.vdd_nominal_v") == 1.2
    want = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}
    got = {n: (c.lib, c.vdd, c.temp) for n, c in CORNERS.items()}
    assert got == want
    assert 1e3 / spec("clocks.macro_period_ns") == 500.0
    assert spec("leakage.temps_c") == [25, 110]


def test_missing_key_is_an_error():
    with pytest.raises(KeyError, match="clocks.no_such_clock"):
        spec("clocks.no_such_clock")


# -- SDC files under flow/ ----------------------------------------------------------------

def test_every_flow_sdc_is_held_by_the_spec():
    files = sorted(str(p.relative_to(ROOT)) for p in FLOW.glob("*/*.sdc"))
    assert files == sorted(s["file"] for s in _sdc_sections().values())


@pytest.mark.parametrize("section", sorted(_sdc_sections()))
def test_flow_sdc_matches_spec(section):
    text = (ROOT / _sdc_sections()[section]["file"]).read_text()
    assert sdc.compare_sdc(text, section) == []


def _planted_sdc(text: str, what: str) -> str:
    if what == "period":
        return re.sub(r"set clk_period (\S+)", lambda m: f"set clk_period {float(m.group(1)) * 1.1:g}", text)
    if what == "derate":
        return text + "\nset_timing_derate -late 1.05\n"
    if what == "uncertainty":
        return text + "\nset_clock_uncertainty 0.05 [all_clocks]\n"
    if what == "input_delay":
        return text + "\nset_input_delay 0.3 -clock CLK [get_ports A0]\n"
    if what == "transition":
        return text.replace("set_input_transition 0.05", "set_input_transition 0.051")
    if what == "load":
        return re.sub(r"set_load (\S+)", lambda m: f"set_load {float(m.group(1)) * 2:g}", text, count=1)
    raise ValueError(what)


@pytest.mark.parametrize("what", ["period", "derate", "uncertainty", "input_delay", "transition", "load"])
@pytest.mark.parametrize("section", sorted(_sdc_sections()))
def test_planted_sdc_copy_fails(section, what):
    text = (ROOT / _sdc_sections()[section]["file"]).read_text()
    bad = _planted_sdc(text, what)
    assert bad != text
    assert sdc.compare_sdc(bad, section), f"{section}: a changed {what} was not caught"


def test_spec_change_is_seen_by_the_sdc_check():
    """The same file judged against a spec copy with another block period fails."""
    d = copy.deepcopy(load())
    d["clocks"]["block_period_ns"] += 0.5
    text = (ROOT / "flow/block/constraint.sdc").read_text()
    assert sdc.compare_sdc(text, "block", d)


@pytest.mark.parametrize("section", ["cell_sta", "macro_sta"])
def test_generated_sdc_matches_spec(section):
    lines = sdc.sdc_lines(section, "CLK", ["A", "B"], ["X", "SO", "WL[0]"])
    assert sdc.compare_sdc("\n".join(lines), section) == []
    d = copy.deepcopy(load())
    d["sdc"][section]["output_delay_frac"] += 0.05
    assert sdc.compare_sdc("\n".join(sdc.sdc_lines(section, "CLK", ["A"], ["X", "SO", "WL[0]"], d)), section)


def test_the_sta_checks_use_the_generated_sdc():
    """verify/sta.py and the macro's STA test write their constraints with sdc_lines
    (no constraint is typed in them)."""
    for f in (ROOT / "src/uvtspcslice/verify/sta.py", ROOT / "tests/test_macro.py"):
        t = f.read_text()
        assert "sdc_lines(" in t, f
        assert not re.search(r"(create_clock|set_input_delay|set_output_delay|set_load) [-\d]", t), f


# -- flow configs: corners, lib files, RC rules ---------------------------------------------

@pytest.mark.parametrize("flow", sorted(FLOW_LIBS))
def test_flow_config_matches_spec(flow):
    text = (FLOW / flow / "config.mk").read_text()
    assert sdc.compare_config(text, FLOW_LIBS[flow], PLATFORM_CONFIG.read_text()) == []


def test_planted_config_copies_fail():
    text = (FLOW / "block" / "config.mk").read_text()
    plat = PLATFORM_CONFIG.read_text()
    pats = FLOW_LIBS["block"]
    swapped = text.replace("uvtspcslice__slow_1p08V_125C.lib", "uvtspcslice__fast_1p32V_m40C.lib")
    assert swapped != text and sdc.compare_config(swapped, pats, plat)
    rc = text + "\nexport RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules\n"
    assert sdc.compare_config(rc, pats, plat)
    d = copy.deepcopy(load())
    d["corners"]["ss"]["rc_rules"] = "IHP_rcx_patterns.rules"        # an RC corner swapped
    assert sdc.compare_config(text, pats, plat, d)
    d = copy.deepcopy(load())
    d["corners"]["ss"]["liberty"], d["corners"]["ff"]["liberty"] = \
        d["corners"]["ff"]["liberty"], d["corners"]["ss"]["liberty"]
    assert sdc.compare_config(text, pats, plat, d)


# -- Liberty headers, operating conditions and limits -----------------------------------------

def liberty_problems(text: str, corner: str, data: dict | None = None) -> list[str]:
    """A Liberty text's corner (library name, nominal and operating conditions) and
    limits, pin by pin (verify/libspec.pin_limit_problems), against the spec."""
    data = data or load()
    c = corners_from(data)[corner]
    bad = []
    name = re.search(r"^library \((\S+)\)", text, re.M).group(1)
    if not name.endswith(c.liberty):
        bad.append(f"library {name} is not the {c.liberty} corner")
    for key, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temp), ("voltage", c.vdd),
                      ("temperature", c.temp)):
        vals = {float(v) for v in re.findall(rf"^\s*{key} : (\S+);", text, re.M)}
        if vals != {want}:
            bad.append(f"{key} {sorted(vals)}, spec {want:g}")
    from uvtspcslice.verify.libspec import CELLS, MACROS, pin_limit_problems
    bad += pin_limit_problems(text, MACROS if name.startswith("uvtspcslice_macros_") else CELLS, data)
    return bad


LIBS = [(f"uvtspcslice__{c.liberty}.lib", n) for n, c in CORNERS.items()] + \
       [(f"uvtspcslice_macros__{c.liberty}.lib", n) for n, c in CORNERS.items()]


@pytest.mark.parametrize("lib,corner", LIBS)
def test_liberty_header_matches_spec(lib, corner):
    assert liberty_problems((LIB / lib).read_text(), corner) == []


def test_every_committed_liberty_is_a_spec_corner():
    assert sorted(p.name for p in LIB.glob("*.lib")) == sorted(lib for lib, _ in LIBS)


def test_planted_spec_copy_fails_the_liberty_header():
    """A spec copy with another ss temperature, or a limit changed, no longer agrees
    with the committed slow Liberty."""
    text = (LIB / f"uvtspcslice__{CORNERS['ss'].liberty}.lib").read_text()
    d = copy.deepcopy(load())
    d["corners"]["ss"]["temp_c"] = 110
    assert liberty_problems(text, "ss", d)
    d = copy.deepcopy(load())
    d["limits"]["max_transition_input_ns"] = 0.8
    d["limits"]["max_transition_clock_ns"] = 0.8
    assert liberty_problems(text, "ss", d)
    assert liberty_problems(text, "tt")                    # the wrong corner altogether


@pytest.mark.parametrize("lib,corner", LIBS)
def test_liberty_indices_are_the_spec_tables(lib, corner):
    """Every table template of every committed Liberty at every corner (cells: delay,
    power, passive power, constraint; macros: their delay template) and every table's own
    indices (the load index times the drive of a driver) are the spec's tables, with as
    many values (verify/libspec.py; planted copies in tests/test_spec_liberty.py)."""
    from uvtspcslice.verify.libspec import index_problems, kind_of
    assert index_problems((LIB / lib).read_text(), kind_of(lib)) == []


# -- what the benches produce ----------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
def test_the_liberty_writer_writes_the_spec_values(corner):
    """The header and table templates the Liberty writer gives a corner now (its indices
    are the characterization's slews, loads and constraint slews; its corner, thresholds,
    process and default_max_transition the spec's) agree with the spec. The decks the
    macro and function benches write and the verdicts at their limits:
    tests/test_spec_liberty.py."""
    from tests.test_spec_liberty import spec_copy
    from uvtspcslice.verify import libspec
    from uvtspcslice.views import liberty
    text = "\n".join(liberty.header(corner)) + "\n}\n"
    assert libspec.header_problems(text, corner, libspec.CELLS, spec_copy()) == []
    assert libspec.index_problems(text, libspec.CELLS) == []


# -- nothing else types the spec's numbers ---------------------------------------------------

def typed_forms(data: dict | None = None) -> set[str]:
    """The forms in which a spec number of a time or a capacitance would be typed in
    code: in seconds or farads (2e-9, 50e-12, 25e-15) or as an ngspice value (50p,
    25f); and a logic threshold as a fraction of v (0.7 * v)."""
    data = data or load()
    forms: set[str] = set()

    def walk(d):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v)
                continue
            for x in (v if isinstance(v, list) else [v]):
                if isinstance(x, bool) or not isinstance(x, (int, float)) or x == 0:
                    continue
                if k.endswith("_ns"):
                    forms.update({f"{x:g}e-9", f"{x * 1e3:g}e-12", f"{x * 1e3:g}p"})
                elif k.endswith("_pf"):
                    forms.update({f"{x:g}e-12", f"{x * 1e3:g}e-15", f"{x * 1e3:g}f"})
                elif k.endswith("_frac") and k.startswith("logic"):
                    forms.add(f"{x:g} * v")
    walk(data)
    # unit conversions (x * 1e-9) are not spec numbers; neither is a float's exponent form
    return {f for f in forms if f not in ("1e-9", "1e-12", "1e-15") and "e+" not in f}


def typed_numbers(text: str, forms: set[str]) -> list[str]:
    pat = re.compile(r"(?<![\w.])(" + "|".join(re.escape(f) for f in sorted(forms, key=len, reverse=True))
                     + r")(?![\w.])")
    # a transient's time step (.tran 5p ...) is a solver setting, not a figure
    return [l.strip() for l in text.splitlines()
            if pat.search(l) and not l.lstrip().startswith("#") and not re.search(r"\btran \d", l)]


# the Bench's placeholder output load, re-set by every case (alter Cl<o>) before it runs
_PLACEHOLDER = 'lines.append(f"Cl{o} {o} 0 1f")'


def test_no_spec_number_is_typed_in_the_code():
    forms = typed_forms()
    found = {str(p.relative_to(ROOT)): [l for l in typed_numbers(p.read_text(), forms) if l != _PLACEHOLDER]
             for p in (ROOT / "src" / "uvtspcslice").rglob("*.py")}
    assert {k: v for k, v in found.items() if v} == {}


def test_typed_number_scan_catches_the_old_forms():
    forms = typed_forms()
    for line in ('    period: float = 2e-9,', 'SLEW = 50e-12', '"Cso SO 0 5f"', 'f"... PULSE(0 1 0 50p 50p 1n 2n)"',
                 '    got = "1" if val > 0.7 * v else "0"', 'load: float = 25e-15'):
        assert typed_numbers(line, forms), line
    for line in ('    x = t * 1e-9', '    e = q * 1e12', '"Cl Q 0 {LOAD}"', '".tran 5p 3n"', 'ramp(DSLEW)'):
        assert not typed_numbers(line, forms), line
