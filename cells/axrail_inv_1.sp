* Inverter, Y = !A
.subckt axrail_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.FUNCTION Y = !A
* P at 1.5 times N for rise and fall of about equal speed.
Xn Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
