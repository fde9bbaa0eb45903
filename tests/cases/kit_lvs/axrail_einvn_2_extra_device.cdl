* axrail_einvn_2 from views/cdl/axrail_einvn_2.cdl with Mn3 added beside Mn0, so the row cannot match
.SUBCKT axrail_einvn_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
Mn0 TE TE_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
Mp0 TE TE_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
Mp1 pz A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
Mp2 Z TE_B pz VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
Mn1 Z TE nz VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
Mn2 nz A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
Mn3 TE TE_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
