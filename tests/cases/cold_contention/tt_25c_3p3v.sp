up-shifter pull-down contention probe, tt, 25 C, VDD 3.3 V, VDDL 1.08 V
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=3.3 vddl=1.08 wn=2.0
.include shifter.inc
.end
