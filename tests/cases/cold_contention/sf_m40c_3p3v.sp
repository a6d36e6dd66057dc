up-shifter pull-down contention probe, sf, -40 C, VDD 3.3 V, VDDL 1.08 V
.lib cornerMOShv.lib mos_sf
.lib cornerMOSlv.lib mos_sf
.temp -40
.param vdd=3.3 vddl=1.08 wn=2.0
.include shifter.inc
.end
