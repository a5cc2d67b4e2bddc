* SBD_PC generalized C-element: PC = RN & !ACK & (REQ | PC)

.SUBCKT sbd_pc_1 REQ ACK RN PC VDD VSS
*.PININFO REQ:I ACK:I RN:I PC:O VDD:B VSS:B

* ACK INVERTER
MN0 ACKN ACK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 ACKN ACK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* SET AND CLEAR NETWORK, Y = !PC
MN1 Y RN N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 N1 ACKN N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 N2 REQ VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4 N2 PC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 Y RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP2 Y ACKN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP3 P1 REQ VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP4 Y PC P1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* OUTPUT, TWO FINGERS
MN5 PC Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MN6 PC Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP5 PC Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP6 PC Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS
