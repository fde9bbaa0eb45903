* Row fill, two sites
.subckt axrail_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ends
