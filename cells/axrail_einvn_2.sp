* Tri-state inverter, Z = !A while TE_B is low, floating while it is high
.subckt axrail_einvn_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
*.FUNCTION Z = !A
*.THREESTATE Z = TE_B

* ENABLE INVERTER
Xn0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* OUTPUT STACK
* Drive 2: each stack device is twice the unit inverter's width, so it folds in two.
Xp1 pz A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
Xp2 Z TE_B pz VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
Xn1 Z TE nz VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
Xn2 nz A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
.ends
