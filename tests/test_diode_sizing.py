"""Use case 3 (issue 16): the diode-sizing sweep of the diode-stacked OR2
(benches/diode_sizing.py), in CI at one size besides 1x at tt, with its planted fault."""
from __future__ import annotations

import dataclasses
import re

import pytest

from uvtspcslice import ROOT
from uvtspcslice.benches import diode_sizing as D
from uvtspcslice.spec import spec
from uvtspcslice.verify.lvs import run_lvs

REPORT = ROOT / "reports" / "diode_sizing.md"


def test_sizes_are_the_spec_factors_and_the_one_not_drawn_has_its_reason():
    drawn, skipped = D.sizes()
    unit = float(spec("diode_sizing.unit_um"))
    assert [s.factor for s in drawn] + [f for f, _ in skipped] == [float(x) for x in spec("diode_sizing.factors")]
    assert drawn[0].name == "uts_or2_dio_x1" and drawn[0].tln_um == unit
    for s in drawn:
        assert s.tln_um == pytest.approx(s.factor * unit) and s.tlp_um <= float(spec("diode_sizing.tlp_max_um"))
        assert s.schematic.exists(), s
    assert [f for f, _ in skipped] == [2.5] and "second finger" in skipped[0][1]


def test_each_sized_schematic_states_its_diode_widths():
    for s in D.sizes()[0][1:]:
        text = s.schematic.read_text()
        assert f".SUBCKT {s.name} CLK A B X VDD VSS" in text
        assert re.search(rf"^MTLN NN  NN  NF  VSS sg13_lv_nmos w={s.tln_um:.2f}u", text, re.M), s
        assert re.search(rf"^MTLP NF  NF  NN  VDD sg13_lv_pmos w={s.tlp_um:.2f}u", text, re.M), s


@pytest.fixture(scope="module")
def reduced():
    """The reduced sweep: 1.5x at tt (kit DRC, kit LVS, extraction, the figures)."""
    size = next(s for s in D.sizes()[0] if s.factor == 1.5)
    return D.run_size(size, corners=["tt"])


def test_reduced_size_is_drc_clean_and_lvs_matched(reduced):
    assert reduced.drc_items == 0 and reduced.lvs == "match", reduced


def _committed_row(name: str) -> list[str]:
    text = REPORT.read_text()
    sec = text[text.index("## tt"):]
    sec = sec[:sec.index("\n## ")] if "\n## " in sec else sec
    return [l for l in sec.splitlines() if l.startswith(f"| {name} |")]


def test_reduced_figures_equal_the_committed_report(reduced):
    """The 1.5x row at tt measured again equals the committed report's (energy, both
    delays, every leakage state) to its printed digits."""
    rows = _committed_row(reduced.name)
    assert len(rows) == 2, rows                      # the figures row and the leakage row
    fig = [c.strip() for c in rows[0].strip("|").split("|")]
    assert fig[4:7] == [f"{reduced.energy_fj['tt']:.2f}", f"{reduced.rise_ps['tt']:.1f}",
                        f"{reduced.fall_ps['tt']:.1f}"], (fig, reduced)
    leak = [c.strip() for c in rows[1].strip("|").split("|")][1:]
    got = [f"{v:.1f}" for k, v in reduced.leak_pw.items() if k.startswith("tt/")]
    assert leak == got, (leak, got)


def test_planted_a_size_not_resized_fails_lvs_against_its_schematic(tmp_path):
    """A deliberate test fault on a copy of the sweep's 2x entry: its diodes left at the 1x
    widths while it is reported as 2x. The layout drawn from the copy, named as 2x, no
    longer matches the 2x schematic; the entry as it is matches."""
    size = next(s for s in D.sizes()[0] if s.factor == 2.0)
    wrong = dataclasses.replace(size, tln_um=D.UNIT, tlp_um=D.UNIT)
    for s, want in ((wrong, "mismatch"), (size, "match")):
        import klayout.db as db
        from uvtspcslice.build import atomic_write_gds, draw
        ly = db.Layout()
        ly.dbu = 0.001
        top = draw(D.cell(s), ly)
        g = atomic_write_gds(ly, tmp_path / want / f"{s.name}.gds", top)
        assert run_lvs(g, s.name, size.schematic, tmp_path / want / "lvs").verdict == want


def test_a_size_whose_tlp_falls_short_by_just_past_the_fraction_is_not_drawn(monkeypatch):
    """2x (0.80 um) with the largest TLP just inside / just past tlp_short_frac below it."""
    w = 2.0 * D.UNIT
    monkeypatch.setattr(D, "FACTORS", [2.0])
    monkeypatch.setattr(D, "TLP_MAX", w * (1 - D.SHORT) + 1e-9)
    drawn, skipped = D.sizes()
    assert [s.factor for s in drawn] == [2.0] and not skipped
    monkeypatch.setattr(D, "TLP_MAX", w * (1 - D.SHORT) - 1e-6)
    drawn, skipped = D.sizes()
    assert not drawn and [f for f, _ in skipped] == [2.0]
