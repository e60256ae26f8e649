* uts_dffr_conv_x1 -- conventional TSPC D flip-flop with async active-low reset, x1.
* Schematic written apart from the layout.  Core as uts_dff_conv_x1; reset devices:
*   MPR1 (RN) pulls N1 high and MNR1 (RN) opens the stage-1 pull-down, so while RN=0
*     N1=1: N2 is discharged in every CLK-high phase.  If RN is released while CLK
*     is high, N2 is already low and cannot recharge before CLK falls, so QB stays
*     high and Q stays 0 until the next rising edge (as a static flop would).
*   MPR2 (RN) pulls QB high in every phase (QB is dynamic while CLK=0), and MNR2 (RN)
*     opens the QB pull-down stack, so there is no VDD-VSS path through stage 3.
*   In every state with RN=0 each pull-up that is on faces an open pull-down.
.SUBCKT uts_dffr_conv_x1 CLK D RN Q VDD VSS
*.PININFO CLK:I D:I RN:I Q:O VDD:B VSS:B
MP1  P1  D   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MPR1 N1  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MN1  NR1 D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNR1 N1  RN  NR1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPR2 QB  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.50u l=0.13u
MN5  N4  N2  N5  VSS sg13_lv_nmos w=0.50u l=0.13u
MNR2 N5  RN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dffr_conv_x1
