.SUBCKT guard_width_one VDD VDDL VSS
.ENDS
