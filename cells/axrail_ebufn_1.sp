* Tri-state buffer, Z = A while TE_B is low, floating while it is high
.subckt axrail_ebufn_1 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
*.FUNCTION Z = A
*.THREESTATE Z = TE_B

* INPUT AND ENABLE INVERTERS
Xn0 An A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp0 An A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn1 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp1 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* OUTPUT STACK
Xp2 pz An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp3 Z TE_B pz VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn2 Z TE nz VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn3 nz An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
