"""Characterization of the TSPC flip-flops (kind "ff") with ngspice, for Liberty ff groups.

A flop is described by its spec: next_state (Liberty syntax over its data pins and IQ),
clear / preset (e.g. "!RN", "!SN"). Everything else is found from those functions:

  * a load vector: data-pin values that give next state v whatever the state is;
  * for each data pin and Q edge, a sensitizing assignment of the other data pins and
    of the state IQ under which that pin alone decides the next state (logic.sensitize).

Measured, every bench batched in one ngspice process per kind (as characterize.py):
  CLK -> Q rise/fall delay, 20-80 % transition and internal energy over CLK slew x load;
  setup_rising / hold_rising of every data pin (rise and fall) over data x CLK slew, by
  bisection (setup: Q takes the new value at that edge with at most 10 % push-out; hold:
  a change after the edge leaves Q on the old side of mid-rail up to the next edge and,
  where Q can switch at that edge (toggles()), Q switching at the edge takes the old
  value within 10 % of its delay, holds it, and takes the new value at the next edge
  within 10 % of that delay, early or late: a flop in a chain switches at the edge while
  its D follows the flop before it, and under a slow clock edge a D change soon after the
  edge makes the flop's next CLK->Q early, which the next flop in the chain sees as a
  hold violation; benches/chain.py);
  recovery_rising / removal_rising of each async pin (release before the edge: the edge
  captures; release after it: the async state wins); the async arcs (clear: RN -> Q fall,
  preset: SN -> Q rise) over pin slew x load; CLK pin energy per edge with Q steady;
  leakage per static state (a transient settles the state and the mean supply current over
  its last 4 ns is taken, so the dynamic nodes are in the state the circuit leaves them);
  pin capacitances.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .characterize import (CLOAD, CSLEWS, DELAY_FRAC, DSLEW, DSTEP, LOADS, SLEW_HI, SLEW_LO, SLEWS,
                           Bench, Char, Search, captured, clock_wave, data_wave, pushout_limit, ramp,
                           settle_meas,
                           stretched)
from .library import CellSpec
from .logic import evaluate, sensitize
from .sim import CORNERS, Corner


# --- the flop's functions ------------------------------------------------------------

def async_pins(spec: CellSpec) -> list[str]:
    out = []
    for f in (spec.clear, spec.preset):
        if f:
            out.append(f.strip("!() "))
    return out


def data_pins(spec: CellSpec) -> list[str]:
    return [p for p in spec.inputs if p not in async_pins(spec)]


def inactive(spec: CellSpec) -> dict[str, int]:
    """Async pins at their inactive level (clear '!RN' is inactive at RN = 1)."""
    out = {}
    for f in (spec.clear, spec.preset):
        if f:
            pin = f.strip("!() ")
            out[pin] = 1 if f.strip().startswith("!") else 0
    return out


def next_q(spec: CellSpec, vals: dict[str, int], iq: int) -> int:
    return evaluate(spec.next_state, {**vals, "IQ": iq})


def load_vector(spec: CellSpec, v: int) -> dict[str, int]:
    """Data-pin values whose next state is v whatever the state."""
    pins = data_pins(spec)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        a = dict(zip(pins, bits))
        if next_q(spec, a, 0) == v and next_q(spec, a, 1) == v:
            return a
    raise ValueError(f"{spec.name}: no data vector loads {v}")


def arcs(spec: CellSpec) -> list[tuple[str, bool, dict[str, int]]]:
    """(pin, neg, assignment incl. IQ) per data pin and polarity: the first assignment
    under which the pin alone decides the next state."""
    pins = data_pins(spec)
    out = []
    for p in pins:
        seen = set()
        for a, neg in sensitize(spec.next_state, tuple(pins) + ("IQ",), p):
            if neg in seen:
                continue
            seen.add(neg)
            out.append((p, neg, a))
    return out


def delay_pin(spec: CellSpec) -> tuple[str, bool, dict[str, int]]:
    """The pin the CLK->Q bench toggles: the first data pin whose sensitization does not
    depend on the state (D with E=1, D with SE=0 ...), positive polarity."""
    pins = data_pins(spec)
    for p, neg, a in arcs(spec):
        other = {k: v for k, v in a.items() if k != "IQ"}
        ok = all(next_q(spec, {**other, p: x}, iq) == (x ^ neg) for x in (0, 1) for iq in (0, 1))
        if ok and not neg:
            return p, neg, other
    raise ValueError(f"{spec.name}: no state-independent data pin among {pins}")


# --- benches ----------------------------------------------------------------------------

def _static(spec: CellSpec, vals: dict[str, int], v: float) -> dict[str, list]:
    return {p: [(0, vals[p] * v), (1, vals[p] * v)] for p in vals}


def _delay_bench(spec: CellSpec, netlist: Path, corner: Corner, stretch: dict | None = None) -> Bench:
    """CLK -> Q over slew x load; stretch: {point tag: k}, those points with their clock
    period 2^k times as long (characterize.stretched)."""
    b = Bench(spec, netlist, corner, timing=True)
    stretch = stretch or {}
    v = corner.vdd
    p, neg, assign = delay_pin(spec)
    base = {**inactive(spec), **assign}
    for i, s in enumerate(SLEWS):
        for j, cl in enumerate(LOADS):
            tag = f"d{i}_{j}"
            T = (3.0 + 4 * ramp(s)) * 2 ** stretch.get(tag, 0)
            edges = [T / 2 + k * T for k in range(6)]
            seq = [0, 1, 0, 0, 1, 1]                  # Q after each edge
            ch = [(e - T / 4, val) for e, val in zip(edges, seq)]
            src = {spec.clock: clock_wave(edges, s, v, T), **_static(spec, base, v)}
            src[p] = data_wave(ch, DSLEW, v, 0)
            t1, t2 = edges[1], edges[2]
            w = lambda k: (edges[k] - 3 * T / 8, edges[k] + 5 * T / 8)
            m = [f"meas tran xr when v(Q)={DELAY_FRAC * v} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran xf when v(Q)={DELAY_FRAC * v} fall=1 td={t2 - T/4:.6g}n",
                 f"meas tran r2 when v(Q)={SLEW_LO * v} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran r8 when v(Q)={SLEW_HI * v} rise=1 td={t1 - T/4:.6g}n",
                 f"meas tran f8 when v(Q)={SLEW_HI * v} fall=1 td={t2 - T/4:.6g}n",
                 f"meas tran f2 when v(Q)={SLEW_LO * v} fall=1 td={t2 - T/4:.6g}n"]
            names = ["xr", "xf", "r2", "r8", "f2", "f8"]
            for k, tg in ((1, "er"), (2, "ef"), (3, "e0"), (5, "e1")):
                a, z = w(k)
                m.append(f"meas tran {tg} integ i(Vvdd) from={a:.6g}n to={z:.6g}n")
                names.append(tg)
            for st, k in (("0", 3), ("1", 5)):     # CLK edges with Q steady
                e = edges[k]
                m.append(f"meas tran c{st}r integ i(Vvdd) from={e - T/8:.6g}n to={e + 3*T/8:.6g}n")
                m.append(f"meas tran c{st}f integ i(Vvdd) from={e + 3*T/8:.6g}n to={e + 7*T/8:.6g}n")
                names += [f"c{st}r", f"c{st}f"]
            sm, sn = settle_meas("Q", edges, ramp(s), v)
            b.add(tag, src, {"Q": cl}, edges[5] + T, m + sm, names + sn, step=DSTEP)
    return b


def measure_delays(spec, netlist, corner, run_dir, ch: Char) -> None:
    tags = [c[0] for c in _delay_bench(spec, netlist, corner).cases]
    res, stretch = stretched(lambda st: _delay_bench(spec, netlist, corner, st), tags, run_dir, "delay",
                             (f"{spec.name} {corner.name}", corner.vdd))
    v = corner.vdd
    E = lambda q: -q * v * 1e12
    tabs = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pw = {k: [[0.0] * len(LOADS) for _ in SLEWS] for k in ("rise", "fall")}
    clk = {k: [0.0] * len(SLEWS) for k in ("0_rise", "0_fall", "1_rise", "1_fall")}
    for i, s in enumerate(SLEWS):
        for j, cl in enumerate(LOADS):
            r = res.get(f"d{i}_{j}")
            if r is None or min(r[:6]) < -1e29:
                raise RuntimeError(f"{spec.name} {corner.name}: CLK->Q point slew {s} load {cl} did "
                                   f"not switch (see {run_dir}/delay.log)")
            xr, xf, r2, r8, f2, f8, er, ef, e0, e1, c0r, c0f, c1r, c1f = r[:14]
            T = (3.0 + 4 * ramp(s)) * 2 ** stretch.get(f"d{i}_{j}", 0)
            edges = [T / 2 + k * T for k in range(6)]
            tabs["cell_rise"][i][j] = xr * 1e9 - edges[1]
            tabs["cell_fall"][i][j] = xf * 1e9 - edges[2]
            tabs["rise_transition"][i][j] = (r8 - r2) * 1e9
            tabs["fall_transition"][i][j] = (f2 - f8) * 1e9
            pw["rise"][i][j] = E(er) - E(e1) - cl * v * v
            pw["fall"][i][j] = E(ef) - E(e0)
            if j == 0:
                clk["0_rise"][i], clk["0_fall"][i] = E(c0r), E(c0f)
                clk["1_rise"][i], clk["1_fall"][i] = E(c1r), E(c1f)
    ch.delay.update(tabs)
    ch.power.update(pw)
    ch.clk_power.update(clk)
    ch.stretch.update(stretch)


# constraint kinds: setup_rise/fall (the new Q value is captured), hold_rise/fall (a change
# after the edge is not), recovery/removal of each async pin
WINDOW = {"setup": (-0.6, 1.2), "hold": (-0.6, 1.2), "recovery": (-0.6, 1.2), "removal": (-0.6, 1.2)}


def _case(spec, corner, item, ds, cs, off, b: Bench, tag: str, toggle: bool = False):
    """One probe. item = ('setup'|'hold', pin, neg, assign, edge) or
    ('recovery'|'removal', pin, active_level, None, None). The reference edge is t1.
    toggle (hold only, where toggles(spec, item)): Q holds the opposite of the old value
    before t1, so that t1 switches it to the old value while the pin changes after t1."""
    kind, pin, neg, assign, edge = item
    v = corner.vdd
    T = 3.0 + 4 * ramp(max(cs, ds))
    edges = [T / 2 + k * T for k in range(3)]
    t0, t1, t2 = edges
    base = inactive(spec)
    src = {spec.clock: clock_wave(edges, cs, v, T)}
    m, names = [], []
    if kind in ("setup", "hold"):
        target = 1 if edge == "rise" else 0          # Q after t1 if the pin change is captured
        old = 1 - target
        other = {k: x for k, x in assign.items() if k != "IQ"}
        iq = assign["IQ"]
        # state IQ (= old) loaded at t0, then the sensitizing values from t0 + T/4; toggling:
        # the state !old loaded at t0, and t1 loads old
        if iq != old:
            raise ValueError("sensitization state must be the old Q")
        load = load_vector(spec, 1 - old if toggle else old)
        pv_new = target ^ neg                         # pin value that makes Q = target
        for q in data_pins(spec):
            if q == pin:
                continue
            src[q] = data_wave([(t0 + T / 4, other[q])], ds, v, load[q])
        t_change = t1 - off if kind == "setup" else t1 + off
        src[pin] = data_wave([(t0 + T / 4, 1 - pv_new), (t_change, pv_new)], ds, v, load[pin])
        if toggle:
            # Q switches to old at t1, on time, and holds it; t2 loads the pin's new value,
            # on time: a race at t1 that leaves Q right can still leave the flop's next
            # CLK->Q early, and in a chain that early edge is the next flop's hold violation
            m.append(f"meas tran tx when v(Q)={DELAY_FRAC * v} {'rise' if old else 'fall'}=1 td={t1 - T/4:.6g}n")
            m.append(f"meas tran xe find v(Q) at={t2 - T/8:.6g}n")
            m.append(f"meas tran tx2 when v(Q)={DELAY_FRAC * v} {'fall' if old else 'rise'}=1 td={t2 - T/4:.6g}n")
            names, last = ["tx", "xe", "tx2"], t2 + T / 4
        elif kind == "setup":
            m.append(f"meas tran tx when v(Q)={DELAY_FRAC * v} {'rise' if target else 'fall'}=1 td={t1 - T/4:.6g}n")
            m.append(f"meas tran xe find v(Q) at={t2 - T/8:.6g}n")
            names, last = ["tx", "xe"], t2 - T / 8
        else:
            fn = "max" if old == 0 else "min"
            m.append(f"meas tran xm {fn} v(Q) from={t1 - T/16:.6g}n to={t2 - T/16:.6g}n")
            names, last = ["xm"], t2 - T / 16
        for q in base:
            src[q] = [(0, base[q] * v), (1, base[q] * v)]
    else:
        # async pin `pin` active (level `neg` holds the active value) until its release
        act = neg
        forced = 0 if (spec.clear and pin in spec.clear) else 1      # Q while active
        load = load_vector(spec, 1 - forced)                          # the edge would load !forced
        for q in data_pins(spec):
            src[q] = [(0, load[q] * v), (1, load[q] * v)]
        for q in base:
            if q != pin:
                src[q] = [(0, base[q] * v), (1, base[q] * v)]
        t_rel = t1 - off if kind == "recovery" else t1 + off
        src[pin] = data_wave([(t_rel, 1 - act)], ds, v, act)
        if kind == "recovery":                   # released early: the edge loads !forced
            m.append(f"meas tran tx when v(Q)={DELAY_FRAC * v} {'rise' if forced == 0 else 'fall'}=1 td={t1 - T/4:.6g}n")
            m.append(f"meas tran xe find v(Q) at={t2 - T/8:.6g}n")
            names, last = ["tx", "xe"], t2 - T / 8
        else:                                    # released late: Q stays forced to t2
            fn = "max" if forced == 0 else "min"
            m.append(f"meas tran xm {fn} v(Q) from={t1 - T/16:.6g}n to={t2 - T/16:.6g}n")
            names, last = ["xm"], t2 - T / 16
    # the transient ends 50 ps after the last instant a measurement reads
    b.add(tag, src, {"Q": CLOAD}, last + 0.05, m, names)
    return edges


def toggles(spec: CellSpec, item) -> bool:
    """Whether a hold item has a toggling case: with the values its pins hold before the
    edge and the opposite state, the edge still loads the old value (so Q switches at
    the edge while the pin changes after it; a chain of flops does this at every bit
    change). Not so where the pin's sensitization holds the state (an enable low)."""
    kind, pin, neg, assign, edge = item
    if kind != "hold":
        return False
    target = 1 if edge == "rise" else 0
    vals = {k: x for k, x in assign.items() if k != "IQ"}
    vals[pin] = 1 - (target ^ neg)
    return next_q(spec, vals, target) == 1 - target


