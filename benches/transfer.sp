smoothread transfer: DC sweep of d from -300 to +300 nA at a 200 nA mean
* ----------------------------------------------------------------------
* transfer.sp  -  gain and nonlinearity of the whole channel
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

* 25 points, 25 nA apart in d, as two halves stepping out from d = 0,
* where the guess lies, because a sweep that starts 300 nA away from it
* needs gmin stepping
dc vhalf 0 -0.3 -0.025
let low_d = 1e3*(v(ctlup) - v(ctldown))
let low_v = v(out)
set low_plot = $curplot
dc vhalf 0 0.3 0.025
let d_low = {$low_plot}.low_d
let v_low = {$low_plot}.low_v
let d_high = 1e3*(v(ctlup) - v(ctldown))
let v_high = v(out)

* gain between d = -225 and +225 nA
let gain_mv_per_na = 1e3*(v_high[9] - v_low[9])/(d_high[9] - d_low[9])

* deviation from the least-squares line over the 25 points, d = 0 once
let d_high = d_high[1,12]
let v_high = v_high[1,12]
let d_mean = (13*mean(d_low) + 12*mean(d_high))/25
let v_mean = (13*mean(v_low) + 12*mean(v_high))/25
let sxy = 13*mean((d_low - d_mean)*(v_low - v_mean)) + 12*mean((d_high - d_mean)*(v_high - v_mean))
let sxx = 13*mean((d_low - d_mean)^2) + 12*mean((d_high - d_mean)^2)
let slope = sxy/sxx
let deviation_low = vecmax(abs(v_low - (v_mean + slope*(d_low - d_mean))))
let deviation_high = vecmax(abs(v_high - (v_mean + slope*(d_high - d_mean))))
let deviation = deviation_low
if deviation_high gt deviation_low
  let deviation = deviation_high
end
let nonlinearity_pct = 100*deviation/2.4

print gain_mv_per_na nonlinearity_pct
.endc
.end
