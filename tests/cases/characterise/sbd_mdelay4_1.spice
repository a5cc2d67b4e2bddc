.subckt sbd_mdelay4_1 A Z VDD VSS
Xx1_MN0 x1_NB A x1_X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx1_MN1 x1_X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx1_MP0 x1_NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx1_MP1 x1_NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx1_MN2 N1 x1_NB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xx1_MP2 N1 x1_NB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
Xx2_MN0 x2_NB N1 x2_X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx2_MN1 x2_X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx2_MP0 x2_NB N1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx2_MP1 x2_NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx2_MN2 N2 x2_NB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xx2_MP2 N2 x2_NB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
Xx3_MN0 x3_NB N2 x3_X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx3_MN1 x3_X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
Xx3_MP0 x3_NB N2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx3_MP1 x3_NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xx3_MN2 N3 x3_NB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Xx3_MP2 N3 x3_NB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN0 N4B A X4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN1 X4 N3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 N4B A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMP1 N4B A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMP2 N4B N3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN2 Z N4B VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMN3 Z N4B VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMN4 Z N4B VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMN5 Z N4B VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMP3 Z N4B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP4 Z N4B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP5 Z N4B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP6 Z N4B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends
