* uts_and2_dio_x1 -- footed-diode domino AND2, drive x1. Schematic written apart from the layout.
* As uts_and2_conv_x1, with the footer's source NX tied to VSS through the diode M6
* (G = D = NX, the reference paper's footed diode) in parallel with the clocked M7,
* which restores full swing during evaluation (docs/domino.md).
.SUBCKT uts_and2_dio_x1 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
MP1 DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNA DN  A   N1  VSS sg13_lv_nmos w=0.80u l=0.13u
MNB N1  B   NF  VSS sg13_lv_nmos w=0.80u l=0.13u
MNF NF  CLK NX  VSS sg13_lv_nmos w=0.80u l=0.13u
MN7 NX  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN6 NX  NX  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP2 X   DN  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 X   DN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS uts_and2_dio_x1
