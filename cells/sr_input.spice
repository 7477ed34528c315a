* ----------------------------------------------------------------------
* sr_input.spice  -  regulated-cascode pixel input stage
* ----------------------------------------------------------------------
.subckt sr_input vdd vss pix sense out ib en

* bias, 4 x ib into the regulating node
xmbd   ib    ib    vdd   vdd  sg13_hv_pmos  w=2u   l=4u   ng=1
xmb    reg   ib    vdd   vdd  sg13_hv_pmos  w=8u   l=4u   ng=4

* common gate, weak inversion over 50 to 350 nA
xm1    out   reg   pix   vss  sg13_hv_nmos  w=2u   l=1u   ng=1

* regulating amplifier
xm2    reg   sense vss   vss  sg13_hv_nmos  w=4u   l=2u   ng=1

* diode stack load, sets the loop gain to about ten
xmd1   reg   reg   stk   vss  sg13_hv_nmos  w=1u   l=2u   ng=1
xmd2   stk   stk   vss   vss  sg13_hv_nmos  w=1u   l=2u   ng=1

* power-down
* The regulating node is pulled to VSS, because with the bias stopped it
* decays slowly when cold and the common gate keeps passing the pixel.
xpinv  enb   en    vdd   vdd  sg13_hv_pmos  w=1u   l=1u   ng=1
xninv  enb   en    vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1
xmpd   reg   enb   vss   vss  sg13_hv_nmos  w=1u   l=1u   ng=1

* ----------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------
cw_reg  reg  vss  5f
cw_stk  stk  vss  2f
cw_enb  enb  vss  2f

.ends sr_input
