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
    corner and field named; no record is written, so the Liberty writer (charlib.load)
    cannot read it."""
    from uvtspcslice import results
    bad = good()
    PLANTS["energy"](bad, FAIL)
    monkeypatch.setattr(charlib, "CHAR", tmp_path / "run")
    monkeypatch.setattr(charlib, "input_terms", lambda name, corner, netlist=None: {"t": "h"})
    monkeypatch.setattr(charlib, "characterize", lambda spec, net, corner, run_dir: bad)
    run = {"command": "c", "commit": "0000000", "diff": "", "started": "2026-12-20 00:00 UTC"}
    with pytest.raises(charlib.FailedMeasurement, match=r"uts_or2_conv_x1 tt: .*power\[rise\]\[1\]\[1\]"):
        charlib._run_job("uts_or2_conv_x1", "tt", True, run, tmp_path / "results")
    assert not (tmp_path / "results").exists()
    with pytest.raises(results.ResultError, match="missing"):
        charlib.load("tt", [__import__("uvtspcslice.library", fromlist=["get"]).get("uts_or2_conv_x1")],
                     tmp_path / "results")


def _record(root, data, name="uts_or2_conv_x1", corner="tt"):
    """A record written around data as results.write writes it, bypassing its own scan."""
    import json
    from uvtspcslice import results
    terms = {"t": "h"}
    rec = {"kind": "cells", "name": name, "corner": corner, "hash": results.hash_of(terms), "terms": terms,
           "run": {"command": "c", "commit": "0000000", "diff": "", "started": "2026-12-20 00:00 UTC"},
           "data": data}
    p = results.path("cells", name, corner, root)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec))
    return p


def test_a_stored_failed_result_is_refused_by_the_writer(tmp_path):
    """A record holding a failed measurement (here a NaN leakage, written past
    results.write's own scan) is refused by the reader the Liberty writer uses, naming
    the file and the field; the same record with the number intact is read."""
    from dataclasses import asdict
    from uvtspcslice import results
    from uvtspcslice.library import get
    ok = good()
    _record(tmp_path, asdict(ok))
    assert charlib.load("tt", [get("uts_or2_conv_x1")], tmp_path)[0]["uts_or2_conv_x1"] == ok
    bad = good()
    PLANTS["leakage"](bad, float("nan"))
    p = _record(tmp_path, asdict(bad))
    with pytest.raises(results.ResultError, match=re.escape(str(p)) + r".*data\[leakage\]\[CLK low\]"):
        charlib.load("tt", [get("uts_or2_conv_x1")], tmp_path)


