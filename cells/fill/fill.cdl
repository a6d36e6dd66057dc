* fill: rails, VDDL rail, band and ThickGateOx only
.SUBCKT fill VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
