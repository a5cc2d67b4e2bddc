* SBD_PC generalized C-element: PC = RN & !ACK & (REQ | PC)

.SUBCKT sbd_pc_1 REQ ACK RN PC VDD VSS
*.PININFO REQ:I ACK:I RN:I PC:O VDD:B VSS:B

* ACK INVERTER
MN0 ACKN ACK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 ACKN ACK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1

* SET AND CLEAR NETWORK, Y = !PC
* REQ and PC sit next to Y, so N1 and N2 are already low when REQ rises.
MN1 N2 ACKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 N1 RN N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y REQ N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y PC N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y ACKN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2 Y RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* HOLDING PULL-UP, ONLY KEEPS Y HIGH WHILE REQ AND PC ARE LOW
MP3 P1 REQ VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP4 Y PC P1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* OUTPUT
MN5 PC Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 PC Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
