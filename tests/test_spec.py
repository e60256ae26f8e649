"""The spec (spec/uvtspcslice.toml) is the one source of every number the flow, the
benches and the views are held to. Every flow under flow/ as ORFS runs it (its config.mk
evaluated by ORFS's Makefile: SDC_FILE, the design, every corner's Liberty lists, the RC
files, the slack margins, and every timing constraint in its SDC and in the Tcl hooks it
sources), the SDC ORFS writes for the routed block, the SDC the code writes, the Liberty
headers and limits, the extraction of each corner, the corner lists and the benches'
constants agree with it. Planted copies (one file of a copy of flow/ changed, or a spec
copy) fail, each beside a twin just inside that passes."""
import copy
import re
import shutil
from pathlib import Path

import pytest

from uvtspcslice import LIB, ROOT
from uvtspcslice.sim import CORNERS, corners_from
from uvtspcslice.spec import load, spec
from uvtspcslice.verify import sdc

FLOW = ROOT / "flow"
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
#
# Planted copies: the repo's flow/ is copied under tmp_path (the root of the copy), one
# file of it is changed (or one added), and the copy is judged by the same function
# that judges the repo (sdc.flow_problems evaluates the copy's config.mk with ORFS's
# Makefile). Each change that must fail has a twin just inside that must pass.

def _flow_problems(flow, root=ROOT, data=None):
    return sdc.flow_problems(flow, FLOW_LIBS[flow], root, data)


def _planted(tmp_path, rel, edit) -> Path:
    """A deliberate test bug: a copy of flow/ under tmp_path with rel's text replaced by
    edit(text) (rel may be a new file: edit gets '')."""
    root = tmp_path / "root"
    shutil.copytree(FLOW, root / "flow")
    f = root / rel
    old = f.read_text() if f.exists() else ""
    new = edit(old)
    assert new != old, f"the planted change left {rel} unchanged"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(new)
    return root


def _sub(pattern, repl, count=1):
    """An edit: re.sub that must match."""
    def edit(text):
        out, n = re.subn(pattern, repl, text, count=count, flags=re.M)
        assert n, f"no {pattern!r} in the file"
        return out
    return edit


def _add(lines):
    return lambda text: text + "\n" + lines + "\n"


def test_every_flow_sdc_is_held_by_the_spec():
    assert sdc.unheld_sdc_files() == []


def test_an_sdc_anywhere_under_flow_must_be_held(tmp_path):
    """flow/block/sdc/constraint.sdc, one folder down, is found; the same tree
    without it passes."""
    text = (FLOW / "block" / "constraint.sdc").read_text()
    root = _planted(tmp_path, "flow/block/sdc/constraint.sdc", lambda _: text)
    assert any("flow/block/sdc/constraint.sdc" in m for m in sdc.unheld_sdc_files(root))
    twin = tmp_path / "twin"
    shutil.copytree(FLOW, twin / "flow")
    assert sdc.unheld_sdc_files(twin) == []


@pytest.mark.parametrize("flow", sorted(FLOW_LIBS))
def test_flow_matches_spec(flow):
    """The flow as ORFS runs it (config.mk, its SDC, its hooks, the platform's
    Liberty and RC files) agrees with the spec."""
    assert _flow_problems(flow) == []


def test_every_flow_has_a_spec_section():
    assert sorted(p.name for p in FLOW.iterdir() if p.is_dir()) == sorted(FLOW_LIBS) \
        == sorted(_sdc_sections())


@pytest.mark.parametrize("section", sorted(_sdc_sections()))
def test_flow_sdc_matches_spec(section):
    text = (ROOT / _sdc_sections()[section]["file"]).read_text()
    assert sdc.compare_sdc(text, section, sdc.flow_ports(section)) == []


def _planted_sdc(text: str, what: str) -> str:
    """A deliberate test bug: a copy of an SDC text with one setting (`what`) changed or
    added."""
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
    assert sdc.compare_sdc(bad, section, sdc.flow_ports(section)), f"{section}: a changed {what} was not caught"


