"""Use case 3 (issue 16): the diode-sizing sweep of the diode-stacked OR2
(benches/diode_sizing.py), in CI at one size besides 1x at tt, with its planted fault."""
from __future__ import annotations

import dataclasses
import re

import pytest

from uvtspcslice import ROOT
from uvtspcslice.benches import diode_sizing as D
from uvtspcslice.spec import spec
from uvtspcslice.verify.lvs import run_lvs_batch
from tests import background

REPORT = ROOT / "reports" / "diode_sizing.md"


def test_sizes_are_the_spec_factors_each_drawn_in_the_fingers_it_needs():
    drawn, skipped = D.sizes()
    unit = float(spec("diode_sizing.unit_um"))
    assert [s.factor for s in drawn] == [float(x) for x in spec("diode_sizing.factors")] and not skipped
    assert drawn[0].name == "uts_or2_dio_x1" and drawn[0].tln_um == unit
    for s in drawn:
        assert s.tln_um == pytest.approx(s.factor * unit)
        assert s.tlp_um / s.fingers <= float(spec("diode_sizing.tlp_max_um"))
        assert s.schematic.exists(), s
    assert [s.fingers for s in drawn] == [1, 1, 1, 2]
    assert drawn[-1].tlp_um == pytest.approx(2.5 * unit) and drawn[-1].sites > drawn[0].sites


def test_each_sized_schematic_states_its_diode_widths():
    for s in D.sizes()[0][1:]:
        text = s.schematic.read_text()
        assert f".SUBCKT {s.name} CLK A B X VDD VSS" in text
        tln = re.findall(r"^MTLN\d? +NN +NN +NF +VSS sg13_lv_nmos w=([0-9.]+)u", text, re.M)
        tlp = re.findall(r"^MTLP\d? +NF +NF +NN +VDD sg13_lv_pmos w=([0-9.]+)u", text, re.M)
        assert tln == [f"{s.tln_um / s.fingers:.2f}"] * s.fingers, (s, tln)
        assert tlp == [f"{s.tlp_um / s.fingers:.2f}"] * s.fingers, (s, tlp)


def _reduced():
    size = next(s for s in D.sizes()[0] if s.factor == 2.5)       # the two-finger layout
    return D.run_size(size, corners=["tt"])


def background_jobs():
    return [("diode sizing", _reduced, [()], "reduced")]


@pytest.fixture(scope="module")
def reduced():
    """The reduced sweep: 2.5x (the diodes in two fingers) at tt (kit DRC, kit LVS,
    extraction, the figures)."""
    return background.results("diode sizing", _reduced, [()])[0]


def test_reduced_size_is_drc_clean_and_lvs_matched(reduced):
    assert reduced.drc_items == 0 and reduced.lvs == "match", reduced


def _committed_row(name: str) -> list[str]:
    text = REPORT.read_text()
    sec = text[text.index("## tt"):]
    sec = sec[:sec.index("\n## ")] if "\n## " in sec else sec
    return [l for l in sec.splitlines() if l.startswith(f"| {name} |")]


def test_reduced_figures_equal_the_committed_report(reduced):
    """The 2.5x row at tt measured again equals the committed report's (energy, both
    delays, every leakage state) to its printed digits."""
    rows = _committed_row(reduced.name)
    assert len(rows) == 3, rows                      # the figures row, the leakage row, the clock-high row
    fig = [c.strip() for c in rows[0].strip("|").split("|")]
    assert fig[4:7] == [f"{reduced.energy_fj['tt']:.2f}", f"{reduced.rise_ps['tt']:.1f}",
                        f"{reduced.fall_ps['tt']:.1f}"], (fig, reduced)
    leak = [c.strip() for c in rows[1].strip("|").split("|")][1:]
    got = [f"{v:.1f}" for k, v in reduced.leak_pw.items() if k.startswith("tt/")]
    assert leak == got, (leak, got)
    high = [c.strip() for c in rows[2].strip("|").split("|")][1:]
    cols = [(t, st) for t in spec("leakage.temps_c") for st in ("low", "high")]
    want = [" / ".join(f"{reduced.idle_high_pw[f'tt/{t:g}/inputs {st}, {D.span_key(sp)} ns']:.1f}"
                       for sp in D.spans_()) for t, st in cols]
    want += [D._hold(reduced.hold_ns[f"tt/{t:g}/inputs {st}"]) for t, st in cols]
    assert high == want, (high, want)


