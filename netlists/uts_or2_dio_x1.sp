* uts_or2_dio_x1 -- diode-stacked TSPC OR2, drive x1.  Schematic written apart from the layout.
* Our reading of the reference's Fig. 7 for SG13G2 at 1.2 V (docs/or2_dio.md):
*   TPP       precharge PMOS (CLK)
*   TA, TB    input NMOS, DN -> NN
*   TLN, TLP  diode pair between NN and the footer node NF: TLN diode-connected NMOS
*             (G=D=NN), TLP diode-connected PMOS (S=NN, G=D=NF)
*   TEN       footer NMOS (CLK), NF -> VSS
*   TS1, TS2  stacked NMOS pair (CLK), NN -> NS -> VSS: the full-swing evaluation path
*   MP2, MN4, MN5  n-latch as in the conventional cell
* The diode path alone leaves DN a threshold above ground at the slow corner, so the
* clocked TS1/TS2 stack completes the discharge; in idle (CLK low) every path from
* DN to VSS holds two or more off devices.
.SUBCKT uts_or2_dio_x1 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
MTPP DN  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA  DN  A   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTB  DN  B   NN  VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN NN  NN  NF  VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP NF  NF  NN  VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN NF  CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS1 NN  CLK NS  VSS sg13_lv_nmos w=0.80u l=0.13u
MTS2 NS  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2  X   DN  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  X   CLK NL  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  NL  DN  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ENDS uts_or2_dio_x1
