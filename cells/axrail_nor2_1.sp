* Two-input NOR, Y = !(A | B)
.subckt axrail_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A|B)
* The series PMOS are as wide as one finger allows.
Xn0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn1 Y B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp0 Y A p0 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
Xp1 p0 B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
.ends
