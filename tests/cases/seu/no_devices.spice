* a cell whose subcircuit holds no MOS device
.subckt cell A Y VDD VDDL VSS
Cw0 Y VSS 1e-15
.ends cell
