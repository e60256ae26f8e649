# Critical charge of the storage nodes (use case 2)

Written by `make qcrit` (src/uvtspcslice/benches/qcrit.py, qcrit_report.py) from the Magic-extracted netlists. A double-exponential current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), tr = 5 ps, tf = 50 ps (spec [qcrit]: the project's choice, in the range bulk-CMOS single-event studies use; the last Qcrit column has tf = 150 ps), is injected at the node's extracted net 0.25 of the period after the edge that opens the phase (the inputs take their values in the phase 0.1 of the period after it): charge removed from a node at 1, added to a node at 0. Upset: an output (Q, X, the word lines, SO) differs from the Verilog model's value in Icarus at the next sampling point (the end of the phase). Qcrit is the least charge seen to upset, bisected in 8 rounds between 0 and 25.6 fC (0.1 fC); `> 25.6`: the bound does not upset. Each row is the least over the input settings in which the node holds that value in that phase (the setting is the last column, at the first corner). Floor: 1 fC (spec qcrit.floor_fc).

C: the extracted capacitance on the node's net (wire and coupling; the devices' gate and junction charge is in their models). Spacing: the least distance between the node's source/drain diffusion and that of another storage node of the same cell, read from the layout with klayout.db (verify/spacing.py); a multi-node upset needs two close. Clock phases: CLK high (evaluation, stage-1 hold) and CLK low. Inside the macro, the phase is the macro's CLK (the rows run on CLK, the predecoders on its inverse).

Run: `python -m uvtspcslice qcrit` (src/uvtspcslice/benches/qcrit.py), commit 34c935e, 2026-12-19 01:39 UTC.

## Summary

Least Qcrit of each cell (fC) and the node that has it.

| cell | tt | ss | tt 110 C | tt tf 150 ps |
|---|---|---|---|---|
| uts_dff_conv_x1 | 2.8 (N1=0) | 2.9 (N1=0) | 2.6 (N1=0) | 3.5 (N1=0) |
| uts_dff_dio_x1 | 2.9 (N1=0) | 3.1 (N1=0) | 2.7 (N1=0) | 3.7 (N1=0) |
| uts_dffr_conv_x1 | 3.6 (N2=1) | 3.5 (N2=1) | 3.5 (N1=0) | 4.3 (N2=1) |
| uts_dffr_dio_x1 | 3.9 (N1=0) | 3.7 (QB=0) | 3.7 (N1=0) | 4.5 (QB=0) |
| uts_dffs_conv_x1 | 3.8 (N1=0) | 4.2 (N1=0) | 3.6 (N1=0) | 4.9 (N1=0) |
| uts_dffs_dio_x1 | 4.0 (N1=0) | 4.6 (N1=0) | 3.8 (N1=0) | 5.3 (N1=0) |
| uts_dffe_conv_x1 | 3.5 (N2=1) | 3.3 (QB=0) | 3.4 (N2=1) | 4.0 (QB=0) |
| uts_dffe_dio_x1 | 3.5 (QB=0) | 3.3 (QB=0) | 3.5 (QB=0) | 4.0 (QB=0) |
| uts_sdffr_conv_x1 | 3.6 (N2=1) | 3.6 (N2=1) | 3.5 (N2=1) | 4.3 (N2=1) |
| uts_sdffr_dio_x1 | 3.9 (QB=0) | 3.7 (QB=0) | 3.8 (N1=0) | 4.5 (QB=0) |
| uts_or4_conv_x1 | 2.9 (X=1) | 2.7 (X=1) | 2.9 (X=1) | 3.1 (X=1) |
| uts_or4_dio_x1 | 2.9 (X=0) | 2.6 (X=0) | 2.9 (X=0) | 3.1 (X=0) |
| sg13g2_dfrbp_1 | 11.5 (net6=1) | 9.2 (net2=0) | - | 16.9 (net6=1) |
| uts_dec5to32_conv | 5.1 (predecoder DN1=1) | 5.1 (predecoder DN1=1) | 4.9 (predecoder DN1=1) | 5.5 (predecoder DN1=1) |
| uts_dec5to32_dio | 5.0 (row OR4 DN=1) | 3.7 (row OR4 DN=1) | 4.7 (row OR4 DN=1) | 6.0 (predecoder DN1=1) |

