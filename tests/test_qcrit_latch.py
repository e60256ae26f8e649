"""The critical-charge bench's own code (benches/qcrit.py: strike_line, bisect,
delivered) on a latch of sizes fixed in this test, whose critical charge an independent
estimate (below, from decks of the test's own) predicts.

The latch: two cross-coupled static inverters at tt, storage node S (driven by inverter
A, input SB) and its complement SB (driven by inverter B, input S); every NMOS
w=0.15u, every PMOS w=0.30u, l=0.13u, and an explicit 2 fF to ground on S and on SB so
that the node capacitance is well defined. The state is set with `.ic`, the strike is
qcrit.strike_line at S (charge removed from S at 1, added to S at 0), and an upset is
S at the opposite logic level (sim.logic_bit) at the end of the run, 20 tf after the
strike started. qcrit.bisect runs the rounds, one ngspice deck per round with one latch
instance per case.

The independent estimate shares no code with qcrit.py (its own decks, its own formulas):

    Q_est = C_node * V_M + I_restore * tf

- C_node: the total capacitance of S (explicit load, junctions, gates, overlaps) from a
  small-signal AC run. A voltage source forces S at its stored level (DC) with a 1 V AC
  part; inverter B holds SB at the opposite rail, so the latch is held in its state. The
  admittance the source sees is Y = G + j w C (G: the output conductance of inverter A,
  C: everything capacitive on S), so C_node = Im(Y) / w at 1 GHz.
- V_M: the distance from the stored level to the switching threshold of the reading
  inverter (B, input S): a DC sweep of a lone inverter of the same sizes, the input
  where Vout = Vin; VDD - Vsw for S at 1, Vsw for S at 0.
- I_restore: the on-current of the device that fights the strike, at the bias during the
  upset: for S at 1 losing charge, the PMOS of inverter A (gate at 0, source at VDD); for
  S at 0 gaining charge, the NMOS of inverter A (gate at VDD, source at 0); drain at Vsw
  in both (a .op of the lone transistor).
- tf: the strike's fall time, spec qcrit.tf_ps.

The stated factor: the bench's Qcrit must lie between 1x and 2x Q_est. The lower bound
is the estimate's own physics: for a pulse Q/tf exp(-t/tf) against a constant
restoring current I, the node's net charge peaks when the pulse current falls to I, at
Q - I tf (1 + ln(Q / (I tf))), which must reach C V, so Qcrit = Q_est + I tf ln(Qcrit /
(I tf)) >= Q_est, and the same model bounds the ratio by 1 + 1/(e-1) = 1.58. The latch
needs more than this model: SB must also be driven across before the strike's tail ends,
and the restoring device delivers less than its saturation current while S is near the
rail; this test's run gives 1.81 for both stored values at these sizes (`pytest -s`
prints each ratio). A factor of 2.0 above 1 leaves that ratio inside with ~10 % to
spare, and a bench that is off by a factor of two either way falls outside (the same
run: a pulse of twice the charge gives ~0.9 < 1, of half ~3.6 > 2). The planted runs
check that.
"""
import time
from pathlib import Path

import numpy as np
import pytest

from uvtspcslice.benches import qcrit
from uvtspcslice.sim import CORNERS, header, logic_bit, read_wrdata, run_deck
from uvtspcslice.spec import spec

CORNER = CORNERS["tt"]
VDD = CORNER.vdd
WN, WP, LG = "0.15u", "0.30u", "0.13u"       # the latch's sizes (every NMOS, every PMOS, length)
C_LOAD = "2f"                                # explicit capacitor on S and on SB
T0 = 2 * qcrit.TF                            # the strike starts here (the .ic state has settled)
T_END = T0 + 20 * qcrit.TF                   # upset read here: 12 tf after the pulse's last point
F_AC = 1e9                                   # the C_node measurement's frequency (Hz)
RATIO_LOW, RATIO_HIGH = 1.0, 2.0             # stated factor: Q_est <= Qcrit <= 2 Q_est

