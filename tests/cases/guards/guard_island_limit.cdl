.SUBCKT guard_island_limit VDD VDDL VSS
.ENDS
