.SUBCKT guard_ring_limit VDD VDDL VSS
.ENDS
