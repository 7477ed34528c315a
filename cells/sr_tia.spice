* ----------------------------------------------------------------------
* sr_tia.spice  -  transimpedance stage, Miller OTA with Rf and Cf
* ----------------------------------------------------------------------
.subckt sr_tia vdd vss vref sum inn out ib

* bias reference
xbias     ib       ib       vdd     vdd  sg13_hv_pmos  w=10u   l=1u    ng=1    $ 0.1 uA/sq, mirror outputs saturate at 0.12 V

* tail
xtail     common   ib       vdd     vdd  sg13_hv_pmos  w=50u   l=1u    ng=5    $ 5 uA, GBW for the 1.5 pF SUM crossover

* input pair
xinputn   mirror   inn      common  vdd  sg13_hv_pmos  w=20u   l=2u    ng=2    $ 40 um2 for 1.0 mV pair offset sigma
xinputp   stage1   vref     common  vdd  sg13_hv_pmos  w=20u   l=2u    ng=2    $ 40 um2 for 1.0 mV pair offset sigma

* load mirror
xloadd    mirror   mirror   vss     vss  sg13_hv_nmos  w=4u    l=8u    ng=2    $ 32 um2, gm half the pair's, for 0.8 mV sigma
xload     stage1   mirror   vss     vss  sg13_hv_nmos  w=4u    l=8u    ng=2    $ 32 um2, gm half the pair's, for 0.8 mV sigma

* output stage
xdrive    out      stage1   vss     vss  sg13_hv_nmos  w=30u   l=0.5u  ng=3    $ gm/Id 20, saturated at 0.15 V; short L for p2
xsource   out      ib       vdd     vdd  sg13_hv_pmos  w=140u  l=1u    ng=14   $ 14 uA, saturated up to VDD - 0.15 V

* compensation
xzero     stage1   zero     vss     rppd      w=1u      l=97u                $ 25 kOhm moves the Miller zero to the left half plane
xmiller   zero     out      cap_cmim  w=15u     l=15u                        $ 0.34 pF sets crossover for 0.3 to 1.5 pF at SUM

* feedback resistor
xrf1      sum         feedback1   vss  rppd  w=1u  l=97u
xrf2      feedback1   feedback2   vss  rppd  w=1u  l=97u
xrf3      feedback2   feedback3   vss  rppd  w=1u  l=97u
xrf4      feedback3   feedback4   vss  rppd  w=1u  l=97u
xrf5      feedback4   feedback5   vss  rppd  w=1u  l=97u
xrf6      feedback5   feedback6   vss  rppd  w=1u  l=97u
xrf7      feedback6   feedback7   vss  rppd  w=1u  l=97u
xrf8      feedback7   feedback8   vss  rppd  w=1u  l=97u
xrf9      feedback8   feedback9   vss  rppd  w=1u  l=97u
xrf10     feedback9   feedback10  vss  rppd  w=1u  l=97u
xrf11     feedback10  feedback11  vss  rppd  w=1u  l=97u
xrf12     feedback11  feedback12  vss  rppd  w=1u  l=97u
xrf13     feedback12  feedback13  vss  rppd  w=1u  l=97u
xrf14     feedback13  feedback14  vss  rppd  w=1u  l=97u
xrf15     feedback14  feedback15  vss  rppd  w=1u  l=97u
xrf16     feedback15  feedback16  vss  rppd  w=1u  l=97u
xrf17     feedback16  feedback17  vss  rppd  w=1u  l=97u
xrf18     feedback17  feedback18  vss  rppd  w=1u  l=97u
xrf19     feedback18  feedback19  vss  rppd  w=1u  l=97u
xrf20     feedback19  out         vss  rppd  w=1u  l=97u

* feedback capacitor
xcf       sum      out      cap_cmim  w=18.25u  l=18.25u

* ----------------------------------------------------------------------
* dummies, tied off
* ----------------------------------------------------------------------
* One finger at each end of the input pair and of the load mirror, and
* one segment at each end of Rf.
xdumpair1  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=10u  l=2u   ng=1
xdumpair2  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=10u  l=2u   ng=1
xdumload1  vss   vss   vss   vss  sg13_hv_nmos  w=2u   l=8u   ng=1
xdumload2  vss   vss   vss   vss  sg13_hv_nmos  w=2u   l=8u   ng=1
xdumrf1    vss   vss   vss   rppd  w=1u  l=97u
xdumrf2    vss   vss   vss   rppd  w=1u  l=97u

.ends sr_tia
