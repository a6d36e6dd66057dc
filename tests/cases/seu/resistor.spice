* a device that is no MOS of the kit
.subckt cell A Y VDD VDDL VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD rhigh w=1u l=2u
.ends cell
