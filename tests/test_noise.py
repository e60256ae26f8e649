"""Use case 4 (issue 18): the noise benches (benches/noise.py). Their code run on an
inverter sized for the test (tests/cases/noise_inverter.sp) against what the inverter must give: its unity
noise gain for a long pulse at the unity-noise-gain points of its own DC transfer curve
(a DC sweep of this file's own), its bounce growing as the square root of the lead
inductance, none without it, and within a factor of the first-order estimate from its
peak current. One gate per variant (the OR2s) at tt again against the committed report,
and the report's figure types re-derived by decks of this file's own. Each verdict has its
just-inside and just-past cases."""
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest

from uvtspcslice import ROOT, pdk
from uvtspcslice.benches import noise as N
from uvtspcslice.sim import CORNERS
from uvtspcslice.spec import spec
from uvtspcslice.util import parallel
from tests.own import ngspice

RUN = {"command": "python -m uvtspcslice x", "commit": "0000000", "diff": "", "started": "2026-12-18 00:00 UTC"}

INV = N.Dut(ROOT / "tests" / "cases" / "noise_inverter.sp", "noise_inv", ("A", "Y", "VDD", "VSS"), ("A",), "Y")
TT = CORNERS["tt"]
V = TT.vdd
MARGIN = float(spec("noise.inverter_dc_margin_v"))
FACTOR = float(spec("noise.bounce_estimate_factor"))
SQRT_TOL = float(spec("noise.inverter_sqrt_l_tolerance_frac"))
OR2 = ["uts_or2_conv_x1", "uts_or2_dio_x1"]


def _head() -> list[str]:
    return [f".lib {pdk.models_lib()} {spec('corners.tt.model')}", f".temp {spec('corners.tt.temp_c')}",
            f".options reltol={spec('runs.reltol')}"]


# -- the bench's verdicts (benches/noise.py) ---------------------------------------------------

ung_dc_problem, sqrt_l_problem, estimate_problem = N.ung_dc_problem, N.sqrt_l_problem, N.estimate_problem


def test_gain_reached_just_inside_and_just_past():
    """The UNG's side of a bracket: the output noise at the amplitude reaches it, a hair
    under does not; the first bracket is the first such sweep point, whichever order the
    points that reach it come in."""
    a = 0.6
    assert N.gain_reached(a, a) and N.gain_reached(a * 1.001, a)
    assert not N.gain_reached(a * 0.999, a)
    amps = [0.0, 0.3, 0.6, 0.9, 1.2]
    assert N.first_bracket(amps, [0.0, 0.1, 0.6 * 0.999, 0.9, 0.5]) == 3
    assert N.first_bracket(amps, [0.0, 0.1, 0.6, 0.2, 1.3]) == 2
    assert N.first_bracket(amps, [0.0, 0.1, 0.2, 0.3, 1.2 * 0.999]) is None
    assert N.first_bracket(amps, [5.0, 0.1, 0.2, 0.3, 0.4]) is None        # point 0 (no pulse) is no bracket
    for a_, o_ in (([0.0], [0.0]), (amps, [0.0, 0.1, 0.2])):       # one point; fewer outputs than amplitudes
        with pytest.raises(ValueError, match="sweep_points"):
            N.first_bracket(a_, o_)


def test_verdicts_just_inside_and_just_past():
    assert ung_dc_problem(0.6 + 0.99 * MARGIN, 0.6) is None and ung_dc_problem(0.6 - 0.99 * MARGIN, 0.6) is None
    assert ung_dc_problem(0.6 + 1.01 * MARGIN, 0.6) and ung_dc_problem(0.6 - 1.01 * MARGIN, 0.6)
    i = 1e-4
    base = {1e-9: 1e-3, 4e-9: 2e-3 * (1 + 0.99 * SQRT_TOL)}
    assert sqrt_l_problem({0.0: 2 * i * N.R_LEAD * 0.99, **base}, i) is None
    assert sqrt_l_problem({0.0: 2 * i * N.R_LEAD * 1.01, **base}, i)
    assert sqrt_l_problem({1e-9: 1e-3, 4e-9: 2e-3 * (1 + 1.01 * SQRT_TOL)}, i)
    assert sqrt_l_problem({1e-9: 1e-3, 4e-9: 2e-3 * (1 - 1.01 * SQRT_TOL)}, i)
    assert sqrt_l_problem({1e-9: 1e-3, 4e-9: 2e-3 * (1 - 0.99 * SQRT_TOL)}, i) is None
    est = i * math.sqrt(7e-9 / N.C_DECAP)
    for inside in (est * FACTOR * 0.99, est / FACTOR * 1.01):
        assert estimate_problem(inside, i, 7e-9) is None
    for past in (est * FACTOR * 1.01, est / FACTOR * 0.99):
        assert estimate_problem(past, i, 7e-9)


