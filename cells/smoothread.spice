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
+ trim4 trim3 trim2 trim1 trim0 en out

* Each local loop closes here, and each block's supply joins VDD here, so
* that a bench can open a loop or meter a block on the core.
xcore  vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 trim4 trim3 trim2 trim1 trim0 en out
+      pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacrd
+      vdd vdd vdd vdd vdd vdd
+      smoothread_core

.ends smoothread

* ----------------------------------------------------------------------
* core with the loop closures as ports
* ----------------------------------------------------------------------
.subckt smoothread_core vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 en out
+ sensec sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sum tiainn bufinn dacrd dacfb
+ vddbias vddinput vddmirror vdddac vddtia vddbuffer

* bias
xbias  vddbias vss ibtia ibbuf ibdac ibmir ibinc ibin1 ibin2 ibin3 ibin4 ibin5 ibin6 ibin7 ibin8
+      en sr_bias

* centre stage into the 1:8 mirror
xinc   vddinput vss pixc sensec cin ibinc en sr_input
xmir   vddmirror vss cin sum ibmir sr_mirror

* neighbour stages, pulling straight from SUM
xin1   vddinput vss pixn1 sense1 sum ibin1 en sr_input
xin2   vddinput vss pixn2 sense2 sum ibin2 en sr_input
xin3   vddinput vss pixn3 sense3 sum ibin3 en sr_input
xin4   vddinput vss pixn4 sense4 sum ibin4 en sr_input
xin5   vddinput vss pixn5 sense5 sum ibin5 en sr_input
xin6   vddinput vss pixn6 sense6 sum ibin6 en sr_input
xin7   vddinput vss pixn7 sense7 sum ibin7 en sr_input
xin8   vddinput vss pixn8 sense8 sum ibin8 en sr_input

* trim DAC
xdac   vdddac vss vref sum trim4 trim3 trim2 trim1 trim0 ibdac dacfb dacrd en sr_dac

* transimpedance stage and buffer
xtia   vddtia vss vref sum tiainn tiaout ibtia sr_tia
xbuf   vddbuffer vss tiaout bufinn out ibbuf en sr_buffer

* ----------------------------------------------------------------------
* estimated wire loads between blocks
* ----------------------------------------------------------------------
cw_sum     sum     vss  150f
cw_cin     cin     vss  30f
cw_tiaout  tiaout  vss  30f
cw_en      en      vss  60f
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
