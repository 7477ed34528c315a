* ----------------------------------------------------------------------
* blocks.inc  -  block fixtures that give the model its parameters
* ----------------------------------------------------------------------
vdd   vdd  0  {vdd}
vref  vref 0  {vref}
xbias vdd 0 ibtia ibloop ibdac ibmir vdd vdd vdd vdd vdd vdd vdd vdd vdd sr_bias
vdac  ibdac 0 {vdd}

* Rf with both ends held, the OTA input apart
vrfsum  rfsum  0  1.5
vrfinn  rfinn  0  1.5
vrfout  rfout  0  2.5
xtiarf  vdd 0 vref rfsum rfinn rfout ibtia sr_tia

* closed transimpedance loop, driven by a current at SUM
iloop   loopsum  0  dc 0
xtialp  vdd 0 vref loopsum loopsum loopout ibloop sr_tia

* mirror at 200 nA, its output held at VREF
imirror mirin   0  200n
vmirout mirout  0  1.5
xmirror vdd 0 mirin mirout ibmir sr_mirror
