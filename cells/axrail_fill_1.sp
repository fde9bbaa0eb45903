* Row fill, one site
.subckt axrail_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends
