loop probe case: two-pole loop of known margin
* ----------------------------------------------------------------------
* loop_two_pole.sp  -  T(s) = 100 / ((1 + s/w1)(1 + s/w2)), f1 10 kHz, f2 1 MHz
* ----------------------------------------------------------------------
.param loop_sign=-1
e1   n1  0  lpx  0  {100*loop_sign}
r1   n1  n2  1k
c1   n2  0   15.9155n
e2   n3  0  n2  0  1
r2   n3  n4  1k
c2   n4  0   159.155p
e3   n5  0  n4  0  1
rout n5  lpy 100
rin  lpx 0  1meg

vinj  lpx  lpy  dc 0 ac 0
iinj  0    lpy  dc 0 ac 0

.control
set probe_x = lpx
set probe_y = lpy
.include ../../benches/loop_probe.inc
.endc
.end