def test_spec_change_is_seen_by_the_sdc_check():
    """The same file judged against a spec copy with another block period fails."""
    d = copy.deepcopy(load())
    d["clocks"]["block_period_ns"] += 0.5
    text = (ROOT / "flow/block/constraint.sdc").read_text()
    assert sdc.compare_sdc(text, "block", sdc.flow_ports("block"), d)


_CLOCK = r"^(create_clock .*)\$clk_port$"
# (flow, file, edit, passes): the SDC's waveform, ports and design
SDC_CASES = {
    # the waveform: rise at 0, fall at duty_frac x period (1.0 ns); 1 ps off fails
    "waveform_0.6": ("block", _sub(_CLOCK, r"\1-waveform {0 0.6} $clk_port"), False),
    "waveform_fall_1ps_early": ("block", _sub(_CLOCK, r"\1-waveform {0 0.999} $clk_port"), False),
    "waveform_fall_1ps_late": ("block", _sub(_CLOCK, r"\1-waveform {0 1.001} $clk_port"), False),
    "waveform_rise_1ps_late": ("block", _sub(_CLOCK, r"\1-waveform {0.001 1.0} $clk_port"), False),
    "waveform_rise_1ps_early": ("block", _sub(_CLOCK, r"\1-waveform {-0.001 1.0} $clk_port"), False),
    "waveform_50pct": ("block", _sub(_CLOCK, r"\1-waveform {0 1.0} $clk_port"), True),
    "kit_waveform_0.6": ("kit_decoder", _sub(_CLOCK, r"\1-waveform {0 0.6} $clk_port"), False),
    "kit_waveform_50pct": ("kit_decoder", _sub(_CLOCK, r"\1-waveform [list 0 [expr $clk_period / 2]] $clk_port"),
                           True),
    # which ports carry a delay, a transition, a load
    "input_delay_RN_only": ("block", _sub(r"\$non_clock_inputs$", "[get_ports RN]"), False),
    "input_delay_on_the_clock": ("block", _sub(r"\$non_clock_inputs$", "[all_inputs]"), False),
    "input_delay_all_but_clock": ("block", _sub(r"\$non_clock_inputs$", "[all_inputs -no_clocks]"), True),
    "output_delay_SO_only": ("block", _sub(r"(set_output_delay .*)\[all_outputs\]", r"\1[get_ports SO]"), False),
    "load_WLV_only": ("block", _sub(r"set_load 0.01 \[all_outputs\]", "set_load 0.01 [get_ports WLV]"), False),
    "load_by_name": ("block", _sub(r"set_load 0.01 \[all_outputs\]",
                                   "set_load 0.01 [get_ports {DOUT* WLA* WLV SO}]"), True),
    "transition_RN_only": ("block", _sub(r"set_input_transition 0.05 \[all_inputs\]",
                                         "set_input_transition 0.05 [get_ports RN]"), False),
    "kit_load_WL0_only": ("kit_decoder", _sub(r"\[get_ports WL\*\]", "[get_ports WL0]"), False),
    "kit_load_one_bit": ("kit_decoder", _sub(r"\[get_ports WL\*\]", "[get_ports {WL[0]}]"), False),
    "kit_load_WL_bus": ("kit_decoder", _sub(r"\[get_ports WL\*\]", "[get_ports WL]"), True),
    "kit_load_swapped": ("kit_decoder", lambda t: t.replace("[get_ports WL*]", "[get_ports X]")
                         .replace("[get_ports SO]", "[get_ports WL*]").replace("[get_ports X]", "[get_ports SO]"),
                         False),
    # the design and the clock port
    "current_design_other": ("block", _sub(r"^current_design uts_block$", "current_design kit_dec5to32"), False),
    "current_design_missing": ("block", _sub(r"^current_design uts_block\n", ""), False),
    "clock_port_CLK2": ("block", _sub(r"^set clk_port_name CLK$", "set clk_port_name CLK2"), False),
    "clock_port_RN": ("block", _sub(r"^set clk_port_name CLK$", "set clk_port_name RN"), False),
    "clock_port_glob": ("block", _sub(r"^set clk_port_name CLK$", "set clk_port_name CL*"), True),
    "kit_clock_port_CLK2": ("kit_decoder", _sub(r"^set clk_port_name CLK$", "set clk_port_name CLK2"), False),
    # the clock network's largest slew (sdc.block.clock_max_transition_ns, 0.15 ns): 1 ps
    # either side fails, the same value otherwise written passes; on the clock path alone
    "clock_max_transition_1ps_over": ("block", _sub(r"^set_max_transition 0.15 ", "set_max_transition 0.151 "), False),
    "clock_max_transition_1ps_under": ("block", _sub(r"^set_max_transition 0.15 ", "set_max_transition 0.149 "), False),
    "clock_max_transition_as_0.150": ("block", _sub(r"^set_max_transition 0.15 ", "set_max_transition 0.150 "), True),
    "clock_max_transition_dropped": ("block", _sub(r"^set_max_transition .*\n", ""), False),
    "clock_max_transition_data_path": ("block", _sub(r"-clock_path", "-data_path"), False),
    "clock_max_transition_on_a_port": ("block", _sub(r"-clock_path \[get_clocks \$clk_name\]",
                                                     "-clock_path [get_ports CLK]"), False),
    "clock_max_transition_twice": ("block", _add("set_max_transition 0.15 -clock_path [get_clocks CLK]"), False),
    "kit_clock_max_transition": ("kit_decoder", _add("set_max_transition 0.15 -clock_path [get_clocks $clk_name]"),
                                 False),
}


