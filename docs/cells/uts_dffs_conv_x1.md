# uts_dffs_conv_x1

positive-edge D flip-flop, async set SN (active low).

Variant: **conventional TSPC** (see [docs/dff.md](../dff.md)).

Size: 7.20 x 3.78 um (15 sites of CoreSite), 27.22 um2. Schematic: [netlists/uts_dffs_conv_x1.sp](../../netlists/uts_dffs_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dffs_conv_x1](../img/uts_dffs_conv_x1.png)

Function: Q takes `D` at the rising edge of CLK; `!SN` presets Q at once, in either clock phase.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 5.53 / 5.51 |
| D | input | 3.16 / 3.21 |
| SN | input (async) | 2.63 / 2.63 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 191.9 | 303.5 | 132.3 |
| CLK->Q fall (ps) | 239.0 | 373.9 | 160.6 |
| setup D rise (ps) | 75.0 | 113.7 | 22.3 |
| setup D fall (ps) | 162.9 | 229.7 | 117.2 |
| hold D rise (ps) | 71.5 | 103.1 | 60.9 |
| hold D fall (ps) | -114.8 | -153.5 | -79.7 |
| recovery SN (ps) | 226.2 | 321.1 | 162.9 |
| removal SN (ps) | -195.7 | -276.6 | -139.5 |
| SN->Q rise (ps) | 228.1 | 354.2 | 152.2 |
| CLK max_transition (ps; see Clock slew) | 950.0 | 1000.0 | 600.0 |
| mean leakage (pW) | 155.6 | 910.6 | 269.7 |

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
| low | held 100 us | 28.3 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 28.3 us: the flop works down to **18 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dffs_conv_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 27.22 | 52.62 | 0.52 |
| clock-to-Q, mean (ps) | 181.2 | 219.9 | 0.82 |
| setup D (ps) | 162.9 | 187.5 | - |
| hold D (ps) | 71.5 | -37.5 | - |
| CLK capacitance (fF) | 5.52 | 4.41 | 1.25 |
| energy per cycle, 10 % activity (fJ) | 9.16 | 35.27 | 0.26 |
| mean leakage (pW) | 155.6 | 473.1 | 0.33 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
