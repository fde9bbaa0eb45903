* Buffer, X = A
.subckt axrail_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
*.FUNCTION X = A

* INPUT STAGE
Xn0 An A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp0 An A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* OUTPUT STAGE
Xn1 X An VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp1 X An VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
