smoothread input_loop: centre input stage loop opened at its amplifier, whole channel
* ----------------------------------------------------------------------
* input_loop.sp  -  regulated-cascode loop with 1 pF of column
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

* flat field at both ends of the pixel range
foreach level 0.05 0.35
  alter vmean dc = $level
  .include loop_probe.inc
end
.endc
.end
