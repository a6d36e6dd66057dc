* inv_x1: Y = !A on VDD, thick-oxide devices
.SUBCKT inv_x1 A Y VDD VDDL VSS
*.PININFO A:I Y:O VDD:B VDDL:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
.ENDS
