* ----------------------------------------------------------------------
* synthetic_channel.inc  -  ideal channel with a known offset, for tests
* ----------------------------------------------------------------------
* A behavioural stand-in for the trim tests only: OUT = 1.5 V + 4 mV/nA x
* (d + synth_offset + code - 15.5 + a handover step above d = 25 nA).
.subckt smoothread vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 en out

* columns held at 0.7 V; each source's current is minus the pixel's
vpc  pixc   vss  0.7
vp1  pixn1  vss  0.7
vp2  pixn2  vss  0.7
vp3  pixn3  vss  0.7
vp4  pixn4  vss  0.7
vp5  pixn5  vss  0.7
vp6  pixn6  vss  0.7
vp7  pixn7  vss  0.7
vp8  pixn8  vss  0.7

bcode  code  vss  v = 16*u(v(trim4)-0.5*v(vdd)) + 8*u(v(trim3)-0.5*v(vdd))
+ + 4*u(v(trim2)-0.5*v(vdd)) + 2*u(v(trim1)-0.5*v(vdd)) + u(v(trim0)-0.5*v(vdd))
bd     dna   vss  v = 1e9*(i(vpc) - (i(vp1)+i(vp2)+i(vp3)+i(vp4)+i(vp5)+i(vp6)+i(vp7)+i(vp8))/8)
bout   out   vss  v = 1.5 + 4e-3*(v(dna) + synth_offset + v(code) - 15.5 + synth_step*u(v(dna)-25))
.ends smoothread