@pytest.mark.parametrize("case", sorted(SDC_CASES))
def test_planted_flow_sdc(tmp_path, case):
    flow, edit, passes = SDC_CASES[case]
    root = _planted(tmp_path, _sdc_sections()[flow]["file"], edit)
    bad = _flow_problems(flow, root)
    assert (bad == []) == passes, bad


def test_planted_spec_copies_fail_the_flow_sdc():
    """A spec copy with another design name, a clock port that is a part of the real
    one's name, or another duty cycle no longer agrees with the real flow."""
    for key, val in (("design", "uts_blk"), ("clock_port", "CL"), ("duty_frac", 0.4),
                     ("lib_files_corner", "ss"), ("hold_slack_margin_ns", 0.11)):
        d = copy.deepcopy(load())
        d["sdc"]["block"][key] = val
        assert _flow_problems("block", data=d), key


# -- the flow's Tcl hooks, and the SDC the block is timed with ------------------------------

def _hooks(flow):
    return sorted(str(p.relative_to(ROOT)) for p in (FLOW / flow).rglob("*.tcl"))


DERATE_UNC = "set_timing_derate -late 1.05; set_clock_uncertainty 0.2"
HOOK_CASES = {
    "derate_and_uncertainty": (DERATE_UNC, False),
    "spec_values": ("set_timing_derate -late 1.0; set_clock_uncertainty 0.0", True),
    "derate_late_just_above": ("set_timing_derate -late 1.001", False),
    "derate_late_just_below": ("set_timing_derate -late 0.999", False),
    "derate_early_just_below": ("set_timing_derate -early 0.999", False),
    "derate_both_spec": ("set_timing_derate -early 1.0\nset_timing_derate -late 1.0", True),
    "uncertainty_1ps": ("set_clock_uncertainty 0.001 [all_clocks]", False),
    "uncertainty_minus_1ps": ("set_clock_uncertainty -0.001 [all_clocks]", False),
    "uncertainty_zero": ("set_clock_uncertainty 0 [all_clocks]", True),
    "in_a_loop": ("foreach c [all_clocks] {\n  set_clock_uncertainty 0.2 $c\n}", False),
    "in_a_proc": ("proc uts_x {} { set_timing_derate -late 1.05 }", False),
    "from_a_variable": ("set d 1.05\nset_timing_derate -late $d", False),
    "false_path": ("set_false_path -from [get_ports RN]", False),
    "another_clock": ("create_clock -name CLK -period 2.0 [get_ports CLK]", False),
    "sta_namespace": ("sta::set_timing_derate_cmd cell_delay late max 1.05", False),
    "not_a_constraint": ("puts \"uts: [llength [all_clocks]] clock\"", True),
}


