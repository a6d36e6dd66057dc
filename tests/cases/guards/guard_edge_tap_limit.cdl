.SUBCKT guard_edge_tap_limit VDD VDDL VSS
.ENDS