Conventional against diode-stacked (least Qcrit at the first corner, fC):

| flop | conv | dio | dio / conv |
|---|---|---|---|
| dff | 2.8 | 2.9 | 1.04 |
| dffr | 3.6 | 3.9 | 1.08 |
| dffs | 3.8 | 4.0 | 1.05 |
| dffe | 3.5 | 3.5 | 1.00 |
| sdffr | 3.6 | 3.9 | 1.08 |
| or4 | 2.9 | 2.9 | 1.00 |
| decoder macro | 5.1 | 5.0 | 0.98 |

The kit's static sg13g2_dfrbp_1, measured the same way, holds at least 11.5 fC.

## uts_dff_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 2.8 | 2.9 | 2.6 | 3.5 | 0.92 | 0.95 | N2 | D=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 0.92 | 0.95 | N2 | D=0 |
| N2 | 0 | CLK high | 4.1 | 4.1 | 4.1 | 5.0 | 1.17 | 0.21 | QB | D=0 then D=1 |
| N2 | 1 | CLK high | 3.4 | 3.4 | 3.3 | 4.1 | 1.17 | 0.21 | QB | D=1 then D=0 |
| QB | 0 | CLK low | 3.4 | 3.2 | 3.4 | 3.9 | 1.26 | 0.21 | N2 | D=1 then D=0 |
| QB | 1 | CLK low | 3.8 | 3.5 | 3.7 | 4.3 | 1.26 | 0.21 | N2 | D=0 |

## uts_dff_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 2.9 | 3.1 | 2.7 | 3.7 | 0.98 | 0.95 | N2 | D=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 0.98 | 0.95 | N2 | D=0 |
| N2 | 0 | CLK high | 4.7 | 4.6 | 4.6 | 5.6 | 1.90 | 0.95 | N1 | D=0 then D=1 |
| N2 | 1 | CLK high | 4.0 | 3.9 | 3.9 | 4.8 | 1.90 | 0.95 | N1 | D=1 then D=0 |
| QB | 0 | CLK low | 3.4 | 3.2 | 3.4 | 3.9 | 1.28 | 1.74 | N2 | D=1 then D=0 |
| QB | 1 | CLK low | 3.7 | 3.4 | 3.6 | 4.2 | 1.28 | 1.74 | N2 | D=0 |

## uts_dffr_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 3.7 | 3.8 | 3.5 | 4.7 | 1.04 | 0.95 | N2 | D=1 RN=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.04 | 0.95 | N2 | D=0 RN=1 |
| N2 | 0 | CLK high | 4.1 | 4.2 | 4.1 | 5.1 | 1.13 | 0.21 | QB | D=0 RN=1 then D=1 |
| N2 | 1 | CLK high | 3.6 | 3.5 | 3.5 | 4.3 | 1.13 | 0.21 | QB | D=1 RN=1 then D=0 |
| QB | 0 | CLK low | 3.9 | 3.7 | 3.9 | 4.5 | 1.52 | 0.21 | N2 | D=1 RN=1 then D=0 |
| QB | 1 | CLK low | 4.1 | 3.8 | 4.0 | 4.6 | 1.52 | 0.21 | N2 | D=0 RN=1 |

## uts_dffr_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 3.9 | 4.0 | 3.7 | 4.9 | 1.10 | 0.95 | N2 | D=1 RN=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.10 | 0.95 | N2 | D=0 RN=1 |
| N2 | 0 | CLK high | 4.7 | 4.8 | 4.7 | 5.8 | 1.89 | 0.95 | N1 | D=0 RN=1 then D=1 |
| N2 | 1 | CLK high | 4.2 | 4.2 | 4.0 | 5.0 | 1.89 | 0.95 | N1 | D=1 RN=1 then D=0 |
| QB | 0 | CLK low | 3.9 | 3.7 | 3.9 | 4.5 | 1.54 | 1.74 | N2 | D=1 RN=1 then D=0 |
| QB | 1 | CLK low | 4.0 | 3.7 | 4.0 | 4.6 | 1.54 | 1.74 | N2 | D=0 RN=1 |