# -- the inverter: UNG against its own DC transfer curve ------------------------------------------

def _own_dc_curve(tmp_path) -> tuple[np.ndarray, np.ndarray]:
    step = V / 2400
    out = ngspice(["* the inverter's DC transfer curve"] + _head() +
                   [f".include {INV.netlist}", f"Vdd VDD 0 {V}", "Vss VSS 0 0", "Vin A 0 0",
                    "X1 A Y VDD VSS noise_inv", ".control", f"dc Vin 0 {V} {step:g}", "wrdata dc.txt v(Y)",
                    ".endc", ".end"], tmp_path / "dc")
    d = np.loadtxt(tmp_path / "dc" / "dc.txt")
    return d[:, 0], d[:, 1]


def _first_crossing(a: np.ndarray, f: np.ndarray) -> float:
    """The first a > 0 at which f (f(0) = 0, below 0 just after) reaches 0, interpolated."""
    k = 1 + int(np.argmax(f[1:] >= 0))
    assert f[k] >= 0 and f[k - 1] < 0, "no crossing from below"
    return float(a[k - 1] + (a[k] - a[k - 1]) * (-f[k - 1]) / (f[k] - f[k - 1]))


def dc_unity_points(vin: np.ndarray, vout: np.ndarray, v: float) -> tuple[float, float]:
    """The input noise amplitude a at which the DC output has moved from its rail by a: the
    input idling low (VDD - Vout(a) = a) and idling high (Vout(VDD - a) = a)."""
    up = _first_crossing(vin, (v - vout) - vin)
    a = v - vin[::-1]                           # a falling pulse of amplitude a: the input at VDD - a
    dn = _first_crossing(a, vout[::-1] - a)
    return up, dn


def _inverter_ung(run_dir, width: float, polarity: int):
    return N.ung(INV, TT, run_dir, width=width, polarity=polarity)


@pytest.fixture(scope="module")
def inverter_ung(tmp_path_factory):
    """The bench's unity noise gain of the inverter, for a positive and a negative pulse,
    the two side by side (each in its own folder)."""
    d = tmp_path_factory.mktemp("inv_ung")
    w = float(spec("noise.inverter_pulse_ns")) * 1e-9
    pols = (1, -1)
    return dict(zip(pols, parallel(_inverter_ung, [(d / f"p{pol}", w, pol) for pol in pols])))


def test_inverter_long_pulse_ung_is_its_dc_unity_noise_gain_point(inverter_ung, tmp_path):
    up, dn = dc_unity_points(*_own_dc_curve(tmp_path), V)
    assert 0.2 * V < up < 0.8 * V and 0.2 * V < dn < 0.8 * V, (up, dn)
    assert ung_dc_problem(inverter_ung[1].ung_v, up) is None, (inverter_ung[1].ung_v, up)
    assert ung_dc_problem(inverter_ung[-1].ung_v, dn) is None, (inverter_ung[-1].ung_v, dn)
    # the two points differ (an asymmetric curve): the check tells the input's idle level apart
    assert ung_dc_problem(inverter_ung[1].ung_v, dn) or ung_dc_problem(inverter_ung[-1].ung_v, up)


def test_dc_unity_points_on_a_curve_of_known_points():
    """A straight-line curve Vout = 1.8 - 2 Vin (clipped to the rails): VDD - Vout(a) = a and
    Vout(VDD - a) = a both at a = 0.6 V; the curve moved 0.1 V up the input axis
    (Vout = 2.0 - 2 Vin): 0.8 V idling low, 0.4 V idling high."""
    vin = np.linspace(0, V, 1201)
    up, dn = dc_unity_points(vin, np.clip(1.8 - 2 * vin, 0, V), V)
    assert up == pytest.approx(0.6, abs=1e-3) and dn == pytest.approx(0.6, abs=1e-3)
    up2, dn2 = dc_unity_points(vin, np.clip(2.0 - 2 * vin, 0, V), V)
    assert up2 == pytest.approx(0.8, abs=1e-3) and dn2 == pytest.approx(0.4, abs=1e-3)


# -- the inverter: bounce against the leads' inductance -----------------------------------------

def _inverter_bounce(run_dir, l_h: float):
    return N.bounce(INV, TT, run_dir, l_h=l_h, combos=["c"],
                    period=float(spec("noise.inverter_bounce_period_ns")) * 1e-9,
                    load=float(spec("noise.inverter_bounce_load_pf")) * 1e-12,
                    cycles=int(spec("noise.inverter_bounce_cycles")))[0]


