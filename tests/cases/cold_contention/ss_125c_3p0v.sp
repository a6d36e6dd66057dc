up-shifter pull-down contention probe, ss, 125 C, VDD 3.0 V, VDDL 1.08 V
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=3.0 vddl=1.08 wn=2.0
.include shifter.inc
.end
