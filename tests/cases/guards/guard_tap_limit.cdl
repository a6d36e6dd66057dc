.SUBCKT guard_tap_limit VDD VDDL VSS
.ENDS
