.subckt pair_nand A AN E Y YN VDD VSS
*.PININFO A:I AN:I E:I Y:O YN:O VDD:B VSS:B
* pair A AN
* pair m mbar
* pair Y YN
Xn1 Y A m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn2 m E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp1 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp2 Y E VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn3 YN AN mbar VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn4 mbar E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp3 YN AN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp4 YN E VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
