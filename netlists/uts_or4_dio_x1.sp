* uts_or4_dio_x1 -- diode-stacked TSPC OR4, drive x1.  Schematic written apart from the layout.
* As uts_or2_dio_x1 (docs/or2.md) with four inputs into the common node NN.
.SUBCKT uts_or4_dio_x1 CLK A B C D X VDD VSS
*.PININFO CLK:I A:I B:I C:I D:I X:O VDD:B VSS:B
MTPP DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA  DN  A   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTB  DN  B   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTC  DN  C   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTD  DN  D   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN NN  NN  NF  VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP NF  NF  NN  VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN NF  CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS1 NN  CLK NS  VSS sg13_lv_nmos w=0.80u l=0.13u
MTS2 NS  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2  X   DN  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  X   CLK NL  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  NL  DN  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ENDS uts_or4_dio_x1
