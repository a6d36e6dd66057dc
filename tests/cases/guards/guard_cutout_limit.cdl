.SUBCKT guard_cutout_limit VDD VDDL VSS
.ENDS
