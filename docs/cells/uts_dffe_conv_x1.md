# uts_dffe_conv_x1

positive-edge D flip-flop with enable: E=1 loads D, E=0 keeps Q.

Variant: **conventional TSPC** (see [docs/dff.md](../dff.md)).

Size: 8.64 x 3.78 um (18 sites of CoreSite), 32.66 um2. Schematic: [netlists/uts_dffe_conv_x1.sp](../../netlists/uts_dffe_conv_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dffe_conv_x1](../img/uts_dffe_conv_x1.png)

Function: Q takes `(E&D)|(!E&Q)` at the rising edge of CLK.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 5.42 / 5.37 |
| D | input | 2.99 / 3.01 |
| E | input | 4.63 / 4.70 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 166.7 | 260.6 | 114.2 |
| CLK->Q fall (ps) | 156.4 | 243.1 | 107.8 |
| setup D rise (ps) | 75.0 | 138.3 | 36.3 |
| setup D fall (ps) | 212.1 | 303.5 | 148.8 |
| hold D rise (ps) | 29.3 | 36.3 | 22.3 |
| hold D fall (ps) | -139.5 | -188.7 | -97.3 |
| setup E rise (ps) | 240.2 | 349.2 | 169.9 |
| hold E rise (ps) | 1.2 | 1.2 | 1.2 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 900.0 |
| mean leakage (pW) | 176.6 | 933.4 | 309.8 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_dffe_conv_x1 passes) | 1000 |
| ss | none up to 1250 (mixed_conv passes) | 1000 |
| ff | 1125 (uts_dffe_conv_x1 fails) | 900 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 23.0 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 23.0 us: the flop works down to **22 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dffe_conv_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 32.66 | 52.62 | 0.62 |
| clock-to-Q, mean (ps) | 132.1 | 219.9 | 0.60 |
| setup D (ps) | 212.1 | 187.5 | - |
| hold D (ps) | 29.3 | -37.5 | - |
| CLK capacitance (fF) | 5.40 | 4.41 | 1.22 |
| energy per cycle, 10 % activity (fJ) | 9.22 | 35.27 | 0.26 |
| mean leakage (pW) | 176.6 | 473.1 | 0.37 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
