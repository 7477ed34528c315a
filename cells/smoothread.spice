* ----------------------------------------------------------------------
* smoothread.spice  -  readout channel top level
* ----------------------------------------------------------------------
.include sr_bias.spice
.include sr_input.spice
.include sr_mirror.spice
.include sr_dac.spice
.include sr_tia.spice
.include sr_buffer.spice

* ----------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------
.subckt smoothread vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 out

* Each local loop closes here, so that a bench can open it on the core.
xcore  vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 trim4 trim3 trim2 trim1 trim0 out
+      pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacrd
+      smoothread_core

.ends smoothread

* ----------------------------------------------------------------------
* core with the loop closures as ports
* ----------------------------------------------------------------------
.subckt smoothread_core vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 out
+ sensec sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sum tiainn bufinn dacrd dacfb

* bias
xbias  vdd vss ibtia ibbuf ibdac ibmir ibinc ibin1 ibin2 ibin3 ibin4 ibin5 ibin6 ibin7 ibin8
+      sr_bias

* centre stage into the 1:8 mirror
xinc   vdd vss pixc sensec cin ibinc sr_input
xmir   vdd vss cin sum ibmir sr_mirror

* neighbour stages, pulling straight from SUM
xin1   vdd vss pixn1 sense1 sum ibin1 sr_input
xin2   vdd vss pixn2 sense2 sum ibin2 sr_input
xin3   vdd vss pixn3 sense3 sum ibin3 sr_input
xin4   vdd vss pixn4 sense4 sum ibin4 sr_input
xin5   vdd vss pixn5 sense5 sum ibin5 sr_input
xin6   vdd vss pixn6 sense6 sum ibin6 sr_input
xin7   vdd vss pixn7 sense7 sum ibin7 sr_input
xin8   vdd vss pixn8 sense8 sum ibin8 sr_input

* trim DAC
xdac   vdd vss vref sum trim4 trim3 trim2 trim1 trim0 ibdac dacfb dacrd sr_dac

* transimpedance stage and buffer
xtia   vdd vss vref sum tiainn tiaout ibtia sr_tia
xbuf   vdd vss tiaout bufinn out ibbuf sr_buffer

* ----------------------------------------------------------------------
* estimated wire loads between blocks
* ----------------------------------------------------------------------
cw_sum     sum     vss  150f
cw_cin     cin     vss  30f
cw_tiaout  tiaout  vss  30f
cw_ibtia   ibtia   vss  20f
cw_ibbuf   ibbuf   vss  20f
cw_ibdac   ibdac   vss  20f
cw_ibmir   ibmir   vss  20f
cw_ibinc   ibinc   vss  20f
cw_ibin1   ibin1   vss  20f
cw_ibin2   ibin2   vss  20f
cw_ibin3   ibin3   vss  20f
cw_ibin4   ibin4   vss  20f
cw_ibin5   ibin5   vss  20f
cw_ibin6   ibin6   vss  20f
cw_ibin7   ibin7   vss  20f
cw_ibin8   ibin8   vss  20f

.ends smoothread_core
