* a made-up cell for the strike bench's netlist reader
.subckt cell A Y VDD VDDL VSS
X0 mid A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 mid A VDD VDD sg13_hv_pmos w=1u l=0.45u
X2 low A VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 high A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
X4 Y mid VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 Y mid VDD VDD sg13_hv_pmos w=1u l=0.45u
Cw0 mid VSS 1e-15
.ends cell
