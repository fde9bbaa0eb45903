* SDMLp dual-rail precharged 2:1 mux
.subckt axrail_sdmlp_1 Ip1 Ip2 Ip1N Ip2N S SN Out Outbar VDD VSS
*.PININFO Ip1:I Ip2:I Ip1N:I Ip2N:I S:I SN:I Out:O Outbar:O VDD:B VSS:B
* Out is the complement of the selected input, and both outputs are low while S and SN are low.
*.FUNCTION Out = (S&!Ip1)|(SN&!Ip2)
*.FUNCTION Outbar = (S&!Ip1N)|(SN&!Ip2N)
* pair Ip1 Ip1N
* pair Ip2 Ip2N
* pair x xbar
* pair p pbar
* pair Out Outbar
* pair S SN

* TRUE HALF
* Pass and pre-discharge devices at 0.50 um, the output inverter at 0.84 um P to 0.50 um N. make least-energy
* (axrail.studies.sweep, 27 candidates of pass 0.30 to 0.50 um, stack 0.30 to 0.50 um and inverter N 0.30 to 0.50 um)
* kept these: every smaller candidate evaluates or pre-discharges slower at ss (doc/least_energy.md).
Xm1 x S Ip1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm2 x SN Ip2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm3 p S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
Xm4 x SN p VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
Xm5 Out x VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xm6 Out x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* COMPLEMENT HALF
Xm7 xbar S Ip1N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm8 xbar SN Ip2N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm9 pbar S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
Xm10 xbar SN pbar VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
Xm11 Outbar xbar VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xm12 Outbar xbar VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
