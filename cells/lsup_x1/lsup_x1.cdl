* lsup_x1: Y = A, A on VDDL (1.2 V), Y on VDD (3.3 V)
* q_n is pulled low by A and q by a_n; the thick PMOS pair restores the high
* node and the thick NMOS keeper pair holds the low node while VDDL is off.
.SUBCKT lsup_x1 A Y VDD VDDL VSS
*.PININFO A:I Y:O VDD:B VDDL:B VSS:B
MP0 a_n A VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN0 a_n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN1 q_n A VSS VSS sg13_hv_nmos w=5.2u l=0.45u ng=2 m=1
MN2 q a_n VSS VSS sg13_hv_nmos w=5.2u l=0.45u ng=2 m=1
MP1 q_n q VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=2 m=1
MP2 q q_n VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=2 m=1
MK1 q q_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MK2 q_n q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MP3 Y q_n VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
MN3 Y q_n VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=3 m=1
.ENDS
