.SUBCKT guard_nmos_limit VDD VDDL VSS
.ENDS
