* ----------------------------------------------------------------------
* sweep.inc  -  pixel controls, d about a common mean
* ----------------------------------------------------------------------
* vhalf holds d across two equal stimulus resistors centred on the mean,
* so the neighbours get mean + d/2 and the centre mean - d/2, in volts of
* control at 1 uA/V.
.param mean=0.2
vmean    ctlmean  0        {mean}
vhalf    ctlup    ctldown  dc 0 ac 0
rhalfup  ctlup    ctlmean  1k
rhalfdn  ctlmean  ctldown  1k

vctlc    ctlc     ctldown  0
vctlcref ctlcref  0        0
vctlnref ctlnref  0        0
vctln1   ctln1    ctlup    0
vctln2   ctln2    ctlup    0
vctln3   ctln3    ctlup    0
vctln4   ctln4    ctlup    0
vctln5   ctln5    ctlup    0
vctln6   ctln6    ctlup    0
vctln7   ctln7    ctlup    0
vctln8   ctln8    ctlup    0
