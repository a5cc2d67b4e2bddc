* SBD_ACK generalized C-element: ACK = RN & (LACK | ACK & (REQ | !PCDONE))

.SUBCKT sbd_ack_1 LACK REQ PCDONE RN ACK VDD VSS
*.PININFO LACK:I REQ:I PCDONE:I RN:I ACK:O VDD:B VSS:B

* PCDONE INVERTER
MN0 PCDN PCDONE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 PCDN PCDONE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* SET AND CLEAR STACK, Y = !ACK
MN1 Y RN N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 N1 LACK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y RN VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1

* HOLD AND RELEASE
* The ACK devices only hold Y where the other devices have taken it, so they are small.
MN3 N2 ACK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4 N1 REQ N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 N1 PCDN N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y LACK M VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 M ACK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP4 K REQ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 M PCDN K VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* OUTPUT
MN6 ACK Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 ACK Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
