smoothread step_record: full-scale window step recorded at OUT, whole channel
* ----------------------------------------------------------------------
* step_record.sp  -  OUT across the full-scale window step
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include enable.inc
.include guess.inc

vdd  vdd  0  {vdd}
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out smoothread

* ----------------------------------------------------------------------
* pixel controls, 1 uA per volt, 200 ns edges
* ----------------------------------------------------------------------
* The last window of the window bench: d = -300 nA from the operating
* point, then the step to +300 nA at 10 us with the centre at 50 nA.
vctlcref  ctlcref  0  0
vctlnref  ctlnref  0  0

vctlc   ctlc   0  pwl(0 0.3500  10.0u 0.3500  10.2u 0.0500  60u 0.0500)
vctln1  ctln1  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln2  ctln2  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln3  ctln3  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln4  ctln4  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln5  ctln5  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln6  ctln6  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln7  ctln7  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)
vctln8  ctln8  0  pwl(0 0.0500  10.0u 0.0500  10.2u 0.3500  60u 0.3500)

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

tran 20n 50u 0 50n

* ----------------------------------------------------------------------
* settling against the value 40 us after the step
* ----------------------------------------------------------------------
meas tran out_start find v(out) at=10u
meas tran out_end find v(out) at=50u
set settle_node = out
let settle_start = 10u
let settle_target = out_end
.include settle.inc
print settle_us out_start out_end

* ----------------------------------------------------------------------
* curve into the run's folder, time from the step
* ----------------------------------------------------------------------
let step_time_us = 1e6*(time - settle_start)
set wr_singlescale
set wr_vecnames
wrdata step.txt step_time_us v(out)
.endc
.end
