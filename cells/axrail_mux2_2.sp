* Static 2:1 mux at drive 2, X = S ? A1 : A0, as an AOI22 with an output inverter
.subckt axrail_mux2_2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
*.FUNCTION X = (A1&S)|(A0&!S)

* SELECT INVERTER
* Sized small: it drives one AOI gate pair only.
Xn0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp0 SN S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* AOI22, Y = !(A0.SN + A1.S)
* Two-high stacks at 0.74 um N and 1.12 um P, about the strength of a unit inverter.
Xn1 Y A0 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn2 n1 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn3 Y A1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn4 n2 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp1 p1 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp2 p1 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp3 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp4 Y S p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* OUTPUT INVERTER
* Twice the drive 1 output stage; it folds in two.
Xn5 X Y VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
Xp5 X Y VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
.ends
