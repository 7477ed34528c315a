* ----------------------------------------------------------------------
* sweep.inc  -  pixel controls, d about a common mean
* ----------------------------------------------------------------------
* Neighbours get mean + V(vhalf) and the centre mean - V(vhalf), in volts
* of control, so d = 2 uA/V x V(vhalf).
.param mean=0.2
vmean    ctlmean  0        {mean}
vhalf    dh       ctlmean  dc 0 ac 0
vctlc    ctlc     0        {2*mean}
vctlcref ctlcref  dh       0
vctlnref ctlnref  0        0
vctln1   ctln1    dh       0
vctln2   ctln2    dh       0
vctln3   ctln3    dh       0
vctln4   ctln4    dh       0
vctln5   ctln5    dh       0
vctln6   ctln6    dh       0
vctln7   ctln7    dh       0
vctln8   ctln8    dh       0
