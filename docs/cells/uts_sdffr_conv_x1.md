# uts_sdffr_conv_x1

scan D flip-flop: SE=1 loads SI, SE=0 loads D; async reset RN (active low).

Variant: **conventional TSPC** (see [docs/dff.md](../dff.md)).

Size: 9.60 x 3.78 um (20 sites of CoreSite), 36.29 um2. Schematic: [netlists/uts_sdffr_conv_x1.sp](../../netlists/uts_sdffr_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_sdffr_conv_x1](../img/uts_sdffr_conv_x1.png)

Function: Q takes `(SE&SI)|(!SE&D)` at the rising edge of CLK; `!RN` clears Q at once, in either clock phase.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 5.65 / 5.50 |
| D | input | 3.02 / 3.00 |
| SI | input | 2.46 / 2.39 |
| SE | input | 4.70 / 4.70 |
| RN | input (async) | 4.07 / 4.13 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 174.5 | 274.9 | 120.2 |
| CLK->Q fall (ps) | 155.9 | 242.0 | 107.0 |
| setup D rise (ps) | 75.0 | 120.7 | 50.4 |
| setup D fall (ps) | 191.0 | 268.4 | 138.3 |
| hold D rise (ps) | 11.7 | 11.7 | 8.2 |
| hold D fall (ps) | -139.5 | -192.2 | -93.8 |
| setup SI rise (ps) | 60.9 | 99.6 | 43.4 |
| setup SI fall (ps) | 219.1 | 307.0 | 159.4 |
| hold SI rise (ps) | 15.2 | 18.8 | 11.7 |
| hold SI fall (ps) | -157.0 | -216.8 | -107.8 |
| setup SE rise (ps) | 257.8 | 373.8 | 184.0 |
| setup SE fall (ps) | 201.6 | 285.9 | 141.8 |
| hold SE rise (ps) | 25.8 | 29.3 | 18.8 |
| hold SE fall (ps) | -37.5 | -51.6 | -30.5 |
| recovery RN (ps) | 68.0 | 106.6 | 43.4 |
| removal RN (ps) | -12.9 | -16.4 | -16.4 |
| RN->Q fall (ps) | 147.2 | 228.6 | 99.0 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 900.0 |
| mean leakage (pW) | 198.0 | 994.1 | 350.1 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_sdffr_conv_x1 passes) | 1000 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | 1125 (uts_sdffr_conv_x1 fails) | 900 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 17.8 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 17.8 us: the flop works down to **28 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_sdffr_conv_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 36.29 | 52.62 | 0.69 |
| clock-to-Q, mean (ps) | 134.0 | 219.9 | 0.61 |
| setup D (ps) | 191.0 | 187.5 | - |
| hold D (ps) | 11.7 | -37.5 | - |
| CLK capacitance (fF) | 5.58 | 4.41 | 1.27 |
| energy per cycle, 10 % activity (fJ) | 8.84 | 35.27 | 0.25 |
| mean leakage (pW) | 198.0 | 473.1 | 0.42 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
