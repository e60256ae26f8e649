# uts_dffr_conv_x1

positive-edge D flip-flop, async reset RN (active low).

Variant: **conventional TSPC** (see [docs/dff.md](../dff.md)).

Size: 6.72 x 3.78 um (14 sites of CoreSite), 25.40 um2. Schematic: [netlists/uts_dffr_conv_x1.sp](../../netlists/uts_dffr_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dffr_conv_x1](../img/uts_dffr_conv_x1.png)

Function: Q takes `D` at the rising edge of CLK; `!RN` clears Q at once, in either clock phase.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 5.62 / 5.45 |
| D | input | 3.23 / 3.23 |
| RN | input (async) | 3.93 / 3.96 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 173.6 | 273.3 | 119.6 |
| CLK->Q fall (ps) | 156.1 | 241.8 | 107.3 |
| setup D rise (ps) | 39.8 | 89.1 | 25.8 |
| setup D fall (ps) | 138.3 | 187.5 | 103.1 |
| hold D rise (ps) | 36.3 | 43.4 | 29.3 |
| hold D fall (ps) | -97.3 | -132.4 | -62.1 |
| recovery RN (ps) | 68.0 | 106.6 | 39.8 |
| removal RN (ps) | -5.9 | -9.4 | -5.9 |
| RN->Q fall (ps) | 146.9 | 228.0 | 98.8 |
| CLK max_transition (ps; see Clock slew) | 950.0 | 1000.0 | 600.0 |
| mean leakage (pW) | 145.4 | 777.0 | 245.0 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | 1187.5 (mixed_conv fails) | 950 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | 750 (mixed_conv fails) | 600 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 17.8 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 17.8 us: the flop works down to **28 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dffr_conv_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 25.40 | 52.62 | 0.48 |
| clock-to-Q, mean (ps) | 133.6 | 219.9 | 0.61 |
| setup D (ps) | 138.3 | 187.5 | - |
| hold D (ps) | 36.3 | -37.5 | - |
| CLK capacitance (fF) | 5.54 | 4.41 | 1.26 |
| energy per cycle, 10 % activity (fJ) | 8.43 | 35.27 | 0.24 |
| mean leakage (pW) | 145.4 | 473.1 | 0.31 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
