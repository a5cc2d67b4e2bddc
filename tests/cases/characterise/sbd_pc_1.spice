.subckt sbd_pc_1 REQ ACK RN PC VDD VSS
XMN0 ACKN ACK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP0 ACKN ACK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 Y RN N1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 N1 ACKN N2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 N2 REQ VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 N2 PC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 Y RN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMP2 Y ACKN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMP3 P1 REQ VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP4 Y PC P1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN5 PC Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMN6 PC Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMP5 PC Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP6 PC Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ends
