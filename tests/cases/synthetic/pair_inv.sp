.subckt pair_inv A AN Y YN VDD VSS
*.PININFO A:I AN:I Y:O YN:O VDD:B VSS:B
* pair A AN
* pair Y YN
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp1 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
Xn2 YN AN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp2 YN AN VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