## uts_dffs_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 3.8 | 4.2 | 3.6 | 4.9 | 1.19 | 0.68 | N2 | D=1 SN=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.19 | 0.68 | N2 | D=0 SN=1 |
| N2 | 0 | CLK high | 4.8 | 4.9 | 4.7 | 5.9 | 1.38 | 0.68 | N1 | D=0 SN=1 then D=1 |
| N2 | 1 | CLK high | 7.6 | 6.4 | 7.1 | 11.2 | 1.38 | 0.68 | N1 | D=1 SN=1 then D=0 |
| QB | 0 | CLK low | 4.9 | 4.6 | 5.0 | 5.6 | 1.75 | 0.69 | N2 | D=1 SN=1 then D=0 |
| QB | 1 | CLK low | 5.7 | 5.3 | 5.7 | 6.5 | 1.75 | 0.69 | N2 | D=0 SN=1 |

## uts_dffs_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 4.0 | 4.6 | 3.8 | 5.3 | 1.25 | 0.68 | N2 | D=1 SN=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.25 | 0.68 | N2 | D=0 SN=1 |
| N2 | 0 | CLK high | 5.2 | 5.3 | 5.1 | 6.5 | 1.95 | 0.68 | N1 | D=0 SN=1 then D=1 |
| N2 | 1 | CLK high | 8.1 | 6.9 | 7.6 | 11.7 | 1.95 | 0.68 | N1 | D=1 SN=1 then D=0 |
| QB | 0 | CLK low | 4.9 | 4.6 | 5.0 | 5.6 | 1.76 | 1.32 | N2 | D=1 SN=1 then D=0 |
| QB | 1 | CLK low | 5.7 | 5.3 | 5.6 | 6.5 | 1.76 | 1.32 | N2 | D=0 SN=1 |

## uts_dffe_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 4.2 | 4.3 | 3.9 | 5.2 | 1.47 | 1.50 | N2 | D=1 E=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.47 | 1.50 | N2 | D=0 E=1 then E=0 |
| N2 | 0 | CLK high | 4.1 | 4.1 | 4.0 | 5.0 | 1.14 | 0.21 | QB | D=0 E=1 then D=1 |
| N2 | 1 | CLK high | 3.5 | 3.5 | 3.4 | 4.3 | 1.14 | 0.21 | QB | D=1 E=1 then D=0 |
| QB | 0 | CLK low | 3.5 | 3.3 | 3.5 | 4.0 | 1.31 | 0.21 | N2 | D=1 E=1 then D=0 E=0 |
| QB | 1 | CLK low | 3.9 | 3.6 | 3.8 | 4.4 | 1.31 | 0.21 | N2 | D=0 E=1 then E=0 |
| Q | 0 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 1.56 | 0.64 | QB | D=0 E=1 then E=0 |
| Q | 1 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 1.56 | 0.64 | QB | D=1 E=1 then D=0 E=0 |
| Q | 0 | CLK low | > 25.6 | > 25.6 | - | > 25.6 | 1.56 | 0.64 | QB | D=0 E=1 then E=0 |
| Q | 1 | CLK low | > 25.6 | > 25.6 | - | > 25.6 | 1.56 | 0.64 | QB | D=1 E=1 then D=0 E=0 |

## uts_dffe_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 4.4 | 4.6 | 4.1 | 5.5 | 1.51 | 1.50 | N2 | D=1 E=1 then D=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.51 | 1.50 | N2 | D=0 E=1 then E=0 |
| N2 | 0 | CLK high | 4.6 | 4.6 | 4.5 | 5.6 | 1.80 | 1.50 | N1 | D=0 E=1 then D=1 |
| N2 | 1 | CLK high | 4.0 | 4.0 | 3.9 | 4.9 | 1.80 | 1.50 | N1 | D=1 E=1 then D=0 |
| QB | 0 | CLK low | 3.5 | 3.3 | 3.5 | 4.0 | 1.31 | 0.64 | Q | D=1 E=1 then D=0 E=0 |
| QB | 1 | CLK low | 3.8 | 3.6 | 3.7 | 4.4 | 1.31 | 0.64 | Q | D=0 E=1 then E=0 |
| Q | 0 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 1.74 | 0.64 | QB | D=0 E=1 then E=0 |
| Q | 1 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 1.74 | 0.64 | QB | D=1 E=1 then D=0 E=0 |
| Q | 0 | CLK low | > 25.6 | > 25.6 | - | > 25.6 | 1.74 | 0.64 | QB | D=0 E=1 then E=0 |
| Q | 1 | CLK low | > 25.6 | > 25.6 | - | > 25.6 | 1.74 | 0.64 | QB | D=1 E=1 then D=0 E=0 |

