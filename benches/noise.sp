smoothread noise: input-referred noise from 100 Hz to 100 kHz
* ----------------------------------------------------------------------
* noise.sp  -  .noise at OUT, referred to d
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

* The pixel model is noiseless, so shot noise stays out. vhalf carries
* d at 1 uA/V, so its input-referred voltage in V is d in uA.
noise v(out) vhalf dec 20 100 100k
setplot noise2
let in_rms_na = 1e3*inoise_total
print in_rms_na
.endc
.end
