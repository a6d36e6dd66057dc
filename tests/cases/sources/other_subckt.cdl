.SUBCKT other_subckt_x1 VDD VDDL VSS
.ENDS
