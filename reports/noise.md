# Unity noise gain and supply / ground bounce (use case 4)

Run: `python -m uvtspcslice noise` (src/uvtspcslice/benches/noise.py), commit 69b77ec, 2026-12-18 20:25 UTC. Every cell extracted with Magic; the method in the module's docstring and docs/noise.md.

## Unity noise gain

Every input idle low, replaced by a pulse of amplitude a (edges 50 ps, flat top 200 ps) starting 0.125 of the 2 ns period after a rising CLK edge (the evaluation phase); X loaded with 5 fF; the output noise is the largest deviation of X from the same gate without the pulse, up to just before the next rising edge; the UNG is the a at which it equals a (6 bisection rounds in the first bracket of a 25-point sweep).

| cell | UNG at tt | UNG at ss |
|---|---|---|
| uts_or2_conv_x1 | 562.9 mV (0.469 VDD) | 569.9 mV (0.528 VDD) |
| uts_or2_dio_x1 | 590.2 mV (0.492 VDD) | 617.0 mV (0.571 VDD) |
| uts_or4_conv_x1 | 524.6 mV (0.437 VDD) | 527.0 mV (0.488 VDD) |
| uts_or4_dio_x1 | 569.1 mV (0.474 VDD) | 601.5 mV (0.557 VDD) |
| uts_and2_conv_x1 | 715.2 mV (0.596 VDD) | 741.4 mV (0.687 VDD) |
| uts_and2_dio_x1 | 738.7 mV (0.616 VDD) | 777.3 mV (0.720 VDD) |

Beside the reference (the leakage-reduced TSPC paper, section 4.5.1, Table 7: 90 nm at 1.0 V, compared with, not checked against), each as a ratio to its own TSPC gate:

| | paper | ours, OR2 | ours, OR4 |
|---|---|---|---|
| diode-stacked / TSPC | 1.255 | 1.049 | 1.085 |
| domino / TSPC | 1.020 | 1.271 (domino AND2) | - |

Ours at tt; the paper's TSPC gate and ours are each gate's conventional TSPC OR.

![output noise against input noise amplitude](../docs/img/noise_ung.png)

## Supply and ground bounce

A series 0.6 ohm and 7 nH lead from the ideal supply to the cell's VDD and from its VSS to ground, 4 pF from each of the cell's rails to ground; the clock at 500 MHz, the inputs held at each combination; the extremes of the cell's VDD and VSS over the last 24 of 48 cycles (tt (mos_tt, 1.20 V, 25 C); mV from the rail).

