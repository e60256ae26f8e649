* uts_dffe_dio_x1 -- diode-stacked TSPC D flip-flop with enable, x1.
* Front end: a transmission-gate 2:1 mux DM = E ? D : Q (Q fed back), with the
* select inverter EB = !E; DM drives stage 1.  Core as uts_dff_dio_x1.
* Stage 2 is the diode-stacked dynamic stage of uts_or2_dio_x1 (one input, N1):
*   TPP precharge PMOS (CLK) on N2; TI input NMOS (N1) N2 -> NN; diode pair NN -> NF
*   (TLN NMOS G=D=NN, TLP PMOS S=NN G=D=NF, body VDD); TEN footer (CLK) NF -> VSS;
*   TS1/TS2 stacked NMOS pair (CLK) NN -> NS -> VSS.
.SUBCKT uts_dffe_dio_x1 CLK D E Q VDD VSS
*.PININFO CLK:I D:I E:I Q:O VDD:B VSS:B
MPE  EB  E   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MNE  EB  E   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MNT1 DM  E   D   VSS sg13_lv_nmos w=0.40u l=0.13u
MPT1 DM  EB  D   VDD sg13_lv_pmos w=0.50u l=0.13u
MNT2 DM  EB  Q   VSS sg13_lv_nmos w=0.40u l=0.13u
MPT2 DM  E   Q   VDD sg13_lv_pmos w=0.50u l=0.13u
MP1  P1  DM  VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2  N1  CLK P1  VDD sg13_lv_pmos w=0.78u l=0.13u
MN1  N1  DM  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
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
.ENDS uts_dffe_dio_x1
