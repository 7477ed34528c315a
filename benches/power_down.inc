* ----------------------------------------------------------------------
* power_down.inc  -  the core with metered supplies, EN and held pixels
* ----------------------------------------------------------------------
* ----------------------------------------------------------------------
* supply, one ammeter a block
* ----------------------------------------------------------------------
vdd        vdd  0          {vdd}
vtapbias   vdd  vddbias    0
vtapinput  vdd  vddinput   0
vtapmirror vdd  vddmirror  0
vtapdac    vdd  vdddac     0
vtaptia    vdd  vddtia     0
vtapbuffer vdd  vddbuffer  0

xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out
+    pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacrd
+    vddbias vddinput vddmirror vdddac vddtia vddbuffer
+    smoothread_core

* ----------------------------------------------------------------------
* EN through about 1 kOhm, 10 ns edges
* ----------------------------------------------------------------------
* The pixels start at the guess's 200 nA, step at 5 us to 50 nA at the
* centre and 350 nA at the neighbours, and sink so throughout. EN falls
* at 60 us and rises after tdown.
.param tdown=2u
ven   ensrc  0  pwl(0 {vdd} 60u {vdd} 60.01u 0 {60u+tdown} 0 {60.01u+tdown} {vdd})
xren  ensrc  en  0  rppd  w=1u  l=4u

vctlcref  ctlcref  0  0
vctlnref  ctlnref  0  0
vctlc   ctlc   0  pwl(0 0.2 5u 0.2 5.2u 0.05)
vctln1  ctln1  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln2  ctln2  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln3  ctln3  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln4  ctln4  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln5  ctln5  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln6  ctln6  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln7  ctln7  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln8  ctln8  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
