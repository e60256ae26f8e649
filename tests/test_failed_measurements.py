"""A failed measurement fails (issue 31): the characterization's results are scanned field by
field for the decks' failure value (-1e30), NaN and infinity before anything is saved or a
Liberty is written (charlib.result_problems, charlib.checked); each kind of table has its
planted failure, on synthetic results, without a build."""
from __future__ import annotations

import copy
import re

import pytest

from uvtspcslice import charlib
from uvtspcslice.characterize import Char

FAIL = -1e30


def good() -> Char:
    t = [[0.1, 0.2], [0.3, 0.4]]
    return Char("uts_x", "tt", 1.2, 25.0, [0.01, 0.1], [0.001, 0.01], [0.01, 0.1],
                delay={"cell_rise": copy.deepcopy(t), "rise_transition": copy.deepcopy(t)},
                power={"rise": copy.deepcopy(t)}, clk_power={"rise": [0.5, 0.6]},
                constraints={"A:setup_rise": copy.deepcopy(t)}, leakage={"CLK low": 12.5},
                caps={"A": {"rise": 0.0012, "fall": 0.0011}}, stretch={"0,0": 1})


PLANTS = {
    "delay": lambda ch, x: ch.delay["cell_rise"][1].__setitem__(0, x),
    "transition": lambda ch, x: ch.delay["rise_transition"][0].__setitem__(1, x),
    "energy": lambda ch, x: ch.power["rise"][1].__setitem__(1, x),
    "clock energy": lambda ch, x: ch.clk_power["rise"].__setitem__(0, x),
    "capacitance": lambda ch, x: ch.caps["A"].__setitem__("fall", x),
    "leakage": lambda ch, x: ch.leakage.__setitem__("CLK low", x),
    "constraint": lambda ch, x: ch.constraints["A:setup_rise"][0].__setitem__(0, x),
}
WHERE = {"delay": "delay[cell_rise][1][0]", "transition": "delay[rise_transition][0][1]",
         "energy": "power[rise][1][1]", "clock energy": "clk_power[rise][0]", "capacitance": "caps[A][fall]",
         "leakage": "leakage[CLK low]", "constraint": "constraints[A:setup_rise][0][0]"}


def test_a_good_result_has_no_problem():
    assert charlib.result_problems(good()) == []


@pytest.mark.parametrize("value", [FAIL, -FAIL, float("nan"), float("inf"), None])
@pytest.mark.parametrize("kind", list(PLANTS))
def test_a_failed_measurement_of_each_kind_is_named(kind, value):
    ch = good()
    PLANTS[kind](ch, value)
    bad = charlib.result_problems(ch)
    assert len(bad) == 1 and bad[0].startswith(WHERE[kind]), bad
    with pytest.raises(charlib.FailedMeasurement, match=r"uts_x tt: 1 failed measurement.*" + re.escape(WHERE[kind])):
        charlib.checked(ch, "uts_x", "tt")


def test_just_inside_the_failure_value_passes():
    """The failure value is -1e30; a number short of 1e29 either way is a measurement."""
    ch = good()
    PLANTS["delay"](ch, -0.99e29)
    assert charlib.result_problems(ch) == []


def test_a_failed_run_writes_nothing(tmp_path, monkeypatch):
    """A characterization whose result holds a failed energy stops the job with the cell,
    corner and field named; neither the result nor its input-hash stamp is written, so the
    Liberty writer (charlib.load) cannot read it."""
    bad = good()
    PLANTS["energy"](bad, FAIL)
    monkeypatch.setattr(charlib, "CHAR", tmp_path)
    monkeypatch.setattr(charlib, "input_hash", lambda name, corner, netlist=None: "h")
    monkeypatch.setattr(charlib, "characterize", lambda spec, net, corner, run_dir: bad)
    with pytest.raises(charlib.FailedMeasurement, match=r"uts_or2_conv_x1 tt: .*power\[rise\]\[1\]\[1\]"):
        charlib._run_job("uts_or2_conv_x1", "tt")
    assert not list(tmp_path.rglob("*.json")) and not list(tmp_path.rglob("*.hash"))


def test_a_stored_failed_result_is_refused_by_the_writer(tmp_path, monkeypatch):
    from uvtspcslice.library import get
    bad = good()
    PLANTS["leakage"](bad, float("nan"))
    bad.save(tmp_path / "uts_or2_conv_x1" / "tt.json")
    monkeypatch.setattr(charlib, "CHAR", tmp_path)
    with pytest.raises(charlib.FailedMeasurement, match=r"uts_or2_conv_x1 tt: .*leakage\[CLK low\]"):
        charlib.load("tt", [get("uts_or2_conv_x1")])


def test_stored_kit_flop_figures_of_another_key_are_refused(tmp_path):
    """benches/kit_compare_ff: the kit flop's figures are reused only under the key they were
    measured with; a stale, garbled or failed file is measured again."""
    import json
    from uvtspcslice.benches.kit_compare_ff import stored_figures
    f = tmp_path / "figures.json"
    assert stored_figures(f, "k1") is None                                        # missing
    f.write_text(json.dumps({"inputs": "k1", "figures": [0.05, 0.02, 0.0012, 30.0]}))
    assert stored_figures(f, "k1") == (0.05, 0.02, 0.0012, 30.0)
    assert stored_figures(f, "k2") is None                                        # stale
    f.write_text(json.dumps([0.05, 0.02, 0.0012, 30.0]))                          # the old format, no key
    assert stored_figures(f, "k1") is None
    for bad in (FAIL, float("nan")):                                              # failed measurements
        f.write_text(json.dumps({"inputs": "k1", "figures": [0.05, bad, 0.0012, 30.0]}))
        assert stored_figures(f, "k1") is None
    f.write_text('{"inputs": "k1", "figures": [0.05')                            # cut short
    assert stored_figures(f, "k1") is None
