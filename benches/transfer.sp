smoothread transfer: DC sweep of d from -300 to +300 nA at a 200 nA mean
* ----------------------------------------------------------------------
* transfer.sp  -  gain and nonlinearity of the whole channel
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include sweep.inc

vdd  vdd  0  {vdd}
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 out smoothread

.control
* 25 points, 25 nA apart in d
dc vhalf -0.3 0.3 0.025
let d_na = 1e3*(v(ctlup) - v(ctldown))
let vout = v(out)

* gain between d = -225 and +225 nA
let gain_mv_per_na = 1e3*(vout[21] - vout[3])/(d_na[21] - d_na[3])

* deviation from the least-squares line over the whole sweep
let d_mean = mean(d_na)
let v_mean = mean(vout)
let slope = mean((d_na - d_mean)*(vout - v_mean))/mean((d_na - d_mean)^2)
let deviation = vout - (v_mean + slope*(d_na - d_mean))
let nonlinearity_pct = 100*vecmax(abs(deviation))/2.4

print gain_mv_per_na nonlinearity_pct
.endc
.end
