smoothread input_loop_record: centre input stage loop gain and phase at 350 nA, whole channel
* ----------------------------------------------------------------------
* input_loop_record.sp  -  input stage loop curve at its least margin
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include enable.inc
.include sweep.inc
.include guess_core.inc

vdd  vdd  0  {vdd}
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out
+    sensec pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacrd
+    vdd vdd vdd vdd vdd vdd
+    smoothread_core

* probe between the column and the regulating amplifier's gate
vinj  sensec  pixc  dc 0 ac 0
iinj  0       pixc  dc 0 ac 0

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

set probe_x = sensec
set probe_y = pixc

* least margin of the sign-off sweep, ss at 350 nA flat field
alter vmean dc = 0.35
.include loop_probe.inc

* curve into the run's folder
let loop_curve_db = db(loop_mag)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_curve_db loop_phase
.endc
.end