def _item_ok(spec, item, r, edges, ref, v, toggle: bool = False) -> tuple[bool, list]:
    """Verdict of a probe and its margins (characterize.Search). toggle: the hold item's
    toggling case: Q switches to the old value at the edge (captured, as a setup probe)
    and, at the next edge, to the pin's new value, each within PUSHOUT of its reference
    ref = (ref1, ref2): the toggling case's two delays with the pin changing long after
    the edge (characterize_ff's WINDOW end is inside that)."""
    kind, pin = item[0], item[1]
    is_clear = bool(spec.clear) and pin == spec.clear.strip("!() ")
    t1, T = edges[1], edges[1] - edges[0]
    if toggle:
        ref1, ref2 = ref
        ok, margins = captured(r[:2], t1, ref1, T, v, item[4] == "fall")
        tx2 = r[2]
        d2 = tx2 * 1e9 - edges[2] if tx2 > -1e29 else None
        # the next edge's CLK->Q within PUSHOUT of its reference, on either side
        early = None if d2 is None else d2 - (2 * ref2 - pushout_limit(ref2))
        late = None if d2 is None else pushout_limit(ref2) - d2
        return ok and d2 is not None and early >= 0 and late >= 0, margins + [early, late]
    if kind in ("setup", "recovery"):
        # the captured value: the setup edge's target; after a clear, 1; after a preset, 0
        up = item[4] == "rise" if kind == "setup" else is_clear
        return captured(r, t1, ref, T, v, up)
    (xm,) = r
    # not captured: Q never crosses the delay threshold (mid-rail) up to the next edge (a TSPC flop's held Q
    # dips at every edge by up to about 10 % of VDD at the fast corner, which is not a flip)
    old_high = item[4] == "fall" if kind == "hold" else not is_clear
    if old_high:
        return xm > DELAY_FRAC * v, [(xm - DELAY_FRAC * v) / v]
    return xm < DELAY_FRAC * v, [(DELAY_FRAC * v - xm) / v]


