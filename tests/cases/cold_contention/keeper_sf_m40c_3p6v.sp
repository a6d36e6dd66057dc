keeper up-shifter pull-down contention probe, sf, -40 C, VDD 3.6 V, VDDL 1.08 V
.lib cornerMOShv.lib mos_sf
.lib cornerMOSlv.lib mos_sf
.temp -40
.param vdd=3.6 vddl=1.08 wn=2.0
.include keeper.inc
.end
