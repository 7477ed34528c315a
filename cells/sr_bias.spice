* ----------------------------------------------------------------------
* sr_bias.spice  -  beta-multiplier bias with start-up
* ----------------------------------------------------------------------
.subckt sr_bias vdd vss ibtia ibbuf ibdac ibmir ibinc ibin1 ibin2 ibin3 ibin4
+ ibin5 ibin6 ibin7 ibin8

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
* The pull-up stack draws 0.63 to 1.54 uA for good over the corners, under what
* xms2 sinks, so xms3 is off once the core runs. Weaker pull-ups stalled the
* channel's operating point (design failures, note 10).
xms1a  st1   vss   vdd   vdd  sg13_hv_pmos  w=0.3u l=10u  ng=1
xms1b  st2   vss   st1   vdd  sg13_hv_pmos  w=0.3u l=10u  ng=1
xms1c  st    vss   st2   vdd  sg13_hv_pmos  w=0.3u l=10u  ng=1
xms2   st    vbn   vss   vss  sg13_hv_nmos  w=20u  l=4u   ng=2
xms3   vbp   st    vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1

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
cw_vbn  vbn  vss  60f
cw_vbp  vbp  vss  10f
cw_st   st   vss  5f

.ends sr_bias