@pytest.mark.parametrize("case", sorted(HOOK_CASES))
def test_planted_hook_pre_cts(tmp_path, case):
    lines, passes = HOOK_CASES[case]
    root = _planted(tmp_path, "flow/block/pre_cts.tcl", _add(lines))
    bad = _flow_problems("block", root)
    assert (bad == []) == passes, bad
    if not passes:
        assert any(m.startswith("flow/block/pre_cts.tcl") for m in bad), bad


@pytest.mark.parametrize("hook", _hooks("block") + ["flow/block/hooks/post_cts.tcl", "flow/kit_decoder/extra.tcl"])
def test_planted_constraint_in_any_hook(tmp_path, hook):
    """Every Tcl file of a flow (those config.mk names and any other, at any depth) is
    read: the derate and uncertainty planted in each fails."""
    flow = hook.split("/")[1]
    root = _planted(tmp_path, hook, _add(DERATE_UNC))
    bad = _flow_problems(flow, root)
    assert any(m.startswith(hook) and "derate" in m for m in bad), bad
    assert any(m.startswith(hook) and "uncertainty" in m for m in bad), bad


ROUTED_SDC = Path(__file__).parent / "fixtures" / "block_6_final.sdc"
ROUTED_CASES = {
    "as_written": (lambda t: t, True),
    "derate": (_add("set_timing_derate -late 1.05"), False),
    "uncertainty": (_add("set_clock_uncertainty 0.2000 [get_clocks {CLK}]"), False),
    "uncertainty_zero": (_add("set_clock_uncertainty 0.0000 [get_clocks {CLK}]"), True),
    "waveform": (_sub(r"-period 2.0000 ", "-period 2.0000 -waveform {0.0000 0.6000} "), False),
    "waveform_50pct": (_sub(r"-period 2.0000 ", "-period 2.0000 -waveform {0.0000 1.0000} "), True),
    "input_delay_dropped": (_sub(r"^set_input_delay .*\{RN\}\]\n", ""), False),
    "load_dropped": (_sub(r"^set_load .*\{WLV\}\]\n", ""), False),
    "period": (_sub(r"-period 2.0000", "-period 2.5000"), False),
    "design": (_sub(r"^current_design uts_block", "current_design kit_dec5to32"), False),
    "clock_max_transition_dropped": (_sub(r"^set_max_transition .*\n", ""), False),
    "clock_max_transition_1ps_over": (_sub(r"-clock_path 0.1500", "-clock_path 0.1510"), False),
    "clock_max_transition_1ps_under": (_sub(r"-clock_path 0.1500", "-clock_path 0.1490"), False),
}


@pytest.mark.parametrize("case", sorted(ROUTED_CASES))
def test_routed_sdc_the_block_is_timed_with(case):
    """benches.block.sta times the routed block with ORFS's 6_final.sdc and reports
    routed_sdc_problems of it (tests/test_block.py fails on them): a real one (kept in
    tests/fixtures) passes, planted copies fail."""
    edit, passes = ROUTED_CASES[case]
    text = edit(ROUTED_SDC.read_text())
    bad = sdc.routed_sdc_problems("block", text)
    assert (bad == []) == passes, bad


