.SUBCKT guard_edge_tap_one_contact VDD VDDL VSS
.ENDS
