* uts_or4_conv_x1 -- conventional TSPC OR4, drive x1.  Schematic written apart from the layout.
* Stage 1: precharge PMOS MP1; four input branches, each input with its own footer
*   (MN1..MN4 with MN3A..MN3D), so every branch is a two-high stack into DN.
* Stage 2 (n-latch): X = !DN while CLK=1, held while CLK=0; clock device next to X.
.SUBCKT uts_or4_conv_x1 CLK A B C D X VDD VSS
*.PININFO CLK:I A:I B:I C:I D:I X:O VDD:B VSS:B
MP1  DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN1  DN  A   FA  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A FA  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN2  DN  B   FB  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B FB  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN6  DN  C   FC  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3C FC  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN7  DN  D   FD  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3D FD  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2  X   DN  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  X   CLK NL  VSS sg13_lv_nmos w=0.80u l=0.13u
MN5  NL  DN  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ENDS uts_or4_conv_x1
