* Two-input NAND, Y = !(A & B)
.subckt axrail_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A&B)
* The series NMOS are wider than the inverter's, each still one finger.
Xn0 Y A n0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn1 n0 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp0 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
Xp1 Y B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