def items(spec: CellSpec) -> list[tuple]:
    out = []
    for p, neg, a in arcs(spec):
        for edge in ("rise", "fall"):
            # the sensitizing assignment must have IQ = old Q of this edge
            want_iq = 0 if edge == "rise" else 1
            for a2, n2 in sensitize(spec.next_state, tuple(data_pins(spec)) + ("IQ",), p):
                if n2 == neg and a2["IQ"] == want_iq:
                    break
            else:
                continue
            for kind in ("setup", "hold"):
                out.append((kind, p, neg, a2, edge))
    for f in (spec.clear, spec.preset):
        if f:
            pin = f.strip("!() ")
            act = 0 if f.strip().startswith("!") else 1
            for kind in ("recovery", "removal"):
                out.append((kind, pin, act, None, None))
    return out


def ckey(item) -> str:
    kind, pin, neg, _, edge = item
    if kind in ("setup", "hold"):
        # the pin's own edge: the literal edge, swapped for an inverted sensitization
        pe = edge if not neg else {"rise": "fall", "fall": "rise"}[edge]
        return f"{pin}:{kind}_{pe}{'~' if neg else ''}"
    return f"{pin}:{kind}"


def measure_constraints(spec, netlist, corner, run_dir, ch: Char, progress=None) -> None:
    v = corner.vdd
    its = items(spec)
    # reference CLK->Q delays (pin change early) per CLK slew
    b = Bench(spec, netlist, corner)
    t1, t2 = {}, {}
    for n, it in enumerate(its):
        if it[0] in ("setup", "recovery"):
            for j, cs in enumerate(CSLEWS):
                t1[(n, j)] = _case(spec, corner, it, DSLEW, cs, 1.5, b, f"ref_{n}_{j}")[1]
        if toggles(spec, it):        # ... and of the toggling hold case (Q switches at t1), the pin late
            for j, cs in enumerate(CSLEWS):
                t1[(n, j)], t2[(n, j)] = _case(spec, corner, it, DSLEW, cs, 1.5, b, f"ref_{n}_{j}",
                                               toggle=True)[1:]
    res = b.run(run_dir, "cref")
    ref = {}
    for (n, j), t in t1.items():
        tx = res[f"ref_{n}_{j}"][0]
        if tx < -1e29:
            raise RuntimeError(f"{spec.name} {corner.name}: reference edge missing ({ckey(its[n])})")
        ref[(n, j)] = tx * 1e9 - t
    tog = {n: toggles(spec, it) for n, it in enumerate(its)}
    for n, j in t2:                  # the toggling case: the delays at t1 and at t2
        tx2 = res[f"ref_{n}_{j}"][2]
        if tx2 < -1e29:
            raise RuntimeError(f"{spec.name} {corner.name}: reference edge missing ({ckey(its[n])}, "
                               f"the toggling case's second edge)")
        ref[(n, j)] = (ref[(n, j)], tx2 * 1e9 - t2[(n, j)])
    points = [(n, i, j) for n in range(len(its)) for i in range(len(CSLEWS)) for j in range(len(CSLEWS))]

    def probe(offsets, name):
        bb = Bench(spec, netlist, corner)
        edges = {}
        for m, (pt, off) in enumerate(offsets.items()):
            n, i, j = pt
            edges[pt] = _case(spec, corner, its[n], CSLEWS[i], CSLEWS[j], off, bb, f"c{m}")
            if tog[n]:
                _case(spec, corner, its[n], CSLEWS[i], CSLEWS[j], off, bb, f"c{m}t", toggle=True)
        r = bb.run(run_dir, name)
        out = {}
        for m, pt in enumerate(offsets):
            n, i, j = pt
            out[pt] = _item_ok(spec, its[n], r[f"c{m}"], edges[pt], ref.get((n, j), 0.0), v)
            if tog[n]:               # a hold holds in both cases: the verdicts' and, the margins of both
                ok_t, m_t = _item_ok(spec, its[n], r[f"c{m}t"], edges[pt], ref[(n, j)], v, toggle=True)
                out[pt] = (out[pt][0] and ok_t, out[pt][1] + m_t)
        return out

    # an item's table follows that of the first item of its kind and edge
    lead = {n: next(m for m, o in enumerate(its) if (o[0], o[4]) == (it[0], it[4])) for n, it in enumerate(its)}
    alike = lambda pt: None if lead[pt[0]] == pt[0] else (lead[pt[0]],) + pt[1:]
    found = Search(points, lambda pt: WINDOW[its[pt[0]][0]], f"{spec.name} {corner.name}", alike).run(probe,
                                                                                                   progress)
    for n, it in enumerate(its):
        ch.constraints[ckey(it)] = [[found[(n, i, j)] for j in range(len(CSLEWS))] for i in range(len(CSLEWS))]


