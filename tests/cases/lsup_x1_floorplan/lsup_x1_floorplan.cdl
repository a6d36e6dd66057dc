.SUBCKT lsup_x1_floorplan VDD VDDL VSS
.ENDS
