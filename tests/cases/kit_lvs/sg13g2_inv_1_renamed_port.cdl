* sg13g2_inv_1 from the kit's sg13g2_stdcell.cdl with port A renamed B, so only the port check fails
.SUBCKT sg13g2_inv_1 Y B VDD VSS
*.PININFO B:I Y:O VDD:B VSS:B
MN0 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