def measure_async(spec, netlist, corner, run_dir, ch: Char) -> None:
    """Clear / preset arcs: the async pin's active edge -> Q, over its slew x load (CLK low)."""
    v = corner.vdd
    b = Bench(spec, netlist, corner, timing=True)
    fs = [(f, f.strip("!() ")) for f in (spec.clear, spec.preset) if f]
    if not fs:
        return
    for f, pin in fs:
        act = 0 if f.strip().startswith("!") else 1
        forced = 0 if f == spec.clear else 1
        load = load_vector(spec, 1 - forced)
        for i, s in enumerate(SLEWS):
            r = ramp(s)
            for j, cl in enumerate(LOADS):
                T = 3.0 + 4 * r
                e0 = T / 2
                src = {spec.clock: clock_wave([e0], DSLEW, v, T), **_static(spec, load, v)}
                for q, lv in inactive(spec).items():
                    src[q] = [(0, lv * v), (1, lv * v)]
                ta = e0 + T                      # CLK low since e0 + T/2
                src[pin] = [(0, (1 - act) * v), (ta - r / 2, (1 - act) * v), (ta + r / 2, act * v)]
                edge = "fall" if forced == 0 else "rise"
                m = [f"meas tran tp when v({pin})={DELAY_FRAC * v} {'fall' if act == 0 else 'rise'}=1",
                     f"meas tran tq when v(Q)={DELAY_FRAC * v} {edge}=1 td={ta - r:.6g}n",
                     f"meas tran a when v(Q)={SLEW_LO * v if edge == 'rise' else SLEW_HI * v} {edge}=1 td={ta - r:.6g}n",
                     f"meas tran z when v(Q)={SLEW_HI * v if edge == 'rise' else SLEW_LO * v} {edge}=1 td={ta - r:.6g}n"]
                b.add(f"{pin}_{i}_{j}", src, {"Q": cl}, ta + T / 2 + 4 * cl * 10, m, ["tp", "tq", "a", "z"],
                      step=DSTEP)
    res = b.run(run_dir, "async")
    for f, pin in fs:
        edge = "fall" if f == spec.clear else "rise"
        d = [[0.0] * len(LOADS) for _ in SLEWS]
        t = [[0.0] * len(LOADS) for _ in SLEWS]
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                tp, tq, a, z = res[f"{pin}_{i}_{j}"]
                if min(tp, tq, a, z) < -1e29:
                    raise RuntimeError(f"{spec.name} {corner.name}: {pin} -> Q did not switch")
                d[i][j] = (tq - tp) * 1e9
                t[i][j] = (z - a) * 1e9
        ch.delay[f"{pin}:cell_{edge}"] = d
        ch.delay[f"{pin}:{edge}_transition"] = t


