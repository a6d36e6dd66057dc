* tap: ntap1 to VDD in the band and ptap1 to VSS, which LVS reads as wires
.SUBCKT tap VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
