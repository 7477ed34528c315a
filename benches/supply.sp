smoothread supply: supply current at equal 200 nA inputs
* ----------------------------------------------------------------------
* supply.sp  -  average VDD current from a transient
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include enable.inc
.include sweep.inc
.include guess.inc

vdd  vdd  0  {vdd}
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out smoothread

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

tran 50n 40u
meas tran idd_avg avg i(vdd) from=35u to=40u
let idd_ua = -1e6*idd_avg
print idd_ua
.endc
.end