def states(spec: CellSpec) -> list[tuple[int, dict[str, int], int]]:
    """(CLK, pin values, Q) of every static state: data and async pins at every value, Q
    at both values where no async pin forces it."""
    pins = list(spec.inputs)
    out = []
    for clk in (0, 1):
        for bits in itertools.product((0, 1), repeat=len(pins)):
            vals = dict(zip(pins, bits))
            forced = None
            if spec.clear and evaluate(f"({spec.clear})", vals):
                forced = 0
            elif spec.preset and evaluate(f"({spec.preset})", vals):
                forced = 1
            for q in ((forced,) if forced is not None else (0, 1)):
                out.append((clk, vals, q))
    return out


def storage_nodes(text: str, spec: CellSpec) -> dict[str, str]:
    """The TSPC flop's storage nodes in a netlist: QB (the output inverter's input), N2
    (the precharged stage-2 node: the far side of the only clocked PMOS on VDD) and N1
    (the stage-2 input: the gate of the non-clock NMOS on N2)."""
    from .netlist import devices, latch_input, precharge_node
    ports = set(spec.pins)
    qb = latch_input(text, spec.name, "Q")
    n2 = precharge_node(text, spec.name, spec.clock)      # stage 2's precharge PMOS
    n1 = {g for d, g, s_, b, m in devices(text, spec.name)
          if "nmos" in m and n2 in (d, s_) and g != spec.clock and g not in ports and g != n2}
    if len(n1) != 1:
        raise ValueError(f"{spec.name}: stage-1 node not found ({sorted(n1)})")
    return {"QB": qb, "N2": n2, "N1": n1.pop()}


