* isolo_x1: Y = A & !ISO, A and ISO on VDD (3.3 V), Y on VDD
* ISO high pulls iso_n low, which cuts the NAND's NMOS stack at its foot and
* holds nand high through MP2, so Y is clamped low at any level of A.
.SUBCKT isolo_x1 A ISO Y VDD VDDL VSS
*.PININFO A:I ISO:I Y:O VDD:B VDDL:B VSS:B
MP0 iso_n ISO VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN0 iso_n ISO VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP1 nand A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MP2 nand iso_n VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN1 nand A stack VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MN2 stack iso_n VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP3 Y nand VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN3 Y nand VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
.ENDS
