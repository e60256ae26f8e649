* uts_dffs_conv_x1 -- conventional TSPC D flip-flop with async active-low set, x1.
* Schematic written apart from the layout.  Core as uts_dff_conv_x1; set devices:
*   MPI/MNI   select inverter S = !SN
*   MNS1 (S) pulls N1 low and MPS1 (S) opens the stage-1 pull-up (3-high PMOS stack):
*     while SN=0, N1=0 in every phase, so the stage-2 pull-down stays off.
*   MNS3 (S) pulls QB low in every phase (QB is dynamic while CLK=0), and MPS3 (S)
*     opens QB's pull-up, so there is no VDD-VSS path through stage 3.
*   MPK (gate QB) is a small keeper from VDD to N2: with QB forced low it holds N2 high
*     (N2 is otherwise dynamic while CLK=1, and may have been discharged before SN fell).
*     If SN is released while CLK is high, N2 stays high (N1 is low and cannot rise
*     before CLK falls), so QB stays low and Q stays 1 until the next rising edge.
*     In normal operation QB=0 only when N2 should be high, so MPK agrees with stage 2;
*     at a falling N2 it is overpowered by MN2/MN3 until QB rises and turns it off.
.SUBCKT uts_dffs_conv_x1 CLK D SN Q VDD VSS
*.PININFO CLK:I D:I SN:I Q:O VDD:B VSS:B
MPI  S   SN  VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNI  S   SN  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MPS1 PS  S   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP1  P1  D   PS  VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MN1  N1  D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNS1 N1  S   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP3  N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN2  N2  N1  N3  VSS sg13_lv_nmos w=0.80u l=0.13u
MN3  N3  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MPK  N2  QB  VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MP4  PQ  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPS3 QB  S   PQ  VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  N4  N2  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MNS3 QB  S   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dffs_conv_x1
