# uts_dffr_dio_x1

positive-edge D flip-flop, async reset RN (active low).

Variant: **diode-stacked TSPC** (see [docs/dff.md](../dff.md)).

Size: 8.16 x 3.78 um (17 sites of CoreSite), 30.84 um2. Schematic: [netlists/uts_dffr_dio_x1.sp](../../netlists/uts_dffr_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dffr_dio_x1](../img/uts_dffr_dio_x1.png)

Function: Q takes `D` at the rising edge of CLK; `!RN` clears Q at once, in either clock phase.

Diode-stacked: stage 2 (the precharged dynamic stage) uses the reference gate's technique (precharge TPP, diode pair TLP/TLN between the input node and the footer node, stacked TS1/TS2). Stage 1 (a clocked p-stage), the n-latch and the output inverter have no precharged node with an evaluation stack, so the technique does not apply to them.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 8.40 / 7.82 |
| D | input | 3.20 / 3.20 |
| RN | input (async) | 4.11 / 4.14 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 174.7 | 275.3 | 120.5 |
| CLK->Q fall (ps) | 190.2 | 294.8 | 132.8 |
| setup D rise (ps) | 1.2 | 99.6 | -5.9 |
| setup D fall (ps) | 138.3 | 184.0 | 99.6 |
| hold D rise (ps) | 68.0 | 96.1 | 57.4 |
| hold D fall (ps) | -97.3 | -135.9 | -65.6 |
| recovery RN (ps) | 71.5 | 113.7 | 39.8 |
| removal RN (ps) | 32.8 | 39.8 | 22.3 |
| RN->Q fall (ps) | 147.5 | 228.7 | 99.1 |
| CLK max_transition (ps; see Clock slew) | 250.0 | 400.0 | 150.0 |
| mean leakage (pW) | 143.2 | 807.6 | 244.7 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | 312.5 (mixed_dio fails) | 250 |
| ss | 500 (mixed_dio fails) | 400 |
| ff | 187.5 (mixed_dio fails) | 150 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 17.8 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 17.8 us: the flop works down to **28 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dffr_dio_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 30.84 | 52.62 | 0.59 |
| clock-to-Q, mean (ps) | 150.3 | 219.9 | 0.68 |
| setup D (ps) | 138.3 | 187.5 | - |
| hold D (ps) | 68.0 | -37.5 | - |
| CLK capacitance (fF) | 8.11 | 4.41 | 1.84 |
| energy per cycle, 10 % activity (fJ) | 10.50 | 35.27 | 0.30 |
| mean leakage (pW) | 143.2 | 473.1 | 0.30 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
