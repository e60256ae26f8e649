# Where the decoder macros' idle supply current flows (use case 3)

Run: `python -m uvtspcslice macro-leakage` (src/uvtspcslice/benches/macro_leakage.py), commit 2d34456, 2026-12-21 11:03 UTC.

Each extracted macro with a 0 V source in every instance's VDD pin and one in the top cell's wiring capacitance to VDD: the ordered acceptance set's reset and its last three addresses (0, 11, 22, EN high; the state `make bench` measures reports/macro.md's idle leakage in), then the clock stopped low (after its falling edge, the project's clock-gated idle) or high (after one more rising edge, the reference's idle, section 4.3). Currents (nA, into each instance's VDD pin; negative: the instance returns current to VDD) and levels (V) are means over the last third of each span after the clock stopped: 60 ns, 1 us, 10 us; the first from a run with a 20 ps largest step, the others from a long run (Gear, 50 ns largest step) to 300 us, which also gives how long the word lines hold: the last instant before a word line leaves its rail by 10% of VDD (the run's last point within it). tt (mos_tt process and supply (1.2 V).

## Totals

| idle | conv at 60 ns (nA) | dio at 60 ns (nA) | conv at 1 us (nA) | dio at 1 us (nA) | conv at 10 us (nA) | dio at 10 us (nA) | word lines hold, conv | word lines hold, dio |
|---|---|---|---|---|---|---|---|---|
| 25 C, CLK low | 74.97 | 118.02 | 11.42 | 11.19 | 12.86 | 10.48 | 188.6 us (WL[22] fell) | 150.4 us (WL[22] fell) |
| 25 C, CLK high | 37.66 | 31.43 | 13.81 | 11.79 | 13.12 | 11.55 | 174.7 us (WL[22] fell) | 118.7 us (WL[22] fell) |
| 110 C, CLK low | 245.44 | 233.58 | 703.79 | 500.37 | 39056.30 | 39726.60 | 8.0 us (WL[22] fell) | 5.9 us (WL[22] fell) |
| 110 C, CLK high | 255.29 | 235.12 | 274.42 | 339.35 | 12773.90 | 9224.33 | 3.0 us (WL[22] fell) | 2.0 us (WL[22] fell) |

## How long the word lines hold at each corner

The last instant after the clock stopped before a word line leaves its rail by 10% of VDD (the run's last point within it), at each corner's process and supply: tt from the runs above, ss and ff from the long run alone (the same deck to 300 us, no current read), at each temperature of the leakage tables and at the corner's own (the word lines droop by leakage, which grows with temperature). The macro datasheets (docs/macros/) state these figures.

| corner | temperature | conv, CLK low | conv, CLK high | dio, CLK low | dio, CLK high |
|---|---|---|---|---|---|
| tt (mos_tt, 1.20 V) | 25 C | 188.6 us (WL[22] fell) | 174.7 us (WL[22] fell) | 150.4 us (WL[22] fell) | 118.7 us (WL[22] fell) |
| tt (mos_tt, 1.20 V) | 110 C | 8.0 us (WL[22] fell) | 3.0 us (WL[22] fell) | 5.9 us (WL[22] fell) | 2.0 us (WL[22] fell) |
| ss (mos_ss, 1.08 V) | 25 C | > 300 us | > 300 us | > 300 us | > 300 us |
| ss (mos_ss, 1.08 V) | 110 C | 52.7 us (WL[22] fell) | 27.7 us (WL[22] fell) | 40.8 us (WL[22] fell) | 18.5 us (WL[22] fell) |
| ss (mos_ss, 1.08 V) | 125 C | 25.7 us (WL[22] fell) | 13.7 us (WL[22] fell) | 20.2 us (WL[22] fell) | 9.3 us (WL[22] fell) |
| ff (mos_ff, 1.32 V) | -40 C | 143.4 us (WL[22] fell) | > 300 us | 133.0 us (WL[22] fell) | > 300 us |
| ff (mos_ff, 1.32 V) | 25 C | 20.2 us (WL[22] fell) | 18.3 us (WL[22] fell) | 17.4 us (WL[22] fell) | 9.4 us (WL[22] fell) |
| ff (mos_ff, 1.32 V) | 110 C | 1.2 us (WL[22] fell) | 541 ns (WL[22] fell) | 926 ns (WL[22] fell) | 316 ns (WL[22] fell) |

* shortest at tt: 2.0 us (WL[22] fell), uts_dec5to32_dio, 110 C, CLK high
* shortest at ss: 9.3 us (WL[22] fell), uts_dec5to32_dio, 125 C, CLK high
* shortest at ff: 316 ns (WL[22] fell), uts_dec5to32_dio, 110 C, CLK high

## By role

Current (nA) of each role's instances together, conv / dio; the two macros have the same instances in the same places.

### 25 C, CLK low

| role | instances | 60 ns: conv / dio | 1 us: conv / dio | 10 us: conv / dio |
|---|---|---|---|---|
| row OR4 | 32 | 77.735 / 121.624 | 6.000 / 6.094 | 2.814 / 1.746 |
| predecoder | 3 | -13.776 / -18.963 | -0.014 / -0.468 | 1.013 / 0.852 |
| register flop | 6 | 9.489 / 15.324 | 1.475 / 1.696 | 1.448 / 1.430 |
| wiring capacitance to VDD (top cell) | 1 | 0.047 / -1.763 | 0.048 / -0.044 | 0.021 / 0.010 |
| word-line driver | 32 | 1.456 / 1.427 | 1.567 / 1.422 | 5.097 / 3.868 |
| clock buffer | 4 | 1.124 / 1.124 | 1.124 / 1.124 | 1.124 / 1.124 |
| CLKB inverter | 3 | -1.334 / -1.009 | 0.983 / 1.096 | 1.028 / 1.131 |
| tie-low | 32 | 0.228 / 0.258 | 0.240 / 0.267 | 0.317 / 0.322 |
| all | | 74.969 / 118.023 | 11.423 / 11.186 | 12.862 / 10.484 |

Row OR4s at 60 ns (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 1.904 | 1.200 | - | - | - | 0.345 | 0.349 | 0.058 | -0.113 | 0.000 | 1.253 |
| uts_dec5to32_conv | 2 inputs high | 15 | 2.425 | 1.200 | - | - | - | 0.719 | 0.719 | 0.317 | -0.113 | 0.000 | 1.253 |
| uts_dec5to32_conv | 3 inputs high | 9 | 2.932 | 1.200 | - | - | - | 0.920 | 0.918 | 0.920 | -0.113 | 0.000 | 1.253 |
| uts_dec5to32_conv | selected | 1 | 1.643 | 1.200 | - | - | - | -0.090 | -0.088 | -0.093 | -0.115 | -0.000 | -0.058 |
| uts_dec5to32_dio | 1 inputs high | 7 | 3.891 | 1.200 | 0.861 | 0.595 | -0.117 | - | - | - | - | 0.000 | 1.269 |
| uts_dec5to32_dio | 2 inputs high | 15 | 3.904 | 1.200 | 0.881 | 0.617 | -0.116 | - | - | - | - | 0.000 | 1.269 |
| uts_dec5to32_dio | 3 inputs high | 9 | 3.930 | 1.200 | 0.893 | 0.630 | -0.116 | - | - | - | - | 0.000 | 1.269 |
| uts_dec5to32_dio | selected | 1 | 0.461 | 1.200 | -0.064 | -0.102 | -0.139 | - | - | - | - | -0.000 | -0.041 |

Predecoder stages at 60 ns (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | -3.025 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.34 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | -5.402 | 1.20 / 0.00 | 0.00 / 1.35 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | -5.349 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.34 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | -3.156 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.36 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | -5.712 | 1.20 / 0.00 | 0.00 / 1.36 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | -10.095 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.36 | 1.20 / 0.00 |

Row OR4s at 10 us (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 0.078 | 1.200 | - | - | - | 0.460 | 0.459 | 0.175 | 0.031 | 0.000 | 1.179 |
| uts_dec5to32_conv | 2 inputs high | 15 | 0.087 | 1.200 | - | - | - | 0.831 | 0.831 | 0.432 | 0.031 | 0.000 | 1.179 |
| uts_dec5to32_conv | 3 inputs high | 9 | 0.097 | 1.200 | - | - | - | 1.031 | 1.031 | 1.031 | 0.031 | 0.000 | 1.179 |
| uts_dec5to32_conv | selected | 1 | 0.085 | 1.200 | - | - | - | 0.032 | 0.031 | 0.032 | 0.031 | 0.000 | 0.019 |
| uts_dec5to32_dio | 1 inputs high | 7 | 0.055 | 1.200 | 1.005 | 0.931 | 0.032 | - | - | - | - | 0.000 | 1.191 |
| uts_dec5to32_dio | 2 inputs high | 15 | 0.054 | 1.200 | 1.025 | 0.954 | 0.032 | - | - | - | - | 0.000 | 1.191 |
| uts_dec5to32_dio | 3 inputs high | 9 | 0.054 | 1.200 | 1.037 | 0.967 | 0.032 | - | - | - | - | 0.000 | 1.191 |
| uts_dec5to32_dio | selected | 1 | 0.065 | 1.200 | 0.029 | -0.007 | -0.000 | - | - | - | - | 0.000 | 0.033 |

Predecoder stages at 10 us (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 0.317 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.18 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 0.347 | 1.20 / 0.00 | 0.00 / 1.18 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 0.349 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.18 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 0.281 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.19 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 0.296 | 1.20 / 0.00 | 0.00 / 1.19 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 0.275 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.19 | 1.20 / 0.00 |

### 25 C, CLK high

| role | instances | 60 ns: conv / dio | 1 us: conv / dio | 10 us: conv / dio |
|---|---|---|---|---|
| predecoder | 3 | 16.069 / 30.211 | 1.765 / 2.425 | 1.101 / 1.075 |
| row OR4 | 32 | 24.220 / 11.639 | 3.730 / 2.888 | 2.972 / 2.655 |
| clock buffer | 4 | -4.905 / -8.472 | 3.907 / 2.412 | 4.202 / 3.065 |
| wiring capacitance to VDD (top cell) | 1 | 0.056 / -3.294 | 0.052 / -0.221 | 0.037 / -0.004 |
| word-line driver | 32 | 2.820 / 2.821 | 2.822 / 2.822 | 2.822 / 2.822 |
| register flop | 6 | -1.342 / -2.221 | 0.781 / 0.699 | 1.149 / 1.095 |
| CLKB inverter | 3 | 0.533 / 0.534 | 0.533 / 0.533 | 0.533 / 0.533 |
| tie-low | 32 | 0.207 / 0.216 | 0.221 / 0.230 | 0.302 / 0.304 |
| all | | 37.659 / 31.434 | 13.810 / 11.789 | 13.118 / 11.546 |

Row OR4s at 60 ns (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 0.786 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.922 | 1.200 |
| uts_dec5to32_conv | 2 inputs high | 15 | 0.786 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.922 | 1.200 |
| uts_dec5to32_conv | 3 inputs high | 9 | 0.786 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.922 | 1.200 |
| uts_dec5to32_conv | selected | 1 | -0.148 | 1.303 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| uts_dec5to32_dio | 1 inputs high | 7 | 0.358 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.913 | 1.200 |
| uts_dec5to32_dio | 2 inputs high | 15 | 0.379 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.913 | 1.200 |
| uts_dec5to32_dio | 3 inputs high | 9 | 0.412 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.913 | 1.200 |
| uts_dec5to32_dio | selected | 1 | -0.263 | 1.297 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.000 | 0.000 |

Predecoder stages at 60 ns (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 5.179 | 1.34 / 1.20 | 1.34 / 1.20 | 1.08 / 1.20 | -0.05 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 5.467 | 1.12 / 1.20 | -0.04 / 1.20 | 1.21 / 1.20 | 1.15 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 5.423 | 1.11 / 1.20 | 1.16 / 1.20 | -0.10 / 1.20 | 1.22 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 9.940 | 1.34 / 1.20 | 1.34 / 1.20 | 0.95 / 1.20 | -0.26 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 9.662 | 0.99 / 1.20 | -0.24 / 1.20 | 0.99 / 1.20 | 0.99 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 10.609 | 1.07 / 1.20 | 1.06 / 1.20 | 0.02 / 1.20 | 1.14 / 1.20 |

Row OR4s at 10 us (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 0.094 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.031 | 1.200 |
| uts_dec5to32_conv | 2 inputs high | 15 | 0.094 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.031 | 1.200 |
| uts_dec5to32_conv | 3 inputs high | 9 | 0.095 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.031 | 1.200 |
| uts_dec5to32_conv | selected | 1 | 0.046 | 1.196 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| uts_dec5to32_dio | 1 inputs high | 7 | 0.084 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.029 | 1.200 |
| uts_dec5to32_dio | 2 inputs high | 15 | 0.084 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.029 | 1.200 |
| uts_dec5to32_dio | 3 inputs high | 9 | 0.084 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.029 | 1.200 |
| uts_dec5to32_dio | selected | 1 | 0.047 | 1.195 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.000 | 0.000 |

Predecoder stages at 10 us (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 0.375 | 1.17 / 1.20 | 1.17 / 1.20 | 1.05 / 1.20 | -0.05 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 0.364 | 1.09 / 1.20 | -0.04 / 1.20 | 1.17 / 1.20 | 1.12 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 0.362 | 1.08 / 1.20 | 1.13 / 1.20 | -0.09 / 1.20 | 1.19 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 0.369 | 1.17 / 1.20 | 1.17 / 1.20 | 0.96 / 1.20 | -0.12 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 0.354 | 1.00 / 1.20 | -0.10 / 1.20 | 1.02 / 1.20 | 1.03 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 0.353 | 1.07 / 1.20 | 1.06 / 1.20 | 0.02 / 1.20 | 1.13 / 1.20 |

### 110 C, CLK low

| role | instances | 60 ns: conv / dio | 1 us: conv / dio | 10 us: conv / dio |
|---|---|---|---|---|
| row OR4 | 32 | 119.527 / 124.237 | 64.517 / 22.550 | 85.286 / 25.973 |
| word-line driver | 32 | 57.624 / 48.090 | 222.350 / 133.603 | 38602.312 / 39171.857 |
| register flop | 6 | 26.355 / 32.203 | 301.231 / 257.844 | 103.925 / 100.324 |
| clock buffer | 4 | 27.354 / 27.354 | 27.353 / 27.353 | 27.353 / 27.353 |
| CLKB inverter | 3 | 8.290 / 8.687 | 9.279 / 9.407 | 8.769 / 8.916 |
| predecoder | 3 | 6.138 / -6.068 | 78.225 / 48.904 | 228.088 / 391.608 |
| wiring capacitance to VDD (top cell) | 1 | 0.726 / -1.467 | 0.167 / 0.048 | 0.037 / 0.008 |
| tie-low | 32 | -0.575 / 0.546 | 0.664 / 0.661 | 0.607 / 0.582 |
| all | | 245.439 / 233.582 | 703.786 / 500.370 | 39056.300 / 39726.600 |

Row OR4s at 60 ns (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 3.253 | 1.200 | - | - | - | 0.424 | 0.423 | 0.138 | -0.012 | 0.000 | 1.238 |
| uts_dec5to32_conv | 2 inputs high | 15 | 3.680 | 1.200 | - | - | - | 0.797 | 0.795 | 0.396 | -0.012 | 0.000 | 1.238 |
| uts_dec5to32_conv | 3 inputs high | 9 | 4.105 | 1.200 | - | - | - | 0.997 | 0.996 | 0.997 | -0.012 | 0.000 | 1.238 |
| uts_dec5to32_conv | selected | 1 | 4.608 | 1.200 | - | - | - | -0.006 | -0.008 | -0.007 | -0.012 | -0.000 | -0.044 |
| uts_dec5to32_dio | 1 inputs high | 7 | 3.854 | 1.200 | 0.936 | 0.778 | -0.010 | - | - | - | - | 0.000 | 1.252 |
| uts_dec5to32_dio | 2 inputs high | 15 | 3.867 | 1.200 | 0.960 | 0.805 | -0.010 | - | - | - | - | 0.000 | 1.252 |
| uts_dec5to32_dio | 3 inputs high | 9 | 3.898 | 1.200 | 0.974 | 0.821 | -0.010 | - | - | - | - | 0.000 | 1.252 |
| uts_dec5to32_dio | selected | 1 | 4.167 | 1.200 | -0.014 | -0.051 | -0.044 | - | - | - | - | -0.000 | -0.030 |

Predecoder stages at 60 ns (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 4.005 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.28 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 0.961 | 1.20 / 0.00 | 0.00 / 1.28 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 1.172 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.28 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 2.296 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.29 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | -1.628 | 1.20 / 0.00 | 0.00 / 1.29 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | -6.736 | 1.20 / 0.00 | 1.20 / 0.00 | 0.00 / 1.29 | 1.20 / 0.00 |

Row OR4s at 10 us (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 3 inputs high | 31 | 2.659 | 1.200 | - | - | - | 1.020 | 1.020 | 1.020 | 0.057 | 0.000 | 1.000 |
| uts_dec5to32_conv | X between the rails | 1 | 2.872 | 1.200 | - | - | - | 1.020 | 1.020 | 1.020 | 0.057 | 0.000 | 0.555 |
| uts_dec5to32_dio | 3 inputs high | 31 | 0.799 | 1.200 | 1.065 | 1.018 | 0.054 | - | - | - | - | 0.000 | 1.156 |
| uts_dec5to32_dio | X between the rails | 1 | 1.210 | 1.200 | 1.065 | 1.018 | 0.054 | - | - | - | - | 0.000 | 0.604 |

Predecoder stages at 10 us (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 69.869 | 1.20 / 0.21 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 78.364 | 1.20 / 0.21 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 79.855 | 1.20 / 0.21 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 118.186 | 1.20 / 0.23 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 135.709 | 1.20 / 0.24 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 137.713 | 1.20 / 0.24 | 1.20 / 0.00 | 1.20 / 0.00 | 1.20 / 0.00 |

### 110 C, CLK high

| role | instances | 60 ns: conv / dio | 1 us: conv / dio | 10 us: conv / dio |
|---|---|---|---|---|
| word-line driver | 32 | 103.442 / 103.440 | 103.442 / 103.437 | 105.409 / 105.407 |
| predecoder | 3 | 38.653 / 54.404 | 24.742 / 21.731 | 25.774 / 20.830 |
| row OR4 | 32 | 62.699 / 42.554 | 62.681 / 138.800 | 48.139 / 37.650 |
| CLKB inverter | 3 | 19.764 / 19.764 | 19.764 / 19.764 | 19.764 / 19.764 |
| register flop | 6 | 17.176 / 15.426 | 41.624 / 36.116 | 12552.565 / 9020.215 |
| wiring capacitance to VDD (top cell) | 1 | -0.039 / -5.142 | -0.062 / -0.326 | -0.069 / -0.081 |
| clock buffer | 4 | 14.552 / 4.897 | 21.720 / 19.286 | 21.695 / 19.967 |
| tie-low | 32 | -0.953 / -0.220 | 0.509 / 0.544 | 0.582 / 0.582 |
| all | | 255.294 / 235.124 | 274.420 / 339.352 | 12773.900 / 9224.330 |

Row OR4s at 60 ns (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 1 inputs high | 7 | 2.045 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.999 | 1.200 |
| uts_dec5to32_conv | 2 inputs high | 15 | 2.050 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.999 | 1.200 |
| uts_dec5to32_conv | 3 inputs high | 9 | 2.054 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 0.999 | 1.200 |
| uts_dec5to32_conv | selected | 1 | -0.844 | 1.269 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | -0.000 | 0.000 |
| uts_dec5to32_dio | 1 inputs high | 7 | 1.351 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.992 | 1.200 |
| uts_dec5to32_dio | 2 inputs high | 15 | 1.387 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.992 | 1.200 |
| uts_dec5to32_dio | 3 inputs high | 9 | 1.438 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.992 | 1.200 |
| uts_dec5to32_dio | selected | 1 | -0.651 | 1.263 | 0.000 | 0.000 | 0.000 | - | - | - | - | 0.000 | 0.000 |

Predecoder stages at 60 ns (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 13.830 | 1.24 / 1.20 | 1.24 / 1.20 | 1.08 / 1.20 | -0.04 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 12.566 | 1.12 / 1.20 | -0.02 / 1.20 | 1.22 / 1.20 | 1.16 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 12.256 | 1.11 / 1.20 | 1.16 / 1.20 | -0.08 / 1.20 | 1.23 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 18.721 | 1.24 / 1.20 | 1.24 / 1.20 | 0.96 / 1.20 | -0.20 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 17.375 | 1.01 / 1.20 | -0.17 / 1.20 | 1.01 / 1.20 | 1.01 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 18.308 | 1.08 / 1.20 | 1.07 / 1.20 | 0.04 / 1.20 | 1.15 / 1.20 |

Row OR4s at 10 us (mean over the group: current per instance in nA, levels in V):

| macro | rows | instances | nA each | DN | NN | NF | NS | FA | FB | FC | FD | NL | X |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | 0 inputs high | 1 | 1.556 | 0.004 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.017 | 1.200 |
| uts_dec5to32_conv | 1 inputs high | 7 | 1.500 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.020 | 1.200 |
| uts_dec5to32_conv | 2 inputs high | 15 | 1.503 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.020 | 1.200 |
| uts_dec5to32_conv | 3 inputs high | 9 | 1.505 | 0.000 | - | - | - | 0.000 | 0.000 | 0.000 | 0.000 | 1.020 | 1.200 |
| uts_dec5to32_dio | 0 inputs high | 1 | 1.190 | 0.003 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.016 | 1.200 |
| uts_dec5to32_dio | 1 inputs high | 7 | 1.174 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.018 | 1.200 |
| uts_dec5to32_dio | 2 inputs high | 15 | 1.176 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.018 | 1.200 |
| uts_dec5to32_dio | 3 inputs high | 9 | 1.178 | 0.000 | 0.000 | 0.000 | 0.000 | - | - | - | - | 1.018 | 1.200 |

Predecoder stages at 10 us (levels in V, YN / DN per stage; a stage's line YN low selects):

| macro | instance | current (nA) | YN0 / DN0 | YN1 / DN1 | YN2 / DN2 | YN3 / DN3 |
|---|---|---|---|---|---|---|
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_0 | 9.467 | 0.93 / 1.20 | 0.93 / 1.20 | 1.05 / 1.20 | 0.08 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_1 | 8.166 | 1.05 / 1.20 | 0.15 / 1.20 | 1.12 / 1.20 | 1.10 / 1.20 |
| uts_dec5to32_conv | Xuts_predec2to4_conv_x1_2 | 8.141 | 1.06 / 1.20 | 1.08 / 1.20 | 0.12 / 1.20 | 1.15 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_0 | 7.796 | 0.93 / 1.20 | 0.93 / 1.20 | 0.98 / 1.20 | 0.07 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_1 | 6.570 | 1.01 / 1.20 | 0.16 / 1.20 | 1.05 / 1.20 | 1.07 / 1.20 |
| uts_dec5to32_dio | Xuts_predec2to4_dio_x1_2 | 6.464 | 1.06 / 1.20 | 1.05 / 1.20 | 0.17 / 1.20 | 1.13 / 1.20 |
