.SUBCKT pin_not_port VDD VDDL VSS
.ENDS
