* ----------------------------------------------------------------------
* sr_bias.spice  -  beta-multiplier bias with start-up
* ----------------------------------------------------------------------
.subckt sr_bias vdd vss ibtia ibbuf ibdac ibmir ibinc ibin1 ibin2 ibin3 ibin4
+ ibin5 ibin6 ibin7 ibin8 en

* ----------------------------------------------------------------------
* core
* ----------------------------------------------------------------------
* weak inversion, I = n UT ln(8) / R, about 1 uA
xmn1   vbn   vbn   vss   vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2a  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1   $ eight units of mn1 for ln(8)
xmn2b  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2c  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2d  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2e  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2f  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2g  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmn2h  vbp   vbn   nr    vss  sg13_hv_nmos  w=10u  l=4u   ng=1
xmp1   vbn   vbp   vdd   vdd  sg13_hv_pmos  w=2u   l=8u   ng=1   $ long, low supply sensitivity
xmp2   vbp   vbp   vdd   vdd  sg13_hv_pmos  w=2u   l=8u   ng=1

* degeneration, three rppd segments of the Rf kind
xr1    nr    nr1   vss  rppd  w=1u  l=97u
xr2    nr1   nr2   vss  rppd  w=1u  l=97u
xr3    nr2   vss   vss  rppd  w=1u  l=97u

* ----------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------
* A copy of the core current holds alive near VDD while the core runs,
* against a leak of 25 to 62 nA, which is all the start-up draws then. A
* dead core lets the leak pull alive low, and the kick pull-up, strong as
* it must be while ngspice's gmin stepping loads every node, turns on.
xmsc   alive vbp   vdd   vdd  sg13_hv_pmos  w=2u   l=8u   ng=1   $ one core current
xmsl   alive vss   vss   vdd  sg13_hv_pmos  w=0.3u l=720u ng=1   $ leak; one device, so no inner node floats
xmsp   st0   alive vdd   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1
xmsen  st    enb   st0   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1   $ opens the kick with EN low
xms2   st    vbn   vss   vss  sg13_hv_nmos  w=20u  l=4u   ng=2   $ holds the kick node low while the core runs
xms3   vbp   st    vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1
xmsoff st    enb   vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1
xmsal  alive enb   vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1   $ alive low in power-down, so EN rising kicks at once

* ----------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------
xpinv  enb   en    vdd   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1
xninv  enb   en    vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1
xmpdp  vbp   en    vdd   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1
xmpdn  vbn   enb   vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1

* ----------------------------------------------------------------------
* outputs, current sunk from each block
* ----------------------------------------------------------------------
xmo1   ibtia vbn   vss   vss  sg13_hv_nmos  w=8.5u l=4u   ng=1
xmo2   ibbuf vbn   vss   vss  sg13_hv_nmos  w=8.5u l=4u   ng=1
xmo3   ibdac vbn   vss   vss  sg13_hv_nmos  w=8.5u l=4u   ng=1
xmo4   ibmir vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi1   ibin1 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi2   ibin2 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi3   ibin3 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi4   ibin4 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi5   ibin5 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi6   ibin6 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi7   ibin7 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmi8   ibin8 vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1
xmic   ibinc vbn   vss   vss  sg13_hv_nmos  w=4.25u l=4u   ng=1

* ----------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------
cw_vbn    vbn    vss  60f
cw_nr     nr     vss  2f
cw_nr1    nr1    vss  2f
cw_nr2    nr2    vss  2f
cw_vbp    vbp    vss  10f
cw_st     st     vss  5f
cw_alive  alive  vss  5f
cw_enb    enb    vss  5f

.ends sr_bias
