* MDelay, four fast-reset stages: Z rises four stages after A, falls about one stage after A

.SUBCKT sbd_mdelay_stage A I O VDD VSS
*.PININFO A:I I:I O:O VDD:B VSS:B
MN0 NB I X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 NB I VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN2 O NB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 O NB VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS

.SUBCKT sbd_mdelay4_1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
X1 A A N1 VDD VSS sbd_mdelay_stage
X2 A N1 N2 VDD VSS sbd_mdelay_stage
X3 A N2 N3 VDD VSS sbd_mdelay_stage

* LAST STAGE, STRONG RESET PULL-UP AND OUTPUT PULL-DOWN
MN0 N4B N3 X4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X4 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 N4B N3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 N4B A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP2 N4B A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN2 Z N4B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 Z N4B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Z N4B VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP4 Z N4B VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS
