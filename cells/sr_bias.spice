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
* The pull-up senses the core through xms2, so a core that stops with EN
* high (a supply dip) is kicked again. Once the core runs the pull-up's
* current flows into xms2 for good, so the stack is long: 0.3u/720u in all
* draws 26 to 64 nA over the corners and crossings.
xms1a  st1   vss   vdd   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1b  st2   vss   st1   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1c  st3   vss   st2   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1d  st4   vss   st3   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1e  st5   vss   st4   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1f  st6   vss   st5   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1g  st7   vss   st6   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xms1h  st8   vss   st7   vdd  sg13_hv_pmos  w=0.3u l=90u  ng=1
xmsen  st    enb   st8   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1   $ at the foot, so the stack rests at VDD and no node floats
xms2   st    vbn   vss   vss  sg13_hv_nmos  w=20u  l=4u   ng=2   $ core sense, four core currents against the pull-up's 64 nA at most
xms3   vbp   st    vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1
xmsoff st    enb   vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1   $ no kick while the core is clamped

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
cw_vbn  vbn  vss  60f
cw_vbp  vbp  vss  10f
cw_st   st   vss  5f
cw_enb  enb  vss  5f

.ends sr_bias
