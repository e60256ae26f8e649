* uts_or2_conv_x1 -- conventional TSPC OR2, drive x1.  Schematic written apart from the layout.
* Stage 1 (dynamic, precharged high while CLK=0, evaluates while CLK=1):
*   DN = !(A | B) during evaluation. The footer is split, one per input branch.
* Stage 2 (n-latch): X = !DN while CLK=1, held while CLK=0.
*   The clock device MN4 sits next to X so X is isolated from NL in precharge.
.SUBCKT uts_or2_conv_x1 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
MP1  DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN1  DN  A   FA  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A FA  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN2  DN  B   FB  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B FB  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2  X   DN  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  X   CLK NL  VSS sg13_lv_nmos w=0.80u l=0.13u
MN5  NL  DN  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ENDS uts_or2_conv_x1
