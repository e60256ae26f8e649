* uts_dffr_dio_x1 -- diode-stacked TSPC D flip-flop with async active-low reset, x1.
* Schematic written apart from the layout.  Core as uts_dff_dio_x1; reset devices:
*   MPR1 (RN) pulls N1 high and MNR1 (RN) opens the stage-1 pull-down, so while RN=0
*     N1=1: N2 is discharged in every CLK-high phase.  If RN is released while CLK
*     is high, N2 is already low and cannot recharge before CLK falls, so QB stays
*     high and Q stays 0 until the next rising edge (as a static flop would).
*   MPR2 (RN) pulls QB high in every phase (QB is dynamic while CLK=0), and MNR2 (RN)
*     opens the QB pull-down stack, so there is no VDD-VSS path through stage 3.
*   In every state with RN=0 each pull-up that is on faces an open pull-down.
* Stage 2 is the diode-stacked dynamic stage of uts_or2_dio_x1 (one input, N1):
*   TPP precharge PMOS (CLK) on N2; TI input NMOS (N1) N2 -> NN; diode pair NN -> NF
*   (TLN NMOS G=D=NN, TLP PMOS S=NN G=D=NF, body VDD); TEN footer (CLK) NF -> VSS;
*   TS1/TS2 stacked NMOS pair (CLK) NN -> NS -> VSS.
.SUBCKT uts_dffr_dio_x1 CLK D RN Q VDD VSS
*.PININFO CLK:I D:I RN:I Q:O VDD:B VSS:B
MP1  P1  D   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MPR1 N1  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MN1  NR1 D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNR1 N1  RN  NR1 VSS sg13_lv_nmos w=0.50u l=0.13u
MTPP N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTI  N2  N1  NN  VSS sg13_lv_nmos w=0.80u l=0.13u
MTLN NN  NN  NF  VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP NF  NF  NN  VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN NF  CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS1 NN  CLK NS  VSS sg13_lv_nmos w=0.80u l=0.13u
MTS2 NS  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPR2 QB  RN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.50u l=0.13u
MN5  N4  N2  N5  VSS sg13_lv_nmos w=0.50u l=0.13u
MNR2 N5  RN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dffr_dio_x1
