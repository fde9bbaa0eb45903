* Static 4:1 mux, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), as two AOI22 and an OAI22
.subckt axrail_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
*.FUNCTION X = (S1&((S0&A3)|(!S0&A2)))|(!S1&((S0&A1)|(!S0&A0)))
* Columns from left to right: S0's first inverter and the first AOI22, S1's inverter and the
* OAI22, S0's second inverter and the second AOI22. The order search on its own interleaves
* the two AOI22 and leaves an internal node of each across the other, which does not route.
*.ORDER Xn0/Xp0 Xn2/Xp2 Xn3/Xp3 Xn5/Xp5 Xn4/Xp4 Xn1/Xp1 Xn10/Xp10 Xn11/Xp11 Xn13/Xp13 Xn12/Xp12 Xn14/Xp14 Xn8/Xp8 Xn9/Xp9 Xn7/Xp7 Xn6/Xp6

* SELECT INVERTERS
* S0 has an inverter beside each AOI22, so neither S0n nor S0m crosses the cell.
Xn0 S0n S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp0 S0n S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn14 S0m S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp14 S0m S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn1 S1n S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
Xp1 S1n S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* FIRST STAGE, Y0n = !(A0.S0n + A1.S0) and Y1n = !(A2.S0m + A3.S0)
Xn2 Y0n A0 n0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn3 n0 S0n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn4 Y0n A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn5 n1 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp2 p0 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp3 p0 S0n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp4 Y0n A1 p0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp5 Y0n S0 p0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn6 Y1n A2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn7 n2 S0m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn8 Y1n A3 n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn9 n3 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp6 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp7 p1 S0m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp8 Y1n A3 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp9 Y1n S0 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* OUTPUT STAGE, X = !((Y0n + S1).(Y1n + S1n))
* Two-high stacks just under the largest fingers, which would leave no track for a gate contact.
Xn10 X Y0n n4 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xn11 X S1 n4 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xn12 n4 Y1n VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xn13 n4 S1n VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xp10 p2 Y0n VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
Xp11 X S1 p2 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
Xp12 p3 Y1n VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
Xp13 X S1n p3 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
.ends
