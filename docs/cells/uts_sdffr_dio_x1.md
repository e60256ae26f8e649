# uts_sdffr_dio_x1

scan D flip-flop: SE=1 loads SI, SE=0 loads D; async reset RN (active low).

Variant: **diode-stacked TSPC** (see [docs/dff.md](../dff.md)).

Size: 11.52 x 3.78 um (24 sites of CoreSite), 43.55 um2. Schematic: [netlists/uts_sdffr_dio_x1.sp](../../netlists/uts_sdffr_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_sdffr_dio_x1](../img/uts_sdffr_dio_x1.png)

Function: Q takes `(SE&SI)|(!SE&D)` at the rising edge of CLK; `!RN` clears Q at once, in either clock phase.

Diode-stacked: stage 2 (the precharged dynamic stage) uses the reference gate's technique (precharge TPP, diode pair TLP/TLN between the input node and the footer node, stacked TS1/TS2). Stage 1 (a clocked p-stage), the n-latch and the output inverter have no precharged node with an evaluation stack, so the technique does not apply to them.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 8.42 / 7.85 |
| D | input | 3.02 / 3.00 |
| SI | input | 2.46 / 2.39 |
| SE | input | 4.70 / 4.70 |
| RN | input (async) | 4.16 / 4.23 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 174.8 | 275.4 | 120.5 |
| CLK->Q fall (ps) | 186.8 | 290.0 | 130.3 |
| setup D rise (ps) | 36.3 | 75.0 | 18.8 |
| setup D fall (ps) | 191.0 | 264.8 | 138.3 |
| hold D rise (ps) | 43.4 | 60.9 | 39.8 |
| hold D fall (ps) | -139.5 | -195.7 | -93.8 |
| setup SI rise (ps) | 22.3 | 50.4 | 11.7 |
| setup SI fall (ps) | 215.6 | 303.5 | 155.9 |
| hold SI rise (ps) | 46.9 | 64.5 | 39.8 |
| hold SI fall (ps) | -157.0 | -216.8 | -111.3 |
| setup SE rise (ps) | 254.3 | 370.3 | 180.5 |
| setup SE fall (ps) | 198.0 | 282.4 | 141.8 |
| hold SE rise (ps) | 53.9 | 75.0 | 46.9 |
| hold SE fall (ps) | -5.9 | -5.9 | 1.2 |
| recovery RN (ps) | 71.5 | 117.2 | 39.8 |
| removal RN (ps) | 22.3 | 25.8 | 15.2 |
| RN->Q fall (ps) | 147.2 | 228.3 | 99.0 |
| CLK max_transition (ps; see Clock slew) | 1000.0 | 1000.0 | 650.0 |
| mean leakage (pW) | 195.7 | 1024.7 | 349.8 |

## Clock slew

Under a slow CLK edge both latches of a TSPC stage are partly open at once, so a bit that arrives from the stage before it soon after the edge can race through. The chain bench (`make chain`, [reports/chain.md](../../reports/chain.md)) runs 8-stage shift registers of this cell (alone and mixed with the other kinds) after extraction and finds the lowest CLK slew at which one shifts a wrong bit; the Liberty's CLK max_transition is 0.8 times that (at most the tables' 1000 ps). Run: python -m uvtspcslice chain; commit 34c935e, 2026-12-19 01:16 UTC.

| corner | lowest failing CLK slew (ps), where | CLK max_transition (ps) |
|---|---|---|
| tt | none up to 1250 (uts_sdffr_dio_x1 passes) | 1000 |
| ss | none up to 1250 (uts_sdffr_dio_x1 passes) | 1000 |
| ff | 812.5 (uts_sdffr_dio_x1 fails) | 650 |

## Lowest clock frequency

The ss corner (mos_ss, 1.08 V) at 110 C: Q loaded to 0 and to 1, then the clock stopped low and high; the time until Q first moves by 10 % of VDD:

| clock stopped | Q = 0 | Q = 1 |
|---|---|---|
| low | held 100 us | 17.8 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 17.8 us: the flop works down to **28 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_sdffr_dio_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 43.55 | 52.62 | 0.83 |
| clock-to-Q, mean (ps) | 148.8 | 219.9 | 0.68 |
| setup D (ps) | 191.0 | 187.5 | - |
| hold D (ps) | 43.4 | -37.5 | - |
| CLK capacitance (fF) | 8.13 | 4.41 | 1.85 |
| energy per cycle, 10 % activity (fJ) | 10.72 | 35.27 | 0.30 |
| mean leakage (pW) | 195.7 | 473.1 | 0.41 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