@pytest.mark.parametrize("section", ["cell_sta", "macro_sta"])
def test_generated_sdc_matches_spec(section):
    outs = ["X"] if section == "cell_sta" else ["SO", "WL[0]", "WL[1]"]
    ports = {"CLK": "input", "A": "input", "B": "input", **{o: "output" for o in outs}}
    lines = sdc.sdc_lines(section, "CLK", ["A", "B"], outs)
    assert sdc.compare_sdc("\n".join(lines), section, ports) == []
    d = copy.deepcopy(load())
    d["sdc"][section]["output_delay_frac"] += 0.05
    assert sdc.compare_sdc("\n".join(sdc.sdc_lines(section, "CLK", ["A", "B"], outs, d)), section, ports)
    d = copy.deepcopy(load())
    d["sdc"][section]["duty_frac"] = 0.45
    assert sdc.compare_sdc("\n".join(sdc.sdc_lines(section, "CLK", ["A", "B"], outs, d)), section, ports)
    # an input without its delay
    assert sdc.compare_sdc("\n".join(sdc.sdc_lines(section, "CLK", ["A"], outs)), section, ports)


def test_the_sta_checks_use_the_generated_sdc():
    """verify/sta.py and the macro's STA test write their constraints with sdc_lines
    (no constraint is typed in them)."""
    for f in (ROOT / "src/uvtspcslice/verify/sta.py", ROOT / "tests/test_macro.py"):
        t = f.read_text()
        assert "sdc_lines(" in t, f
        assert not re.search(r"(create_clock|set_input_delay|set_output_delay|set_load) [-\d]", t), f


def test_hook_reader_finds_nested_commands():
    """The Tcl reader sees commands in bodies and substitutions, not in comments or
    strings of another command's words."""
    names = [w[0] for w in sdc.tcl_commands(
        "# set_load 1\nforeach x $y {\n  if {$x} { set_load 0.2 $x }\n}\nputs [set_timing_derate -late 2]\n"
        "set s \"a;b\"; set_clock_uncertainty 1\n")]
    assert names.count("set_load") == 1 and "set_timing_derate" in names and "set_clock_uncertainty" in names
    assert names[:1] == ["foreach"]


# -- flow configs: SDC_FILE, design, corners, lib files, RC rules, margins -------------------

KIT = "$(PLATFORM_DIR)/lib/sg13g2_stdcell_{}.lib"
_LIBERTY = {n: c.liberty for n, c in CORNERS.items()}


def _set(var, value):
    """An edit of config.mk: `export VAR = value` appended (the last assignment wins)."""
    return _add(f"export {var} = {value}")


def _corner_cases():
    """For every corner c and every other corner o: c's platform Liberty list with o's
    kit Liberty, and c's ADDITIONAL list with o's Liberty of ours (block; the kit
    decoder: the platform list with the next corner's); the same with c's own files
    passes."""
    out = {}
    names = list(CORNERS)
    for c in names:
        add = load()["corners"][c]["orfs_lib_var"]
        full = sdc.corner_lib_vars(add)
        ours = " ".join(f"$(UTS)/lib/{p.format(liberty='{}')}" for p in FLOW_LIBS["block"])
        out[f"{full}_own"] = ("block", _set(full, f"{KIT.format(_LIBERTY[c])} $({add})"), True)
        out[f"{add}_own"] = ("block", _set(add, ours.format(*[_LIBERTY[c]] * 2)), True)
        for o in CORNERS:
            if o == c:
                continue
            out[f"{full}_{o}_kit"] = ("block", _set(full, f"{KIT.format(_LIBERTY[o])} $({add})"), False)
            out[f"{add}_{o}_ours"] = ("block", _set(add, ours.format(*[_LIBERTY[o]] * 2)), False)
        o = names[(names.index(c) + 1) % len(names)]
        out[f"kit_decoder_{full}_{o}_kit"] = ("kit_decoder", _set(full, KIT.format(_LIBERTY[o])), False)
    return out


