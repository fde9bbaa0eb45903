* NWell and substrate ties for the slice
.subckt axrail_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
