* ----------------------------------------------------------------------
* channel.inc  -  pixel columns, reference, trim pins and ADC load
* ----------------------------------------------------------------------
* ----------------------------------------------------------------------
* pixel columns, 1 uA per volt of control, 1 pF each
* ----------------------------------------------------------------------
.model pixmod pixel scale=1e-6 gout=1n vknee=0.04 ccol=1p

npixc   pixc   ctlc   ctlcref  pixmod
npixn1  pixn1  ctln1  ctlnref  pixmod
npixn2  pixn2  ctln2  ctlnref  pixmod
npixn3  pixn3  ctln3  ctlnref  pixmod
npixn4  pixn4  ctln4  ctlnref  pixmod
npixn5  pixn5  ctln5  ctlnref  pixmod
npixn6  pixn6  ctln6  ctlnref  pixmod
npixn7  pixn7  ctln7  ctlnref  pixmod
npixn8  pixn8  ctln8  ctlnref  pixmod

* ----------------------------------------------------------------------
* reference, through about 1 kOhm of distribution
* ----------------------------------------------------------------------
vrefsrc  vrefsrc  0  {vref}
xrref    vrefsrc  vref  0  rppd  w=1u  l=4u

* ----------------------------------------------------------------------
* ADC input, 2 pF
* ----------------------------------------------------------------------
xcadc  out  0  cap_cmim  w=36.5u  l=36.5u
