* uts_predec2to4_dio_x1 -- 2-to-4 predecoder slice, diode-stacked TSPC. Schematic written apart from the layout.
* YNi is low when A1A0 = i:  YN0 = A1|A0, YN1 = A1|!A0, YN2 = !A1|A0, YN3 = !A1|!A0.
* Two static inverters make A0N, A1N; four diode-stacked TSPC OR2 stages as in
* uts_or2_dio_x1 (precharge TPP, inputs TA/TB into NN, diode pair TLN/TLP between NN
* and the footer node NF, footer TEN, stacked pair TS1/TS2, n-latch MP2/MN4/MN5).
* Stage k has nodes DNk, NNk, NFk, NSk, NLk.
.SUBCKT uts_predec2to4_dio_x1 CLK A0 A1 YN0 YN1 YN2 YN3 VDD VSS
*.PININFO CLK:I A0:I A1:I YN0:O YN1:O YN2:O YN3:O VDD:B VSS:B
* inverters
MI0N A0N A0  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI0P A0N A0  VDD VDD sg13_lv_pmos w=1.10u l=0.13u
MI1N A1N A1  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI1P A1N A1  VDD VDD sg13_lv_pmos w=1.10u l=0.13u
* YN0 = A1 | A0
MTPP0 DN0 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA0  DN0 A1  NN0 VSS sg13_lv_nmos w=0.70u l=0.13u
MTB0  DN0 A0  NN0 VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN0 NN0 NN0 NF0 VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP0 NF0 NF0 NN0 VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN0 NF0 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS10 NN0 CLK NS0 VSS sg13_lv_nmos w=0.80u l=0.13u
MTS20 NS0 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP20  YN0 DN0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN40  YN0 CLK NL0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN50  NL0 DN0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN1 = A1 | A0N
MTPP1 DN1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA1  DN1 A1  NN1 VSS sg13_lv_nmos w=0.70u l=0.13u
MTB1  DN1 A0N NN1 VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN1 NN1 NN1 NF1 VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP1 NF1 NF1 NN1 VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN1 NF1 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS11 NN1 CLK NS1 VSS sg13_lv_nmos w=0.80u l=0.13u
MTS21 NS1 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP21  YN1 DN1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN41  YN1 CLK NL1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN51  NL1 DN1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN2 = A1N | A0
MTPP2 DN2 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA2  DN2 A1N NN2 VSS sg13_lv_nmos w=0.70u l=0.13u
MTB2  DN2 A0  NN2 VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN2 NN2 NN2 NF2 VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP2 NF2 NF2 NN2 VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN2 NF2 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS12 NN2 CLK NS2 VSS sg13_lv_nmos w=0.80u l=0.13u
MTS22 NS2 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP22  YN2 DN2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN42  YN2 CLK NL2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN52  NL2 DN2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN3 = A1N | A0N
MTPP3 DN3 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MTA3  DN3 A1N NN3 VSS sg13_lv_nmos w=0.70u l=0.13u
MTB3  DN3 A0N NN3 VSS sg13_lv_nmos w=0.70u l=0.13u
MTLN3 NN3 NN3 NF3 VSS sg13_lv_nmos w=0.40u l=0.13u
MTLP3 NF3 NF3 NN3 VDD sg13_lv_pmos w=0.40u l=0.13u
MTEN3 NF3 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MTS13 NN3 CLK NS3 VSS sg13_lv_nmos w=0.80u l=0.13u
MTS23 NS3 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP23  YN3 DN3 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN43  YN3 CLK NL3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN53  NL3 DN3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ENDS uts_predec2to4_dio_x1