| cell | inputs | VDD max | VDD min | VDD peak-to-peak | VSS max | VSS min | VSS peak-to-peak | peak current (uA) |
|---|---|---|---|---|---|---|---|---|
| uts_or2_conv_x1 | 00 | +0.19 | -0.19 | 0.37 | +0.96 | -0.95 | 1.91 | 29.1 |
| uts_or2_conv_x1 | 01 | +6.08 | -6.22 | 12.30 | +6.45 | -6.31 | 12.76 | 120.1 |
| uts_or2_conv_x1 | 10 | +6.06 | -6.20 | 12.26 | +6.42 | -6.28 | 12.71 | 120.0 |
| uts_or2_conv_x1 | 11 | +6.27 | -6.40 | 12.68 | +6.70 | -6.55 | 13.25 | 125.6 |
| uts_or2_dio_x1 | 00 | +0.24 | -0.24 | 0.48 | +0.99 | -0.96 | 1.95 | 36.7 |
| uts_or2_dio_x1 | 01 | +6.15 | -6.29 | 12.44 | +6.60 | -6.46 | 13.06 | 120.7 |
| uts_or2_dio_x1 | 10 | +6.15 | -6.29 | 12.44 | +6.60 | -6.46 | 13.06 | 120.7 |
| uts_or2_dio_x1 | 11 | +6.22 | -6.36 | 12.57 | +6.69 | -6.54 | 13.23 | 121.9 |
| uts_or4_conv_x1 | 0000 | +0.23 | -0.22 | 0.45 | +1.49 | -1.46 | 2.95 | 32.9 |
| uts_or4_conv_x1 | 0001 | +7.56 | -7.73 | 15.29 | +8.19 | -8.01 | 16.20 | 129.0 |
| uts_or4_conv_x1 | 0010 | +7.53 | -7.70 | 15.22 | +8.15 | -7.97 | 16.13 | 128.9 |
| uts_or4_conv_x1 | 0011 | +7.51 | -7.67 | 15.19 | +8.21 | -8.03 | 16.24 | 132.4 |
| uts_or4_conv_x1 | 0100 | +7.56 | -7.73 | 15.29 | +8.19 | -8.01 | 16.20 | 129.0 |
| uts_or4_conv_x1 | 0101 | +7.54 | -7.70 | 15.24 | +8.24 | -8.06 | 16.30 | 132.4 |
| uts_or4_conv_x1 | 0110 | +7.51 | -7.67 | 15.19 | +8.21 | -8.03 | 16.24 | 132.4 |
| uts_or4_conv_x1 | 0111 | +7.97 | -8.13 | 16.09 | +8.70 | -8.51 | 17.21 | 135.0 |
| uts_or4_conv_x1 | 1000 | +7.54 | -7.71 | 15.25 | +8.17 | -7.98 | 16.15 | 129.0 |
| uts_or4_conv_x1 | 1001 | +7.52 | -7.68 | 15.21 | +8.22 | -8.04 | 16.26 | 132.4 |
| uts_or4_conv_x1 | 1010 | +7.50 | -7.66 | 15.16 | +8.19 | -8.01 | 16.20 | 132.4 |
| uts_or4_conv_x1 | 1011 | +7.95 | -8.11 | 16.06 | +8.68 | -8.49 | 17.17 | 135.0 |
| uts_or4_conv_x1 | 1100 | +7.52 | -7.68 | 15.21 | +8.22 | -8.04 | 16.26 | 132.4 |
| uts_or4_conv_x1 | 1101 | +7.97 | -8.13 | 16.11 | +8.71 | -8.52 | 17.22 | 135.0 |
| uts_or4_conv_x1 | 1110 | +7.95 | -8.11 | 16.06 | +8.68 | -8.49 | 17.17 | 135.0 |
| uts_or4_conv_x1 | 1111 | +8.48 | -8.64 | 17.12 | +9.27 | -9.08 | 18.35 | 136.9 |
| uts_or4_dio_x1 | 0000 | +0.26 | -0.25 | 0.50 | +1.01 | -0.98 | 1.98 | 36.8 |
| uts_or4_dio_x1 | 0001 | +7.71 | -7.88 | 15.59 | +8.24 | -8.07 | 16.31 | 126.7 |
| uts_or4_dio_x1 | 0010 | +7.71 | -7.88 | 15.59 | +8.24 | -8.07 | 16.31 | 126.7 |
| uts_or4_dio_x1 | 0011 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 0100 | +7.71 | -7.88 | 15.59 | +8.24 | -8.07 | 16.31 | 126.7 |
| uts_or4_dio_x1 | 0101 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 0110 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 0111 | +7.86 | -8.03 | 15.89 | +8.46 | -8.28 | 16.73 | 128.0 |
| uts_or4_dio_x1 | 1000 | +7.71 | -7.88 | 15.59 | +8.24 | -8.07 | 16.31 | 126.7 |
| uts_or4_dio_x1 | 1001 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 1010 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 1011 | +7.86 | -8.03 | 15.89 | +8.46 | -8.28 | 16.73 | 128.0 |
| uts_or4_dio_x1 | 1100 | +7.74 | -7.92 | 15.66 | +8.32 | -8.14 | 16.47 | 127.5 |
| uts_or4_dio_x1 | 1101 | +7.86 | -8.03 | 15.89 | +8.46 | -8.28 | 16.73 | 128.0 |
| uts_or4_dio_x1 | 1110 | +7.86 | -8.03 | 15.89 | +8.46 | -8.28 | 16.73 | 128.0 |
| uts_or4_dio_x1 | 1111 | +7.99 | -8.17 | 16.17 | +8.61 | -8.42 | 17.03 | 128.4 |

Beside the reference (section 4.5.2, Table 8): the largest peak-to-peak over the input combinations, diode-stacked over TSPC:

| | paper | ours, OR2 | ours, OR4 |
|---|---|---|---|
| supply bounce | 0.500 | 0.992 | 0.944 |
| ground bounce | 0.947 | 0.999 | 0.928 |
