* Gated buffer: Z = A & EN

.SUBCKT case_gate_1 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP0 ZB A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP1 ZB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN0 ZB A X VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 X EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Z ZB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 Z ZB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
