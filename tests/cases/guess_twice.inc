* guess case: two blocks, the second at the slow corner
.param guess_temp = 27

* guess tt typ 3.3 27
.if (guess_temp == 27 && abs(vdd - 3.3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.0780) < 1e-6 && abs(rsh_rppd - 260.0) < 1e-6)
.nodeset v(out)=1.501000
.nodeset v(xdut.sum)=1.500000
.nodeset v(xdut.xcore.xdac.t4n)=3.300000
.nodeset v(trim4)=0.000000
* guess tt typ 3.3 27
.elseif (guess_temp == -20 && abs(vdd - 3) < 1e-3 && abs(sg13g2_hv_nmos_mueo - 1.1670) < 1e-6 && abs(rsh_rppd - 286.0) < 1e-6)
.nodeset v(out)=1.499000
.nodeset v(xdut.sum)=1.498000
.endif
