.subckt nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
Xn1 Y A m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn2 m1 B m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn3 m2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp1 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp2 Y B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp3 Y C VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