## uts_sdffr_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 3.9 | 3.9 | 3.6 | 4.8 | 1.15 | 1.67 | N2 | D=0 RN=1 SE=1 SI=1 then SE=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.15 | 1.67 | N2 | D=0 RN=1 SE=0 SI=0 |
| N2 | 0 | CLK high | 4.0 | 4.1 | 4.0 | 4.9 | 1.06 | 0.21 | QB | D=0 RN=1 SE=0 SI=0 then SE=1 SI=1 |
| N2 | 1 | CLK high | 3.6 | 3.6 | 3.5 | 4.3 | 1.06 | 0.21 | QB | D=0 RN=1 SE=1 SI=1 then SI=0 |
| QB | 0 | CLK low | 3.9 | 3.7 | 3.9 | 4.5 | 1.54 | 0.21 | N2 | D=0 RN=1 SE=1 SI=1 then SE=0 SI=0 |
| QB | 1 | CLK low | 4.1 | 3.8 | 4.0 | 4.7 | 1.54 | 0.21 | N2 | D=0 RN=1 SE=0 SI=0 |

## uts_sdffr_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 0 | CLK high | 4.1 | 4.1 | 3.8 | 5.1 | 1.24 | 1.67 | N2 | D=0 RN=1 SE=1 SI=1 then SE=0 |
| N1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.24 | 1.67 | N2 | D=0 RN=1 SE=0 SI=0 |
| N2 | 0 | CLK high | 4.6 | 4.6 | 4.5 | 5.6 | 1.74 | 1.67 | N1 | D=0 RN=1 SE=0 SI=0 then SE=1 SI=1 |
| N2 | 1 | CLK high | 4.1 | 4.1 | 4.0 | 5.0 | 1.74 | 1.67 | N1 | D=0 RN=1 SE=1 SI=1 then SI=0 |
| QB | 0 | CLK low | 3.9 | 3.7 | 3.9 | 4.5 | 1.53 | 1.74 | N2 | D=0 RN=1 SE=1 SI=1 then SE=0 SI=0 |
| QB | 1 | CLK low | 4.0 | 3.7 | 4.0 | 4.6 | 1.53 | 1.74 | N2 | D=0 RN=1 SE=0 SI=0 |

## uts_or4_conv_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| DN | 0 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.82 | 0.64 | X | A=0 B=0 C=0 D=1 |
| DN | 1 | CLK high | 6.1 | 5.8 | 6.0 | 7.0 | 1.82 | 0.64 | X | A=0 B=0 C=0 D=0 |
| X | 0 | CLK low | 3.2 | 3.0 | 3.2 | 3.4 | 0.49 | 0.64 | DN | A=0 B=0 C=0 D=0 |
| X | 1 | CLK low | 2.9 | 2.7 | 2.9 | 3.1 | 0.49 | 0.64 | DN | A=1 B=1 C=1 D=1 |

## uts_or4_dio_x1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| DN | 0 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 1.83 | 0.64 | X | A=0 B=0 C=0 D=1 |
| DN | 1 | CLK high | 5.4 | 5.2 | 5.2 | 6.2 | 1.83 | 0.64 | X | A=0 B=0 C=0 D=0 |
| X | 0 | CLK low | 2.9 | 2.6 | 2.9 | 3.1 | 0.53 | 0.64 | DN | A=0 B=0 C=0 D=0 |
| X | 1 | CLK low | 2.9 | 2.6 | 2.9 | 3.1 | 0.53 | 0.64 | DN | A=0 B=0 C=0 D=1 |