CONFIG_CASES = {
    # SDC_FILE: resolved as ORFS resolves it
    "sdc_file_other": ("block", _sub(r"^export SDC_FILE .*$", "export SDC_FILE = $(BLOCK_DIR)sdc/constraint.sdc"),
                       False),
    "sdc_file_design_home": ("block", _sub(r"^export SDC_FILE .*$",
                                           "export SDC_FILE = $(DESIGN_HOME)/$(PLATFORM)/uts_block/constraint.sdc"),
                             False),
    "sdc_file_same_by_uts": ("block", _sub(r"^export SDC_FILE .*$", "export SDC_FILE = $(UTS)/flow/block/constraint.sdc"),
                             True),
    "kit_sdc_file_block": ("kit_decoder", _sub(r"^export SDC_FILE .*$",
                                               "export SDC_FILE = $(KIT_DECODER_DIR)../block/constraint.sdc"), False),
    # the design
    "design_name": ("block", _sub(r"^export DESIGN_NAME .*$", "export DESIGN_NAME = kit_dec5to32"), False),
    # the platform Liberty lists
    "typ_lib_files_slow_kit": ("block", _set("TYP_LIB_FILES", f"{KIT.format(_LIBERTY['ss'])} $(ADDITIONAL_TYP_LIBS)"),
                               False),
    "lib_files_slow": ("block", _set("LIB_FILES", "$(SLOW_LIB_FILES)"), False),
    "lib_files_typ": ("block", _set("LIB_FILES", "$(TYP_LIB_FILES)"), True),
    "kit_lib_files_fast": ("kit_decoder", _set("LIB_FILES", "$(FAST_LIB_FILES)"), False),
    **_corner_cases(),
    # RC
    "rcx_rules": ("block", _set("RCX_RULES", "$(PLATFORM_DIR)/IHP_rcx_patterns.rules"), False),
    "set_rc_tcl": ("block", _set("LAYER_PARASITICS_FILE", "$(PLATFORM_DIR)/setRC.tcl"), False),
    # slack margins: the spec's [sdc.<flow>] hold_/setup_slack_margin_ns
    "hold_margin_1ps_above": ("block", _sub(r"^export HOLD_SLACK_MARGIN = .*$", "export HOLD_SLACK_MARGIN = 0.101"),
                              False),
    "hold_margin_1ps_below": ("block", _sub(r"^export HOLD_SLACK_MARGIN = .*$", "export HOLD_SLACK_MARGIN = 0.099"),
                              False),
    "hold_margin_as_spec": ("block", _sub(r"^export HOLD_SLACK_MARGIN = .*$", "export HOLD_SLACK_MARGIN = 0.100"),
                            True),
    "hold_margin_unset": ("block", _sub(r"^export HOLD_SLACK_MARGIN = .*\n", ""), False),
    "setup_margin": ("block", _set("SETUP_SLACK_MARGIN", "0.001"), False),
    "setup_margin_zero": ("block", _set("SETUP_SLACK_MARGIN", "0"), True),
    "kit_hold_margin": ("kit_decoder", _set("HOLD_SLACK_MARGIN", "0.001"), False),
    "kit_hold_margin_zero": ("kit_decoder", _set("HOLD_SLACK_MARGIN", "0.0"), True),
}


@pytest.mark.parametrize("case", sorted(CONFIG_CASES))
def test_planted_flow_config(tmp_path, case):
    flow, edit, passes = CONFIG_CASES[case]
    root = _planted(tmp_path, f"flow/{flow}/config.mk", edit)
    if case == "sdc_file_other":               # the file it names: the SDC with a 2.5 ns period
        other = _sub(r"^set clk_period .*$", "set clk_period 2.5")((FLOW / "block/constraint.sdc").read_text())
        (root / "flow/block/sdc").mkdir()
        (root / "flow/block/sdc/constraint.sdc").write_text(other)
    bad = _flow_problems(flow, root)
    assert (bad == []) == passes, bad
    if case == "sdc_file_other":
        assert any("clock period 2.5 ns" in m for m in bad) and any(m.startswith("SDC_FILE") for m in bad), bad


