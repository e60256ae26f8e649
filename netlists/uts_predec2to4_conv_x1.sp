* uts_predec2to4_conv_x1 -- 2-to-4 predecoder slice, conventional TSPC. Schematic written apart from the layout.
* YNi is low when A1A0 = i:  YN0 = A1|A0, YN1 = A1|!A0, YN2 = !A1|A0, YN3 = !A1|!A0.
* Two static inverters make A0N, A1N; four conventional TSPC OR2 stages (as in
* uts_or2_conv_x1: precharge MP1, split footers MN3A/MN3B, n-latch MP2/MN4/MN5) make
* the lines. Stage k has dynamic node DNk, footer nodes FAk/FBk, latch node NLk.
.SUBCKT uts_predec2to4_conv_x1 CLK A0 A1 YN0 YN1 YN2 YN3 VDD VSS
*.PININFO CLK:I A0:I A1:I YN0:O YN1:O YN2:O YN3:O VDD:B VSS:B
* inverters
MI0N A0N A0  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI0P A0N A0  VDD VDD sg13_lv_pmos w=1.10u l=0.13u
MI1N A1N A1  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MI1P A1N A1  VDD VDD sg13_lv_pmos w=1.10u l=0.13u
* YN0 = A1 | A0
MP10  DN0 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN10  DN0 A1  FA0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A0 FA0 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN20  DN0 A0  FB0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B0 FB0 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP20  YN0 DN0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN40  YN0 CLK NL0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN50  NL0 DN0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN1 = A1 | A0N
MP11  DN1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN11  DN1 A1  FA1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A1 FA1 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN21  DN1 A0N FB1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B1 FB1 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP21  YN1 DN1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN41  YN1 CLK NL1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN51  NL1 DN1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN2 = A1N | A0
MP12  DN2 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN12  DN2 A1N FA2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A2 FA2 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN22  DN2 A0  FB2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B2 FB2 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP22  YN2 DN2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN42  YN2 CLK NL2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN52  NL2 DN2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* YN3 = A1N | A0N
MP13  DN3 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN13  DN3 A1N FA3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3A3 FA3 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN23  DN3 A0N FB3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3B3 FB3 CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP23  YN3 DN3 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MN43  YN3 CLK NL3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN53  NL3 DN3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ENDS uts_predec2to4_conv_x1
