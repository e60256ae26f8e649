# uts_dff_dio_x1

positive-edge D flip-flop.

Variant: **diode-stacked TSPC** (see [docs/dff.md](../dff.md)).

Size: 6.24 x 3.78 um (13 sites of CoreSite), 23.59 um2. Schematic: [netlists/uts_dff_dio_x1.sp](../../netlists/uts_dff_dio_x1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_dff_dio_x1](../img/uts_dff_dio_x1.png)

Function: Q takes `D` at the rising edge of CLK.

Diode-stacked: stage 2 (the precharged dynamic stage) uses the reference gate's technique (precharge TPP, diode pair TLP/TLN between the input node and the footer node, stacked TS1/TS2). Stage 1 (a clocked p-stage), the n-latch and the output inverter have no precharged node with an evaluation stack, so the technique does not apply to them.

## Pins

| pin | direction | capacitance tt (fF, rise/fall) |
|---|---|---|
| CLK | input (clock) | 8.31 / 7.78 |
| D | input | 3.19 / 3.25 |
| Q | output (max load 100 fF) | - |

VDD, VSS: Metal1 rails.

## Timing and power per corner

Delays at CLK slew 40 ps and load 12 fF; constraints at 100 ps data and CLK slews; leakage the mean over the static states (full tables: the Liberty files).

| quantity | tt (1.20 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|---|
| CLK->Q rise (ps) | 156.2 | 244.3 | 107.4 |
| CLK->Q fall (ps) | 184.1 | 284.7 | 129.0 |
| setup D rise (ps) | 53.9 | 99.6 | -19.9 |
| setup D fall (ps) | 120.7 | 159.4 | 85.5 |
| hold D rise (ps) | 82.0 | 110.2 | 71.5 |
| hold D fall (ps) | -83.2 | -118.4 | -55.1 |
| CLK max_transition (ps; see Clock slew) | 250.0 | 400.0 | 150.0 |
| mean leakage (pW) | 115.9 | 734.3 | 174.9 |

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
| low | held 100 us | 22.8 us |
| high | held 100 us | held 100 us |

So each clock phase must stay shorter than 22.8 us: the flop works down to **22 kHz** at 50 % duty.


## Against sg13g2_dfrbp_1 (after extraction, tt)

Both flops extracted with Magic. Energy and clock-to-Q from one ngspice run with the same 500 MHz clock and the same D at 10 % activity (5 fF loads); setup, hold and CLK capacitance from the same constraint and capacitance benches run on both netlists.

| quantity | uts_dff_dio_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| area (um2) | 23.59 | 52.62 | 0.45 |
| clock-to-Q, mean (ps) | 138.6 | 219.9 | 0.63 |
| setup D (ps) | 120.7 | 187.5 | - |
| hold D (ps) | 82.0 | -37.5 | - |
| CLK capacitance (fF) | 8.04 | 4.41 | 1.82 |
| energy per cycle, 10 % activity (fJ) | 10.00 | 35.27 | 0.28 |
| mean leakage (pW) | 115.9 | 473.1 | 0.25 |

## Runs

Run: `python -m uvtspcslice views` (this page), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the side-by-side benches against the kit cells at the hold bench), commit ebadfdb, 2026-12-21 02:17 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
