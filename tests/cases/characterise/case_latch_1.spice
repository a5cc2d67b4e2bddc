.subckt case_latch_1 D CK Q LACK VDD VSS
* input stage, transparent while CK is low
XM1 n1 D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM2 x CK n1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM3 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 x y n2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM5 n2 CK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* precharged stage
XM6 y CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM7 y x n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 n3 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 y qb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM10 y qb n4 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM11 n4 CK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* output stage, transparent while CK is high
XM12 qb y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM13 qb CK n5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM14 n5 y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM15 qb Q VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM16 qb Q VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM17 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM18 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* completion, LACK = CK & (D == Q)
XM19 db D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM20 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 m CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM22 p1 D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM23 p1 Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM24 m db p1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM25 m qb p1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XM26 m CK n6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM27 n6 D n7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 n7 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM29 n6 db n8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM30 n8 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM31 LACK m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM32 LACK m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
C1 Q VSS 0.5f
C2 LACK VSS 0.5f
.ends case_latch_1
