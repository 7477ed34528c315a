smoothread buffer_loop_record: output buffer loop gain and phase at OUT = 1.5 V, whole channel
* ----------------------------------------------------------------------
* buffer_loop_record.sp  -  buffer loop curve at its least margin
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
+    pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum bufinn dacrd dacrd
+    vdd vdd vdd vdd vdd vdd
+    smoothread_core

* probe between OUT and the buffer's inverting input
vinj  bufinn  out  dc 0 ac 0
iinj  0       out  dc 0 ac 0

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

set probe_x = bufinn
set probe_y = out

* least margin of the sign-off sweep, ff at 1.5 V
.include level.inc
let dh_level = (1.5 - $out_mid)/$out_slope
alter vhalf dc = $&dh_level
.include loop_probe.inc

* curve into the run's folder
let loop_curve_db = db(loop_mag)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_curve_db loop_phase
.endc
.end
