* lsdn_x1: Y = A, A on VDD (3.3 V), Y on VDDL (1.2 V)
* The thick first stage on VDDL takes the 3.3 V input; the thin keeper MK
* holds inner high while Y is low.
.SUBCKT lsdn_x1 A Y VDD VDDL VSS
*.PININFO A:I Y:O VDD:B VDDL:B VSS:B
MP0 inner A VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=3 m=1
MN0 inner A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=4 m=1
MK inner Y VDDL VDDL sg13_lv_pmos w=1.5u l=0.13u ng=5 m=1
MP1 Y inner VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=4 m=1
MN1 Y inner VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ENDS
