* a device line cut short
.subckt cell A Y VDD VDDL VSS
X0 Y A VSS
.ends cell
