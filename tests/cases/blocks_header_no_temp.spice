* a header without its temperature
.lib /kit/models/cornerMOShv.lib mos_tt
.param vdd=3.3
.param vref=1.5