def test_planted_a_size_not_resized_fails_lvs_against_its_schematic(tmp_path):
    """A deliberate test fault on a copy of the sweep's 2x entry: its diodes left at the 1x
    widths while it is reported as 2x. The layout drawn from the copy, named as 2x, no
    longer matches the 2x schematic; the entry as it is matches."""
    import klayout.db as db
    from uvtspcslice.build import atomic_write_gds, draw
    size = next(s for s in D.sizes()[0] if s.factor == 2.0)
    wrong = dataclasses.replace(size, tln_um=D.UNIT, tlp_um=D.UNIT)
    items = []
    for s, want in ((wrong, "mismatch"), (size, "match")):
        ly = db.Layout()
        ly.dbu = 0.001
        top = draw(D.cell(s), ly)
        g = atomic_write_gds(ly, tmp_path / want / f"{s.name}.gds", top)
        items.append((want, g, s.name, size.schematic))
    got = run_lvs_batch(items, tmp_path / "lvs")             # both in one kit run
    assert {k: r.verdict for k, r in got.items()} == {"mismatch": "mismatch", "match": "match"}, got


def test_a_size_whose_tlp_falls_short_by_just_past_the_fraction_takes_two_fingers(monkeypatch):
    """2x (0.80 um) with the largest TLP finger just inside / just past tlp_short_frac below
    it: one finger of what fits, then two of half the width."""
    w = 2.0 * D.UNIT
    monkeypatch.setattr(D, "FACTORS", [2.0])
    monkeypatch.setattr(D, "TLP_MAX", w * (1 - D.SHORT) + 1e-9)
    drawn, skipped = D.sizes()
    assert [(s.factor, s.fingers) for s in drawn] == [(2.0, 1)] and not skipped
    assert drawn[0].tlp_um == pytest.approx(w * (1 - D.SHORT))
    monkeypatch.setattr(D, "TLP_MAX", w * (1 - D.SHORT) - 1e-6)
    drawn, skipped = D.sizes()
    assert [(s.factor, s.fingers) for s in drawn] == [(2.0, 2)] and not skipped
    assert drawn[0].tlp_um == pytest.approx(w) and drawn[0].tln_um == pytest.approx(w)


def test_a_size_two_fingers_do_not_hold_is_not_drawn(monkeypatch):
    """2.5x (1.00 um) with the largest TLP finger just inside / just past tlp_short_frac below
    half its width."""
    half = 2.5 * D.UNIT / 2
    monkeypatch.setattr(D, "FACTORS", [2.5])
    monkeypatch.setattr(D, "TLP_MAX", half * (1 - D.SHORT) + 1e-9)
    drawn, skipped = D.sizes()
    assert [(s.factor, s.fingers) for s in drawn] == [(2.5, 2)] and not skipped
    monkeypatch.setattr(D, "TLP_MAX", half * (1 - D.SHORT) - 1e-6)
    drawn, skipped = D.sizes()
    assert not drawn and [f for f, _ in skipped] == [2.5] and "two fingers" in skipped[0][1]


# -- the report's figures re-derived by a bench of this test's own, at 2.5x and tt -----------------
# Its own decks (nothing of benches/diode_sizing.py or benches/kit_compare.py): the extracted
# 2.5x netlist the reduced run wrote, the kit models at tt, one ngspice run each.

