* lsup_x1 without its VDDL port
.subckt lsup_x1 A Y VDD VSS
.ends lsup_x1
