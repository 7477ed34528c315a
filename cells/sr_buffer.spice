* ----------------------------------------------------------------------
* sr_buffer.spice  -  rail-to-rail class-AB unity-gain output buffer
* ----------------------------------------------------------------------
.subckt sr_buffer vdd vss inp inn out ib en

* ----------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------

* bias input diode
xmbias          ib            ib         vdd           vdd  sg13_hv_pmos  w=4u    l=4u   ng=1

* tails and NMOS reference
xmtailp         tail_p        ib         vdd           vdd  sg13_hv_pmos  w=8u    l=4u   ng=2
xmrefp          bias_n        ib         vdd           vdd  sg13_hv_pmos  w=4u    l=4u   ng=1
xmrefn          bias_n        bias_n     vss           vss  sg13_hv_nmos  w=10u   l=10u  ng=1
xmtailn         tail_n        bias_n     vss           vss  sg13_hv_nmos  w=20u   l=10u  ng=2

* cascode bias
xmcasnsource    cas_n         ib         vdd           vdd  sg13_hv_pmos  w=4u    l=4u   ng=1
xmcasndiode     cas_n         cas_n      vss           vss  sg13_hv_nmos  w=1u    l=5u   ng=1   $ 0.25 V across the bottom sources
xmcaspsink      cas_p         bias_n     vss           vss  sg13_hv_nmos  w=10u   l=10u  ng=1
xmcaspdiode     cas_p         cas_p      vdd           vdd  sg13_hv_pmos  w=1u    l=3u   ng=1   $ 0.3 V across the top mirror

* class-AB reference stacks
xmabnsource     ab_n          ib         vdd           vdd  sg13_hv_pmos  w=4u    l=4u   ng=1
xmabn2          ab_n          ab_n       ab_n_mid      vss  sg13_hv_nmos  w=10u   l=1u   ng=1
xmabn1          ab_n_mid      ab_n_mid   vss           vss  sg13_hv_nmos  w=6u    l=1u   ng=1   $ 1/18 of xmoutn: sets the quiescent current
xmabpsink       ab_p          bias_n     vss           vss  sg13_hv_nmos  w=10u   l=10u  ng=1
xmabp2          ab_p          ab_p       ab_p_mid      vdd  sg13_hv_pmos  w=20u   l=1u   ng=2
xmabp1          ab_p_mid      ab_p_mid   vdd           vdd  sg13_hv_pmos  w=24u   l=1u   ng=3   $ 1/15 of xmoutp: sets the quiescent current

* ----------------------------------------------------------------------
* input stage
* ----------------------------------------------------------------------

* complementary pairs
xmn1            top_left      inn        tail_n        vss  sg13_hv_nmos  w=60u   l=4u   ng=6   $ 240 um2: 0.64 mV pair sigma
xmn2            top_right     inp        tail_n        vss  sg13_hv_nmos  w=60u   l=4u   ng=6   $ 240 um2: 0.64 mV pair sigma
xmp1            bottom_left   inn        tail_p        vdd  sg13_hv_pmos  w=60u   l=2u   ng=6   $ 120 um2: 0.58 mV pair sigma
xmp2            bottom_right  inp        tail_p        vdd  sg13_hv_pmos  w=60u   l=2u   ng=6   $ 120 um2: 0.58 mV pair sigma

* Each switch takes its pair's tail current past a reference tied to vss, so the NMOS
* pair is off below about 1.0 V and the PMOS pair above about 2.0 V at any supply.
xmswn           vdd           switch_n   tail_n        vss  sg13_hv_nmos  w=20u   l=2u   ng=2
xmswp           vss           switch_p   tail_p        vdd  sg13_hv_pmos  w=20u   l=1u   ng=2

* switch reference
xmswsource      switch_p      ib         vdd           vdd  sg13_hv_pmos  w=4u    l=4u   ng=1
xmswref2        switch_p      switch_p   switch_n      vss  sg13_hv_nmos  w=10u   l=1u   ng=1
xmswref1        switch_n      switch_n   vss           vss  sg13_hv_nmos  w=1u    l=10u  ng=1   $ near zero tempco at 1 uA

* ----------------------------------------------------------------------
* summing folded cascode
* ----------------------------------------------------------------------