LATCH = f"""* the test's latch: inverter A (SB -> S), inverter B (S -> SB)
.subckt latch s sb vdd
Xpa s sb vdd vdd sg13_lv_pmos w={WP} l={LG}
Xna s sb 0 0 sg13_lv_nmos w={WN} l={LG}
Xpb sb s vdd vdd sg13_lv_pmos w={WP} l={LG}
Xnb sb s 0 0 sg13_lv_nmos w={WN} l={LG}
Cs s 0 {C_LOAD}
Csb sb 0 {C_LOAD}
.ends
"""


# -- the bench's side: strike_line + bisect over a run_round written here -----------
def make_round(run_dir: Path, scale: float = 1.0):
    """run_round({key: fC}) -> {key: upset} for qcrit.bisect; key[0] is S's stored value.
    One deck a round, one latch instance per key. scale != 1 is the planted error: the
    strike carries scale times the charge asked for."""
    count = [0]

    def run_round(charges: dict) -> dict:
        count[0] += 1
        keys = list(charges)
        lines = [f"* qcrit latch round {count[0]} (x{scale:g} charge)", header(CORNER), LATCH,
                 f"Vdd vdd 0 DC {VDD}"]
        ics = []
        for k, key in enumerate(keys):
            val = key[0]
            lines.append(f"X{k} s{k} sb{k} vdd latch")
            ics += [f"v(s{k})={val * VDD}", f"v(sb{k})={(1 - val) * VDD}"]
            lines.append(qcrit.strike_line(f"k{k}", f"s{k}", scale * charges[key], T0,
                                           qcrit.TR, qcrit.TF, remove=val == 1))
        lines.append(".ic " + " ".join(ics))
        names = [f"v(s{k})" for k in range(len(keys))]
        lines += [".control", f"tran {qcrit.TSTEP:.6g} {T_END:.6g} 0 {qcrit.TSTEP:.6g}",
                  "wrdata out.txt " + " ".join(names), ".endc", ".end"]
        rd = run_dir / f"round{count[0]}"
        run_deck("\n".join(lines) + "\n", rd, "latch")
        w = read_wrdata(rd / "out.txt", names)
        return {key: logic_bit(float(np.interp(T_END, w["time"], w[n])), VDD) == str(1 - key[0])
                for key, n in zip(keys, names)}

    return run_round


KEYS = [(1,), (0,)]


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("qcrit_latch")


@pytest.fixture(scope="module")
def bench(run_dir):
    """{stored value of S: the bench's Qcrit (fC)}."""
    t = time.time()
    q = qcrit.bisect(make_round(run_dir / "bench"), KEYS, qcrit.Q_LOW, qcrit.Q_HIGH, qcrit.ROUNDS)
    print(f"\nbench Qcrit: S=1 {q[(1,)]} fC, S=0 {q[(0,)]} fC ({time.time() - t:.1f} s)")
    return {k[0]: v for k, v in q.items()}


# -- the independent estimate ---------------------------------------------------------
def _echoed(log: Path, tag: str) -> float:
    line = next((l for l in log.read_text().splitlines() if l.startswith(tag + " ")), None)
    assert line is not None, f"no '{tag}' line in {log}"
    return float(line.split()[1])


def node_capacitance(level: float, rd: Path) -> float:
    """C of S (F): S forced at `level` with 1 V AC, C = Im(I into S) / w."""
    deck = "\n".join([
        "* C_node of S, latch held", header(CORNER), LATCH, f"Vdd vdd 0 DC {VDD}",
        "X1 s sb vdd latch", f"Vf s 0 DC {level} AC 1",
        ".control", f"ac lin 1 {F_AC:g} {F_AC:g}", "let yin = -i(vf)",
        "let yim = imag(yin)", "echo YIM $&yim", ".endc", ".end"]) + "\n"
    run_deck(deck, rd, "cnode")
    return _echoed(rd / "cnode.log", "YIM") / (2 * np.pi * F_AC)


