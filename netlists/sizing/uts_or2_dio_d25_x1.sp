* uts_or2_dio_d25_x1 -- the diode-stacked TSPC OR2 with its diode pair TLN/TLP at 2.5x the
* library cell's 0.40 um (the footer TEN's width), for the diode-sizing sweep
* (benches/diode_sizing.py). A schematic written apart from the layout, from
* netlists/uts_or2_dio_x1.sp: every other device as there.
* TLN and TLP are 1.00 um each, as two fingers of 0.50 um in parallel (one finger holds
* neither in the cell's bands: the generator draws the pair in two, in a 13-site cell).
.SUBCKT uts_or2_dio_d25_x1 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
MTPP DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA  DN  A   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTB  DN  B   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN1 NN NN  NF  VSS sg13_lv_nmos w=0.50u l=0.13u
MTLN2 NN NN  NF  VSS sg13_lv_nmos w=0.50u l=0.13u
MTLP1 NF NF  NN  VDD sg13_lv_pmos w=0.50u l=0.13u
MTLP2 NF NF  NN  VDD sg13_lv_pmos w=0.50u l=0.13u
MTEN NF  CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS1 NN  CLK NS  VSS sg13_lv_nmos w=0.80u l=0.13u
MTS2 NS  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2  X   DN  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  X   CLK NL  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  NL  DN  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ENDS uts_or2_dio_d25_x1