@pytest.mark.parametrize("passes", [False, True])
def test_hook_named_outside_flow_is_read(tmp_path, passes):
    """A hook config.mk names outside flow/ (POST_CTS_TCL) is read as well."""
    root = _planted(tmp_path, "flow/block/config.mk", _set("POST_CTS_TCL", "$(UTS)/hooks/post_cts.tcl"))
    (root / "hooks").mkdir()
    (root / "hooks/post_cts.tcl").write_text(HOOK_CASES["spec_values" if passes else "derate_and_uncertainty"][0])
    bad = _flow_problems("block", root)
    assert (bad == []) == passes, bad


def test_planted_spec_copies_fail_the_flow_config():
    """A spec copy with one corner's Liberty, RC rules or ORFS variable swapped no longer
    agrees with the real flow; rc_problems names the one corner."""
    d = copy.deepcopy(load())
    d["corners"]["ss"]["rc_rules"] = "IHP_rcx_patterns.rules"        # an RC corner swapped
    assert _flow_problems("block", data=d)
    assert [m.split(":")[0] for m in sdc.rc_problems("block", None, data=d)] == ["corner ss"]
    assert sdc.rc_problems("block", "tt", data=d) == [] and sdc.rc_problems("block", "ss", data=d)
    d = copy.deepcopy(load())
    d["corners"]["ss"]["liberty"], d["corners"]["ff"]["liberty"] = \
        d["corners"]["ff"]["liberty"], d["corners"]["ss"]["liberty"]
    assert _flow_problems("block", data=d)
    d = copy.deepcopy(load())
    d["corners"]["ss"]["orfs_lib_var"], d["corners"]["ff"]["orfs_lib_var"] = \
        d["corners"]["ff"]["orfs_lib_var"], d["corners"]["ss"]["orfs_lib_var"]
    assert _flow_problems("kit_decoder", data=d)


# -- extraction: the spec's corners.<c>.extraction ----------------------------------------

def test_extraction_is_the_spec_corners():
    from uvtspcslice.verify import extract
    assert extract.extraction_of() in extract.EXTRACTIONS
    assert {c.extraction for c in CORNERS.values()} == {extract.extraction_of()}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_planted_spec_extraction_fails(corner, tmp_path):
    """A spec copy whose corner names an extraction the code does not know fails with
    the cause and the fix, before anything is extracted; the real name passes."""
    from uvtspcslice.verify import extract
    d = copy.deepcopy(load())
    d["corners"][corner]["extraction"] = "magic_rc_max"
    with pytest.raises(extract.ExtractionError, match=rf"corner {corner}: extraction 'magic_rc_max'.*"
                                                      r"EXTRACTIONS in verify/extract.py"):
        extract.extraction_of(corners_from(d).values())
    with pytest.raises(extract.ExtractionError, match="magic_rc_max"):
        extract.extract(tmp_path / "none.gds", "none", tmp_path, corners_from(d).values())
    assert not list(tmp_path.rglob("extract.tcl"))          # nothing was run
    d["corners"][corner]["extraction"] = load()["corners"][corner]["extraction"]
    assert extract.extraction_of(corners_from(d).values()) == extract.extraction_of()


def test_corners_of_two_extractions_fail():
    from uvtspcslice.verify import extract
    d = copy.deepcopy(load())
    d["corners"]["ff"]["extraction"] = "magic_other"
    extract.EXTRACTIONS["magic_other"] = extract.EXTRACTIONS[extract.extraction_of()]
    try:
        with pytest.raises(extract.ExtractionError, match="2 extractions"):
            extract.extraction_of(corners_from(d).values())
    finally:
        del extract.EXTRACTIONS["magic_other"]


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