* top mirror
xmtop1          top_left      mirror     vdd           vdd  sg13_hv_pmos  w=20u   l=4u   ng=2   $ 80 um2 for matching, L kept short for the mirror pole
xmtop2          top_right     mirror     vdd           vdd  sg13_hv_pmos  w=20u   l=4u   ng=2   $ 80 um2 for matching, L kept short for the mirror pole
xmcasp1         mirror        cas_p      top_left      vdd  sg13_hv_pmos  w=20u   l=1u   ng=2
xmcasp2         gate_p        cas_p      top_right     vdd  sg13_hv_pmos  w=20u   l=1u   ng=2

* bottom sources
xmbottom1       bottom_left   bias_n     vss           vss  sg13_hv_nmos  w=30u   l=10u  ng=2   $ 300 um2: 0.57 mV sigma, W/L 3 for headroom, two fingers for ABBA
xmbottom2       bottom_right  bias_n     vss           vss  sg13_hv_nmos  w=30u   l=10u  ng=2   $ 300 um2: 0.57 mV sigma, W/L 3 for headroom, two fingers for ABBA
xmcasn1         float_low     cas_n      bottom_left   vss  sg13_hv_nmos  w=20u   l=1u   ng=2
xmcasn2         gate_n        cas_n      bottom_right  vss  sg13_hv_nmos  w=20u   l=1u   ng=2

* The left branch needs only the NMOS half of the floating source: a PMOS partner with
* its source at the mirror gate, about 0.2 V below gate_p, would stay off.
xmfloatn        mirror        ab_n       float_low     vss  sg13_hv_nmos  w=10u   l=1u   ng=1

* ----------------------------------------------------------------------
* class-AB output
* ----------------------------------------------------------------------

* class-AB control
xmabp           gate_n        ab_p       gate_p        vdd  sg13_hv_pmos  w=20u   l=1u   ng=2
xmabn           gate_p        ab_n       gate_n        vss  sg13_hv_nmos  w=10u   l=1u   ng=1

* output devices
xmoutp          out           gate_p     vdd           vdd  sg13_hv_pmos  w=360u  l=1u   ng=36  $ moderate inversion, saturated 0.15 V from vdd
xmoutn          out           gate_n     vss           vss  sg13_hv_nmos  w=108u  l=1u   ng=12  $ moderate inversion, saturated 0.15 V from vss

* Miller compensation
xccp            out           zero_p     cap_cmim      w=22u   l=22u                               $ 0.73 pF: unity gain about 2 MHz at one pair
xccn            out           zero_n     cap_cmim      w=22u   l=22u                               $ 0.73 pF: unity gain about 2 MHz at one pair
xrzp            zero_p        gate_p     vss           rppd    w=1u    l=85u                       $ about 22 kOhm: zero cancels the mirror pole
xrzn            zero_n        gate_n     vss           rppd    w=1u    l=85u                       $ about 22 kOhm: zero cancels the mirror pole

* ----------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------

* output devices off, OUT held at vss for the ADC
xmpdinvp        enb           en         vdd           vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xmpdinvn        enb           en         vss           vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xmpdp           gate_p        en         vdd           vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xmpdn           gate_n        enb        vss           vss  sg13_hv_nmos  w=1u    l=1u   ng=1

* With the output gates clamped, the class-AB control devices see both
* reference stacks across them and conduct; their gates are clamped too.
xmpdabp         ab_p          en         vdd           vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xmpdabn         ab_n          enb        vss           vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xmpdout         out           enb        vss           vss  sg13_hv_nmos  w=4u    l=1u   ng=1   $ 2 pF to vss in about 0.1 us

* ----------------------------------------------------------------------
* dummy fingers, one at each end of the four matched groups
* ----------------------------------------------------------------------
xdumn1          vss           vss        vss           vss  sg13_hv_nmos  w=10u   l=4u   ng=1
xdumn2          vss           vss        vss           vss  sg13_hv_nmos  w=10u   l=4u   ng=1
xdumb1          vss           vss        vss           vss  sg13_hv_nmos  w=15u   l=10u  ng=1
xdumb2          vss           vss        vss           vss  sg13_hv_nmos  w=15u   l=10u  ng=1
xdump1          vdd           vdd        vdd           vdd  sg13_hv_pmos  w=10u   l=2u   ng=1
xdump2          vdd           vdd        vdd           vdd  sg13_hv_pmos  w=10u   l=2u   ng=1
xdumt1          vdd           vdd        vdd           vdd  sg13_hv_pmos  w=10u   l=4u   ng=1
xdumt2          vdd           vdd        vdd           vdd  sg13_hv_pmos  w=10u   l=4u   ng=1

.ends sr_buffer
