* SDMLp dual-rail precharged 2:1 mux whose pre-discharge network is symmetric in S and SN
.subckt axrail_sdmlps_1 Ip1 Ip2 Ip1N Ip2N S SN Out Outbar VDD VSS
*.PININFO Ip1:I Ip2:I Ip1N:I Ip2N:I S:I SN:I Out:O Outbar:O VDD:B VSS:B
* Out is the complement of the selected input, and both outputs are low while S and SN are low.
*.FUNCTION Out = (S&!Ip1)|(SN&!Ip2)
*.FUNCTION Outbar = (S&!Ip1N)|(SN&!Ip2N)
* pair Ip1 Ip1N
* pair Ip2 Ip2N
* pair x xbar
* pair p pbar
* pair q qbar
* pair Out Outbar
* pair S SN

* TRUE HALF
* Two pre-discharge stacks in opposite order, S over SN through p and SN over S through q, so an
* S evaluation and an SN evaluation charge the same internal nodes. Each stack device is 0.30 um,
* the narrowest finger that holds a contact, against the 0.50 um pair of axrail_sdmlp_1. make least-energy
* (axrail.studies.sweep, 27 candidates of pass 0.30 to 0.50 um, stack 0.30 to 0.50 um and inverter N 0.30 to 0.50 um)
* kept these sizes: every cheaper candidate evaluates slower at ss (doc/least_energy.md).
Xm1 x S Ip1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm2 x SN Ip2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm3 p S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm4 x SN p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm5 q SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm6 x S q VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm7 Out x VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xm8 Out x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* COMPLEMENT HALF
Xm9 xbar S Ip1N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm10 xbar SN Ip2N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
Xm11 pbar S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm12 xbar SN pbar VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm13 qbar SN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm14 xbar S qbar VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xm15 Outbar xbar VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xm16 Outbar xbar VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