def switching_threshold(rd: Path) -> float:
    """Vsw (V) of the reading inverter: its VTC crossing Vout = Vin."""
    deck = "\n".join([
        "* VTC of the reading inverter", header(CORNER), f"Vdd vdd 0 DC {VDD}",
        f"Xp out in vdd vdd sg13_lv_pmos w={WP} l={LG}", f"Xn out in 0 0 sg13_lv_nmos w={WN} l={LG}",
        "Vin in 0 DC 0", ".control", f"dc vin 0 {VDD} 0.5m", "wrdata vtc.txt v(out)", ".endc", ".end"]) + "\n"
    run_deck(deck, rd, "vtc")
    a = np.loadtxt(rd / "vtc.txt", ndmin=2)
    vin, vout = a[:, 0], a[:, 1]
    return float(np.interp(0.0, vin - vout, vin))    # vin - vout rises monotonically


def restoring_current(value: int, vsw: float, rd: Path) -> float:
    """|Id| (A) of inverter A's restoring device, gate at its rail, drain at vsw."""
    dev = (f"Xp d 0 vdd vdd sg13_lv_pmos w={WP} l={LG}" if value == 1
           else f"Xn d vdd 0 0 sg13_lv_nmos w={WN} l={LG}")
    deck = "\n".join([
        "* restoring device on-current", header(CORNER), f"Vdd vdd 0 DC {VDD}", dev,
        f"Vd d 0 DC {vsw}", ".control", "op", "let idr = i(vd)", "echo ID $&idr", ".endc", ".end"]) + "\n"
    run_deck(deck, rd, "ion")
    return abs(_echoed(rd / "ion.log", "ID"))


@pytest.fixture(scope="module")
def estimate(run_dir):
    """{stored value: dict(C, VM, I, Q)} in F, V, A, fC."""
    tf = float(spec("qcrit.tf_ps")) * 1e-12
    rd = run_dir / "estimate"
    vsw = switching_threshold(rd / "vtc")
    assert 0 < vsw < VDD
    out = {}
    for value in (1, 0):
        c = node_capacitance(value * VDD, rd / f"c{value}")
        vm = VDD - vsw if value == 1 else vsw
        i = restoring_current(value, vsw, rd / f"i{value}")
        q = (c * vm + i * tf) * 1e15
        out[value] = {"C": c, "VM": vm, "I": i, "Q": q}
        print(f"\nestimate S={value}: C_node {c * 1e15:.3f} fF, Vsw {vsw:.4f} V, V_M {vm:.4f} V, "
              f"I_restore {i * 1e6:.2f} uA, C*V_M {c * vm * 1e15:.3f} fC + I*tf {i * tf * 1e15:.3f} fC "
              f"= Q_est {q:.3f} fC")
    return out


def within_factor(q: float | None, q_est: float) -> bool:
    return q is not None and RATIO_LOW <= q / q_est <= RATIO_HIGH


# -- the checks ---------------------------------------------------------------------
@pytest.mark.parametrize("value", [1, 0])
def test_bench_qcrit_agrees_with_the_independent_estimate(bench, estimate, value):
    est = estimate[value]
    assert est["C"] > 2e-15, f"C_node {est['C']} F is below the explicit load alone"
    q = bench[value]
    assert q is not None, f"S={value}: the bench finds no upset up to {qcrit.Q_HIGH} fC"
    ratio = q / est["Q"]
    print(f"\nS={value}: bench Qcrit {q:.3f} fC, Q_est {est['Q']:.3f} fC, ratio {ratio:.3f} "
          f"(stated factor {RATIO_LOW:g}..{RATIO_HIGH:g})")
    assert within_factor(q, est["Q"]), (
        f"S={value}: bench Qcrit {q:.3f} fC is {ratio:.3f} x the estimate {est['Q']:.3f} fC, "
        f"outside {RATIO_LOW:g}..{RATIO_HIGH:g}")


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_bench_off_by_a_factor_of_two_falls_outside_the_factor(run_dir, estimate, scale):
    """Planted: the run_round injects scale x the requested charge; the bench's answer
    must then fail the agreement check for both stored values."""
    q = qcrit.bisect(make_round(run_dir / f"planted_x{scale:g}", scale), KEYS,
                     qcrit.Q_LOW, qcrit.Q_HIGH, qcrit.ROUNDS)
    for (value,), got in q.items():
        r = "above the bound" if got is None else f"{got / estimate[value]['Q']:.3f}"
        print(f"\nplanted x{scale:g} S={value}: Qcrit {got} fC, ratio {r}")
        assert not within_factor(got, estimate[value]["Q"]), (
            f"S={value}: a strike of {scale:g} x the charge still gives {got} fC, "
            f"ratio {r}, inside {RATIO_LOW:g}..{RATIO_HIGH:g}")


