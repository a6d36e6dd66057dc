.SUBCKT lsdn_x1_floorplan VDD VDDL VSS
.ENDS