@pytest.fixture(scope="module")
def inverter_bounce(tmp_path_factory):
    """The bench's bounce of the inverter at four lead inductances (0, 1/4, 1 and 4 times
    the bench's), side by side (each in its own folder)."""
    d = tmp_path_factory.mktemp("inv_bounce")
    fs = (0.0, 0.25, 1.0, 4.0)
    got = parallel(_inverter_bounce, [(d / f"l{f:g}", f * N.L_LEAD) for f in fs])
    return {f * N.L_LEAD: b for f, b in zip(fs, got)}


def test_inverter_bounce_grows_as_the_square_root_of_l_and_is_none_without(inverter_bounce):
    i = max(b.i_peak for b in inverter_bounce.values())
    for what in ("vdd_pp", "vss_pp"):
        pp = {l: getattr(b, what) for l, b in inverter_bounce.items()}
        assert sqrt_l_problem(pp, i) is None, (what, pp)


def test_inverter_bounce_within_the_factor_of_the_first_order_estimate(inverter_bounce):
    """The lead's current answering a current step I through its inductance into the rail's
    capacitance: a swing of I sqrt(L / C) about the rail; the supply's droop (VDD - its
    minimum) against it, I the inverter's measured peak current, at each inductance."""
    for l, b in inverter_bounce.items():
        if l > 0:
            assert estimate_problem(V - b.vdd_min, b.i_peak, l) is None, (l, b)


# -- the OR2s at tt again, against the committed report --------------------------------------------

def _gate(cell: str, d):
    dut = N.dut_of(cell)
    return cell, N.ung(dut, TT, d / f"ung_{cell}"), N.bounce(dut, TT, d / f"b_{cell}", combos=["00", "01"])


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    d = tmp_path_factory.mktemp("gates")
    for c in OR2:
        N.dut_of(c)
    with ProcessPoolExecutor(max_workers=2) as ex:
        return {c: (u, b) for c, u, b in ex.map(_gate, OR2, [d] * len(OR2))}


@pytest.fixture(scope="module")
def committed():
    ungs, bounces = N.load()
    return {(u.cell, u.corner): u for u in ungs}, {(b.cell, b.combination): b for b in bounces}


@pytest.mark.parametrize("cell", OR2)
def test_or2_again_equals_the_committed_report(gates, committed, cell):
    u, bs = gates[cell]
    cu, cb = committed
    assert u.ung_v == pytest.approx(cu[(cell, "tt")].ung_v, abs=float(spec("noise.ung_recheck_v")))
    tol = float(spec("noise.bounce_recheck_frac"))
    for b in bs:
        old = cb[(cell, b.combination)]
        for what in ("vdd_pp", "vss_pp"):
            assert getattr(b, what) == pytest.approx(getattr(old, what), rel=tol), (b.combination, what)


def test_report_is_written_from_the_committed_data():
    ungs, bounces = N.load()
    text = N.REPORT.read_text()
    body = lambda s: s[s.index("## Unity noise gain"):]
    assert body(N.report(ungs, bounces, RUN)) == body(text)


# -- the report's figure types by decks of this file's own ---------------------------------------

def _own_gate_ung(cell: str, amps: list[float], tmp_path) -> list[float]:
    """The gate's extracted netlist, CLK at the bench period, every input idle low with a
    pulse of each amplitude in the second evaluation phase, X loaded; the largest deviation
    of X from a copy without the pulse, to just before the next rising edge."""
    net = N.dut_of(cell).netlist
    ports = next(l.split()[2:] for l in net.read_text().splitlines() if l.lower().startswith(f".subckt {cell} "))
    T = float(spec("clocks.bench_period_ns"))
    tr = float(spec("clocks.clock_transition_ns"))
    e = float(spec("clocks.input_transition_ns"))
    w = float(spec("noise.pulse_width_ns"))
    t0 = 1.5 * T + float(spec("noise.pulse_start_frac")) * T
    end = 2.5 * T - float(spec("noise.window_end_frac")) * T
    clk = " ".join(f"{k * T + T / 2:g}n 0 {k * T + T / 2 + tr:g}n {V} {k * T + T:g}n {V} {k * T + T + tr:g}n 0"
                   for k in range(3))
    L = [f"* own UNG deck {cell}"] + _head() + [f".include {net}", f"Vdd VDD 0 {V}", "Vss VSS 0 0",
                                               f"Vclk CLK 0 PWL(0 0 {clk})"]
    for k, a in enumerate([0.0] + amps):
        m = {p: f"{p}_{k}" for p in ports}
        m.update(VDD="VDD", VSS="VSS", CLK="CLK")
        for p in ports:
            if p in ("A", "B", "C", "D"):
                L.append(f"V{p}{k} {m[p]} 0 PWL(0 0 {t0:g}n 0 {t0 + e:g}n {a} {t0 + e + w:g}n {a} {t0 + 2 * e + w:g}n 0)")
        L += [f"Cx{k} {m['X']} 0 {spec('loads.clocked_bench_pf')}p", f"X{k} {' '.join(m[p] for p in ports)} {cell}"]
    L += [".control", f"tran 1p {2.5 * T:g}n", "wrdata x.txt " + " ".join(f"v(X_{k})" for k in range(len(amps) + 1)),
          ".endc", ".end"]
    ngspice(L, tmp_path / cell)
    d = np.loadtxt(tmp_path / cell / "x.txt")
    t = d[:, 0] * 1e9
    win = (t >= t0) & (t <= end)
    ref = d[win, 1]
    return [float(np.max(np.abs(d[win, 2 * k + 1] - ref))) for k in range(1, len(amps) + 1)]


