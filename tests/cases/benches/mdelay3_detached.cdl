* Chain whose first stage has its A pin on another net

.SUBCKT sbd_mdelay_stage A I O VDD VSS
MN0 NB I X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 NB I VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 NB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN2 O NB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 O NB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS

.SUBCKT sbd_mdelay3_1 A Z VDD VSS
X2 A N1 N2 VDD VSS sbd_mdelay_stage
X1 B A N1 VDD VSS sbd_mdelay_stage

* LAST STAGE
MN0 N3B A X3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X3 N2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 N3B A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP1 N3B N2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN2 Z N3B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP2 Z N3B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS
