smoothread buffer_loop: output buffer loop opened at its inverting input, whole channel
* ----------------------------------------------------------------------
* buffer_loop.sp  -  phase margin of the output buffer into 2 pF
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
.include output_levels.inc
.endc
.end
