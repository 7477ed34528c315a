smoothread tia_loop: transimpedance loop opened at the OTA input, whole channel
* ----------------------------------------------------------------------
* tia_loop.sp  -  phase margin of the transimpedance loop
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
+    pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum tiainn out dacrd dacrd
+    vdd vdd vdd vdd vdd vdd
+    smoothread_core

* probe between SUM and the OTA's inverting input
vinj  tiainn  sum  dc 0 ac 0
iinj  0       sum  dc 0 ac 0

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

set probe_x = tiainn
set probe_y = sum
.include output_levels.inc
.endc
.end
