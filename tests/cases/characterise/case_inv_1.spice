.subckt case_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
C0 Y VSS 0.2f
.ends case_inv_1
