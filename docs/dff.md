# TSPC D flip-flops

Ten cells: five front ends, each with a conventional and a diode-stacked stage 2.

| cell | pins | function |
|---|---|---|
| `uts_dff_{conv,dio}_x1` | CLK D Q | Q takes D at the rising edge |
| `uts_dffr_{conv,dio}_x1` | CLK D RN Q | RN = 0 clears Q at once, in either clock phase |
| `uts_dffs_{conv,dio}_x1` | CLK D SN Q | SN = 0 sets Q at once, in either clock phase |
| `uts_dffe_{conv,dio}_x1` | CLK D E Q | E = 1 loads D, E = 0 keeps Q |
| `uts_sdffr_{conv,dio}_x1` | CLK D SI SE RN Q | SE = 1 loads SI, SE = 0 loads D; RN clears |

The schematics are in `netlists/` (written apart from the layout, every added device explained in
its comments), the layouts in `src/uvtspcslice/cells/dff.py` (stick plans in its
docstring).

## Circuit

The Yuan-Svensson true-single-phase flop plus a static output inverter:

* **stage 1**, a clocked p-stage, transparent while CLK is low: N1 = !D;
* **stage 2**, precharged while CLK is low, evaluated at the rising edge: N2 = !N1;
* **stage 3**, an n-latch: QB = !N2 while CLK is high, held (dynamic) while CLK is low;
* **output** Q = !QB.

Stage 2 is sized wide so that N2 falls before the stage-3 stack pulls QB far down (the
classic TSPC glitch when D = 0 at the edge): after extraction the held Q moves by at
most 46 mV.

Front ends:

* **reset** (RN): MPR2/MNR2 force QB high and open its pull-down; MPR1/MNR1 also force
  N1 high, which keeps N2 discharged, so releasing RN while CLK is high leaves Q = 0 until
  the next edge.
* **set** (SN): a select inverter makes S = !SN; S forces N1 and QB low. N2 is held high
  by a small keeper gated by QB instead of an SN pull-up, which keeps SN out of stage 2;
  without it, releasing SN while CLK is high makes Q revert.
* **enable** and **scan**: the 2:1 mux is merged into stage 1 as a clocked AOI22,
  N1 = !(E.D + !E.Q) or !(SE.SI + !SE.D), the select inverter as real devices (a separate
  transmission-gate mux does not route in Metal1 and GatPoly on this row).

The reset, set and enable flops need one net to cross the whole cell (RN, S, or Q fed
back to the mux): it is one Metal2 strap; the LEF lists it as an obstruction, and every
pin keeps a Via1 landing clear of it.

## Where the diode-stacked technique applies

Only stage 2 has what the technique works on: a precharged dynamic node over an
evaluation stack and a clocked footer. In the `dio` cells stage 2 is the diode-stacked
stage of `uts_or2_dio_x1`: precharge TPP, the input NMOS from N2 to NN, the diode pair
TLN/TLP between NN and the footer node NF, the footer TEN and the stacked TS1/TS2. Stage
1 is a clocked p-stage (no precharge), stage 3 an n-latch whose node is driven in one
phase and held in the other, and the output inverter is static: none has a footed
evaluation stack to put the diodes on, so they are the same in both variants.

## Timing model

Liberty `ff` groups: `next_state` over the data pins (and IQ for the enable flop),
`clear` / `preset` for the async pins; setup and hold of every data pin (rise and
fall; for a pin that steers Q through an inverter, like SE, both polarities are
measured and the larger kept), recovery and removal of RN/SN, the clear/preset arcs,
CLK->Q tables, internal power, leakage per static state with the storage nodes held at
their logical values (`characterize_ff.py`).

### Hold in a chain, and the clock slew

While CLK ramps, both latches of a TSPC flop are partly open. In a shift register each
flop switches at the edge while its D follows the flop before it, soon after the same
edge; under a slow clock edge part of that new D gets in. The hold of each data pin is
therefore the worse of two cases (`characterize_ff.toggles`): Q holding its value while
the pin changes after the edge (Q must not cross mid-rail before the next edge), and Q
switching at the edge while the pin changes after it: Q must take its value within 10 %
of its CLK->Q delay, hold it, and take the pin's new value at the next edge within 10 %
of that delay, early or late. The last term is the one a chain needs: a D change soon
after the edge leaves the flop's next CLK->Q early, and in a chain that early edge is
the next flop's hold violation, and the next flop's CLK->Q is early in turn, stage after
stage, until one takes the wrong bit.

The chain bench (`make chain`, reports/chain.md) runs 8-stage shift registers of every
flop, alone, mixed with the other kinds and, for the scan flops, along SI, after
extraction, and finds the lowest CLK slew at which one shifts a wrong bit; each flop's
Liberty CLK `max_transition` is `chain.margin_frac` of it at each corner. Keep the clock
network's slews within it.

## Lowest clock frequency

A TSPC flop stores its state on dynamic nodes: with the clock stopped it keeps Q only as
long as those nodes hold. Each datasheet states, at the slow corner and 110 C, how long Q
holds with the clock stopped low and high, and the lowest 50 %-duty clock frequency that
follows.

## Upset margin

The storage nodes N1, N2 and QB (and the enable flop's Q loop) are dynamic: a particle
strike of 2.8-4.0 fC at tt flips the state for the rest of the cycle, against 11.5 fC for
the kit's static sg13g2_dfrbp_1, measured the same way; the weakest state is N1 at 0 while
CLK is high, after D falls past the edge. Every node, value and phase, at tt, ss, 110 C and
with a slower collection tail: `docs/qcrit.md`, `reports/qcrit.md`.

## Runs

Figures from reports/qcrit.md: Run: `python -m uvtspcslice qcrit` (src/uvtspcslice/benches/qcrit.py), commit 34c935e, 2026-12-19 01:39 UTC.

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the held Q's glitch at the rising edge after extraction (at most 46 mV): from a run not kept; run not named yet.