def test_bisect_result_has_the_stated_resolution(run_dir, bench):
    """The charge bisect returns upsets, one resolution step below it does not (one more
    round at each)."""
    step = (qcrit.Q_HIGH - qcrit.Q_LOW) / 2 ** qcrit.ROUNDS
    assert step <= float(spec("qcrit.resolution_fc")) * (1 + 1e-9)
    run = make_round(run_dir / "resolution")
    at = run({(v, "at"): bench[v] for v in (1, 0)})
    below = run({(v, "below"): bench[v] - step for v in (1, 0)})
    for v in (1, 0):
        assert at[(v, "at")], f"S={v}: the returned {bench[v]} fC does not upset"
        assert not below[(v, "below")], f"S={v}: {bench[v] - step:.4f} fC (one step below) upsets"


def test_strike_delivers_the_closed_form_charge(run_dir):
    """ngspice's integral of i(V<name>) over the first tf and over the whole run equals
    qcrit.delivered() within the spec's strike_charge_frac, both polarities."""
    q = qcrit.Q_HIGH / 2
    spans = {"tf": qcrit.TF, "all": T_END - T0}
    lines = ["* strike charge", header(CORNER), LATCH, f"Vdd vdd 0 DC {VDD}"]
    ics, meas = [], []
    for k, value in enumerate((1, 0)):
        lines.append(f"X{k} s{k} sb{k} vdd latch")
        ics += [f"v(s{k})={value * VDD}", f"v(sb{k})={(1 - value) * VDD}"]
        lines.append(qcrit.strike_line(f"k{k}", f"s{k}", q, T0, qcrit.TR, qcrit.TF, remove=value == 1))
        for tag, span in spans.items():
            meas += [f"meas tran q{k}{tag} integ i(Vk{k}) from={T0:.8g} to={T0 + span:.8g}",
                     f"echo Q{k}{tag} $&q{k}{tag}"]
    lines.append(".ic " + " ".join(ics))
    lines += [".control", f"tran {qcrit.TSTEP:.6g} {T_END:.6g} 0 {qcrit.TSTEP:.6g}"] + meas + [".endc", ".end"]
    rd = run_dir / "charge"
    run_deck("\n".join(lines) + "\n", rd, "charge")
    for k, value in enumerate((1, 0)):
        for tag, span in spans.items():
            got = _echoed(rd / "charge.log", f"Q{k}{tag}") * 1e15
            want = qcrit.delivered(q, span, qcrit.TR, qcrit.TF)
            print(f"\nS={value} span {tag}: integ {got:.4f} fC, delivered() {want:.4f} fC")
            assert abs(got - want) <= qcrit.CHARGE_FRAC * want, (
                f"S={value}, span {span * 1e12:g} ps: ngspice integrated {got:.4f} fC, "
                f"delivered() gives {want:.4f} fC")


def test_within_factor_just_inside():
    for r in (RATIO_LOW * 1.001, RATIO_HIGH * 0.999):
        assert within_factor(r * 3.0, 3.0), r


def test_within_factor_just_past():
    for r in (RATIO_LOW * 0.999, RATIO_HIGH * 1.001):
        assert not within_factor(r * 3.0, 3.0), r
    assert not within_factor(None, 3.0)
