.SUBCKT guard_cutout_least VDD VDDL VSS
.ENDS