def held_nodes(spec: CellSpec, clk: int, vals: dict[str, int], q: int) -> dict[str, int]:
    """Storage nodes no device drives in a static state, at their logical values: with
    CLK low QB (= !Q); with CLK high N2 (= Q) and, when stage 1 is not pulling it low
    (next state 0), N1 (= !Q). An active async pin drives them itself."""
    active = (spec.clear and evaluate(f"({spec.clear})", vals)) or (spec.preset and evaluate(f"({spec.preset})", vals))
    if active:
        return {}
    if not clk:
        return {"QB": 1 - q}
    out = {"N2": q}
    if next_q(spec, {p: vals[p] for p in data_pins(spec)}, q) == 0:
        out["N1"] = 1 - q
    return out


def measure_leakage(spec, netlist, corner, run_dir, ch: Char) -> None:
    """Leakage per static state: one DC operating point for all states (one DUT and one
    supply each). The storage nodes that nothing drives in a state are held at their
    logical values by sources whose currents are not counted (as for the TSPC gates), so
    the figure is the leakage of the logical state, not of a drifted one."""
    from .netlist import subckt_ports
    from .characterize import run_slot
    from .sim import header
    v = corner.vdd
    text = netlist.read_text()
    ports = subckt_ports(text, spec.name)
    nodes = storage_nodes(text, spec)
    sts = states(spec)
    lines = [f"* leakage {spec.name} {corner.label}", header(corner), f".include {netlist.resolve()}",
             "Vvss VSS 0 DC 0"]
    for n, (clk, vals, q) in enumerate(sts):
        node = {p: f"{p}_{n}" for p in ports}
        node["VSS"] = "VSS"
        lines.append(f"Vvdd{n} {node['VDD']} 0 DC {v}")
        lines.append(f"Vc{n} {node[spec.clock]} 0 DC {clk * v}")
        lines += [f"V{p}{n} {node[p]} 0 DC {vals[p] * v}" for p in spec.inputs]
        lines.append(f"Xdut{n} {' '.join(node[p] for p in ports)} {spec.name}")
        for k, val in held_nodes(spec, clk, vals, q).items():
            lines.append(f"Vh{k}{n} Xdut{n}.{nodes[k]} 0 DC {val * v}")
    lines += [".control", "set noaskquit", "op"]
    lines += [f"echo R l{n} $&vvdd{n}#branch $&v(Q_{n})" for n in range(len(sts))]
    lines += [".endc", ".end"]
    run_slot("\n".join(lines) + "\n", run_dir, "leakage")
    res = {}
    for line in (run_dir / "leakage.log").read_text().splitlines():
        if line.startswith("R "):
            t = line.split()
            res[t[1]] = (float(t[2]), float(t[3]))
    for n, (clk, vals, q) in enumerate(sts):
        i, vq = res[f"l{n}"]
        if (vq > DELAY_FRAC * v) != bool(q):
            raise RuntimeError(f"{spec.name} {corner.name}: leakage state {n} holds Q={vq:.2f} V, "
                               f"not {q} (see {run_dir}/leakage.log)")
        terms = [("CLK" if clk else "!CLK")] + [(p if vals[p] else f"!{p}") for p in spec.inputs]
        terms.append("Q" if q else "!Q")
        ch.leakage["&".join(terms)] = -i * v * 1e12


