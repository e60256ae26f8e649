* uts_and2_conv_x1 -- conventional footed domino AND2, drive x1. Schematic written apart from the layout.
* Precharge MP1 (CLK); series inputs MNA, MNB; footer MNF (CLK); static output
* inverter MP2/MN2. X = CLK & A & B; X is low while CLK is low. No keeper.
.SUBCKT uts_and2_conv_x1 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
MP1 DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNA DN  A   N1  VSS sg13_lv_nmos w=0.80u l=0.13u
MNB N1  B   NF  VSS sg13_lv_nmos w=0.80u l=0.13u
MNF NF  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2 X   DN  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 X   DN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS uts_and2_conv_x1