# -- nothing else types the spec's numbers: tests/test_spec_typed.py


# -- corner lists: read from the spec, never typed -------------------------------------------

def typed_corner_lists(text: str, names) -> list[str]:
    """Lines that type two or more of the spec's corner names in a row, quoted and
    comma-separated: a corner list a new spec corner would be missing from."""
    q = "|".join(re.escape(n) for n in names)
    pat = re.compile(rf"""(["'])({q})\1\s*,\s*(["'])({q})\3""")
    return [l.strip() for l in text.splitlines() if pat.search(l)]


def _typed(names, quote='"', sep=", ") -> str:
    return sep.join(f"{quote}{n}{quote}" for n in names)


_NAMES = list(load()["corners"])
def test_no_corner_list_is_typed():
    """src/ and tests/ read the corners from the spec (sim.CORNERS, corners_from, or a
    spec key such as macro_bench.corners)."""
    files = sorted((ROOT / "src").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))
    found = {str(p.relative_to(ROOT)): typed_corner_lists(p.read_text(), _NAMES) for p in files}
    assert {k: v for k, v in found.items() if v} == {}
    main = (ROOT / "src/uvtspcslice/__main__.py").read_text()
    assert "characterize_all(list(CORNERS), " in main and "write_views(list(CORNERS))" in main


def test_typed_corner_scan_catches_the_old_forms():
    n = _NAMES
    for line in (f"def run(corners=({_typed(n)})):", f"for c in [{_typed(n[1:], quote=chr(39))}]:",
                 f"@pytest.mark.parametrize('corner', [{_typed(n)}])", f"x = ({_typed(n[::-1], sep=',')})"):
        assert typed_corner_lists(line, n), line
    for line in ("for c in CORNERS:", f'corner = "{n[0]}"', f'want = {{"{n[0]}": (1, 2), "{n[1]}": (3, 4)}}',
                 'spec("macro_bench.corners")', f"(\"{n[0]}\", '{n[1]}\")"):
        assert not typed_corner_lists(line, n), line


def test_macro_bench_corners_are_spec_corners():
    """The full macro bench runs at the spec's macro_bench.corners; a spec copy naming
    a corner the spec does not have fails with the fix."""
    from uvtspcslice import macro_report
    assert macro_report.bench_corners() == load()["macro_bench"]["corners"]
    assert set(macro_report.bench_corners()) <= set(CORNERS)
    d = copy.deepcopy(load())
    d["macro_bench"]["corners"] = [_NAMES[0], "xx"]
    with pytest.raises(ValueError, match=r"\['xx'\] not among the spec's corners"):
        macro_report.bench_corners(d)



def _moved_sdc(text: str, what: str, d: float) -> str:
    """A copy of an SDC with the clock period, the first set_load or the input transition
    moved by d (its own units)."""
    pat = {"period": r"(set clk_period )(\S+)", "load": r"(set_load )(\S+)",
           "transition": r"(set_input_transition )(\S+)"}[what]
    return re.sub(pat, lambda m: f"{m.group(1)}{float(m.group(2)) + d!r}", text, count=1)


@pytest.mark.parametrize("what", ["period", "load", "transition"])
@pytest.mark.parametrize("section", sorted(_sdc_sections()))
def test_sdc_value_just_inside_and_just_past_both_sides(section, what):
    """Half the comparison's tolerance (1e-9) either way passes; one step of the unit's last
    digit the SDCs write (1e-4) either way fails."""
    text = (ROOT / _sdc_sections()[section]["file"]).read_text()
    ports = sdc.flow_ports(section)
    for d in (5e-10, -5e-10):
        moved = _moved_sdc(text, what, d)
        assert moved != text and sdc.compare_sdc(moved, section, ports) == [], (what, d)
    for d in (1e-4, -1e-4):
        assert sdc.compare_sdc(_moved_sdc(text, what, d), section, ports), (section, what, d)
