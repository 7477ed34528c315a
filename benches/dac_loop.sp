smoothread dac_loop: trim DAC reference loop opened at its OTA input, whole channel
* ----------------------------------------------------------------------
* dac_loop.sp  -  phase margin of the VREF/R_D reference loop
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
+    pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacfb
+    vdd vdd vdd vdd vdd vdd
+    smoothread_core

* probe between R_D and the reference OTA's inverting input
vinj  dacfb  dacrd  dc 0 ac 0
iinj  0      dacrd  dc 0 ac 0

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

set probe_x = dacfb
set probe_y = dacrd
.include loop_probe.inc
.endc
.end
