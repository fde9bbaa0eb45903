* Constant outputs, HI high and LO low, with no gate tied straight to a rail
.subckt axrail_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
*.FUNCTION HI = 1
*.FUNCTION LO = 0
* Each output holds the other device's gate, so the pair settles with HI high and LO low.
Xp HI LO VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
Xn LO HI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
