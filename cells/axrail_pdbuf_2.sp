* Pre-discharge clock buffer for a dual-rail select: S = D & CLK, SN = DN & CLK
.subckt axrail_pdbuf_2 D DN CLK S SN VDD VSS
*.PININFO D:I DN:I CLK:I S:O SN:O VDD:B VSS:B
*.FUNCTION S = D&CLK
*.FUNCTION SN = DN&CLK
* pair D DN
* pair n nbar
* pair m mbar
* pair S SN

* TRUE HALF
* NAND2 at unit strength, then an output inverter at twice the unit inverter for drive 2.
Xn1 n D m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn2 m CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp1 n D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp2 n CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn3 S n VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
Xp3 S n VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1

* COMPLEMENT HALF
Xn4 nbar DN mbar VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn5 mbar CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp4 nbar DN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xp5 nbar CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn6 SN nbar VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
Xp6 SN nbar VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
.ends
