* a header without its temperature
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=3.3
.param vref=1.5
