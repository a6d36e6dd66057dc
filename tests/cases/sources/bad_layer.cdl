.SUBCKT bad_layer VDD VDDL VSS
.ENDS
