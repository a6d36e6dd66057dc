.SUBCKT port_not_drawn A VDD VDDL VSS
.ENDS
