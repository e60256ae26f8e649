* uts_dff_dio_x1 -- diode-stacked TSPC positive-edge D flip-flop, drive x1.  Schematic written apart from the layout.
* As uts_dff_conv_x1, with stage 2 replaced by the diode-stacked dynamic stage of
* uts_or2_dio_x1 (one input, N1):
*   TPP       precharge PMOS (CLK) on N2
*   TI        input NMOS (gate N1), N2 -> NN
*   TLN, TLP  diode pair NN -> NF: TLN NMOS G=D=NN, TLP PMOS S=NN G=D=NF (body VDD)
*   TEN       footer NMOS (CLK), NF -> VSS
*   TS1, TS2  stacked NMOS pair (CLK), NN -> NS -> VSS (full-swing evaluation)
.SUBCKT uts_dff_dio_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MP1  P1  D   VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MN1  N1  D   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MTPP N2  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTI  N2  N1  NN  VSS sg13_lv_nmos w=0.80u l=0.13u
MTLN NN  NN  NF  VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP NF  NF  NN  VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN NF  CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS1 NN  CLK NS  VSS sg13_lv_nmos w=0.80u l=0.13u
MTS2 NS  CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4  QB  N2  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN4  QB  CLK N4  VSS sg13_lv_nmos w=0.40u l=0.13u
MN5  N4  N2  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP5  Q   QB  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN6  Q   QB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS uts_dff_dio_x1