def _own_deck(net, body, name: str, tmp_path, temp: float | None = None) -> str:
    import subprocess
    from uvtspcslice import pdk
    from uvtspcslice.sim import spiceinit_text
    lib = pdk.models_lib()
    text = net.read_text()
    ports = next(l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt"))
    d = tmp_path / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(spiceinit_text())
    temp = float(spec("corners.tt.temp_c")) if temp is None else temp
    deck = [f"* own bench {name}", f".lib {lib} {spec('corners.tt.model')}", f".temp {temp:g}",
            f".include {net.resolve()}"] + body(ports) + [".end"]
    (d / "b.sp").write_text("\n".join(deck) + "\n")
    p = subprocess.run([pdk.tool("ngspice"), "-b", "b.sp"], cwd=d, capture_output=True, text=True,
                       env=pdk.tool_env())
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout


def _net(reduced):
    return D.ROOT_DIR / reduced.name / "pex" / f"{reduced.name}.pex.spice"


@pytest.mark.parametrize("temp", [float(t) for t in spec("leakage.temps_c")])
def test_own_bench_leakage_each_input_state_and_temperature(reduced, tmp_path, temp):
    v = float(spec("corners.tt.vdd_v"))

    def body(ports):
        L = ["Vss VSS 0 0"]
        for n, lvl in enumerate((0, 1)):
            m = {p: f"{p}{n}" for p in ports}
            m["VSS"] = "VSS"
            L += [f"Vd{n} {m['VDD']} 0 {v}", f"Vc{n} {m['CLK']} 0 0", f"Va{n} {m['A']} 0 {lvl * v}",
                  f"Vb{n} {m['B']} 0 {lvl * v}", f"Vx{n} {m['X']} 0 {lvl * v}",
                  f"X{n} {' '.join(m[p] for p in ports)} {reduced.name}"]
        return L + [".control", "op", "echo OWN $&vd0#branch $&vd1#branch", ".endc"]
    out = _own_deck(_net(reduced), body, f"leak{int(temp)}", tmp_path, temp)
    vals = [-float(x) for x in next(l for l in out.splitlines() if l.startswith("OWN")).split()[1:]]
    mine = {"inputs low": vals[0] * v * 1e12, "inputs high": vals[1] * v * 1e12}
    for state, pw in mine.items():
        rep = reduced.leak_pw[f"tt/{temp:g}/{state}, CLK low"]
        assert abs(rep - pw) <= 0.05 * pw, (state, temp, rep, pw)


def test_own_bench_energy_and_delays(reduced, tmp_path):
    """A clock at the bench period, A toggling every cycle (B low), the bench load on X: the CLK->X
    rise and fall (50 %) and the energy per cycle are within 25 % of the report's (its
    vector set is every input pair), which a factor of 2 or a swapped edge is not."""
    v = float(spec("corners.tt.vdd_v"))
    T = float(spec("clocks.bench_period_ns"))
    span = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
    tr = float(spec("clocks.clock_transition_ns")) / span             # 0-100 % ramp
    load = float(spec("loads.clocked_bench_pf"))
    half = float(spec("thresholds.delay_pct")) / 100 * v
    n = 12

    def body(ports):
        clk = " ".join(f"{k * T + T / 2:g}n 0 {k * T + T / 2 + tr:g}n {v} {k * T + T:g}n {v} {k * T + T + tr:g}n 0"
                       for k in range(n))
        a = " ".join(f"{k * T + T / 4:g}n {(k % 2) * v} {k * T + T / 4 + tr:g}n {((k + 1) % 2) * v}"
                     for k in range(n))
        m = {p: p for p in ports}
        return ["Vss VSS 0 0", f"Vdd VDD 0 {v}", f"Vclk CLK 0 PWL(0 0 {clk})", f"Va A 0 PWL(0 0 {a})", "Vb B 0 0",
                f"Cx X 0 {load}p", f"X1 {' '.join(m[p] for p in ports)} {reduced.name}",
                ".control", f"tran 2p {n * T:g}n",
                f"meas tran e integ i(Vdd) from={4 * T:g}n to={10 * T:g}n",
                # X takes A at each CLK rise: it rises after edge 4 and falls after edge 5
                f"meas tran dr trig v(CLK) val={half} rise=1 td={4 * T + T / 4:g}n "
                f"targ v(X) val={half} rise=1 td={4 * T + T / 4:g}n",
                f"meas tran df trig v(CLK) val={half} rise=1 td={5 * T + T / 4:g}n "
                f"targ v(X) val={half} fall=1 td={5 * T + T / 4:g}n",
                "echo OWN $&e $&dr $&df", ".endc"]
    out = _own_deck(_net(reduced), body, "tran", tmp_path)
    e, dr, df = (float(x) for x in next(l for l in out.splitlines() if l.startswith("OWN")).split()[1:])
    energy_fj = -e * v / 6 * 1e15
    assert abs(energy_fj - reduced.energy_fj["tt"]) <= 0.25 * reduced.energy_fj["tt"], (energy_fj, reduced)
    assert abs(dr * 1e12 - reduced.rise_ps["tt"]) <= 0.25 * reduced.rise_ps["tt"], (dr, reduced)
    assert abs(df * 1e12 - reduced.fall_ps["tt"]) <= 0.25 * reduced.fall_ps["tt"], (df, reduced)


@pytest.mark.parametrize("temp", [float(t) for t in spec("leakage.temps_c")])
def test_own_bench_clock_high_idle_each_input_state_and_span(reduced, tmp_path, temp):
    """The reference's idle by a deck of this test's own: the bench clock for the spec's idle
    cycles, then held high; every input low in one copy of the cell, high in another, X
    loaded; the supply current x VDD over the last third of each span, within 10 % (or 1 pW)
    of the report's; X's hold time within 10 % (or both beyond the run), which a swapped input
    state, temperature or span, or a factor of 2, is not."""
    import numpy as np
    v = float(spec("corners.tt.vdd_v"))
    T = float(spec("clocks.bench_period_ns"))
    span = (float(spec("thresholds.slew_upper_pct")) - float(spec("thresholds.slew_lower_pct"))) / 100
    tr = float(spec("clocks.clock_transition_ns")) / span
    n = int(spec("diode_sizing.idle_cycles"))
    spans = [float(spec("macro_bench.idle_full_ns"))] + [float(x) for x in spec("macro_leakage.later_spans_ns")]
    stop = n * T + T / 2 + tr
    drift = float(spec("tolerances.wl_glitch_frac")) * v

    def body(ports):
        clk = " ".join(f"{k * T + T / 2:g}n 0 {k * T + T / 2 + tr:g}n {v} {k * T + T:g}n {v} {k * T + T + tr:g}n 0"
                       for k in range(n)) + f" {stop - tr:g}n 0 {stop:g}n {v}"
        L = ["Vss VSS 0 0", f"Vclk CLK 0 PWL(0 0 {clk})"]
        for k, lvl in enumerate((0, 1)):
            m = {p: f"{p}{k}" for p in ports}
            m.update(VSS="VSS", CLK="CLK")
            L += [f"Vd{k} {m['VDD']} 0 {v}", f"Va{k} {m['A']} 0 {lvl * v}", f"Vb{k} {m['B']} 0 {lvl * v}",
                  f"Cx{k} {m['X']} 0 {spec('loads.clocked_bench_pf')}p",
                  f"X{k} {' '.join(m[p] for p in ports)} {reduced.name}"]
        h = float(spec("diode_sizing.idle_tmax_ns")) / 2              # its own step: half the bench's
        # KLU: the same figures as Sparse to every printed digit at 25 and 110 C
        L += [f".options method=gear reltol={spec('runs.reltol')} klu", ".control",
              f"tran {h:g}n {stop + max(spans):g}n 0 {h:g}n"]
        L += [f"meas tran i{k}_{j} avg i(Vd{k}) from={stop + sp * 2 / 3:g}n to={stop + sp:g}n"
              for k in range(2) for j, sp in enumerate(spans)]
        return L + ["echo OWN " + " ".join(f"$&i{k}_{j}" for k in range(2) for j in range(len(spans))),
                    "wrdata x.txt v(X0) v(X1)", ".endc"]
    out = _own_deck(_net(reduced), body, f"high{int(temp)}", tmp_path, temp)
    vals = [float(x) for x in next(l for l in out.splitlines() if l.startswith("OWN")).split()[1:]]
    d = np.loadtxt(tmp_path / f"high{int(temp)}" / "x.txt")
    t = d[:, 0] * 1e9
    for k, state in enumerate(("low", "high")):
        for j, sp in enumerate(spans):
            mine = -vals[k * len(spans) + j] * v * 1e12
            rep = reduced.idle_high_pw[f"tt/{temp:g}/inputs {state}, {sp:g} ns"]
            assert abs(mine - rep) <= max(0.1 * abs(rep), 1.0), (state, sp, mine, rep)
        x = d[:, 2 * k + 1]
        level = v if state == "high" else 0.0       # OR2: X = A | B
        off = (np.abs(x - level) > drift) & (t > stop + T / 2)
        mine = float(t[off.argmax()] - stop) if off.any() else None
        rep = reduced.hold_ns[f"tt/{temp:g}/inputs {state}"]
        assert (mine is None) == (rep is None), (state, mine, rep)
        if mine is not None:
            assert abs(mine - rep) <= 0.1 * rep, (state, mine, rep)


def test_reference_section_gives_both_sides_as_ratios_to_each_ones_tspc_gate():
    """Synthetic rows: the conventional gate and 1x / 1.5x with known figures; the paper's
    side is the spec's Table 4 / 5 over its TSPC row, ours over the conventional row, and
    a size not drawn says so."""
    conv = D.Row("uts_or2_conv_x1", None, None, None, energy_fj={"tt": 10.0}, rise_ps={"tt": 100.0},
                 fall_ps={"tt": 50.0}, leak_pw={f"tt/{t}/inputs {s}, CLK low": 100.0
                                                for t in spec("leakage.temps_c") for s in ("low", "high")})
    conv.idle_high_pw = {f"tt/{t}/inputs {s}, {D.span_key(sp)} ns": 100.0 for t in spec("leakage.temps_c")
                         for s in ("low", "high") for sp in D.spans_()}
    one = dataclasses.replace(conv, name="uts_or2_dio_x1", factor=1.0, tln_um=0.4, tlp_um=0.4,
                              energy_fj={"tt": 12.0}, rise_ps={"tt": 150.0}, fall_ps={"tt": 40.0},
                              leak_pw={k: (50.0 if "low," in k else 25.0) for k in conv.leak_pw},
                              idle_high_pw={k: (70.0 if "low," in k else 140.0) for k in conv.idle_high_pw})
    text = "\n".join(D.reference_lines([conv, one]))
    p1 = float(spec("diode_sizing.reference.table4_power")[0]) / float(spec("diode_sizing.reference.table4_tspc_power"))
    assert f"| 1x | {p1:.3f} | 1.200 |" in text and "1.500 / 0.800 |" in text
    assert "| 1.5x |" in text and "not drawn" in text
    low = float(spec("diode_sizing.reference.table5_proposed")[0]) / float(spec("diode_sizing.reference.table5_tspc")[0])
    assert f"| inputs low, 25 C | {low:.3f} | 0.500 |" in text and "| inputs high, 110 C |" in text
    assert "| inputs high, 25 C |" in text and text.count("| 0.250 |") == 2
    n = len(D.spans_())
    assert text.count("| " + " / ".join(["0.700"] * n) + " |") == 2       # clock held high, inputs low
    assert text.count("| " + " / ".join(["1.400"] * n) + " |") == 2       # ... inputs high


def test_plot_is_written_whole_from_the_rows(tmp_path):
    conv = D.Row("uts_or2_conv_x1", None, None, None, energy_fj={c: 10.0 for c in D.SWEEP_CORNERS},
                 rise_ps={c: 100.0 for c in D.SWEEP_CORNERS}, fall_ps={c: 50.0 for c in D.SWEEP_CORNERS},
                 leak_pw={f"tt/{t}/inputs {s}, CLK low": 100.0 for t in spec("leakage.temps_c")
                          for s in ("low", "high")})
    rows = [conv] + [dataclasses.replace(conv, name=f"s{f}", factor=f,
                                         energy_fj={c: 10.0 + f for c in D.SWEEP_CORNERS},
                                         rise_ps={c: 100.0 + f for c in D.SWEEP_CORNERS},
                                         leak_pw={k: 50.0 + f for k in conv.leak_pw}) for f in (1.0, 1.5, 2.0)]
    out = D.plot(rows, tmp_path / "p.png")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 10000
    assert not list(tmp_path.glob("*.tmp.png"))
