# Noise: unity noise gain and supply / ground bounce (use case 4)

`make noise` (`python -m uvtspcslice noise`, benches/noise.py; also part of `make bench`)
writes reports/noise.md, reports/noise.json and docs/img/noise_ung.png. The figures quoted
here are that report's.

## Unity noise gain

The reference (the leakage-reduced TSPC paper, section 4.5.1) replaces every input by a
noise pulse of a fraction of the supply and calls the input amplitude at which the output
noise equals it the unity noise gain (UNG); it gives neither the pulse nor the phase.
Here:

* every input of the gate idles low, so its output idles low (the TSPC OR's X, the domino
  AND's X): the state a rising pulse can corrupt, since it can discharge the dynamic node;
* the pulse is a trapezoid with the benches' 50 ps edges and a 200 ps flat top, on all
  inputs at once, starting 250 ps (1/8 of the 2 ns period) after a rising CLK edge, in the
  evaluation phase, where the dynamic node floats and a dynamic gate is weakest;
* X carries the clocked benches' 5 fF;
* the output noise is the largest deviation of X from the same gate in the same run
  without the pulse, from the pulse's start to 125 ps before the next rising edge (a
  latched TSPC output keeps a wrong value until then);
* the UNG is bracketed on a 25-point sweep of the amplitude from 0 to VDD (the plot) and
  then bisected in 6 rounds (below 1 mV).

| cell | UNG at tt (1.20 V) | UNG at ss (1.08 V) |
|---|---|---|
| uts_or2_conv_x1 | 562.9 mV | 569.9 mV |
| uts_or2_dio_x1 | 590.2 mV | 617.0 mV |
| uts_or4_conv_x1 | 524.6 mV | 527.0 mV |
| uts_or4_dio_x1 | 569.1 mV | 601.5 mV |
| uts_and2_conv_x1 | 715.2 mV | 741.4 mV |
| uts_and2_dio_x1 | 738.7 mV | 777.3 mV |

The diode-stacked OR's UNG is 5 % (OR2) and 8 % (OR4) above the conventional one's at tt,
8 % and 14 % at ss. Its evaluation path is the weaker one by the schematics (0.70 um inputs
into one node discharged through the series TS1/TS2, against 0.80 um inputs each over a
0.80 um footer of its own), as its longer CLK->X delay also shows (reports/diode_sizing.md).
The reference reports 25 % for its 90 nm gate (Table 7), compared with here, not matched.
The output noise against the input amplitude is a step, not a slope: up to 0.45 V of input
X moves by under 20 mV (at 0.5 V the OR4s' X already moves 22-66 mV, the OR2s' and AND2s'
still under 20 mV), past the UNG the latch flips and X moves by the whole supply
(docs/img/noise_ung.png).

## Supply and ground bounce

The reference's network (section 4.5.2) is 7 nH, 0.6 ohm and 4 pF, connections not given.
Read here as a package lead per rail, a series R-L from the ideal supply to the cell's VDD
and from the cell's VSS to ground, with 4 pF from each of the cell's rails to ground. The
reading the issue offered first, 4 pF between VDD and VSS only, leaves nothing to hold the
rails' common mode against ground, to which the clock and the inputs are referred: there
each clock edge moved both rails of the conventional OR2 by about +100 / -90 mV with its
inputs at 00, where nothing but the clocked nodes switches, a figure of the network rather
than of the gate.

The clock runs at 500 MHz for 48 cycles with the inputs held at each combination; the
extremes over the last 24 cycles. The leads and rail capacitance ring at 950 MHz, close to
the clock's second harmonic, with a Q near 70, so every edge adds to the ringing: the
conventional and the diode-stacked OR2 both reach about +-6 mV on each rail with an input
high (12-13 mV peak-to-peak) and under 2 mV at 00; the OR4s 15-18 mV. The diode-stacked
gates' worst peak-to-peak is 0.99-1.00x (OR2) and 0.93-0.94x (OR4) the conventional ones'; the
reference reports 0.5x (supply) and 0.95x (ground) for its gate (Table 8).

## The bench code on an inverter

tests/test_noise.py runs the same functions on a static inverter written for the test
(tests/cases/noise_inverter.sp: NMOS 0.50 um, PMOS 1.00 um, 0.13 um long):

* with a 5 ns pulse, much longer than its delay, its UNG must be the DC transfer curve's
  unity-noise-gain point within 10 mV: the input amplitude a at which the DC output has
  moved from its rail by a (VDD - Vout(a) = a with the input idling low, Vout(VDD - a) = a
  idling high), from a DC sweep the test runs itself. These are not the curve's
  slope -1 points (VIL, VIH): the UNG compares amplitudes, not small-signal gain;
* with edges 200 ns apart (the leads ring down between them) into 1 pF (each edge's current
  lasts longer than the leads' quarter period: a current step), its bounce must grow as the
  square root of the lead inductance within 20 % (0, 1.75, 7 and 28 nH), stay within the
  leads' IR drop without inductance, and the supply's droop must lie within a factor 2 of
  the first-order estimate I sqrt(L / C) from the inverter's measured peak current I;
* each of those verdicts is tested just inside and just past its limit.

With the bench's 5 fF load the inverter's edges are short against the leads' quarter
period and its bounce does not grow with L (4.2-4.4 mV peak-to-peak from 3.5 to 14 nH):
the rail capacitance supplies the edge's charge, a swing of about Q / C.

## Runs

Figures from reports/noise.md and reports/noise.json: Run: `python -m uvtspcslice noise`, commit 69b77ec, 2026-12-18 20:25 UTC.

Figures from src/uvtspcslice/cells/or_tspc.py and netlists/uts_or2_*.sp (the layout generator and the schematics it matches): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the references are theirs (other nodes), quoted for comparison.

Figures of the between-rails reading (+100 / -90 mV) and of the bounce against inductance (4.2-4.4 mV from 3.5 to 14 nH): from runs not kept; run not named yet.