def measure_caps(spec, netlist, corner, run_dir, ch: Char) -> None:
    v = corner.vdd
    b = Bench(spec, netlist, corner, timing=True)
    base = {**inactive(spec), **load_vector(spec, 0)}
    for p in (spec.clock,) + spec.inputs:
        for edge in ("rise", "fall"):
            src = _static(spec, base, v)
            src[spec.clock] = [(0, 0), (1, 0)]
            a, z = (0, 1) if edge == "rise" else (1, 0)
            src[p] = [(0, a * v), (2.0, a * v), (2.0 + ramp(DSLEW), z * v)]
            b.add(f"c_{p}_{edge}", src, {"Q": CLOAD}, 3.0,
                  [f"meas tran q integ i(V{p}) from=1.9n to=3.0n"], ["q"], step=DSTEP)
    res = b.run(run_dir, "caps")
    for p in (spec.clock,) + spec.inputs:
        ch.caps[p] = {e: abs(res[f"c_{p}_{e}"][0]) / v * 1e12 for e in ("rise", "fall")}


def characterize_ff(spec: CellSpec, netlist: Path, corner_name: str, run_dir: Path,
                    progress=None) -> Char:
    corner = CORNERS[corner_name]
    ch = Char(spec.name, corner_name, corner.vdd, corner.temp, SLEWS, LOADS, CSLEWS)
    measure_delays(spec, netlist, corner, run_dir, ch)
    measure_async(spec, netlist, corner, run_dir, ch)
    measure_caps(spec, netlist, corner, run_dir, ch)
    measure_leakage(spec, netlist, corner, run_dir, ch)
    measure_constraints(spec, netlist, corner, run_dir, ch, progress)
    return ch