@pytest.mark.parametrize("cell", OR2)
def test_own_deck_brackets_the_committed_ung(committed, cell, tmp_path):
    """Below the committed UNG by noise.ung_recheck_v the output noise stays below the input
    amplitude, above it by as much it is at or over it: a UNG off by a factor of 2, or read
    on the other side, is not bracketed."""
    u = committed[0][(cell, "tt")].ung_v
    dv = float(spec("noise.ung_recheck_v"))
    below, above = _own_gate_ung(cell, [u - dv, u + dv], tmp_path)
    assert below < u - dv and above >= u + dv, (u, below, above)


def test_own_deck_bounce_of_the_diode_stacked_or2(committed, tmp_path):
    """A copy of the diode-stacked OR2 with A high and B low behind its own leads and rail
    capacitances, the clock at the bench period for the bench's cycles: the peak-to-peak of
    both rails over the last half within noise.bounce_recheck_frac of the report's."""
    cell = "uts_or2_dio_x1"
    net = N.dut_of(cell).netlist
    ports = next(l.split()[2:] for l in net.read_text().splitlines() if l.lower().startswith(f".subckt {cell} "))
    T = float(spec("clocks.bench_period_ns"))
    tr = float(spec("clocks.clock_transition_ns"))
    n = int(spec("noise.bounce_cycles"))
    clk = " ".join(f"{k * T + T / 2:g}n 0 {k * T + T / 2 + tr:g}n {V} {k * T + T:g}n {V} {k * T + T + tr:g}n 0"
                   for k in range(n))
    m = {p: p for p in ports}
    m.update(VDD="vc", VSS="sc")
    L = [f"* own bounce deck {cell}"] + _head() + [
        f".include {net}", f"Vsup SUP 0 {V}", f"Vclk CLK 0 PWL(0 0 {clk})", f"VA A 0 {V}", "VB B 0 0",
        f"R1 SUP a1 {spec('noise.lead_r_ohm')}", f"L1 a1 vc {spec('noise.lead_l_nh')}n",
        f"R2 sc a2 {spec('noise.lead_r_ohm')}", f"L2 a2 0 {spec('noise.lead_l_nh')}n",
        f"C1 vc 0 {spec('noise.decap_pf')}p", f"C2 sc 0 {spec('noise.decap_pf')}p",
        f"Cx X 0 {spec('loads.clocked_bench_pf')}p", f"X1 {' '.join(m[p] for p in ports)} {cell}",
        ".control", f"tran 5p {n * T:g}n", "wrdata r.txt v(vc) v(sc)", ".endc", ".end"]
    ngspice(L, tmp_path / "b")
    d = np.loadtxt(tmp_path / "b" / "r.txt")
    w = d[:, 0] >= n * T / 2 * 1e-9
    pp_vdd, pp_vss = np.ptp(d[w, 1]), np.ptp(d[w, 3])
    old = committed[1][(cell, "10")]
    tol = float(spec("noise.bounce_recheck_frac"))
    assert pp_vdd == pytest.approx(old.vdd_pp, rel=tol) and pp_vss == pytest.approx(old.vss_pp, rel=tol), \
        (pp_vdd, pp_vss, old)


def test_missing_data_fails_with_its_fix(tmp_path):
    with pytest.raises(FileNotFoundError, match="make noise"):
        N.load(tmp_path / "none.json")


def test_a_run_without_its_window_fails(tmp_path):
    (tmp_path / "out.txt").write_text("0 0 0 0\n1e-12 0 1e-12 0\n")
    with pytest.raises(RuntimeError, match="points in the window"):
        N.output_noise(tmp_path, ["Y_0", "Y_1"], INV, 1e-9)