## sg13g2_dfrbp_1

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| net6 | 0 | CLK high | 12.8 | 10.1 | - | 20.0 | 1.58 | 0.23 | net4 | D=1 RESET_B=1 then D=0 |
| net6 | 1 | CLK high | 11.5 | 9.7 | - | 16.9 | 1.58 | 0.23 | net4 | D=0 RESET_B=1 then D=1 |
| net4 | 0 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 4.41 | 0.13 | net5 | D=0 RESET_B=1 |
| net4 | 1 | CLK high | > 25.6 | > 25.6 | - | > 25.6 | 4.41 | 0.13 | net5 | D=1 RESET_B=1 then D=0 |
| net5 | 0 | CLK low | 18.8 | 14.3 | - | > 25.6 | 1.81 | 0.13 | net4 | D=0 RESET_B=1 |
| net5 | 1 | CLK low | 14.1 | 11.1 | - | 19.2 | 1.81 | 0.13 | net4 | D=1 RESET_B=1 then D=0 |
| net2 | 0 | CLK low | 12.1 | 9.2 | - | 21.6 | 0.96 | 1.22 | net5 | D=1 RESET_B=1 then D=0 |
| net2 | 1 | CLK low | 15.2 | 16.8 | - | 23.5 | 0.96 | 1.22 | net5 | D=0 RESET_B=1 then D=1 |

## uts_dec5to32_conv

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| predecoder DN1 | 0 | CLK low | > 25.6 | - | > 25.6 | > 25.6 | 1.24 | 0.64 | YN1 | address 20 |
| predecoder DN1 | 1 | CLK low | 5.1 | 5.1 | 4.9 | 5.5 | 1.24 | 0.64 | YN1 | address 21 |
| predecoder YN1 | 0 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 23.69 | 0.64 | DN1 | address 21 |
| predecoder YN1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 23.69 | 0.64 | DN1 | address 20 |
| row OR4 DN | 0 | CLK high | > 25.6 | 17.2 | > 25.6 | > 25.6 | 1.92 | 0.64 | X | address 20 |
| row OR4 DN | 1 | CLK high | 6.1 | 5.6 | 5.9 | 7.6 | 1.92 | 0.64 | X | address 21 |
| row OR4 X | 0 | CLK low | 6.5 | 6.1 | 6.4 | 7.5 | 0.98 | 0.64 | DN | address 21 |
| row OR4 X | 1 | CLK low | 6.2 | 5.8 | 6.1 | 7.2 | 0.98 | 0.64 | DN | address 20 |

## uts_dec5to32_dio

| node | stored | phase | Qcrit tt (fC) | Qcrit ss (fC) | Qcrit tt 110 C (fC) | Qcrit tt tf 150 ps (fC) | C (fF) | spacing (um) | nearest | least at |
|---|---|---|---|---|---|---|---|---|---|---|
| predecoder DN1 | 0 | CLK low | > 25.6 | - | > 25.6 | > 25.6 | 1.44 | 0.64 | YN1 | address 20 |
| predecoder DN1 | 1 | CLK low | 5.5 | 5.4 | 5.2 | 6.0 | 1.44 | 0.64 | YN1 | address 21 |
| predecoder YN1 | 0 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 26.72 | 0.64 | DN1 | address 21 |
| predecoder YN1 | 1 | CLK high | > 25.6 | > 25.6 | > 25.6 | > 25.6 | 26.72 | 0.64 | DN1 | address 20 |
| row OR4 DN | 0 | CLK high | > 25.6 | - | > 25.6 | > 25.6 | 1.93 | 0.64 | X | address 20 |
| row OR4 DN | 1 | CLK high | 5.0 | 3.7 | 4.7 | 6.2 | 1.93 | 0.64 | X | address 21 |
| row OR4 X | 0 | CLK low | 6.2 | 5.7 | 6.1 | 7.1 | 1.05 | 0.64 | DN | address 21 |
| row OR4 X | 1 | CLK low | 6.2 | 5.7 | 6.1 | 7.2 | 1.05 | 0.64 | DN | address 20 |

## Nodes not at a logic level when struck

A `-` in a table: the column does not apply (a static node at the dynamic-node temperature), or in that column no setting had the node at that value at the strike time (between the logic levels, tolerances.logic_low_frac and logic_high_frac of VDD, or not yet there), so it held no such value to upset. Found between the levels:

- uts_dec5to32_conv, ss: predecoder DN1 (CLK low), address 20: node at 0.60 V
- uts_dec5to32_dio, ss: row OR4 DN (CLK high), address 20: node at 0.39 V

## Checks

- every Qcrit is at least the floor, 1 fC
