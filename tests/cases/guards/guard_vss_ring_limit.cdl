.SUBCKT guard_vss_ring_limit VDD VDDL VSS
.ENDS
