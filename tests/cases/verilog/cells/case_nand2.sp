* Two-input NAND with no devices, the subject of the small Liberty cases
.subckt case_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A&B)
.ends
